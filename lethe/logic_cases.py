import copy
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from lethe import logic
from lethe.harness import (BAND, BAND_FAIL, CAL_D_HIGH, CAL_D_LOW, CAL_DONE, CAL_ENABLE, CAL_FAIL, CAL_TZ, CODE,
                           CTRL, ENABLE, FORCE_BAND, FORCE_CODE, LOCKED, LOL, N_ERROR, NDIV, PRESET_TIME, STATUS,
                           Harness, model_parameters, save_result)
from lethe.model import Tuning

# states of the sequencer, read from the RTL to time writes within a calibration
CLOSED, CAL_SETTLE, CAL_FIRST, CAL_SECOND, CAL_MATH = 5, 6, 7, 8, 9

COLD_START_CYCLES = 2500
RELOCK_CYCLES = 150
CURRENT_TOLERANCE = 0.15
OUTPUTS = ("rdata", "en", "n", "band", "code", "range", "preset", "count_en", "count_rst", "dither", "irq", "lock")


# the plant

def bench_model():
    """The model's loop with its eight bands 12 % apart, so that band 7 at the preset runs below 500 MHz."""
    params = copy.deepcopy(model_parameters())
    for band, tuning in enumerate(params.bands):
        scale = (0.88 / 0.9) ** band
        params.bands[band] = Tuning(tuning.volts, [frequency * scale for frequency in tuning.freqs])
    return params


# loop figures

def applied_current(params, code, range_bit, v=None):
    """Mean of the pump's up and down currents, at the control voltage v where given."""
    return 0.5 * sum(params.pump.currents(code, range_bit, v))


def target_current(params, band, n):
    """Pump current that gives the 2.5 MHz loop at the band's lock point, from the linear loop."""
    tuning = params.bands[band]
    gain_hz = tuning.gain(tuning.voltage(n * params.f_ref))
    filt = params.filter
    loop_gain = logic.gain_for_bandwidth(filt=(filt.r, filt.c1, filt.c2))
    return loop_gain * n * (filt.c1 + filt.c2) / gain_hz


async def setting(harness):
    value = await harness.read(CODE)
    return value & 0x3F, value >> 6 & 1


async def current_ratio(harness, n):
    code, range_bit = await setting(harness)
    band = await harness.read(BAND)
    params = harness.params
    v_lock = params.bands[band].voltage(n * params.f_ref)
    return applied_current(params, code, range_bit, v_lock) / target_current(params, band, n)


# running

def state(harness):
    return int(harness.dut.state.value)


def settled(harness):
    """Locked and closed, with no calibration still to run."""
    dut = harness.dut
    return (harness.output("lock") == 1 and state(harness) == CLOSED
            and (int(dut.cal_pending.value) == 0 or int(dut.cal_enable.value) == 0))


async def started(dut, n=20, control=ENABLE | CAL_ENABLE, params=None, seed=1, code=None):
    harness = Harness(dut, params=params or bench_model(), seed=seed)
    await harness.start()
    await harness.reset()
    if n != 20:
        await harness.write(NDIV, n)
    if code is not None:
        await harness.write(CODE, code)
    await harness.write(CTRL, control)
    return harness


async def settle(harness, limit, what):
    cycles = await harness.wait_for(settled, limit)
    assert cycles is not None, f"not settled within {limit} cycles {what}"
    return cycles


async def check_status(harness, want, mask):
    value = await harness.status()
    assert value & mask == want, f"STATUS {value:#04x}, want {want:#04x} in {mask:#04x}"
    return value


def frequency_error_ppm(harness, n):
    return (harness.cycle_frequency() / (n * harness.params.f_ref) - 1) * 1e6


