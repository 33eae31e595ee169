import numpy as np
import pytest

from lethe import measure


def square_wave(frequency, stop, steps_per_cycle=50, edge=20e-12, delay=0.0):
    time = np.arange(0.0, stop, 1.0 / (frequency * steps_per_cycle))
    phase = np.mod((time - delay) * frequency, 1.0)
    ramp = edge * frequency
    rising = np.clip(phase / ramp, 0.0, 1.0)
    falling = np.clip((phase - 0.5) / ramp, 0.0, 1.0)
    return time, 1.8 * (rising - falling)


def pump_pulses(ref, fb, current, reset=150e-12, step=5e-12):
    time = np.arange(ref[0] - 10e-9, ref[-1] + 10e-9, step)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for t_ref, t_fb in zip(ref, fb):
        release = max(t_ref, t_fb) + reset
        up[(time >= t_ref) & (time < release)] = 1.0
        down[(time >= t_fb) & (time < release)] = 1.0
    return time, current * (up - down)


# wrdata reader

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1e-9 1.5 1e-9 -2.5\n 2e-9 1.8 2e-9 -3.0\n")
    data = measure.read_wrdata(path, ["vco", "icp"])
    assert list(data) == ["time", "vco", "icp"]
    np.testing.assert_allclose(data["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(data["vco"], [1.0, 1.5, 1.8])
    np.testing.assert_allclose(data["icp"], [-2.0, -2.5, -3.0])


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-9 1 1e-9\n",
    "0 1 0 2\n1e-9 x 1e-9 2\n",
    "0 1 0 2\n1e-9 nan 1e-9 2\n",
    "0 1 0 2\n0 1 0 2\n",
    "0 1 0 2\n1e-9 1 2e-9 2\n",
    "0 1 0 2\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["vco", "icp"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["vco"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", [])


# crossings

def test_crossings_rise_and_fall():
    time, volts = square_wave(1e9, 5e-9)
    rise = measure.crossings(time, volts, 0.9, "rise")
    fall = measure.crossings(time, volts, 0.9, "fall")
    np.testing.assert_allclose(rise, np.arange(5) * 1e-9 + 10e-12, atol=1e-15)
    np.testing.assert_allclose(fall, np.arange(5) * 1e-9 + 0.5e-9 + 10e-12, atol=1e-15)


def test_crossings_garbled():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.inf, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5, "rise")


# frequency

def test_freq_error_ppm_sign_and_size():
    time, volts = square_wave(1.0001e9, 2.2e-6)
    edges = measure.crossings(time, volts, 0.9, "rise")
    assert measure.freq_error_ppm(edges, 1e9, 0.1e-6, 2.1e-6) == pytest.approx(100.0, abs=1.0)
    assert measure.freq_error_ppm(edges, 1.0002e9, 0.1e-6, 2.1e-6) == pytest.approx(-100.0, abs=1.0)


def test_freq_error_ppm_garbled():
    edges = np.arange(100) * 1e-9
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges, 1e9, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges, 0.0, 0.0, 1e-7)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges, 1e9, 1e-7, 0.0)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges[::-1], 1e9, 0.0, 1e-7)
    with pytest.raises(ValueError):
        measure.freq_error_ppm([], 1e9, 0.0, 1e-7)


# phase

REF = np.arange(40) * 20e-9 + 5e-9


def test_phase_errors_lag_is_positive():
    ref, error = measure.phase_errors(REF, REF + 300e-12)
    np.testing.assert_allclose(ref, REF)
    np.testing.assert_allclose(error, 300e-12, atol=1e-18)
    ref, error = measure.phase_errors(REF, REF - 300e-12)
    np.testing.assert_allclose(error, -300e-12, atol=1e-18)


def test_phase_errors_drops_unpaired_edges():
    fb = np.concatenate(([REF[0] - 15e-9], REF[:10] + 1e-9))
    ref, error = measure.phase_errors(REF, fb)
    assert ref.size == 10
    np.testing.assert_allclose(error, 1e-9, atol=1e-18)


