import pytest

from lethe import harness
from lethe.model import ModelParameters, Tuning


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    return harness.run_cases(tmp_path_factory.mktemp("harness"), "lethe.model_cases", ["calibrated_n20"],
                             ModelParameters.plan())


def test_calibrated_cold_start_of_the_plan_loop(calibrated):
    tests, failed, results = calibrated
    assert (tests, failed) == (1, 0)
    figures = results["calibrated_n20"]
    assert figures["cal_done"] == 1 and figures["cal_fail"] == 0
    # bias, band search, lock, two calibration passes and their relocks, within the 50 us of the cold-start row
    assert 15 < figures["coldstart_us"] < 50
    assert 16 <= figures["code"] <= 63
    assert figures["bw_mhz"] == pytest.approx(2.5, rel=0.15)
    assert 0.3 < figures["relock_18_us"] < 3
    assert 0.3 < figures["relock_20_us"] < 3


def test_no_band_reaching_the_target_fails_the_case(tmp_path):
    params = ModelParameters.plan()
    # every band below 520 MHz, so N = 20 finds none
    params.bands = [Tuning(band.volts, [0.45 * f for f in band.freqs]) for band in params.bands]
    tests, failed, results = harness.run_cases(tmp_path, "lethe.model_cases", ["calibrated_n20"], params)
    assert (tests, failed) == (1, 1)
    assert "calibrated_n20" not in results
