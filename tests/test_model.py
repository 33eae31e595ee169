import numpy as np
import pytest

from lethe import measure
from lethe.model import LoopParameters, SampledLoop


def plan_loop(**changes):
    values = dict(f_ref=50e6, n=20, i_up=48e-6, i_dn=48e-6, r=10e3, c1=32e-12, c2=3.2e-12,
                  f0=1e9, v0=0.9, kvco=500e6)
    values.update(changes)
    return LoopParameters(**values)


def step_response(params, error=1e-9, t_stop=3e-6):
    ref, fb, _ = SampledLoop(params).run(t_stop, 10e-9, 10e-9 + error, params.v0, params.v0)
    return measure.phase_errors(ref, fb)[1]


def test_natural_frequency_and_damping_of_the_plan():
    params = plan_loop()
    # K = Icp Kvco / (2 pi N (C1 + C2)) with Kvco in rad/s/V
    gain = 48e-6 * 2 * np.pi * 500e6 / (2 * np.pi * 20 * 35.2e-12)
    assert params.natural_frequency_hz() == pytest.approx(np.sqrt(gain) / (2 * np.pi), rel=1e-9)
    assert params.natural_frequency_hz() == pytest.approx(0.929e6, rel=2e-3)
    assert params.damping() == pytest.approx(0.934, rel=2e-3)


def test_locked_start_stays_locked():
    errors = step_response(plan_loop(), error=0.0, t_stop=1e-6)
    assert np.max(np.abs(errors)) < 1e-13


def test_phase_step_settles_with_the_right_sign():
    errors = step_response(plan_loop(), error=1e-9)
    # the up pulse speeds the oscillator up before the first feedback edge, by under 1 %
    assert errors[0] == pytest.approx(1e-9, rel=0.01)
    # a lagging feedback is pulled forward, through zero, and settles
    assert errors[3] < errors[0]
    assert np.min(errors) < 0
    assert np.max(np.abs(errors[-16:])) < 1e-12


def test_pump_current_sets_the_overshoot():
    weak = step_response(plan_loop(i_up=24e-6, i_dn=24e-6))
    strong = step_response(plan_loop(i_up=96e-6, i_dn=96e-6))
    # lower gain means lower damping: the undershoot of the weak loop is the deeper one
    assert np.min(weak) < np.min(strong)


def test_reversed_gain_does_not_settle():
    errors = step_response(plan_loop(kvco=-500e6, f0=1e9), error=1e-9, t_stop=0.5e-6)
    assert np.max(np.abs(errors[-5:])) > 1e-9


def test_stopped_oscillator_is_refused():
    params = plan_loop()
    with pytest.raises(ValueError):
        SampledLoop(params).run(1e-6, 10e-9, 10e-9, 0.9, -2.0)


# the sampled model with the logic's controls

from lethe import capture
from lethe.model import (FINE_BITS, FINE_STATES, Capture, Controls, Filter, Loop, ModelParameters, Pump, Tuning,
                         gray_code, johnson_pattern)


def test_tuning_passes_its_points_and_runs_straight_beyond_them():
    tuning = Tuning([0.35, 0.8, 1.3], [600e6, 900e6, 1100e6])
    for volts, freq in zip(tuning.volts, tuning.freqs):
        assert tuning.frequency(volts) == pytest.approx(freq, rel=1e-12)
    assert 600e6 < tuning.frequency(0.5) < tuning.frequency(0.7) < 900e6
    assert tuning.frequency(1.4) - tuning.frequency(1.3) == pytest.approx(0.1 * 400e6, rel=1e-9)
    assert tuning.voltage(1000e6) == pytest.approx(1.05, abs=0.06)
    assert tuning.frequency(tuning.voltage(1000e6)) == pytest.approx(1000e6, rel=1e-9)
    with pytest.raises(ValueError):
        Tuning([0.8, 0.35], [600e6, 900e6])
    with pytest.raises(ValueError):
        Tuning([0.35], [600e6])


def test_pump_scales_with_code_and_range():
    pump = Pump(up_per_code=1.5e-6, down_per_code=1.4e-6)
    assert pump.currents(32, 1) == pytest.approx((48e-6, 44.8e-6))
    assert pump.currents(32, 0) == pytest.approx((24e-6, 22.4e-6))


