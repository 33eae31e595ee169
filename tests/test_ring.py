import copy
import json
import os
from pathlib import Path

import cocotb
import numpy as np
import pytest

from lethe import harness, measure, ring
from lethe.model import Tuning

VOLTS = [0.35, 0.59, 0.83, 1.065, 1.30]


def phase_edges(period, cycles, lags=(0.0, 2 / 3, 1 / 3), duty=0.5, start=1e-9):
    """Edges of ph0, ph1 and ph2 from the first ph0 rise on, each lagging ph0 by a share of a period."""
    edges = {}
    for name, lag in zip(("ph0", "ph1", "ph2"), lags):
        rises = start + (np.arange(-1, cycles) + lag) * period
        falls = rises + duty * period
        edges[f"{name}_rise"] = rises[rises >= start]
        edges[f"{name}_fall"] = falls[falls >= start]
    return edges


# frequency from edges

def test_frequency_of_a_square_wave():
    time = np.linspace(0, 20e-9, 20001)
    volts = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 750e6 * time + 0.3))
    edges = measure.crossings(time, volts, 0.9, "rise")
    assert ring.frequency(edges, 8) == pytest.approx(750e6, rel=1e-3)


def test_frequency_uses_the_last_periods():
    edges = np.concatenate(([0.0, 0.3e-9], 1e-9 + np.arange(7) * 1e-9))
    assert ring.frequency(edges, 6) == pytest.approx(1e9)
    assert ring.frequency(edges, 8) != pytest.approx(1e9, rel=0.05)


@pytest.mark.parametrize("edges, periods", [
    ([0.0, 1e-9, 2e-9], 3),
    ([0.0, 2e-9, 1e-9, 3e-9], 2),
    ([0.0, 1e-9, np.nan, 3e-9], 2),
    ([0.0, 1e-9, 2e-9], 0),
    ([0.0, 1e-9, 2e-9], True),
    ([0.0, 1e-9, 2e-9], 1.5),
    ([[0.0, 1e-9], [2e-9, 3e-9]], 1),
])
def test_frequency_garbled(edges, periods):
    with pytest.raises(ValueError):
        ring.frequency(edges, periods)


# tuning curve figures

def test_least_gain_known_answer():
    freqs = [600, 700, 820, 950, 1100]
    assert ring.least_gain(VOLTS, freqs) == pytest.approx(100 / 0.24)


def test_least_gain_finds_the_worst_segment_anywhere():
    rising = [600, 610, 800, 1000, 1200]
    assert ring.least_gain(VOLTS, rising) == pytest.approx(10 / 0.24)
    late = [600, 800, 1000, 1200, 1210]
    assert ring.least_gain(VOLTS, late) == pytest.approx(10 / 0.235)


def test_least_gain_reports_a_falling_segment_as_negative():
    assert ring.least_gain(VOLTS, [2500, 2300, 1960, 1830, 1900]) < 0


@pytest.mark.parametrize("volts, freqs", [
    (VOLTS, [600, 700, 800, 900]),
    ([0.35, 0.83, 0.59, 1.065, 1.30], [600, 700, 800, 900, 1000]),
    (VOLTS, [600, 700, 0, 900, 1000]),
    (VOLTS, [600, 700, np.inf, 900, 1000]),
    ([0.35], [600]),
])
def test_least_gain_garbled(volts, freqs):
    with pytest.raises(ValueError):
        ring.least_gain(volts, freqs)


def test_tuning_about_the_preset():
    down, up = ring.tuning(VOLTS, [800, 900, 1000, 1100, 1250], 0.83)
    assert down == pytest.approx(20.0)
    assert up == pytest.approx(25.0)


def test_tuning_keeps_its_sides_apart():
    down, up = ring.tuning(VOLTS, [750, 900, 1000, 1100, 1150], 0.83)
    assert (down, up) == (pytest.approx(25.0), pytest.approx(15.0))


@pytest.mark.parametrize("preset", [0.8, 0.35, 1.30])
def test_tuning_needs_the_preset_inside(preset):
    with pytest.raises(ValueError):
        ring.tuning(VOLTS, [800, 900, 1000, 1100, 1250], preset)


def test_normalised_gain_at_the_preset():
    gain = ring.normalised_gain(VOLTS, [800, 900, 1000, 1150, 1250], 0.83)
    assert gain == pytest.approx(250 / 0.475 / 1000)