async def cold_start(dut, n, case):
    harness = await started(dut, n)
    start = harness.time()
    await settle(harness, COLD_START_CYCLES, "after the cold start")
    elapsed_us = (harness.time() - start) * 1e6
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL | BAND_FAIL)
    ratio = await current_ratio(harness, n)
    error_ppm = frequency_error_ppm(harness, n)
    code, range_bit = await setting(harness)
    save_result(case, {"n": n, "coldstart_us": elapsed_us, "band": await harness.read(BAND), "code": code,
                       "range": range_bit, "current_ratio": ratio, "freq_error_ppm": error_ppm,
                       "passes": 2 if int(dut.cal_repeat.value) else 1})
    assert elapsed_us < 50, f"cold start took {elapsed_us:.1f} us"
    assert abs(ratio - 1) < CURRENT_TOLERANCE, f"current {ratio:.3f} of the one for 2.5 MHz"
    assert abs(error_ppm) < 100, f"{error_ppm:.0f} ppm off"
    return harness


# reset

@cocotb.test()
async def reset(dut):
    harness = Harness(dut, params=bench_model())
    await harness.start()
    await harness.reset()
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown after reset: {', '.join(unknown)}"
    want = {"en": 0, "n": 20, "band": 4, "code": 32, "range": 1, "preset": 1, "count_en": 0, "count_rst": 1,
            "dither": 0, "irq": 0, "lock": 0}
    got = {name: int(getattr(dut, name).value) for name in want}
    assert got == want, f"outputs after reset {got}"
    registers = [await harness.read(address) for address in range(8)]
    assert registers == [0x00, 20, 4, 0x60, 0x00, 0x00, 0x00, 0x00], f"registers after reset {registers}"


# cold starts, with the calibration stepping down at 20 and 16 and up at 15

@cocotb.test()
async def cold_start_n20(dut):
    await cold_start(dut, 20, "cold_start_n20")


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 16, "cold_start_n16")


@cocotb.test()
async def cold_start_n15(dut):
    await cold_start(dut, 15, "cold_start_n15")


@cocotb.test()
async def no_code_reaches_target(dut):
    """Started from code 63 of range 1, a pump at 0.3 of its current needs more than the pump has."""
    params = bench_model()
    params.pump.up_per_code *= 0.3
    params.pump.down_per_code *= 0.3
    harness = await started(dut, 20, params=params, code=0x40 | 63)
    failed = await harness.wait_for(lambda h: int(h.dut.cal_fail.value) == 1, COLD_START_CYCLES)
    assert failed is not None, "no cal_fail"
    await harness.run(10)
    status = await check_status(harness, CAL_FAIL, CAL_DONE | CAL_FAIL)
    code, range_bit = await setting(harness)
    band = await harness.read(BAND)
    needed = target_current(params, band, 20) / applied_current(params, 63, 1)
    save_result("no_code_reaches_target", {"status": status, "code": code, "range": range_bit,
                                           "needed_over_code_63": needed})
    assert needed > 1, "the case must need more than the pump's largest current"
    assert (code, range_bit) == (63, 1), f"setting changed to code {code}, range {range_bit}"
    assert dut.irq.value == 1, "no irq"


@cocotb.test()
async def low_gain_second_pass(dut):
    """A pump at half its current starts the loop near half the target gain, which the second pass corrects."""
    params = bench_model()
    params.pump.up_per_code *= 0.5
    params.pump.down_per_code *= 0.5
    harness = await started(dut, 20, params=params)
    start = harness.time()
    await settle(harness, COLD_START_CYCLES, "after the cold start")
    elapsed_us = (harness.time() - start) * 1e6
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL | BAND_FAIL)
    ratio = await current_ratio(harness, 20)
    save_result("low_gain_second_pass", {"coldstart_us": elapsed_us, "current_ratio": ratio,
                                         "passes": 2 if int(dut.cal_repeat.value) else 1})
    assert int(dut.cal_repeat.value) == 1, "one pass only"
    assert elapsed_us < 50, f"cold start took {elapsed_us:.1f} us"
    assert abs(ratio - 1) < CURRENT_TOLERANCE, f"current {ratio:.3f} of the one for 2.5 MHz"


# stored setting against walks of n

async def locked_after_write(harness, address, value, limit, what):
    await harness.write(address, value)
    await harness.run(2)
    cycles = await harness.wait_for(settled, limit)
    assert cycles is not None, f"no lock within {limit} cycles {what}"
    return cycles


