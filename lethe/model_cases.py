import json
import math
import os

import cocotb
import numpy as np

from lethe import measure
from lethe.harness import (BAND, CAL_D_HIGH, CAL_D_LOW, CAL_DONE, CAL_ENABLE, CAL_FAIL, CODE, CTRL, ENABLE,
                           NDIV, STATUS, Harness, HarnessError, model_parameters, save_result)

F_REF = 50e6
PERIOD = 1 / F_REF
# the first-cut logic has neither band search nor calibration, so its cases name the band and skip the wait
FIRST_CUT_BAND = os.environ.get("LETHE_BAND")

COLD_START_LIMIT = 5000
# a calibration starts 100 cycles after lock, so a lock held this long with no count restart is final
QUIET_CYCLES = 110
RELOCK_CYCLES = 300
RELOCK_PPM = 100
RAMP_LIMIT = 2500
CONTROL_WINDOW = (0.35, 1.30)

# reference phase modulation for the bandwidth: tones on a 0.1 MHz grid, a 10 us record
TONES = np.array([0.2, 0.5, 1.0, 1.5, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.4, 3.7, 4.0, 4.5, 5.0,
                  6.0, 7.0, 8.0, 10.0]) * 1e6
TONE_PS = 4.0
TONE_SETTLE = 150
TONE_RECORD = 500


def options():
    """Case settings from LETHE_CASE, a JSON object the bench sets."""
    return json.loads(os.environ.get("LETHE_CASE", "{}"))


class Activity:
    """The present run of lock: when it began, how long it has lasted, and whether the count restarted in it.

    A run ends with any change of n, band or pump setting. A count restart within a run is the start
    of a calibration window, because the logic restarts the count in lock for nothing else.
    """

    def __init__(self, harness):
        self.quiet = 0
        self.lock_time = None
        self.restarted = False
        self.setting = None
        harness.monitors.append(self)

    def __call__(self, harness, record):
        c = record.controls
        setting = (c.n, c.band, c.code, c.range)
        if setting != self.setting or not harness.output("lock"):
            self.quiet = 0
            self.lock_time = None
            self.restarted = False
        else:
            if self.lock_time is None:
                self.lock_time = record.time
            self.quiet += 1
            self.restarted = self.restarted or bool(c.count_rst)
        self.setting = setting

    def settled(self, n):
        return self.lock_time is not None and not self.restarted and self.quiet >= QUIET_CYCLES \
            and self.setting[0] == n


async def settle(harness, activity, n, limit, calibrated=True):
    """Run until the loop holds lock at n with no calibration running or to come; returns the time lock
    was taken, or None at the limit."""
    waited = 0
    while waited < limit:
        await harness.run(1)
        waited += 1
        if not activity.settled(n):
            continue
        if calibrated and FIRST_CUT_BAND is None:
            status = await harness.status()
            waited += 2
            if not status & CAL_DONE or not activity.settled(n):
                continue
        return activity.lock_time
    return None


async def power_up(dut, n, calibrate=True, seed=1, params=None, band=None):
    """Reset, program n and enable; returns the harness, its activity monitor and the start time."""
    harness = Harness(dut, params=params, seed=seed)
    harness.keep_records = True
    activity = Activity(harness)
    await harness.start()
    await harness.reset()
    if n != 20:
        await harness.write(NDIV, n)
    if band is not None:
        await harness.write(BAND, band)
    start = harness.time()
    await harness.write(CTRL, ENABLE | (CAL_ENABLE if calibrate else 0))
    return harness, activity, start


async def cold_start(dut, n, calibrate=True, seed=1, params=None):
    """Cold start at n; returns (harness, activity, cold start time in seconds, or None)."""
    band = int(FIRST_CUT_BAND) if FIRST_CUT_BAND is not None else None
    harness, activity, start = await power_up(dut, n, calibrate, seed, params, band)
    locked = await settle(harness, activity, n, COLD_START_LIMIT, calibrate)
    return harness, activity, None if locked is None else locked - start


def lock_voltage(harness):
    """The control voltage now, and whether it lies outside the control window."""
    volts = harness.records[-1].vctrl
    return {"vctrl_lock": volts, "outside_window": int(not CONTROL_WINDOW[0] <= volts <= CONTROL_WINDOW[1])}