# overlap of adjacent bands

def test_overlap_is_a_share_of_the_lower_band():
    fast = [900, 1000, 1100, 1200, 1300]
    slow = [800, 850, 950, 1050, 1100]
    assert ring.overlap_pct(fast, slow) == pytest.approx(100 * 200 / 300)
    assert ring.overlap_pct(slow, fast) == pytest.approx(100 * 200 / 300)


def test_overlap_of_separate_bands_is_negative():
    assert ring.overlap_pct([1200, 1400], [800, 1100]) == pytest.approx(-100 * 100 / 300)


@pytest.mark.parametrize("first, second", [
    ([900], [800, 1100]),
    ([900, 1300], [1000, 1000]),
    ([900, np.nan], [800, 1100]),
    ([900, -1300], [800, 1100]),
])
def test_overlap_garbled(first, second):
    with pytest.raises(ValueError):
        ring.overlap_pct(first, second)


def test_tuning_needs_from_the_neighbour_steps():
    needs = ring.tuning_needs([1200, 1000, 900])
    down = [need[0] for need in needs]
    up = [need[1] for need in needs]
    np.testing.assert_allclose(down, [20.0, 10 + 50 / 9, 10.0])
    np.testing.assert_allclose(up, [10.0, 20.0, 10 + 50 / 9])


@pytest.mark.parametrize("presets", [[900, 1000, 1200], [1000, 1000], [1000], [1000, np.nan], [1000, 0]])
def test_tuning_needs_garbled(presets):
    with pytest.raises(ValueError):
        ring.tuning_needs(presets)


# phase spacing and fine states

def test_phase_timing_of_an_ideal_ring():
    spacing, widths = ring.phase_timing(phase_edges(1e-9, 6), 1e-9)
    np.testing.assert_allclose(spacing, [1e-9 / 3] * 3, rtol=1e-9)
    np.testing.assert_allclose(widths, [1e-9 / 6] * 6, rtol=1e-9)


def test_phase_timing_sees_a_late_ph0():
    edges = phase_edges(1e-9, 6, lags=(0.0, 2 / 3 - 0.1, 1 / 3 - 0.1))
    spacing, widths = ring.phase_timing(edges, 1e-9)
    np.testing.assert_allclose(spacing, [0.233e-9, 0.333e-9, 0.433e-9], atol=1e-12)
    assert widths[0] == pytest.approx(1e-9 / 6 - 0.1e-9)
    assert widths[5] == pytest.approx(1e-9 / 6 + 0.1e-9)


def test_phase_timing_sees_the_duty():
    spacing, widths = ring.phase_timing(phase_edges(1e-9, 6, duty=0.45), 1e-9)
    np.testing.assert_allclose(widths, [0.117e-9, 0.217e-9] * 3, atol=1e-12)


def test_phase_timing_refuses_swapped_phases():
    with pytest.raises(ValueError):
        ring.phase_timing(phase_edges(1e-9, 6, lags=(0.0, 1 / 3, 2 / 3)), 1e-9)


def test_phase_timing_garbled():
    edges = phase_edges(1e-9, 6)
    missing = dict(edges)
    del missing["ph2_fall"]
    with pytest.raises(ValueError):
        ring.phase_timing(missing, 1e-9)
    shuffled = dict(edges)
    shuffled["ph1_rise"] = shuffled["ph1_rise"][::-1]
    with pytest.raises(ValueError):
        ring.phase_timing(shuffled, 1e-9)
    with pytest.raises(ValueError):
        ring.phase_timing(phase_edges(1e-9, 1), 1e-9)
    with pytest.raises(ValueError):
        ring.phase_timing(edges, 0.0)


# start-up

def test_settling_time_known_answer():
    periods = np.concatenate(([4e-9, 3e-9, 2.5e-9, 2.2e-9], np.full(10, 2.0e-9)))
    edges = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    assert ring.settling_time(edges, 2e-9, 0.01) == pytest.approx(3e-9 + 11.7e-9)


def test_settling_time_counts_a_late_disturbance():
    periods = np.concatenate(([3e-9], np.full(6, 2.0e-9), [2.5e-9], np.full(6, 2.0e-9)))
    edges = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    assert ring.settling_time(edges, 2e-9, 0.01) == pytest.approx(3e-9 + 3e-9 + 12e-9 + 2.5e-9)