def test_phase_errors_cycle_slip():
    fb = np.sort(np.concatenate((REF + 1e-9, [REF[5] + 3e-9])))
    with pytest.raises(ValueError):
        measure.phase_errors(REF, fb)


def drifting(step, count=38, start=3e-9):
    """Feedback edges that move by step a reference cycle, through a slip."""
    return REF[0] + start + np.arange(count) * (20e-9 + step)


@pytest.mark.parametrize("step, slips", [(-0.5e-9, 1), (0.5e-9, -1), (-1.1e-9, 2), (0.0, 0)])
def test_cycle_slips_counts_gains_and_losses(step, slips):
    assert measure.cycle_slips(REF, drifting(step)) == slips


@pytest.mark.parametrize("step", [-0.5e-9, 0.5e-9])
def test_unwrapped_phase_errors_run_through_a_slip(step):
    fb = drifting(step)
    ref, error = measure.unwrapped_phase_errors(REF, fb)
    np.testing.assert_allclose(error, 3e-9 + np.arange(fb.size) * step, atol=1e-18)
    np.testing.assert_allclose(ref, REF[:fb.size])
    assert np.max(np.abs(error)) > 10e-9


def test_unwrapped_phase_errors_start_at_the_nearest_edge():
    fb = REF[3:12] - 2e-9
    ref, error = measure.unwrapped_phase_errors(REF, fb)
    np.testing.assert_allclose(ref, REF[3:12])
    np.testing.assert_allclose(error, -2e-9, atol=1e-18)
    ref, error = measure.unwrapped_phase_errors(REF[:6], REF[2:10] + 1e-9)
    assert ref.size == 4


def test_unwrapped_phase_errors_garbled():
    with pytest.raises(ValueError):
        measure.unwrapped_phase_errors(REF, [])
    with pytest.raises(ValueError):
        measure.unwrapped_phase_errors(REF[::-1], REF)
    with pytest.raises(ValueError):
        measure.cycle_slips(REF, REF[::-1])


def test_tail_phase_errors_allow_an_earlier_slip():
    fb = np.concatenate((drifting(-1e-9, 15, start=3.5e-9), REF[14:] + 30e-12))
    assert measure.cycle_slips(REF, fb) == 1
    with pytest.raises(ValueError):
        measure.phase_errors(REF, fb)
    ref, error = measure.tail_phase_errors(REF, fb, 16)
    np.testing.assert_allclose(ref, REF[-16:])
    np.testing.assert_allclose(error, 30e-12, atol=1e-18)
    assert measure.phase_wander_ps(REF, fb, 16) == pytest.approx(0.0, abs=1e-6)
    _, unwrapped = measure.unwrapped_phase_errors(REF, fb)
    np.testing.assert_allclose(unwrapped[-16:], 30e-12 - 20e-9, atol=1e-18)


def test_tail_phase_errors_refuse_a_slip_in_the_window():
    fb = np.sort(np.concatenate((REF + 30e-12, [REF[-5] + 9e-9])))
    with pytest.raises(ValueError):
        measure.tail_phase_errors(REF, fb, 16)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(REF, fb, 16)
    assert measure.phase_wander_ps(REF, fb, 4) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offsets, cycles, expected", [
    ([0, 0, 0, 0, 12, 0, -5, 0], 8, 17.0),
    ([0, -5, 0, 12, 0, 0, 0, 0], 8, 17.0),
    ([30, 30, 30, 30, 3, 0, 1, 2], 4, 3.0),
])
def test_phase_wander_ps(offsets, cycles, expected):
    fb = REF[-8:] + 40e-12 + np.array(offsets) * 1e-12
    assert measure.phase_wander_ps(REF, fb, cycles) == pytest.approx(expected)


def test_phase_wander_garbled():
    with pytest.raises(ValueError):
        measure.phase_wander_ps(REF, REF[:5], 16)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(REF, REF, 0)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(REF[:1], REF[:1], 1)
    with pytest.raises(ValueError):
        measure.phase_wander_ps(REF, REF + np.nan, 4)