async def setting(harness):
    code = await harness.read(CODE)
    status = await harness.read(STATUS)
    low = await harness.read(CAL_D_LOW)
    high = await harness.read(CAL_D_HIGH)
    cal_d = (high << 8 | low) - (1 << 16 if high & 0x80 else 0)
    return {"band": await harness.read(BAND), "code": code & 0x3F, "range": code >> 6 & 1,
            "cal_done": int(bool(status & CAL_DONE)), "cal_fail": int(bool(status & CAL_FAIL)), "cal_d": cal_d}


# closed-loop bandwidth from a small modulation of the reference phase

def tone_offsets(first, amplitude=TONE_PS * 1e-12):
    phases = np.pi * np.arange(TONES.size) ** 2 / TONES.size

    def offset(k):
        if k < first:
            return 0.0
        t = (k - first) * PERIOD
        return float(amplitude * np.sum(np.sin(2 * np.pi * TONES * t + phases)))
    return offset


async def bandwidth(harness, activity):
    """-3 dB frequency of the loop from the reference phase to the feedback phase."""
    first = harness.index + 2
    offset = tone_offsets(first)
    harness.modulate(offset)
    begin = len(harness.records)
    await harness.run(TONE_SETTLE + TONE_RECORD + 4)
    harness.modulate(None)
    if activity.quiet < TONE_SETTLE + TONE_RECORD or activity.restarted:
        raise HarnessError("the loop changed its setting or lost lock during the bandwidth record")
    edges = {}
    for record in harness.records[begin:]:
        for edge in record.fb_edges:
            edges[round(edge / PERIOD)] = edge
    ref_index = np.arange(first + TONE_SETTLE, first + TONE_SETTLE + TONE_RECORD)
    missing = [k for k in ref_index if k not in edges]
    if missing:
        raise HarnessError(f"no feedback edge near reference edge {missing[0]}")
    times = ref_index * PERIOD
    output = np.array([edges[k] for k in ref_index]) - times
    reference = np.array([offset(k) for k in ref_index])
    response = measure.tone_response(times, reference, output, TONES)
    return measure.closed_loop_bandwidth(TONES, np.abs(response), in_band=1.0), response


# relock after a write of n

async def relock(harness, activity, new_n, cycles=RELOCK_CYCLES):
    """Time from the write of new_n until the output stays within 100 ppm of new_n x fref, in seconds.

    The per-cycle frequency is the model's count of VCO cycles over each reference cycle. A run that
    has not settled by its end gives None.
    """
    begin = len(harness.records)
    await harness.write(NDIV, new_n)
    await harness.run(cycles)
    records = harness.records[begin:]
    starts = [record.time for record in records if record.controls.n == new_n]
    if not starts:
        raise HarnessError(f"the logic never applied n = {new_n}")
    times = np.array([record.time for record in records])
    phases = np.array([record.phase for record in records])
    freqs = measure.count_frequency(times, phases)
    try:
        return measure.relock_time(times[1:], freqs, new_n * F_REF, RELOCK_PPM, starts[0])
    except ValueError:
        return None


def microseconds(value):
    return None if value is None else value * 1e6


# cases of the rows

async def row_case(dut, n, relock_to):
    harness, activity, elapsed = await cold_start(dut, n)
    assert elapsed is not None, f"no calibrated lock at N = {n}"
    figures = {"n": n, "coldstart_us": elapsed * 1e6}
    figures.update(lock_voltage(harness))
    figures.update(await setting(harness))
    figures["bw_mhz"] = (await bandwidth(harness, activity))[0] / 1e6
    for new_n in (relock_to, n):
        figures[f"relock_{new_n}_us"] = microseconds(await relock(harness, activity, new_n))
    save_result(f"calibrated_n{n}", figures)


@cocotb.test()
async def calibrated_n20(dut):
    await row_case(dut, 20, 18)


@cocotb.test()
async def calibrated_n10(dut):
    await row_case(dut, 10, 11)


async def uncalibrated_case(dut, n):
    harness, activity, elapsed = await cold_start(dut, n, calibrate=False)
    assert elapsed is not None, f"no lock at N = {n}"
    figures = {"n": n, "lock_us": elapsed * 1e6}
    figures.update(lock_voltage(harness))
    figures.update(await setting(harness))
    figures["bw_mhz"] = (await bandwidth(harness, activity))[0] / 1e6
    save_result(f"uncalibrated_n{n}", figures)


