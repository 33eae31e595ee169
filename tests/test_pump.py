import numpy as np
import pytest

from lethe import measure, noise, pump

F_REF = 50e6


def ripple_record(amplitude, drift=0.0, cycles=4, harmonic=0.0, phase=0.3, points=3000, seed=1):
    """vctrl of 0.8 V with a ripple at F_REF, a third harmonic, a drift in V/s, on uneven time points."""
    rng = np.random.default_rng(seed)
    stop = (cycles + 0.5) / F_REF
    time = np.concatenate(([0.0], np.sort(rng.uniform(0, stop, points)), [stop]))
    omega = 2 * np.pi * F_REF
    volts = (0.8 + amplitude * np.sin(omega * time + phase) + harmonic * np.cos(3 * omega * time)
             + drift * time)
    return time, volts


# reference spur

def test_spur_of_a_known_ripple():
    time, volts = ripple_record(1e-3, cycles=3)
    # 700 MHz/V and 1 mV at 50 MHz: beta = 0.014, sidebands at beta / 2
    expected = 20 * np.log10(700e6 * 1e-3 / (2 * F_REF))
    spur = measure.reference_spur_dbc(time, volts, F_REF, 700e6, 0.0, 3)
    assert spur == pytest.approx(expected, abs=0.05)
    assert spur == pytest.approx(-43.10, abs=0.05)


def test_spur_ignores_drift_and_harmonics():
    time, volts = ripple_record(1e-3, drift=2e3, harmonic=5e-3, cycles=4)
    expected = 20 * np.log10(700e6 * 1e-3 / (2 * F_REF))
    assert measure.reference_spur_dbc(time, volts, F_REF, 700e6, 1e-9, 3) == pytest.approx(expected, abs=0.05)


def test_spur_catches_a_factor_of_two():
    time, volts = ripple_record(2e-3)
    small = measure.reference_spur_dbc(*ripple_record(1e-3), F_REF, 700e6, 0.0, 2)
    large = measure.reference_spur_dbc(time, volts, F_REF, 700e6, 0.0, 2)
    assert large - small == pytest.approx(6.02, abs=0.05)
    assert measure.reference_spur_dbc(time, volts, F_REF, 350e6, 0.0, 2) == pytest.approx(small, abs=0.05)


@pytest.mark.parametrize("change", [
    dict(f_ref=0), dict(kvco=-700e6), dict(cycles=1), dict(cycles=2.0), dict(t_start=-1e-9),
    dict(t_start=6e-8),
])
def test_spur_refuses_bad_arguments(change):
    time, volts = ripple_record(1e-3)
    arguments = dict(time=time, v_ctrl=volts, f_ref=F_REF, kvco=700e6, t_start=0.0, cycles=2)
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(**arguments)


def test_spur_refuses_garbled_records():
    time, volts = ripple_record(1e-3)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(time[::-1], volts, F_REF, 700e6, 0.0, 2)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(time, volts[:-1], F_REF, 700e6, 0.0, 2)
    broken = volts.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(time, broken, F_REF, 700e6, 0.0, 2)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(time, np.full_like(time, 0.8), F_REF, 700e6, 0.0, 2)


# charge per cycle

def filter_record(charges, c1=32e-12, c2=3.2e-12, r=10e3, v0=0.8, step=10e-12):
    """The filter driven by a 0.5 ns pulse of each charge at every reference edge (10 ns, 30 ns, ...)."""
    time = np.arange(0.0, (len(charges) + 1) / F_REF, step)
    v_ctrl = np.empty_like(time)
    v_zero = np.empty_like(time)
    vc, vz = v0, v0
    edges = 10e-9 + np.arange(len(charges)) / F_REF
    for index, t in enumerate(time):
        current = 0.0
        for edge, charge in zip(edges, charges):
            if edge <= t < edge + 0.5e-9:
                current = charge / 0.5e-9
        flow = (vc - vz) / r
        vc += step * (current - flow) / c2
        vz += step * flow / c1
        v_ctrl[index], v_zero[index] = vc, vz
    return time, v_ctrl, v_zero