def plan_model(**changes):
    params = ModelParameters.plan()
    params.wander_rms = 0.0
    for name, value in changes.items():
        setattr(params, name, value)
    return params


def test_filter_keeps_the_pump_charge_and_presets():
    params = plan_model()
    loop = Loop(params, v1=0.7, v2=0.7, controls=Controls())
    charge = params.filter.c1 * loop.v1 + params.filter.c2 * loop.v2
    loop.up = True
    loop._evolve(5e-9)
    added = params.filter.c1 * loop.v1 + params.filter.c2 * loop.v2 - charge
    assert added == pytest.approx(48e-6 * 5e-9, rel=1e-9, abs=0)
    # C2 takes the step at once and hands it to C1 through R
    assert loop.v2 - 0.7 > 48e-6 * 5e-9 / 35e-12 > loop.v1 - 0.7 > 0

    loop = Loop(params, v1=0.2, v2=1.2, controls=Controls(en=0, preset=1))
    loop._evolve(5e-6)
    assert loop.v1 == pytest.approx(params.filter.v_preset, abs=1e-6)
    assert loop.v2 == pytest.approx(params.filter.v_preset, abs=1e-6)


def locked_errors(params, cycles=600, band=2, n=20):
    loop = Loop(params, controls=Controls(band=band, n=n))
    controls = Controls(band=band, n=n)
    for _ in range(cycles):
        loop.step(controls)
    return loop, np.array([error for _, error in loop.errors])


def test_loop_locks_on_the_tuning_curve():
    params = plan_model()
    loop, errors = locked_errors(params)
    assert loop.frequency() == pytest.approx(1e9, rel=1e-9)
    assert loop.v2 == pytest.approx(params.bands[2].voltage(1e9), abs=1e-6)
    assert np.max(np.abs(errors[-50:])) < 1e-13


def test_pump_mismatch_sets_the_static_phase_error():
    params = plan_model(pump=Pump(up_per_code=1.5e-6, down_per_code=1.65e-6, reset_delay=300e-12))
    _, errors = locked_errors(params)
    # up on for e + td against down for td: e = td (Idn - Iup) / Iup, feedback lagging
    assert np.mean(errors[-50:]) == pytest.approx(300e-12 * 0.1, rel=0.01, abs=0)

    params = plan_model(pump=Pump(up_per_code=1.65e-6, down_per_code=1.5e-6, reset_delay=300e-12))
    _, errors = locked_errors(params)
    # down on for |e| + td against up for td: |e| = td (Iup - Idn) / Idn, feedback leading
    assert np.mean(errors[-50:]) == pytest.approx(-300e-12 * 0.1, rel=0.01, abs=0)


def test_offset_charge_leads_the_feedback():
    params = plan_model(pump=Pump(1.5e-6, 1.5e-6, reset_delay=300e-12, offset_charge=20e-15))
    _, errors = locked_errors(params)
    assert np.mean(errors[-50:]) == pytest.approx(-20e-15 / 48e-6, rel=0.01, abs=0)


def test_divider_follows_a_change_of_n():
    params = plan_model()
    loop, _ = locked_errors(params, cycles=300, band=4, n=16)
    assert loop.frequency() == pytest.approx(800e6, rel=1e-9)
    controls = Controls(band=4, n=15)
    for _ in range(600):
        loop.step(controls)
    assert loop.frequency() == pytest.approx(750e6, rel=1e-9)


def reference_decode(word):
    """Count in sixths from the 34-bit word, by the capture cell's own decode."""
    return capture.decode_word(word)


def sampled_counts(capture_params, phases, seed=3):
    params = plan_model(capture=capture_params)
    loop = Loop(params, controls=Controls(), seed=seed)
    loop.prescaler_reset = False
    loop.count_base = 0
    return [loop.sample(0.0, phase) for phase in phases]


def test_sample_word_gives_the_phase_in_sixths():
    phases = np.arange(0.01, 600, 0.37)
    for phase, (word, take, count) in zip(phases, sampled_counts(Capture(), phases)):
        assert take == 1 and count == phase
        assert reference_decode(word) == int(np.floor(6 * phase)) % 3072
        assert word < 1 << 34


