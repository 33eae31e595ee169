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


def test_stretched_staircase_holds_every_window_longer():
    plain, long = blocks.tuning_steps(), blocks.tuning_steps(4)
    assert [step[0] for step in plain] == [step[0] for step in long] == list(blocks.TUNING_VOLTS)
    for (_, _, start, stop), (_, _, long_start, long_stop) in zip(plain[1:], long[1:]):
        assert long_stop - long_start == pytest.approx(4 * (stop - start))
    assert long[0][3] - long[0][2] == pytest.approx(4 * (plain[0][3] - plain[0][2]))
    for steps in (plain, long):
        assert all(last[3] == step[1] for last, step in zip(steps, steps[1:]))
        assert all(start < measured < stop for _, start, measured, stop in steps)


def test_fit_band_stretches_a_slow_band_and_gives_up_after_the_last(monkeypatch, tmp_path):
    class Context:
        workdir = tmp_path
        vdd = 1.8

    stretches = []

    def fake_deck(ctx, band, max_step, name, stretch=1):
        stretches.append(stretch)
        return ""

    def short(*args):
        raise blocks.ShortPlateau("only 2 ph0 edges")

    monkeypatch.setattr(blocks, "tuning_deck", fake_deck)
    monkeypatch.setattr(blocks, "ngspice", lambda ctx, name, deck: 1.0)
    monkeypatch.setattr(blocks.measure, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(blocks, "plateau_figures", short)
    with pytest.raises(blocks.ShortPlateau):
        blocks.fit_band(Context(), 7, 1e-11)
    assert stretches == list(blocks.TUNING_STRETCHES)

    stretches.clear()
    calls = []

    def long_enough(wave, vdd, start, stop):
        calls.append(stop - start)
        if len(stretches) < 2:
            raise blocks.ShortPlateau("only 2 ph0 edges")
        return 1e8 * (1 + len(calls)), [0.0] * 6, [], 0.0

    monkeypatch.setattr(blocks, "plateau_figures", long_enough)
    fit, cpu = blocks.fit_band(Context(), 7, 1e-11)
    assert stretches == [1, 2]
    assert cpu == 2.0
    assert len(fit.freqs) == len(blocks.TUNING_VOLTS)
