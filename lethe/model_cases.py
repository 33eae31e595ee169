import os

import cocotb

from lethe.harness import BAND, CAL_DONE, CAL_ENABLE, CODE, CTRL, ENABLE, FORCE_BAND, NDIV, Harness, save_result

F_REF = 50e6
# a band named here is forced, which skips the search, and the case ends at the first lock
FIRST_CUT_BAND = os.environ.get("LETHE_BAND")


async def lock_after_calibration(harness, limit):
    """Cycles until lock is asserted with cal_done set, or None."""
    waited = 0
    while waited < limit:
        cycles = await harness.wait_for(lambda h: h.output("lock") == 1, limit - waited)
        if cycles is None:
            return None
        waited += cycles
        if FIRST_CUT_BAND is not None:
            return waited
        status = await harness.status()
        waited += 2
        if status & CAL_DONE and harness.output("lock"):
            return waited
    return None


@cocotb.test()
async def cold_start(dut):
    n = int(os.environ.get("LETHE_N", "20"))
    harness = Harness(dut)
    await harness.start()
    await harness.reset()
    if n != 20:
        await harness.write(NDIV, n)
    control = ENABLE | CAL_ENABLE
    if FIRST_CUT_BAND is not None:
        await harness.write(BAND, int(FIRST_CUT_BAND))
        control |= FORCE_BAND
    start = harness.time()
    await harness.write(CTRL, control)
    cycles = await lock_after_calibration(harness, 2500)
    assert cycles is not None, "no lock within 50 us"
    elapsed = harness.time() - start
    error_ppm = (harness.cycle_frequency() / (n * F_REF) - 1) * 1e6
    code = await harness.read(CODE)
    band = await harness.read(BAND)
    save_result("cold_start", {"n": n, "coldstart_us": elapsed * 1e6, "freq_error_ppm": error_ppm,
                               "band": band, "code": code & 0x3F, "range": code >> 6 & 1})
    assert abs(error_ppm) < 100, f"locked {error_ppm:.0f} ppm off"