def test_settling_time_garbled():
    with pytest.raises(ValueError):
        ring.settling_time([1e-9, 2e-9, 3e-9], 0.0, 0.01)
    with pytest.raises(ValueError):
        ring.settling_time([1e-9, 2e-9, 3e-9, 3e-9, 4e-9], 0.0, 0.01)
    with pytest.raises(ValueError):
        ring.settling_time(np.arange(10) * 1e-9, 5e-9, 0.01)
    with pytest.raises(ValueError):
        ring.settling_time(1e-9 * np.array([0, 3, 5, 6, 6.5, 6.8]), 0.0, 0.01)
    with pytest.raises(ValueError):
        ring.settling_time(np.arange(10) * 1e-9, 0.0, 2.0)


def test_buffers_named_in_the_schematic_netlist_only():
    schematic = "\n".join(f"X{name[1:].capitalize()} a b c d sky130_fd_pr__pfet_01v8 W=2 L=0.15"
                          for name in ring.BUFFER_PFETS)
    assert ring.buffers_named(".subckt lethe_ring a b\n" + schematic + "\n.ends\n")
    extracted = ".subckt lethe_ring a b\nX0 a b c d sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n"
    assert not ring.buffers_named(extracted)
    # one buffer missing is not enough to split the power
    assert not ring.buffers_named("\n".join(schematic.splitlines()[1:]))


# band search

def falling_presets(top=1100e6, ratio=0.9):
    return [top * ratio ** band for band in range(ring.BANDS)]


def test_count_errors_in_sixths():
    assert ring.count_errors(1000e6, 20) == [0]
    # 1 MHz over 32 cycles of 50 MHz is 3.84 sixths, read as 3 or 4 as the window's ends fall
    assert ring.count_errors(1001e6, 20) == [3, 4]
    assert ring.count_errors(999e6, 20) == [-4, -3]
    assert ring.count_errors(950e6, 20) == [-192]
    assert ring.search_distance(-192) == 48
    assert ring.search_distance(7) == 1
    assert ring.search_distance(5000) == 0x3FF


def test_band_search_picks_the_nearer_of_the_bracketing_bands():
    presets = falling_presets()
    # 1100 x 0.9^3 = 801.9 and x 0.9^4 = 721.7 MHz bracket 750 MHz, and 721.7 is nearer
    assert ring.band_search(presets, 15) == (4, False)
    # 801.9 and 721.7 MHz bracket 800 MHz, and 801.9 is nearer
    assert ring.band_search(presets, 16) == (3, False)


def test_band_search_walks_down_to_band_0():
    # trials 4, 2 and 1 all too slow, so band 0 is counted last
    presets = falling_presets(top=1020e6, ratio=0.93)
    assert ring.band_search(presets, 20) == (0, False)
    presets = falling_presets(top=1001e6, ratio=0.93)
    assert ring.band_search(presets, 20) == (0, False)


def test_band_search_takes_the_faster_band_on_a_tie():
    # 800 MHz +/- 25/24 MHz is 4 sixths either side exactly, one step of the comparison each
    presets = falling_presets()
    presets[3], presets[4] = 800e6 + 25e6 / 24, 800e6 - 25e6 / 24
    assert ring.band_search(presets, 16) == (3, False)
    assert ring.search_outcomes(presets, 16) == [(3, False)]
    presets[3], presets[4] = 800e6 + 50e6 / 24, 800e6 - 25e6 / 24
    assert ring.band_search(presets, 16) == (4, False)
    assert ring.search_outcomes(presets, 16) == [(4, False)]


def test_search_outcomes_hold_both_bands_of_a_near_tie():
    # 900 MHz between 954.5 and 846.0 MHz: 209.28 and 207.36 sixths away, 52 steps against 51 or 52
    presets = [1078.8e6, 954.5e6, 846.0e6, 768.8e6, 696.0e6, 642.1e6, 596.0e6, 553.0e6]
    assert ring.band_search(presets, 18) == (2, False)
    assert ring.search_outcomes(presets, 18) == [(1, False), (2, False)]
    # 1 MHz either side: 3.84 sixths, 0 or 1 step on each side
    presets = falling_presets()
    presets[2], presets[3] = 851e6, 849e6
    assert ring.search_outcomes(presets, 17) == [(2, False), (3, False)]