@cocotb.test()
async def walk_10_20_10(dut):
    """Single steps of n up and back without calibration keep one stored setting."""
    harness = await cold_start(dut, 10, "walk_start")
    await harness.write(CTRL, ENABLE)
    first = await setting(harness)
    first_current = applied_current(harness.params, *first)
    steps = []
    for n in list(range(11, 21)) + list(range(19, 9, -1)):
        await locked_after_write(harness, NDIV, n, COLD_START_CYCLES, f"after the write of {n}")
        code, range_bit = await setting(harness)
        ratio = applied_current(harness.params, code, range_bit) / first_current * 10 / n
        steps.append((n, code, range_bit))
        assert code >= 16, f"code {code} at n = {n}"
        assert abs(ratio - 1) < 0.065, f"current {ratio:.3f} of the scaled one at n = {n}"
    await check_status(harness, LOCKED, LOCKED | LOL | CAL_FAIL | BAND_FAIL | N_ERROR)
    save_result("walk_10_20_10", {"start": first, "steps": steps})
    assert (steps[-1][1], steps[-1][2]) == first, f"setting {steps[-1][1:]} back at 10, started at {first}"


@cocotb.test()
async def high_code_18_to_20(dut):
    """Code 58 of range 1 stored at 18 scales to 64.4 at 20, which must clamp at 63."""
    harness = await started(dut, 18, control=ENABLE, code=0x40 | 58)
    await settle(harness, COLD_START_CYCLES, "at 18")
    assert await setting(harness) == (58, 1)
    await locked_after_write(harness, NDIV, 20, COLD_START_CYCLES, "after the write of 20")
    code, range_bit = await setting(harness)
    save_result("high_code_18_to_20", {"code": code, "range": range_bit})
    assert (code, range_bit) == (63, 1), f"code {code}, range {range_bit} at 20"


# loss of lock

@cocotb.test()
async def calibration_step_keeps_lock(dut):
    """The calibration's own steps of n, at 20 and at 15, raise no loss of lock."""
    harness = await cold_start(dut, 20, "calibration_step_n20")
    lol_seen = []
    harness.monitors.append(lambda h, record: lol_seen.append(h.index) if int(h.dut.lol.value) else None)
    await harness.write(NDIV, 15)
    await settle(harness, COLD_START_CYCLES, "after the write of 15")
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL)
    save_result("calibration_step_keeps_lock", {"lol_cycles": len(lol_seen)})
    assert not lol_seen, f"lol at reference cycle {lol_seen[0]}"


@cocotb.test()
async def relock_10_percent(dut):
    """An in-band write of 18 from 20 relocks within 100 ppm in 3 us, without loss of lock."""
    harness = await cold_start(dut, 20, "relock_start")
    await harness.write(STATUS, CAL_DONE)
    start = harness.time()
    await harness.write(NDIV, 18)
    await harness.run(RELOCK_CYCLES - 1)
    error_ppm = frequency_error_ppm(harness, 18)
    elapsed_us = (harness.time() - start) * 1e6
    cycles = await harness.wait_for(settled, COLD_START_CYCLES)
    status = await harness.status()
    band = await harness.read(BAND)
    save_result("relock_10_percent", {"error_ppm_at_3us": error_ppm, "us": elapsed_us, "band": band,
                                      "status": status})
    assert abs(error_ppm) < 100, f"{error_ppm:.0f} ppm off {elapsed_us:.2f} us after the write"
    assert cycles is not None, "no lock after the relock"
    assert not status & (LOL | CAL_DONE), f"STATUS {status:#04x}: lol or a recalibration"


