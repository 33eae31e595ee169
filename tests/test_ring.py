import numpy as np
import pytest

from lethe import measure, ring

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