def test_search_outcomes_of_a_clear_pick_are_the_pick_alone():
    presets = falling_presets()
    for n in ring.logic.N_VALUES:
        outcomes = ring.search_outcomes(presets, n)
        assert ring.band_search(presets, n) in outcomes
    assert ring.search_outcomes(presets, 15) == [(4, False)]


def test_band_search_fails_without_bracketing():
    assert ring.band_search(falling_presets(top=1500e6, ratio=0.99), 10) == (7, True)
    assert ring.band_search(falling_presets(top=900e6), 20) == (0, True)


def test_band_search_follows_the_binary_steps_not_the_nearest_band():
    # band 4 reads too fast out of turn, so the search stays in bands 4 to 7 and picks band 5 (649.5 MHz)
    # for 800 MHz, though band 3 runs at 801.9 MHz
    presets = falling_presets()
    presets[4] = 1010e6
    assert ring.band_search(presets, 16) == (5, False)


def test_band_search_agrees_with_the_nearest_band_on_falling_presets():
    generator = np.random.default_rng(7)
    for _ in range(200):
        presets = np.sort(generator.uniform(400e6, 1400e6, ring.BANDS))[::-1]
        n = int(generator.integers(10, 21))
        band, failed = ring.band_search(presets, n)
        distances = np.abs(presets - n * 50e6)
        if np.sort(distances)[1] - distances.min() > 2e6:
            assert band == int(np.argmin(distances))
        assert failed == (not presets.min() <= n * 50e6 < presets.max())


def search_scenarios():
    """Falling presets with near ties, some with a band out of turn, and the ring's presets at tt."""
    generator = np.random.default_rng(11)
    scenarios = [([1078.8e6, 954.5e6, 846.0e6, 768.8e6, 696.0e6, 642.1e6, 596.0e6, 553.0e6], n)
                 for n in ring.logic.N_VALUES]
    for _ in range(30):
        presets = sorted(generator.uniform(400e6, 1300e6, ring.BANDS), reverse=True)
        if generator.random() < 0.3:
            presets[int(generator.integers(0, ring.BANDS))] = float(generator.uniform(400e6, 1300e6))
        scenarios.append((presets, int(generator.integers(10, 21))))
    for n, band in ((12, 6), (17, 2)):
        for up, down in ((1.0e6, 1.0e6), (1.2e6, 0.9e6), (0.9e6, 1.2e6), (0.2e6, 0.2e6)):
            presets = falling_presets()
            presets[band], presets[band + 1] = n * 50e6 + up, n * 50e6 - down
            scenarios.append((presets, n))
    return [([float(value) for value in presets], n) for presets, n in scenarios]


@cocotb.test()
async def rtl_band_searches(dut):
    """lethe_ctrl's search over flat bands at each scenario's presets, read 450 cycles after enable,
    before loss of lock can start another."""
    scenarios = json.loads(Path(os.environ["SEARCH_SCENARIOS"]).read_text())
    base = harness.model_parameters()

    def flat(presets):
        params = copy.deepcopy(base)
        params.bands = [Tuning([0.0, 1.8], [value, value * (1 + 1e-7)]) for value in presets]
        return params

    bench = harness.Harness(dut, params=flat(scenarios[0][0]))
    await bench.start()
    found = []
    for presets, n in scenarios:
        bench.params = flat(presets)
        await bench.write(harness.CTRL, 0)
        await bench.reset()
        await bench.write(harness.NDIV, n)
        await bench.write(harness.CTRL, harness.ENABLE)
        await bench.run(450)
        band = await bench.read(harness.BAND)
        failed = bool(await bench.status() & harness.BAND_FAIL)
        found.append([band, failed])
    Path(os.environ["SEARCH_RESULTS"]).write_text(json.dumps(found))


def test_band_search_against_the_rtl(tmp_path):
    scenarios = search_scenarios()
    (tmp_path / "scenarios.json").write_text(json.dumps(scenarios))
    env = {"SEARCH_SCENARIOS": str(tmp_path / "scenarios.json"), "SEARCH_RESULTS": str(tmp_path / "found.json"),
           "PYTHONPATH": os.pathsep.join([str(Path(__file__).parent), str(harness.ROOT)])}
    tests, failed, _ = harness.run_cases(tmp_path, "test_ring", "rtl_band_searches", env=env)
    assert (tests, failed) == (1, 0)
    found = json.loads((tmp_path / "found.json").read_text())
    assert len(found) == len(scenarios)
    ties = 0
    for (presets, n), (band, band_fail) in zip(scenarios, found):
        outcomes = ring.search_outcomes(presets, n)
        assert (band, band_fail) in outcomes, f"N {n}, presets {presets}"
        if len(outcomes) == 1:
            assert (band, band_fail) == ring.band_search(presets, n)
        ties += len(outcomes) > 1
    assert ties >= 4