@cocotb.test()
async def wrong_band_loses_lock(dut):
    """A forced band that cannot reach 1 GHz raises loss of lock once the blanking ends."""
    harness = await cold_start(dut, 20, "wrong_band_start")
    band = await harness.read(BAND)
    wrong = min(band + 3, 7)
    assert harness.params.bands[wrong].frequency(1.6) < 1e9, "the forced band must stay below 1 GHz"
    await harness.write(CTRL, ENABLE | FORCE_BAND)
    await harness.write(BAND, wrong)
    cycles = await harness.wait_for(lambda h: int(h.dut.lol.value) == 1, 1000)
    await harness.run(4)
    status = await harness.status()
    save_result("wrong_band_loses_lock", {"band": wrong, "lol_after_cycles": cycles, "status": status})
    assert cycles is not None, "no loss of lock within 1000 cycles"
    # blanking holds it off for 500 cycles
    assert cycles > 500, f"loss of lock after {cycles} cycles, inside the blanking"
    assert status & LOL and not status & LOCKED, f"STATUS {status:#04x}"
    assert dut.irq.value == 1, "no irq"


# recalibration

@cocotb.test()
async def band_change_recalibrates(dut):
    """A write of 15 from 20 runs the band search and a new calibration."""
    harness = await cold_start(dut, 20, "band_change_start")
    band_20 = await harness.read(BAND)
    code_20 = await setting(harness)
    await harness.write(STATUS, CAL_DONE)
    await locked_after_write(harness, NDIV, 15, COLD_START_CYCLES, "after the write of 15")
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL | BAND_FAIL)
    band_15 = await harness.read(BAND)
    ratio = await current_ratio(harness, 15)
    save_result("band_change_recalibrates", {"band_20": band_20, "setting_20": code_20, "band_15": band_15,
                                             "setting_15": await setting(harness), "current_ratio": ratio})
    assert band_15 != band_20, "the band did not change"
    assert abs(ratio - 1) < CURRENT_TOLERANCE, f"current {ratio:.3f} of the one for 2.5 MHz"


async def write_during(dut, phase, case):
    """A write of 19 while the first calibration at 20 is in phase aborts it and calibrates at 19."""
    harness = await started(dut, 20)
    reached = await harness.wait_for(lambda h: state(h) == phase, COLD_START_CYCLES)
    assert reached is not None, f"the calibration never reached state {phase}"
    await harness.run(40)
    assert state(harness) == phase, "the phase ended before the write"
    assert int(dut.cal_done.value) == 0, "a calibration finished before the write"
    await harness.write(NDIV, 19)
    await harness.run(2)
    assert state(harness) == CLOSED, f"state {state(harness)} after the write, not closed"
    await settle(harness, COLD_START_CYCLES, "after the write of 19")
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL)
    ratio = await current_ratio(harness, 19)
    n = await harness.read(NDIV)
    save_result(case, {"current_ratio": ratio, "n": n, "n_out": harness.output("n")})
    assert n == 19 and harness.output("n") == 19, f"n {n}"
    assert abs(ratio - 1) < CURRENT_TOLERANCE, f"current {ratio:.3f} of the one for 2.5 MHz"


@cocotb.test()
async def n_write_in_first_window(dut):
    await write_during(dut, CAL_FIRST, "n_write_in_first_window")


@cocotb.test()
async def n_write_in_second_window(dut):
    await write_during(dut, CAL_SECOND, "n_write_in_second_window")


@cocotb.test()
async def n_write_in_arithmetic(dut):
    harness = await started(dut, 20)
    reached = await harness.wait_for(lambda h: state(h) == CAL_MATH, COLD_START_CYCLES)
    assert reached is not None, "the calibration never reached its arithmetic"
    await harness.run(20)
    assert state(harness) == CAL_MATH, "the arithmetic ended before the write"
    await harness.write(NDIV, 19)
    await harness.run(2)
    assert state(harness) == CLOSED, f"state {state(harness)} after the write, not closed"
    assert int(dut.cal_done.value) == 0, "the aborted arithmetic gave a result"
    await settle(harness, COLD_START_CYCLES, "after the write of 19")
    await check_status(harness, LOCKED | CAL_DONE, LOCKED | LOL | CAL_DONE | CAL_FAIL)
    ratio = await current_ratio(harness, 19)
    save_result("n_write_in_arithmetic", {"current_ratio": ratio})
    assert abs(ratio - 1) < CURRENT_TOLERANCE, f"current {ratio:.3f} of the one for 2.5 MHz"


