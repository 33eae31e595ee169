from pathlib import Path

import numpy as np
import pytest

from lethe import blocks


def late_charge_record(offsets, i_up, i_down, late_share, static):
    """Charges of a run whose pump gives back a share of each pulse in the next cycle."""
    charges, carried = [], 0.0
    for offset in offsets:
        pulse = offset * (i_up if offset > 0 else i_down)
        charges.append(static + (1 + late_share) * pulse + carried)
        carried = -late_share * pulse
    return np.array(charges)


def test_interleave_zeros_puts_a_zero_after_every_offset():
    sequence = blocks.interleave_zeros([3e-9, -1.5e-9])
    assert list(sequence) == [3e-9, 0.0, -1.5e-9, 0.0, 0.0]


def test_owed_charges_give_back_the_late_part():
    swept = np.array([3e-9, -3e-9, 1.5e-9, -1.5e-9])
    record = late_charge_record(blocks.interleave_zeros(swept), 30e-6, 30e-6, 0.05, 1e-15)
    owed, static = blocks.owed_charges(record)
    assert static == pytest.approx(1e-15)
    assert owed == pytest.approx(swept * 30e-6 + 1e-15, abs=1e-18)


@pytest.mark.parametrize("i_up, i_down", [(25e-6, 30e-6), (30e-6, 25e-6)])
def test_owed_charges_keep_unequal_sides_apart(i_up, i_down):
    swept = np.array([3e-9, -3e-9])
    record = late_charge_record(blocks.interleave_zeros(swept), i_up, i_down, 0.1, 0.0)
    owed, _ = blocks.owed_charges(record)
    assert owed[0] / swept[0] == pytest.approx(i_up)
    assert owed[1] / swept[1] == pytest.approx(i_down)


def test_back_to_back_offsets_part_the_sides():
    # without the zero cycles the late part of the up pulse lands in the down cycle
    swept = np.array([3e-9, -3e-9, 0.0])
    record = late_charge_record(swept, 30e-6, 30e-6, 0.05, 0.0)
    assert abs(record[1] / swept[1]) > 1.04 * abs(record[0] / swept[0])


@pytest.mark.parametrize("charges", [[], [1e-15, 2e-15], [1e-15, np.nan, 0.0], [[1e-15, 0.0, 0.0]]])
def test_owed_charges_refuse_garbled_runs(charges):
    with pytest.raises(ValueError):
        blocks.owed_charges(charges)


def ring_wave(freq, t_stop, vdd=1.8, step=5e-12):
    """Square phases of a three-stage ring, ph2 a third and ph1 two thirds of a period behind ph0, and fb
    rising 0.3 ns after every twentieth rising edge of ph0."""
    time = np.arange(0.0, t_stop, step)
    phase = time * freq

    def square(lag):
        return vdd * (((phase - lag) % 1.0) < 0.5)

    fb = vdd * (((phase - 0.3e-9 * freq) % 20.0) < 10.0)
    return {"time": time, "ph0": square(0.0), "ph1": square(2 / 3), "ph2": square(1 / 3), "fb": fb}


def test_tuning_stop_holds_the_periods_after_the_settling_time():
    assert blocks.tuning_stop(500e6) == pytest.approx(blocks.TUNING_SETTLE + 12e-9)
    assert blocks.tuning_stop(500e6, 2) == pytest.approx(blocks.TUNING_SETTLE + 24e-9)
    assert blocks.tuning_stop(500e6, 1, divider=True) == pytest.approx((blocks.N_DIV + 3) * 2e-9)


@pytest.mark.parametrize("guess, stretch", [(0.0, 1), (-5e8, 1), (np.nan, 1), (5e8, 0)])
def test_tuning_stop_refuses_a_garbled_guess(guess, stretch):
    with pytest.raises(ValueError):
        blocks.tuning_stop(guess, stretch)


