import numpy as np
import pytest

from lethe import model_cases
from lethe.harness import HarnessError, Record
from lethe.model import Capture, Controls, Loop, ModelParameters


def encoder():
    params = ModelParameters.plan()
    params.wander_rms = 0.0
    params.capture = Capture(seam=0.0)
    loop = Loop(params, controls=Controls())
    loop.prescaler_reset = False
    loop.count_base = 0
    return lambda count: loop.sample(0.0, count)[0]


def test_decode_gives_the_count_in_sixths_across_wraps():
    word = encoder()
    for count in np.concatenate([np.arange(0.01, 1100, 0.37), 16 * np.arange(1, 70) + 0.02]):
        assert model_cases.decode_sixths(word(count)) == int(np.floor(6 * count)) % 3072


def calibration_record(n, settle, offset=0.1):
    """Cycles around one calibration: a count restart, window 1 at n, a restart, window 2 at n + s.

    The count of window 2 lags the straight line by settle(k) periods, k counted from its sample 0.
    """
    word = encoder()
    stepped = n + model_cases.step_sign(n)
    plan = [(1, n, None)] * 2 + [(0, n, lambda k: n * k)] * 262 + [(1, n, None)] * 2 \
        + [(0, stepped, lambda k: stepped * k - settle(k))] * 262
    records, index = [], 0
    for count_rst, n_cycle, line in plan:
        if count_rst:
            index = -1
            count = 0.0
        else:
            count = line(index) + offset
        index += 1
        records.append(Record(len(records), len(records) / 50e6, Controls(n=n_cycle, count_rst=count_rst),
                              word(count) if not count_rst else 0, 1, 0.8, 0.0, 0.0, [], count))
    return records


def expected_d(n, settle, exact=True, offset=0.1):
    """D of the record above. The sample taken across the release of count_rst is dropped, so sample 0
    of each window is the second cycle after the restart, index 1 of its line."""
    s = model_cases.step_sign(n)
    stepped = n + s
    k = np.arange(1, 257)
    weights = np.where(k < 225, -1, 7)
    line = np.arange(1, 258)
    first = n * line + offset
    second = stepped * line - np.array([settle(j) for j in line]) + offset
    if not exact:
        first, second = np.floor(6 * first) / 6, np.floor(6 * second) / 6
    residuals = [6 * (counts[1:] - counts[0]) - 6 * n_window * k
                 for counts, n_window in ((first, n), (second, stepped))]
    return -s * float(np.sum(weights * (residuals[1] - residuals[0])))


@pytest.mark.parametrize("n", [20, 12])
def test_calibration_sums_of_a_known_settling(n):
    # the count lags by 10 periods at first and settles with 40 cycles
    def settle(k):
        return 10 * np.exp(-k / 40)

    records = calibration_record(n, settle)
    d_samples, d_exact = model_cases.calibration_d(records, n)
    assert d_exact == pytest.approx(expected_d(n, settle), rel=1e-12)
    assert d_samples == pytest.approx(expected_d(n, settle, exact=False), abs=1e-9)
    # a lag of the count on a step down reads as a negative D, and the sign follows the step
    assert np.sign(d_exact) == -model_cases.step_sign(n)
    assert abs(d_samples - d_exact) < 0.02 * abs(d_exact)


def test_calibration_sums_need_a_calibration():
    records = calibration_record(20, lambda k: 0.0)
    with pytest.raises(HarnessError):
        model_cases.calibration_d(records, 16)
    with pytest.raises(HarnessError):
        model_cases.calibration_d(records[:300], 20)


def row_results(relock_20, relock_10, start_20, start_10):
    return {
        "calibrated_n20": {"coldstart_us": start_20, "bw_mhz": 2.4, "relock_18_us": relock_20, "relock_20_us": 1.0},
        "calibrated_n10": {"coldstart_us": start_10, "bw_mhz": 2.2, "relock_11_us": relock_10, "relock_10_us": 1.0},
        "uncalibrated_n20": {"bw_mhz": 3.7},
        "uncalibrated_n10": {"bw_mhz": 5.8},
    }


def test_rows_take_the_worst_of_both_calibrated_cases():
    from lethe import model_bench

    for order in ((1.5, 2.5, 20.0, 30.0), (2.5, 1.5, 30.0, 20.0)):
        figures, _ = model_bench.row_figures(row_results(*order))
        assert figures["relock_us"] == 2.5
        assert figures["coldstart_us"] == 30.0
        assert (figures["bw_n10_mhz"], figures["bw_n20_mhz"]) == (2.2, 2.4)
        assert (figures["bw_uncal_n10_mhz"], figures["bw_uncal_n20_mhz"]) == (5.8, 3.7)
    # a relock that never settled counts as the whole run, never as a pass
    figures, _ = model_bench.row_figures(row_results(None, 1.0, 20.0, 20.0))
    assert figures["relock_us"] == model_bench.RELOCK_BOUND_US > 3
    results = row_results(1.0, 1.0, 20.0, 20.0)
    del results["uncalibrated_n10"]
    figures, rows = model_bench.row_figures(results)
    assert figures == {} and rows[3] is None


def test_sweeps_pick_the_largest_error_of_either_sign():
    from lethe import model_bench

    for errors in ((-7.0, 3.0), (3.0, -7.0), (7.0, -3.0)):
        results = {f"d_error_n{10 + k}_0": {"d_error_pct": e, "d_check": 0.0} for k, e in enumerate(errors)}
        figures = model_bench.sweep_figures(results)
        assert figures["d_error_max_pct"] == max(errors, key=abs)
        assert figures["d_error_rms_pct"] == pytest.approx(np.sqrt((49 + 9) / 2))
    figures = model_bench.sweep_figures({})
    assert figures["d_error_max_pct"] is None and figures["ramp_failures"] is None


def test_pump_model_takes_range_0_shape_from_its_runs():
    from lethe import model_bench
    from lethe.blocks import PumpPoint

    def point(code, range_bit, volts):
        scale = code * (1 if range_bit else 0.5) * 1.5e-6
        tilt = 1 + (0.83 - volts) * (0.4 if range_bit else 0.2)
        return PumpPoint(code, range_bit, volts, scale, scale * tilt, 1e-15 * (0.83 - volts), 500e-12)

    points = [point(*run) for run in model_bench.PUMP_RUNS]
    pump = model_bench.pump_model(points)
    assert pump.low_volts == [0.45, 0.83, 1.05]
    up, down = pump.currents(32, 0, 0.45)
    assert down / up == pytest.approx(1 + 0.38 * 0.2)
    up, down = pump.currents(32, 1, 0.35)
    assert down / up == pytest.approx(1 + 0.48 * 0.4)
    # without the range 0 runs at other voltages, range 0 borrows the shape of range 1
    plain = model_bench.pump_model([point(*run) for run in model_bench.blocks.PUMP_RUNS])
    assert plain.low_volts is None
    up, down = plain.currents(32, 0, 0.35)
    assert down / up == pytest.approx(1 + 0.48 * 0.4)
