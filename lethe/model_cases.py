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
RELOCK_CYCLES = 400
RELOCK_PPM = 100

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
    """Cycles since the loop last changed its setting, restarted its count or lost lock."""

    def __init__(self, harness):
        self.quiet = 0
        self.lock_time = None
        self.setting = None
        harness.monitors.append(self)

    def __call__(self, harness, record):
        c = record.controls
        setting = (c.n, c.band, c.code, c.range)
        locked = harness.output("lock")
        if c.count_rst or setting != self.setting or not locked:
            self.quiet = 0
            self.lock_time = None
        else:
            if self.lock_time is None:
                self.lock_time = record.time
            self.quiet += 1
        self.setting = setting


async def settle(harness, activity, n, limit, calibrated=True):
    """Run until the loop holds lock at n with no calibration to come; returns the time lock was
    taken, or None at the limit."""
    waited = 0
    while waited < limit:
        await harness.run(1)
        waited += 1
        if activity.setting is None or activity.quiet < QUIET_CYCLES or activity.setting[0] != n:
            continue
        if calibrated and FIRST_CUT_BAND is None:
            status = await harness.status()
            waited += 2
            if not status & CAL_DONE or activity.quiet < QUIET_CYCLES:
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
    if activity.quiet < TONE_SETTLE + TONE_RECORD:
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
    figures.update(await setting(harness))
    figures["bw_mhz"] = (await bandwidth(harness, activity))[0] / 1e6
    save_result(f"uncalibrated_n{n}", figures)


@cocotb.test()
async def uncalibrated_n20(dut):
    await uncalibrated_case(dut, 20)


@cocotb.test()
async def uncalibrated_n10(dut):
    await uncalibrated_case(dut, 10)