def test_divider_delays_take_the_ph0_edge_before_each_fb_edge():
    delays = blocks.divider_delays([0.0, 1e-9, 2e-9, 3e-9], [-0.5e-9, 1.3e-9, 2.25e-9, 3.5e-9])
    assert delays == pytest.approx([0.3e-9, 0.25e-9])
    assert blocks.divider_delays([1e-9], [1.3e-9]) == []


def test_plateau_figures_read_a_known_ring():
    wave = ring_wave(500e6, 60e-9)
    freq, thresholds, delays, drift = blocks.plateau_figures(wave, 1.8, 10e-9, 60e-9, 6)
    assert freq == pytest.approx(500e6, rel=1e-4)
    assert thresholds == pytest.approx([0, 1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6], abs=1e-3)
    assert delays == pytest.approx([0.3e-9], abs=5e-12)
    assert drift == pytest.approx(0.0, abs=1e-3)


def test_plateau_figures_refuse_a_short_window_and_swapped_phases():
    wave = ring_wave(500e6, 60e-9)
    with pytest.raises(blocks.ShortPlateau):
        blocks.plateau_figures(wave, 1.8, 10e-9, 18e-9, 6)
    wave["ph1"], wave["ph2"] = wave["ph2"], wave["ph1"]
    with pytest.raises(blocks.SimulationError):
        blocks.plateau_figures(wave, 1.8, 10e-9, 60e-9, 6)


class FakeContext:
    vdd = 1.8
    corner = "tt"

    def __init__(self, workdir):
        self.workdir = workdir

    def includes(self):
        return "* models"


def fake_points(monkeypatch, short_until, freqs=(3e8, 3.5e8, 4e8, 4.5e8, 5e8)):
    """Runs of fake points, where a point is short until its stretch reaches short_until[index]."""
    runs, stops = [], {}
    monkeypatch.setattr(blocks, "ngspice", lambda ctx, name, deck: runs.append(deck) or 1.0)
    monkeypatch.setattr(blocks.measure, "read_wrdata",
                        lambda path, names: {"name": Path(path).stem, "time": None, "ph0": None, "fb": None})
    monkeypatch.setattr(blocks.measure, "crossings", lambda time, values, level, sense: np.array([0.0, 1e-9, 2e-9]))
    monkeypatch.setattr(blocks, "divider_delays", lambda ph0, fb: [3e-10])
    seen = {}

    def figures(wave, vdd, start, stop, least_edges):
        index = int(wave["name"].rsplit("_", 1)[1])
        seen[index] = seen.get(index, 0) + 1
        stops[index] = stop
        if seen[index] < short_until[index]:
            raise blocks.ShortPlateau("too few edges")
        return freqs[index], [0.0, 0.1, 0.3, 0.5, 0.7, 0.9], [], 0.001 * (index - 2)

    monkeypatch.setattr(blocks, "plateau_figures", figures)
    monkeypatch.setattr(blocks, "tuning_deck",
                        lambda ctx, band, points, name: [f"{name}_{point[0]}" for point in points])
    return runs, stops


def test_fit_band_reruns_only_the_short_points(monkeypatch, tmp_path):
    runs, stops = fake_points(monkeypatch, [1, 3, 1, 1, 1])
    fit, cpu = blocks.fit_band(FakeContext(tmp_path), 7, [5e-11] * 5, [2.5e8] * 5)
    assert runs == [[f"tuning_band_7_{index}" for index in range(5)], ["tuning_band_7_1"], ["tuning_band_7_1"]]
    assert cpu == 3.0
    assert fit.freqs == [3e8, 3.5e8, 4e8, 4.5e8, 5e8]
    assert fit.drift == pytest.approx(-0.002)
    assert stops[1] == pytest.approx(blocks.tuning_stop(2.5e8, 4))
    assert stops[2] > stops[0]


def test_fit_band_gives_up_after_the_last_stretch(monkeypatch, tmp_path):
    runs, _ = fake_points(monkeypatch, [1, 1, 1, 1, 4])
    with pytest.raises(blocks.ShortPlateau):
        blocks.fit_band(FakeContext(tmp_path), 7, [5e-11] * 5, [2.5e8] * 5)
    assert len(runs) == len(blocks.TUNING_STRETCHES)