def test_sample_word_follows_shifted_fine_thresholds():
    thresholds = [0.03, 0.19, 0.33, 0.52, 0.66, 0.81]
    phases = np.arange(0.005, 200, 0.011)
    for phase, (word, _, _) in zip(phases, sampled_counts(Capture(thresholds=thresholds), phases)):
        shifted = phase - thresholds[0]
        state = int(np.searchsorted(thresholds, shifted % 1 + thresholds[0], side="right")) - 1
        assert reference_decode(word) == (6 * int(np.floor(shifted)) + state) % 3072


def own_gray_decode(word):
    """The count from the chosen copy's own Gray field, as if there were no late copy."""
    late = capture.gray_to_binary(word >> 29 & 0x1F)
    fine = FINE_BITS.index(word & 7)
    low = 16 if fine in capture.FALLING_COPY_STATES else 3
    own = word >> (low + 8) & 0x1F
    return reference_decode(word & ~(0x1F << 29) | own << 29), late


def test_stale_gray_copy_reads_sixteen_periods_low_without_the_late_copy():
    phases = [16 * 7 - 0.7, 16 * 7 + 0.3, 16 * 7 + 1.3]
    words = [word for word, _, _ in sampled_counts(Capture(), phases)]
    # the rising copies hold counts 113 to 115, Johnson states 1 to 3, whose own Gray fields are settled
    assert [reference_decode(word) // 6 for word in words] == [111, 112, 113]
    assert [own_gray_decode(word)[0] // 6 for word in words] == [111, 112, 113]
    # at phase 110.3 the rising copy holds count 112, Johnson state 0, taken as the Gray counter moves
    words = [word for word, _, _ in sampled_counts(Capture(), [16 * 7 - 1.7])]
    assert own_gray_decode(words[0])[0] // 6 == 110 - 16
    assert reference_decode(words[0]) // 6 == 110


def test_copy_encoding():
    assert [johnson_pattern(state) for state in (0, 1, 8, 9, 15)] == [0x00, 0x01, 0xFF, 0xFE, 0x80]
    assert [gray_code(value) for value in range(5)] == [0, 1, 3, 2, 6]


def test_pump_follows_its_measured_code_range_and_voltage_shapes():
    pump = Pump(up_per_code=1.5e-6, down_per_code=1.4e-6, range_ratio=0.5, down_range_ratio=0.45,
                codes=[16, 32, 63], up_codes=[1.1, 1.0, 0.9], down_codes=[1.0, 1.0, 1.2],
                volts=[0.35, 0.83, 1.30], up_volts=[1.2, 1.0, 0.8], down_volts=[0.5, 1.0, 1.1],
                offset_volts=[20e-15, 2e-15, -10e-15])
    assert pump.currents(32, 1) == pytest.approx((48e-6, 44.8e-6))
    assert pump.currents(16, 1) == pytest.approx((16 * 1.5e-6 * 1.1, 16 * 1.4e-6))
    assert pump.currents(24, 1) == pytest.approx((24 * 1.5e-6 * 1.05, 24 * 1.4e-6))
    assert pump.currents(63, 1) == pytest.approx((63 * 1.5e-6 * 0.9, 63 * 1.4e-6 * 1.2))
    assert pump.currents(32, 0) == pytest.approx((24e-6, 0.45 * 44.8e-6))
    assert pump.currents(32, 1, 0.35) == pytest.approx((1.2 * 48e-6, 0.5 * 44.8e-6))
    assert pump.currents(32, 1, 1.065) == pytest.approx((0.9 * 48e-6, 1.05 * 44.8e-6))
    # beyond the measured voltages the shape holds its end value
    assert pump.currents(32, 1, 0.1) == pytest.approx(pump.currents(32, 1, 0.35))
    assert pump.static_charge(0.59) == pytest.approx(11e-15)
    assert pump.static_charge() == 0.0
    with pytest.raises(ValueError):
        Pump(1.5e-6, 1.5e-6, codes=[16, 32], up_codes=[1.0, 1.0])
    with pytest.raises(ValueError):
        Pump(1.5e-6, 1.5e-6, codes=[32, 16], up_codes=[1.0, 1.0], down_codes=[1.0, 1.0])
    with pytest.raises(ValueError):
        Pump(1.5e-6, 1.5e-6, offset_volts=[1e-15])


def test_band_thresholds_take_the_place_of_the_capture_default():
    thresholds = [0.0, 0.12, 0.29, 0.48, 0.62, 0.78]
    params = plan_model()
    params.bands = [Tuning(band.volts, band.freqs, thresholds) for band in params.bands]
    loop = Loop(params, controls=Controls())
    loop.prescaler_reset = False
    loop.count_base = 0
    for phase in np.arange(0.005, 50, 0.013):
        word, _, _ = loop.sample(0.0, phase)
        state = int(np.searchsorted(thresholds, phase % 1, side="right")) - 1
        assert reference_decode(word) == (6 * int(np.floor(phase)) + state) % 3072


def linear_bandwidth(params, n, code, range_bit, volts):
    """-3 dB frequency of the continuous-time loop with the pump's and the band's gain at volts."""
    filt = params.filter
    icp = np.mean(params.pump.currents(code, range_bit, volts))
    kvco = 2 * np.pi * params.bands[2].gain(volts)
    freqs = np.linspace(0.2e6, 10e6, 100001)
    s = 2j * np.pi * freqs
    impedance = (1 + s * filt.r * filt.c1) / (s * (filt.c1 + filt.c2) * (1 + s * filt.r * filt.c1 * filt.c2
                                                                          / (filt.c1 + filt.c2)))
    open_loop = icp / (2 * np.pi) * impedance * kvco / s / n
    level = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))
    return freqs[np.flatnonzero(level < -10 * np.log10(2))[0]]