# count

def divided_edges(n, periods):
    vco = np.cumsum(np.full(sum(periods) + 2 * n, 1e-9))
    positions = np.cumsum([n] + list(periods))
    fb = vco[positions - 1] + 0.3e-9
    return vco, fb


def test_count_error_locked_is_zero():
    vco, fb = divided_edges(20, [20] * 12)
    assert measure.count_error(vco, fb, 20, 10) == 0


def test_count_error_one_period_missing():
    vco, fb = divided_edges(20, [20] * 8 + [19] + [20] * 3)
    assert measure.count_error(vco, fb, 20, 10) == 1


@pytest.mark.parametrize("periods", [
    [20] * 6 + [21, 20, 18, 20, 20],
    [20] * 6 + [18, 20, 21, 20, 20],
    [20] * 6 + [22, 20, 19, 20, 20],
    [20] * 6 + [19, 20, 22, 20, 20],
])
def test_count_error_picks_worst_in_both_orders(periods):
    vco, fb = divided_edges(20, periods)
    assert measure.count_error(vco, fb, 20, 10) == 2


def test_count_error_window_is_the_last_cycles():
    vco, fb = divided_edges(20, [25] + [20] * 10)
    assert measure.count_error(vco, fb, 20, 10) == 0
    assert measure.count_error(vco, fb, 20, 11) == 5


def test_count_error_garbled():
    vco, fb = divided_edges(20, [20] * 12)
    with pytest.raises(ValueError):
        measure.count_error(vco, fb[:5], 20, 10)
    with pytest.raises(ValueError):
        measure.count_error(vco, fb, 0, 10)
    with pytest.raises(ValueError):
        measure.count_error(vco, fb, 20.5, 10)
    with pytest.raises(ValueError):
        measure.count_error(vco[vco > fb[-11]], fb, 20, 10)
    with pytest.raises(ValueError):
        measure.count_error(vco[::-1], fb, 20, 10)


# correction sign

@pytest.mark.parametrize("lag, polarity, expected", [
    (200e-12, +1, 1),
    (200e-12, -1, -1),
    (-200e-12, +1, 1),
    (-200e-12, -1, -1),
])
def test_correction_sign(lag, polarity, expected):
    ref = REF[:12]
    fb = ref + lag
    time, current = pump_pulses(ref, fb, polarity * 48e-6)
    assert measure.correction_sign(time, current, ref, fb, threshold=20e-12) == expected


def test_correction_sign_disagreeing_cycles():
    ref = REF[:12]
    lag = np.where(np.arange(12) < 6, 200e-12, -200e-12)
    time, current = pump_pulses(ref, ref + lag, 48e-6)
    current[time > ref[6] - 10e-9] *= -1
    assert measure.correction_sign(time, current, ref, ref + lag, threshold=20e-12) == 0


def test_correction_sign_below_threshold():
    ref = REF[:12]
    time, current = pump_pulses(ref, ref + 5e-12, -48e-6)
    assert measure.correction_sign(time, current, ref, ref + 5e-12, threshold=20e-12) == 0
    assert measure.correction_sign(time, current, ref, ref + 5e-12, threshold=1e-12) == -1


def test_correction_sign_garbled():
    ref = REF[:12]
    time, current = pump_pulses(ref, ref + 200e-12, 48e-6)
    with pytest.raises(ValueError):
        measure.correction_sign(time, current[:-1], ref, ref + 200e-12)
    with pytest.raises(ValueError):
        measure.correction_sign(time[::-1], current, ref, ref + 200e-12)
    with pytest.raises(ValueError):
        measure.correction_sign(time, current, ref, [])
    with pytest.raises(ValueError):
        measure.correction_sign(time, current, ref, ref + 200e-12, threshold=-1.0)


# power