# saturated oscillator

@cocotb.test()
async def saturated_one_percent_slow(dut):
    """A band whose top, with vctrl at the pump's limit, lies 1 % below 500 MHz raises loss of lock."""
    params = bench_model()
    n, band = 10, 7
    tuning = params.bands[band]
    scale = 0.99 * n * params.f_ref / tuning.frequency(params.pump.v_high)
    params.bands[band] = Tuning(tuning.volts, [f * scale for f in tuning.freqs])
    harness = Harness(dut, params=params)
    await harness.start()
    await harness.reset()
    await harness.write(NDIV, n)
    await harness.write(BAND, band)
    await harness.write(CTRL, ENABLE | FORCE_BAND | 3 << PRESET_TIME)
    locked, frequencies = [], []
    harness.monitors.append(lambda h, record: locked.append(h.index) if h.output("lock") else None)
    harness.monitors.append(lambda h, record: frequencies.append(record.frequency))
    cycles = await harness.wait_for(lambda h: int(h.dut.lol.value) == 1, 2000)
    status = await harness.status()
    # the search that loss of lock starts presets vctrl, so the pinned frequency is read before it
    error_ppm = (frequencies[-8] / (n * params.f_ref) - 1) * 1e6
    save_result("saturated_one_percent_slow", {"lol_after_cycles": cycles, "freq_error_ppm": error_ppm,
                                               "status": status})
    assert cycles is not None, "no loss of lock within 2000 cycles"
    # the count is 3.2 to 3.8 periods short a window, so eight windows after the blanking
    assert cycles > 500 + 7 * 32, f"loss of lock after {cycles} cycles, before eight unblanked windows"
    assert -12000 < error_ppm < -8000, f"{error_ppm:.0f} ppm, not pinned about 1 % slow"
    assert not locked, f"lock at reference cycle {locked[0]}"


# register port

ILLEGAL_N = [value for value in range(256) if not 10 <= value <= 20]


def bad_write(rng, forced):
    """A refused write: while forced, only reserved bits and codes below 16 make BAND and CODE illegal."""
    kind = rng.randrange(4)
    if kind == 0:
        return NDIV, rng.choice(ILLEGAL_N)
    if kind == 1:
        return BAND, rng.randrange(8, 256) if forced else rng.randrange(256)
    if kind == 2:
        if forced:
            return CODE, rng.choice((0x80 | rng.randrange(128), rng.randrange(2) << 6 | rng.randrange(16)))
        return CODE, rng.randrange(256)
    return rng.choice((CAL_D_LOW, CAL_D_HIGH, CAL_TZ)), rng.randrange(256)


@cocotb.test()
async def bad_write_fuzz(dut):
    """Refused writes set n_error and change nothing else; seed 7, 32 writes with band and code
    owned by the sequencer and 32 with both forced."""
    rng = random.Random(7)
    harness = await cold_start(dut, 20, "fuzz_start")
    writes = 0
    for control in (ENABLE | CAL_ENABLE, ENABLE | CAL_ENABLE | FORCE_BAND | FORCE_CODE):
        await harness.write(CTRL, control)
        await harness.run(2)
        before = [await harness.read(address) for address in range(8)]
        outputs = {name: harness.output(name) for name in ("n", "band", "code", "range", "preset", "lock")}
        assert outputs["lock"] == 1, "not locked before the writes"
        for _ in range(32):
            address, value = bad_write(rng, control & FORCE_BAND)
            writes += 1
            await harness.write(address, value)
            await harness.run(1)
            after = [await harness.read(address) for address in range(8)]
            what = f"write {writes} of {value:#04x} to {address}"
            assert after[STATUS] & N_ERROR, f"{what} set no n_error"
            after[STATUS] &= ~N_ERROR
            assert after == before, f"{what}: registers {before} became {after}"
            now = {name: harness.output(name) for name in outputs}
            assert now == outputs, f"{what}: outputs {outputs} became {now}"
            await harness.write(STATUS, N_ERROR)
    save_result("bad_write_fuzz", {"writes": writes, "seed": 7})
