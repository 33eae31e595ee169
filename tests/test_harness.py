import pytest

from lethe import harness


@pytest.fixture(scope="module")
def first_cut_cold_start(tmp_path_factory):
    # the first-cut logic has no band search, so the case names the band
    return harness.run_cases(tmp_path_factory.mktemp("harness"), "lethe.model_cases", ["cold_start"],
                             env={"LETHE_BAND": "2"})


def test_cold_start_locks_the_first_cut_logic(first_cut_cold_start):
    tests, failed, results = first_cut_cold_start
    assert (tests, failed) == (1, 0)
    figures = results["cold_start"]
    assert figures["band"] == 2
    # bias 1 us, preset 16 cycles, acquisition, four lock windows of 32 cycles
    assert 1.0 + 0.32 + 4 * 0.64 < figures["coldstart_us"] < 8
    assert abs(figures["freq_error_ppm"]) < 1


def test_wrong_band_fails_the_case(tmp_path):
    # band 7 runs at most about 720 MHz, far from the 1 GHz of N = 20
    tests, failed, results = harness.run_cases(tmp_path, "lethe.model_cases", ["cold_start"],
                                               env={"LETHE_BAND": "7"})
    assert (tests, failed) == (1, 1)
    assert "cold_start" not in results