def test_fit_band_refuses_a_falling_curve(monkeypatch, tmp_path):
    fake_points(monkeypatch, [1] * 5, freqs=(3e8, 3.5e8, 3.4e8, 4.5e8, 5e8))
    with pytest.raises(blocks.SimulationError):
        blocks.fit_band(FakeContext(tmp_path), 7, [5e-11] * 5, [2.5e8] * 5)


def test_fit_band_needs_an_fb_edge(monkeypatch, tmp_path):
    fake_points(monkeypatch, [1] * 5)
    monkeypatch.setattr(blocks, "divider_delays", lambda ph0, fb: [])
    with pytest.raises(blocks.SimulationError):
        blocks.fit_band(FakeContext(tmp_path), 7, [5e-11] * 5, [2.5e8] * 5)


def band(freqs):
    return blocks.BandFit(0, list(blocks.TUNING_VOLTS), list(freqs), [], [], 0.0)


def test_band_guesses_follow_the_ratio_of_the_bands_before():
    assert blocks.band_guesses([]) == [blocks.FIRST_BAND_GUESS] * 5
    first = band([1e9, 1.2e9, 1.4e9, 1.6e9, 1.8e9])
    assert blocks.band_guesses([first]) == pytest.approx([blocks.BAND_RATIO_GUESS * f for f in first.freqs])
    second = band([0.7e9, 0.9e9, 1.05e9, 1.2e9, 1.35e9])
    expected = [blocks.BAND_RATIO_MARGIN * b * b / a for a, b in zip(first.freqs, second.freqs)]
    assert blocks.band_guesses([first, second]) == pytest.approx(expected)
    # a slower band before a faster one is capped at the faster band itself
    assert blocks.band_guesses([second, first]) == pytest.approx([blocks.BAND_RATIO_MARGIN * f for f in first.freqs])


@pytest.mark.parametrize("freqs", [[1e9] * 4, [1e9, 1.2e9, np.nan, 1.6e9, 1.8e9], [0.0, 1.2e9, 1.4e9, 1.6e9, 1.8e9]])
def test_band_guesses_refuse_a_garbled_band(freqs):
    with pytest.raises(blocks.SimulationError):
        blocks.band_guesses([band(freqs)])


def test_tuning_deck_runs_every_point_from_its_own_operating_point(tmp_path):
    points = [(0, 0.35, 5e-11, 3e-8), (3, 1.05, 3e-11, 2e-8)]
    deck = blocks.tuning_deck(FakeContext(tmp_path), 5, points, "tuning_band_5")
    lines = deck.splitlines()
    assert lines[0].startswith("lethe oscillator band 5")
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5.000000e-11 3.000000e-08 0 5.000e-11",
                                                                     "tran 3.000000e-11 2.000000e-08 0 3.000e-11"]
    assert [line for line in lines if line.startswith("alter ")] == ["alter @vforce[dc] = 0.3500",
                                                                      "alter @vforce[dc] = 1.0500"]
    assert deck.count(f"wrdata {tmp_path}/tuning_band_5_0.txt") == 1
    assert deck.count(f"wrdata {tmp_path}/tuning_band_5_3.txt") == 1
    assert ".ic v(xvco.s0)=0" in lines and "uic" not in deck


def test_fit_band_removes_the_output_of_an_earlier_run(monkeypatch, tmp_path):
    stale = tmp_path / "tuning_band_7_0.txt"
    stale.write_text("0 0 0 0 0 0 0 0\n")
    fake_points(monkeypatch, [1] * 5)
    seen = []
    monkeypatch.setattr(blocks, "ngspice", lambda ctx, name, deck: seen.append(stale.exists()) or 1.0)
    blocks.fit_band(FakeContext(tmp_path), 7, [5e-11] * 5, [2.5e8] * 5)
    assert seen == [False]