@cocotb.test()
async def uncalibrated_n20(dut):
    await uncalibrated_case(dut, 20)


@cocotb.test()
async def uncalibrated_n10(dut):
    await uncalibrated_case(dut, 10)


# the review's sweeps

def case(name, body, *args):
    """A cocotb case of its own name that runs body(dut, *args)."""
    async def run(dut):
        await body(dut, *args)
    run.__name__ = run.__qualname__ = name
    globals()[name] = cocotb.test()(run)


def step_sign(n):
    return 1 if n <= 15 else -1


FINE_CODES = {0b011: 0, 0b001: 1, 0b101: 2, 0b100: 3, 0b110: 4, 0b010: 5}
SIXTHS = 6 * 512
CAL_SAMPLES = 256
TAIL_FIRST = 225


def decode_sixths(word):
    """Count in sixths modulo 3072 from the 34-bit sample word, by the decode rule of the sample bus."""
    fine = FINE_CODES.get(word & 7, 0)
    copy = word >> 16 & 0x1FFF if fine in (0, 5) else word >> 3 & 0x1FFF
    ones = bin(copy & 0xFF).count("1")
    johnson = (16 - ones) % 16 if copy & 0x80 else ones
    gray = word >> 29 & 0x1F if johnson <= 1 else copy >> 8
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    periods = 16 * binary + johnson - (1 if fine == 0 else 2)
    return (6 * periods + fine) % SIXTHS


def calibration_d(records, n):
    """D of the last calibration at n from the record: from the decoded words, as the logic sums it,
    and from the model's count without wander or rounding.

    The logic registers the word of cycle i at edge i + 1, and drops it when count_rst is high in
    cycle i - 1, i or i + 1. Each window is the first 257 kept samples after a release of count_rst,
    the second window's n being n + s. With R(k) the count from sample 0 less k n periods, in sixths,
    D = -s sum over k of w(k) (R2(k) - R1(k)), w = -1 up to sample 224 and 7 from sample 225.
    """
    s = step_sign(n)
    stepped = n + s
    kept = [i for i in range(1, len(records) - 1)
            if records[i].take and not (records[i - 1].controls.count_rst or records[i].controls.count_rst
                                        or records[i + 1].controls.count_rst)]
    windows = []
    run = []
    for i in kept:
        if run and i != run[-1] + 1:
            windows.append(run)
            run = []
        run.append(i)
    windows.append(run)
    second = [k for k, window in enumerate(windows) if records[window[0] + 1].controls.n == stepped
              and len(window) > CAL_SAMPLES]
    if not second or second[-1] == 0:
        raise HarnessError(f"no calibration at N = {n} in the record")
    pair = (windows[second[-1] - 1][:CAL_SAMPLES + 1], windows[second[-1]][:CAL_SAMPLES + 1])
    if len(pair[0]) <= CAL_SAMPLES:
        raise HarnessError("the first calibration window is short")
    weights = np.where(np.arange(1, CAL_SAMPLES + 1) < TAIL_FIRST, -1, 7)
    sums = []
    for exact in (False, True):
        residuals = []
        for window, n_window in zip(pair, (n, stepped)):
            if exact:
                counts = np.array([6 * records[i].count for i in window])
            else:
                counts = np.unwrap([decode_sixths(records[i].word) for i in window], period=SIXTHS)
            residuals.append(counts[1:] - counts[0] - 6 * n_window * np.arange(1, CAL_SAMPLES + 1))
        sums.append(-s * float(np.sum(weights * (residuals[1] - residuals[0]))))
    return sums[0], sums[1]


async def calibrated_bandwidth(dut, name, n, params=None, seed=1):
    harness, activity, elapsed = await cold_start(dut, n, params=params, seed=seed)
    assert elapsed is not None, f"no calibrated lock at N = {n}"
    figures = {"n": n, "coldstart_us": elapsed * 1e6}
    figures.update(lock_voltage(harness))
    figures.update(await setting(harness))
    figures["bw_mhz"] = (await bandwidth(harness, activity))[0] / 1e6
    save_result(name, figures)


async def strobe_scale(dut, name, n, scale):
    params = model_parameters()
    params.capture.strobe_delay *= scale
    params.capture.dither_delays = [delay * scale for delay in params.capture.dither_delays]
    await calibrated_bandwidth(dut, name, n, params)