def test_cycle_charges_known_answer():
    charges = [48e-15, -96e-15, 0.0, 144e-15]
    time, v_ctrl, v_zero = filter_record(charges)
    instants = np.arange(len(charges) + 1) / F_REF
    measured = measure.cycle_charges(time, v_ctrl, v_zero, 32e-12, 3.2e-12, instants)
    np.testing.assert_allclose(measured, charges, atol=0.3e-15)


def test_cycle_charges_catch_swapped_capacitors():
    charges = [48e-15, 48e-15]
    time, v_ctrl, v_zero = filter_record(charges)
    instants = np.array([0, 5e-9, 1 / F_REF])
    good = measure.cycle_charges(time, v_ctrl, v_zero, 32e-12, 3.2e-12, instants)
    swapped = measure.cycle_charges(time, v_ctrl, v_zero, 3.2e-12, 32e-12, instants)
    assert good.sum() == pytest.approx(48e-15, abs=0.3e-15)
    assert abs(swapped.sum() - 48e-15) > 10e-15


def test_cycle_charges_refuse_garbled_input():
    time, v_ctrl, v_zero = filter_record([48e-15])
    with pytest.raises(ValueError):
        measure.cycle_charges(time, v_ctrl, v_zero[:-1], 32e-12, 3.2e-12, [0, 1e-8])
    with pytest.raises(ValueError):
        measure.cycle_charges(time, v_ctrl, v_zero, 0.0, 3.2e-12, [0, 1e-8])
    with pytest.raises(ValueError):
        measure.cycle_charges(time, v_ctrl, v_zero, 32e-12, 3.2e-12, [1e-8, 0])
    with pytest.raises(ValueError):
        measure.cycle_charges(time, v_ctrl, v_zero, 32e-12, 3.2e-12, [0, 1e-6])


# transfer slopes

OFFSETS = np.array([-3, -2, -1, 0, 1, 2, 3]) * 1e-9


def transfer(up, down, static=1e-15):
    return np.where(OFFSETS > 0, up * OFFSETS, down * OFFSETS) + static


def test_transfer_slopes_known_answer():
    up, down = measure.transfer_slopes(OFFSETS, transfer(48e-6, 46e-6))
    assert up == pytest.approx(48e-6, rel=1e-9)
    assert down == pytest.approx(46e-6, rel=1e-9)


def test_transfer_slopes_keep_their_sides():
    up, down = measure.transfer_slopes(OFFSETS, transfer(46e-6, 48e-6))
    assert (up, down) == (pytest.approx(46e-6), pytest.approx(48e-6))
    up, down = measure.transfer_slopes(OFFSETS[::-1], transfer(46e-6, 48e-6)[::-1])
    assert (up, down) == (pytest.approx(46e-6), pytest.approx(48e-6))


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS[3:], transfer(48e-6, 48e-6)[3:]),
    (OFFSETS[:4], transfer(48e-6, 48e-6)[:4]),
    (OFFSETS, transfer(48e-6, 48e-6)[:-1]),
    (np.where(OFFSETS == 0, np.nan, OFFSETS), transfer(48e-6, 48e-6)),
    (np.array([-1e-9, 0, 0, 1e-9]), np.zeros(4)[:3]),
])
def test_transfer_slopes_refuse_bad_input(offsets, charges):
    with pytest.raises(ValueError):
        measure.transfer_slopes(offsets, charges)


# worst of a set

def test_largest_magnitude_keeps_sign_in_both_orders():
    assert measure.largest_magnitude([1.5, -3.2, 2.0]) == -3.2
    assert measure.largest_magnitude([-1.5, 3.2, -2.0]) == 3.2
    assert measure.largest_magnitude([3.2, -1.5]) == 3.2
    assert measure.largest_magnitude([-1.5, 3.2]) == 3.2
    with pytest.raises(ValueError):
        measure.largest_magnitude([])
    with pytest.raises(ValueError):
        measure.largest_magnitude([1.0, np.nan])


# frequency