def test_mean_power_mw():
    time = np.linspace(0.0, 100e-9, 1001)
    current = np.where(time < 50e-9, 2e-3, 4e-3)
    assert measure.mean_power_mw(time, current, 1.8, 0.0, 100e-9) == pytest.approx(5.4, rel=1e-3)
    assert measure.mean_power_mw(time, current, 1.8, 60e-9, 80e-9) == pytest.approx(7.2)
    assert measure.mean_power_mw(time, current, 1.8, 10e-9, 30e-9) == pytest.approx(3.6)


def test_mean_power_garbled():
    time = np.linspace(0.0, 100e-9, 101)
    current = np.full(101, 1e-3)
    with pytest.raises(ValueError):
        measure.mean_power_mw(time, current, 1.8, 0.0, 200e-9)
    with pytest.raises(ValueError):
        measure.mean_power_mw(time, current, 0.0, 0.0, 50e-9)
    with pytest.raises(ValueError):
        measure.mean_power_mw(time, current[:50], 1.8, 0.0, 50e-9)
    with pytest.raises(ValueError):
        measure.mean_power_mw(time, np.full(101, np.nan), 1.8, 0.0, 50e-9)


# settling

def test_settle_time_decay():
    time = np.linspace(0.0, 4e-6, 4001)
    values = 2e-9 * np.exp(-time / 0.2e-6) * np.cos(2e7 * time)
    envelope_time = 0.2e-6 * np.log(2e-9 / 10e-12)
    settled = measure.settle_time(time, values, 10e-12)
    assert settled <= envelope_time
    assert settled > envelope_time - 0.35e-6
    assert np.all(np.abs(values[time > settled]) <= 10e-12)


def test_settle_time_takes_the_last_excursion():
    time = np.arange(10.0)
    values = np.array([5, 0, 0, 0, -3, 0, 0, 0, 0, 0])
    assert measure.settle_time(time, values, 1.0) == pytest.approx(4 + 2 / 3)
    assert measure.settle_time(time, np.zeros(10), 1.0) == 0.0


def test_settle_time_garbled():
    time = np.arange(10.0)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.arange(10.0), 1.0)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.zeros(10), 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(time[::-1], np.zeros(10), 1.0)


# bandwidth

def test_closed_loop_bandwidth_first_order():
    freqs = np.logspace(4, 9, 501)
    magnitude = 1.0 / np.sqrt(1.0 + (freqs / 2.5e6) ** 2)
    assert measure.closed_loop_bandwidth(freqs, magnitude) == pytest.approx(2.5e6, rel=1e-3)


def test_closed_loop_bandwidth_type_two():
    zeta = 0.9
    natural = 0.86e6
    freqs = np.logspace(4, 9, 2001)
    s = 2j * np.pi * freqs
    wn = 2 * np.pi * natural
    transfer = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    factor = 1 + 2 * zeta ** 2
    expected = natural * np.sqrt(factor + np.sqrt(factor ** 2 + 1))
    assert measure.closed_loop_bandwidth(freqs, np.abs(transfer)) == pytest.approx(expected, rel=2e-3)


def test_closed_loop_bandwidth_garbled():
    freqs = np.logspace(4, 9, 101)
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(freqs, np.ones(101))
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(freqs, -np.ones(101))
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(freqs[::-1], 1.0 / (1.0 + freqs / 1e6))
    with pytest.raises(ValueError):
        measure.closed_loop_bandwidth(freqs[:50], 1.0 / (1.0 + freqs / 1e6))


# behavioural loop deck

def test_behavioural_loop_settles(tmp_path):
    from lethe import behavioural

    waves, _ = behavioural.run(tmp_path)
    figures = behavioural.figures(waves)
    assert abs(figures["freq_error_ppm"]) < 1.0
    assert figures["phase_wander_ps"] < 1.0
    assert figures["count_error"] == 0
    assert figures["correction_sign"] == 1
    assert figures["initial_error_ns"] == pytest.approx(-2.0, abs=0.1)
    assert figures["settle_us"] == pytest.approx(figures["linear_settle_us"], rel=0.2)
