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