@pytest.mark.parametrize("presets, n", [
    (falling_presets()[:7], 15),
    (falling_presets() + [400e6], 15),
    ([np.nan] + falling_presets()[1:], 15),
    ([-1.0] + falling_presets()[1:], 15),
    (falling_presets(), 9),
    (falling_presets(), 21),
    (falling_presets(), True),
    (falling_presets(), 15.0),
])
def test_band_search_garbled(presets, n):
    with pytest.raises(ValueError):
        ring.band_search(presets, n)


# reach and gain changes

def test_reach_margin_toward_the_nearer_end():
    assert ring.reach_margin_pct([400e6, 600e6, 800e6], 500e6) == pytest.approx(25.0)
    assert ring.reach_margin_pct([400e6, 600e6, 800e6], 700e6) == pytest.approx(100 * (800 / 700 - 1))
    assert ring.reach_margin_pct([400e6, 600e6, 800e6], 380e6) == pytest.approx(100 * (380 / 400 - 1))
    assert ring.reach_margin_pct([400e6, 600e6, 800e6], 880e6) == pytest.approx(-100 * 80 / 880)


@pytest.mark.parametrize("freqs, target", [
    ([400e6], 500e6), ([400e6, np.nan], 500e6), ([400e6, -800e6], 500e6), ([400e6, 800e6], 0.0),
    ([400e6, 800e6], np.nan),
])
def test_reach_margin_garbled(freqs, target):
    with pytest.raises(ValueError):
        ring.reach_margin_pct(freqs, target)


def test_gain_change_keeps_its_sign():
    assert ring.gain_change_pct(400e6, 440e6) == pytest.approx(10.0)
    assert ring.gain_change_pct(440e6, 400e6) == pytest.approx(-100 * 40 / 440)


@pytest.mark.parametrize("gain, neighbour", [(0.0, 400e6), (400e6, -1.0), (np.nan, 400e6), (400e6, np.inf)])
def test_gain_change_garbled(gain, neighbour):
    with pytest.raises(ValueError):
        ring.gain_change_pct(gain, neighbour)


def test_worst_change_by_size_in_both_orders():
    assert ring.worst_change([3.0, -12.0]) == 12.0
    assert ring.worst_change([-12.0, 3.0]) == 12.0
    assert ring.worst_change([12.0, -3.0]) == 12.0
    assert ring.worst_change([-3.0, 12.0]) == 12.0