def test_mean_frequency_known_answer():
    edges = 3e-9 + np.arange(40) * 1.0e-9
    assert measure.mean_frequency(edges, 10e-9, 40e-9) == pytest.approx(1e9, rel=1e-12)
    edges = 3e-9 + np.arange(40) * 2.0e-9
    assert measure.mean_frequency(edges, 10e-9, 80e-9) == pytest.approx(500e6, rel=1e-12)


def test_mean_frequency_refuses_bad_input():
    edges = 3e-9 + np.arange(40) * 1.0e-9
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 10e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges[::-1], 10e-9, 40e-9)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 40e-9, 10e-9)


# offset in lock

def test_lock_offset_known_answer():
    # 45 uA on both sides and +4.5 fC at zero: the loop settles 100 ps early
    charges = 45e-6 * OFFSETS + 4.5e-15
    assert pump.lock_offset(OFFSETS, charges) == pytest.approx(-100e-12, abs=0.01e-12)
    assert pump.lock_offset(OFFSETS, charges - 9e-15) == pytest.approx(100e-12, abs=0.01e-12)


def test_lock_offset_uses_the_slope_of_its_side():
    # -2 fC at zero with 40 uA up and 80 uA down settles on the up side
    charges = transfer(40e-6, 80e-6, -2e-15)
    assert pump.lock_offset(OFFSETS, charges) == pytest.approx(50e-12, abs=0.01e-12)
    assert pump.lock_offset(OFFSETS, transfer(80e-6, 40e-6, -2e-15)) == pytest.approx(25e-12, abs=0.01e-12)
    assert pump.lock_offset(OFFSETS, transfer(40e-6, 80e-6, 2e-15)) == pytest.approx(-25e-12, abs=0.01e-12)


def test_lock_offset_in_any_order():
    charges = 45e-6 * OFFSETS + 4.5e-15
    order = [4, 0, 6, 2, 3, 5, 1]
    assert pump.lock_offset(OFFSETS[order], charges[order]) == pytest.approx(-100e-12, abs=0.01e-12)
    assert pump.lock_offset(OFFSETS[::-1], charges[::-1]) == pytest.approx(-100e-12, abs=0.01e-12)
    assert pump.lock_offset(OFFSETS, 45e-6 * OFFSETS) == 0.0


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS, -45e-6 * OFFSETS),
    (OFFSETS, 45e-6 * OFFSETS + 200e-15),
    (OFFSETS, 45e-6 * OFFSETS - 200e-15),
    (OFFSETS, np.where(OFFSETS == -2e-9, 50e-15, 45e-6 * OFFSETS)),
    (OFFSETS, (45e-6 * OFFSETS)[:-1]),
    (np.where(OFFSETS == 1e-9, 0.0, OFFSETS), 45e-6 * OFFSETS),
    (OFFSETS, np.where(OFFSETS == 0, np.nan, 45e-6 * OFFSETS)),
    ([0.0], [0.0]),
    ("garbled", [0.0]),
])
def test_lock_offset_refuses_bad_input(offsets, charges):
    with pytest.raises(ValueError):
        pump.lock_offset(offsets, charges)


# setting from the plan's current equation

FILTER = (10e3, 31.7e-12, 3.3e-12)


def test_calibrated_setting_gives_the_bandwidth():
    setting = pump.calibrated_setting(600e6, FILTER, n=20)
    assert noise.bandwidth(600e6, setting.current, 20, *FILTER) == pytest.approx(2.5e6, rel=0.01)
    assert (setting.range_bit, setting.code) == (0, round(setting.current / 0.75e-6))
    assert 16 <= setting.code <= 63


def test_calibrated_setting_scales_with_gain_and_n():
    base = pump.calibrated_setting(600e6, FILTER, n=20).current
    assert pump.calibrated_setting(300e6, FILTER, n=20).current == pytest.approx(2 * base, rel=1e-6)
    assert pump.calibrated_setting(600e6, FILTER, n=10).current == pytest.approx(base / 2, rel=1e-6)