def test_bandwidth_of_the_sampled_loop_matches_the_linear_loop():
    from lethe import model_cases

    params = plan_model()
    controls = Controls(band=2, n=20, code=32, range=1)
    loop = Loop(params, controls=controls)
    for _ in range(400):
        loop.step(controls)
    first = 402
    offset = model_cases.tone_offsets(first)
    edges = {}
    for index in range(401, first + model_cases.TONE_SETTLE + model_cases.TONE_RECORD + 3):
        cycle = loop.step(controls, offset(index + 1))
        for edge in cycle.fb_edges:
            edges[round(edge * 50e6)] = edge
    ref = np.arange(first + model_cases.TONE_SETTLE, first + model_cases.TONE_SETTLE + model_cases.TONE_RECORD)
    times = ref / 50e6
    response = measure.tone_response(times, [offset(k) for k in ref], [edges[k] - t for k, t in zip(ref, times)],
                                     model_cases.TONES)
    sampled = measure.closed_loop_bandwidth(model_cases.TONES, np.abs(response), in_band=1.0)
    expected = linear_bandwidth(params, 20, 32, 1, loop.v2)
    # sampling at twenty times the bandwidth and the pump's pulses move it by a few percent
    assert sampled == pytest.approx(expected, rel=0.05)
    assert 2.0e6 < sampled < 4.5e6


def test_sampled_loop_runs_the_measured_model_from_a_state():
    params = plan_model()
    setting = Controls(n=20, band=2, code=32, range=1)
    volts = params.bands[2].voltage(1e9)
    ref, fb, state = SampledLoop(params, setting).run(3e-6, 10e-9, 10e-9 + 1e-9, volts, volts)
    errors = measure.phase_errors(ref, fb)[1]
    assert errors[0] == pytest.approx(1e-9, rel=0.01)
    assert np.max(np.abs(errors[-16:] - np.mean(errors[-16:]))) < 1e-12
    assert state[1] == pytest.approx(volts, abs=2e-3)
    with pytest.raises(ValueError):
        SampledLoop(params)


def test_rising_copy_lag_moves_only_the_rising_copy():
    phases = np.arange(0.01, 300, 0.29)
    for phase, (word, _, _) in zip(phases, sampled_counts(Capture(rising_lag=1), phases)):
        fine = FINE_BITS.index(word & 7)
        # the decode takes the rising copy to be two periods on, so a copy one period on reads one period low
        low = 0 if fine in capture.FALLING_COPY_STATES else 6
        assert reference_decode(word) == (int(np.floor(6 * phase)) - low) % 3072