@pytest.mark.parametrize("changes", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_change_garbled(changes):
    with pytest.raises(ValueError):
        ring.worst_change(changes)


def line_curves(slope=500e6, offset=300e6):
    """Every band the same straight line over the sweep's points."""
    volts = np.array(ring.POINTS)
    return {band: (volts, offset + slope * volts) for band in range(ring.BANDS)}


def quadratic(a, b, c):
    """f = a + b v + c v^2, its lock voltage for a target by the quadratic formula, and its gain 2 c v + b."""
    def lock(target):
        return (-b + np.sqrt(b * b - 4 * c * (a - target))) / (2 * c)
    return (lambda v: a + b * v + c * v * v), lock, (lambda v: b + 2 * c * v)


def test_locks_on_a_straight_line():
    curves = line_curves()
    chosen = [ring.Pick(n, 2, False, 0.0) for n in (12, 13)]
    for lock in ring.lock_gains(curves, chosen):
        assert lock.volts[lock.n] == pytest.approx((lock.n * 50e6 - 300e6) / 500e6)
        assert lock.gains[lock.n] == pytest.approx(500e6)
        assert lock.changes == {lock.n - 1: pytest.approx(0, abs=1e-9), lock.n + 1: pytest.approx(0, abs=1e-9)}
        assert lock.problem is None


@pytest.mark.parametrize("a, c", [(250e6, 300e6), (450e6, -150e6)])
def test_locks_on_a_quadratic(a, c):
    frequency, lock, gain = quadratic(a, 400e6, c)
    volts = np.array(ring.POINTS)
    curves = {3: (volts, frequency(volts))}
    [result] = ring.lock_gains(curves, [ring.Pick(13, 3, False, 0.0)])
    for m in (12, 13, 14):
        assert result.volts[m] == pytest.approx(lock(m * 50e6), abs=1e-9)
        assert result.gains[m] == pytest.approx(gain(lock(m * 50e6)), rel=1e-9)
    for m in (12, 14):
        expected = 100 * (gain(lock(m * 50e6)) / gain(lock(650e6)) - 1)
        assert result.changes[m] == pytest.approx(expected, rel=1e-6)
    # a rising gain grows toward N + 1, a falling one shrinks
    assert np.sign(result.changes[14]) == np.sign(c)
    assert np.sign(result.changes[12]) == -np.sign(c)


def test_locks_on_a_quadratic_by_hand():
    # f = 410 + 280 v + 200 v^2 MHz: 600 MHz at 0.5 V with 480 MHz/V, 650 MHz at 0.6 V with 520 MHz/V
    volts = np.array(ring.POINTS)
    curves = {3: (volts, 410e6 + 280e6 * volts + 200e6 * volts ** 2)}
    [result] = ring.lock_gains(curves, [ring.Pick(12, 3, False, 0.0)])
    assert result.volts[12] == pytest.approx(0.5)
    assert result.gains[12] == pytest.approx(480e6)
    assert result.volts[13] == pytest.approx(0.6)
    assert result.gains[13] == pytest.approx(520e6)
    assert result.changes[13] == pytest.approx(100 / 12)


def test_locks_report_an_unreached_neighbour():
    curves = line_curves()
    # the line runs 475 to 950 MHz, so N 19 has no lock point and N 20 none
    [result] = ring.lock_gains(curves, [ring.Pick(19, 0, False, 0.0)])
    assert 18 in result.changes and 20 not in result.changes
    assert "N 20" in result.problem


def test_locks_refuse_a_falling_band():
    volts = np.array(ring.POINTS)
    curves = {1: (volts, np.array([900e6, 850e6, 800e6, 820e6, 840e6]))}
    [result] = ring.lock_gains(curves, [ring.Pick(16, 1, False, 0.0)])
    assert result.changes == {} and "does not rise" in result.problem


def knee(volts, low=780e6, slope=800e6, knee_volts=0.5, width=0.07):
    """A starved ring's curve: the floor's frequency, then the V-to-I device turning on."""
    volts = np.asarray(volts, dtype=float)
    return low + slope * width * np.logaddexp(0, (volts - knee_volts) / width)


def knee_gain(volts, slope=800e6, knee_volts=0.5, width=0.07):
    return slope / (1 + np.exp(-(volts - knee_volts) / width))


def knee_changes(curves, ns):
    chosen = [ring.Pick(n, 0, False, 0.0) for n in ns]
    return {lock.n: lock.changes for lock in ring.lock_gains(curves, chosen)}


def true_knee_changes(ns):
    from scipy.optimize import brentq
    where = {m: brentq(lambda v: knee(v) - m * 50e6, 0.0, 2.0) for m in range(min(ns) - 1, max(ns) + 2)}
    return {n: {m: 100 * (knee_gain(where[m]) / knee_gain(where[n]) - 1) for m in ring.neighbours(n)} for n in ns}


KNEE_NS = [17, 18, 19, 20]


def test_the_sweep_alone_misjudges_the_gain_change_at_a_knee():
    volts = np.array(ring.POINTS)
    coarse = knee_changes({0: (volts, knee(volts))}, KNEE_NS)
    truth = true_knee_changes(KNEE_NS)
    # N 18 to 19 changes by 7.9 %, and the five points alone read over 10 %
    assert truth[18][19] < 9
    assert coarse[18][19] > 10


def test_lock_points_bring_the_gain_change_close():
    volts = np.array(ring.POINTS)
    chosen = [ring.Pick(n, 0, False, 0.0) for n in KNEE_NS]
    placed = ring.lock_targets({0: (volts, knee(volts))}, chosen)[0]
    every = np.sort(np.append(volts, [where for where, _ in placed]))
    truth = true_knee_changes(KNEE_NS)
    refined = knee_changes({0: (every, knee(every))}, KNEE_NS)
    for n in KNEE_NS:
        for m in truth[n]:
            assert refined[n][m] == pytest.approx(truth[n][m], abs=0.5 + 0.05 * abs(truth[n][m]))


def test_lock_targets_skip_points_near_a_run():
    curves = line_curves()
    # N 12 locks at 0.6 V, within 25 mV of the run at 0.59 V
    chosen = [ring.Pick(n, 2, False, 0.0) for n in (12, 13)]
    placed = ring.lock_targets(curves, chosen)[2]
    np.testing.assert_allclose([where for where, _ in placed], [0.5, 0.7, 0.8])
    np.testing.assert_allclose([freq for _, freq in placed], [550e6, 650e6, 700e6])


def test_picks_need_every_band():
    curves = line_curves()
    del curves[7]
    with pytest.raises(ValueError):
        ring.picks(curves)


def test_report_counts_unreached_and_failed_apart(capsys):
    chosen = [ring.Pick(10, 7, True, 12.0), ring.Pick(11, 7, False, -3.0), ring.Pick(12, 6, False, 20.0),
              ring.Pick(12, 5, False, 22.0, primary=False)]
    locks = [ring.Lock(10, 7, {10: 0.5, 11: 0.6}, {10: 4e8, 11: 4.4e8}, {11: 10.0}, None),
             ring.Lock(11, 7, {}, {}, {}, "band 7 does not reach N 11 inside the window"),
             ring.Lock(12, 6, {11: 0.5, 12: 0.6, 13: 0.7}, {11: 5e8, 12: 5e8, 13: 4e8}, {11: 0.0, 13: -20.0}, None),
             ring.Lock(12, 5, {12: 0.6}, {12: 5e8}, {11: 3.0, 13: -2.0}, None)]
    ring.report_locks(chosen, locks)
    out, err = capsys.readouterr()
    assert "search_band_n12 = 6\nsearch_bands_n12 = 2\n" in out
    assert "reach_margin_n12_b5_pct = 22.0\n" in out
    assert "band_search_unreached = 1\n" in out
    assert "band_search_failed = 1\n" in out
    assert "reach_margin_min_pct = -3.0\n" in out
    assert "gain_change_unjudged = 1\n" in out
    assert "gain_change_max_pct" not in out
    assert "N = 11 inside" in err and "N = 10 at the preset" in err


def test_report_gives_the_largest_change_when_every_pair_is_judged(capsys):
    chosen = [ring.Pick(19, 0, False, 8.0), ring.Pick(20, 0, False, 5.0), ring.Pick(20, 1, False, 2.0, False)]
    locks = [ring.Lock(19, 0, {}, {}, {18: 4.0, 20: -12.5}, None), ring.Lock(20, 0, {}, {}, {19: 14.3}, None),
             ring.Lock(20, 1, {}, {}, {19: -16.0}, None)]
    ring.report_locks(chosen, locks)
    out, _ = capsys.readouterr()
    assert "gain_change_unjudged = 0\n" in out
    assert "gain_change_max_pct = 16.00\n" in out
    assert "gain_change_n19_b0_up_pct = -12.50\n" in out


def write_wave(path, rises, period, t_stop, step=1e-12):
    """ph0, ph1 and ph2 as square waves from rising edges on the time grid, and a flat supply current, as wrdata writes them."""
    time = np.arange(int(round(t_stop / step))) * step
    ph0 = np.zeros_like(time)
    for rise in rises:
        start = int(round(rise / step))
        ph0[start:start + int(round(period / 2 / step))] = 1.8
    columns = [time, ph0, time, np.roll(ph0, 30), time, np.roll(ph0, 60), time, np.full_like(time, -1e-3)]
    np.savetxt(path, np.column_stack(columns))


def test_analyse_keeps_the_same_periods_whatever_the_record_length(tmp_path):
    class Context:
        vdd = 1.8

    period = 1e-9
    # the second period runs 0.4 % short, as a ring's does from its operating point
    rises = np.concatenate(([0.3e-9, 1.3e-9, 2.296e-9], 2.296e-9 + period * np.arange(1, 7)))
    freqs = []
    for count, t_stop in ((7, 6.8e-9), (8, 7.6e-9), (9, 8.6e-9)):
        path = tmp_path / f"wave{count}.txt"
        write_wave(path, rises[:count], period, t_stop)
        freqs.append(ring.analyse(Context, 0, 0.8, path).freq)
    assert freqs[0] == pytest.approx(5 / (rises[6] - rises[1]), rel=1e-6)
    assert freqs[1] == freqs[0] and freqs[2] == freqs[0]