async def d_error(dut, name, n, lock_phase, relock_span):
    """Error in D from the rounded, dithered and wandering samples against the model's exact count, with the
    strobe moved by lock_phase of a VCO period; then relocks to the in-band n farthest below and above."""
    params = model_parameters()
    params.capture.strobe_delay += lock_phase / (n * params.f_ref)
    harness, activity, elapsed = await cold_start(dut, n, params=params)
    assert elapsed is not None, f"no calibrated lock at N = {n}"
    figures = {"n": n, "lock_phase": lock_phase}
    figures.update(lock_voltage(harness))
    figures.update(await setting(harness))
    d_samples, d_exact = calibration_d(harness.records, n)
    figures.update({"d_samples": d_samples, "d_exact": d_exact, "d_error_pct": 100 * (figures["cal_d"] / d_exact - 1),
                    "d_check": figures["cal_d"] - d_samples})
    if relock_span:
        for new_n in sorted({max(n - n // 10, 10), min(n + n // 10, 20)} - {n}):
            figures[f"relock_{new_n}_us"] = microseconds(await relock(harness, activity, new_n))
            figures[f"vctrl_{new_n}"] = harness.records[-1].vctrl
            figures["outside_window"] |= lock_voltage(harness)["outside_window"]
            figures[f"relock_back_{new_n}_us"] = microseconds(await relock(harness, activity, n))
    save_result(name, figures)


async def ramp(dut, name):
    """N from 10 to 20 and back in single steps, each write waited on until the loop settles."""
    harness, activity, elapsed = await cold_start(dut, 10)
    assert elapsed is not None, "no calibrated lock at N = 10"
    times, failures, searches = [], 0, 0
    for new_n in list(range(11, 21)) + list(range(19, 9, -1)):
        band = harness.records[-1].controls.band
        await harness.write(NDIV, new_n)
        start = harness.time()
        locked = await settle(harness, activity, new_n, RAMP_LIMIT)
        if locked is None:
            failures += 1
        else:
            times.append(max(locked - start, 0.0) * 1e6)
        searches += any(record.controls.band != band for record in harness.records[-RAMP_LIMIT:])
    status = await harness.status()
    save_result(name, {"writes": 20, "failures": failures, "worst_us": max(times) if times else None,
                       "band_changes": searches, "lol": int(bool(status & 2))})


async def cross(dut, name, first_n, n):
    """Calibrated at first_n, then a write of n from the other end of the range, and the bandwidth there."""
    harness, activity, elapsed = await cold_start(dut, first_n)
    assert elapsed is not None, f"no calibrated lock at N = {first_n}"
    # cal_done is cleared, so that only the calibration after the write counts
    await harness.write(STATUS, CAL_DONE)
    await harness.write(NDIV, n)
    start = harness.time()
    locked = await settle(harness, activity, n, COLD_START_LIMIT)
    assert locked is not None, f"no calibrated lock after the write of N = {n}"
    figures = {"n": n, "from_n": first_n, "relock_us": (locked - start) * 1e6}
    figures.update(lock_voltage(harness))
    figures.update(await setting(harness))
    figures["bw_mhz"] = (await bandwidth(harness, activity))[0] / 1e6
    save_result(name, figures)


STROBE_SCALES = (0.7, 1.4)
SEEDS = (2, 3, 4, 5, 6)
LOCK_PHASES = (0.0, 1 / 12)

for _n in (10, 20):
    for _scale in STROBE_SCALES:
        case(f"strobe_{round(_scale * 10)}_n{_n}", strobe_scale, f"strobe_{round(_scale * 10)}_n{_n}", _n, _scale)
for _n in range(10, 21):
    for _index, _phase in enumerate(LOCK_PHASES):
        case(f"d_error_n{_n}_{_index}", d_error, f"d_error_n{_n}_{_index}", _n, _phase, _index == 0)
for _n in (10, 20):
    for _seed in SEEDS:
        case(f"seed_{_seed}_n{_n}", lambda dut, name, n, seed: calibrated_bandwidth(dut, name, n, seed=seed),
             f"seed_{_seed}_n{_n}", _n, _seed)
for _n in (15, 16):
    case(f"calibrated_n{_n}", calibrated_bandwidth, f"calibrated_n{_n}", _n)
case("ramp", ramp, "ramp")
case("cross_n20_to_n10", cross, "cross_n20_to_n10", 20, 10)
case("cross_n10_to_n20", cross, "cross_n10_to_n20", 10, 20)