def test_calibrated_setting_moves_to_range_one_and_refuses_the_rest():
    high = pump.calibrated_setting(300e6, FILTER, n=20)
    assert high.range_bit == 1 and high.code == round(high.current / 1.5e-6)
    with pytest.raises(ValueError):
        pump.calibrated_setting(2e9, FILTER, n=20)
    with pytest.raises(ValueError):
        pump.calibrated_setting(30e6, FILTER, n=20)
    with pytest.raises(ValueError):
        pump.calibrated_setting(-600e6, FILTER, n=20)
    with pytest.raises(ValueError):
        pump.calibrated_setting(600e6, (10e3, np.nan, 3.3e-12), n=20)


# parting and the late charge

def test_parting_known_answer_and_sign():
    assert pump.parting_pct(51e-6, 49e-6) == pytest.approx(4.0)
    assert pump.parting_pct(49e-6, 51e-6) == pytest.approx(-4.0)
    assert pump.parting_pct(60e-6, 30e-6) == pytest.approx(200 / 3)
    with pytest.raises(ValueError):
        pump.parting_pct(-49e-6, 51e-6)
    with pytest.raises(ValueError):
        pump.parting_pct(49e-6, np.nan)


def test_owed_points_add_the_late_charge():
    offsets = [-2e-9, 2e-9]
    # 10 % of each pulse lands in the next cycle, over a static charge of 1 fC
    charges = [-0.9 * 80e-15 + 1e-15, 0.9 * 100e-15 + 1e-15]
    followers = [-0.1 * 80e-15 + 1e-15, 0.1 * 100e-15 + 1e-15]
    points = pump.owed_points(offsets, charges, followers, 1e-15)
    assert points[0] == (0.0, 1e-15)
    assert points[1][1] == pytest.approx(-80e-15 + 1e-15, abs=1e-20)
    assert points[2][1] == pytest.approx(100e-15 + 1e-15, abs=1e-20)
    up, down = measure.transfer_slopes(*zip(*points))
    assert (up, down) == (pytest.approx(50e-6), pytest.approx(40e-6))


@pytest.mark.parametrize("offsets, charges, followers, static", [
    ([1e-9, 2e-9], [1e-15], [0.0, 0.0], 0.0),
    ([1e-9, 2e-9], [1e-15, 2e-15], [0.0], 0.0),
    ([1e-9, 2e-9], [1e-15, np.nan], [0.0, 0.0], 0.0),
    ([1e-9, 2e-9], [1e-15, 2e-15], [0.0, 0.0], np.nan),
    ([1e-9], [1e-15], [0.0], 0.0),
])
def test_owed_points_refuse_garbled_input(offsets, charges, followers, static):
    with pytest.raises(ValueError):
        pump.owed_points(offsets, charges, followers, static)


# the ring in the lock run

def square(frequency, stop=120e-9, step=5e-12, vdd=1.8):
    time = np.arange(0.0, stop, step)
    return time, np.where((time * frequency) % 1 < 0.5, vdd, 0.0)


def test_ring_frequency_known_answer():
    time, ph0 = square(1.004e9)
    assert pump.ring_frequency(time, ph0, 1.8, 40e-9, 100e-9) == pytest.approx(1.004e9, rel=1e-3)


def test_ring_frequency_refuses_a_ring_off_its_lock_point():
    for frequency in (0.5e9, 2e9, 1.3e9, 0.7e9):
        time, ph0 = square(frequency)
        with pytest.raises(pump.SimulationError):
            pump.ring_frequency(time, ph0, 1.8, 40e-9, 100e-9)


def test_ring_frequency_refuses_a_stopped_ring_and_garbled_input():
    time = np.arange(0.0, 120e-9, 5e-12)
    with pytest.raises(ValueError):
        pump.ring_frequency(time, np.full_like(time, 1.8), 1.8, 40e-9, 100e-9)
    time, ph0 = square(1e9)
    with pytest.raises(ValueError):
        pump.ring_frequency(time, ph0[:-1], 1.8, 40e-9, 100e-9)
    with pytest.raises(ValueError):
        pump.ring_frequency(time[::-1], ph0, 1.8, 40e-9, 100e-9)
