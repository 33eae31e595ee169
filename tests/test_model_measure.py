import numpy as np
import pytest

from lethe import measure

F_REF = 50e6


def second_order(freqs, fn=0.9e6, zeta=0.9):
    s = 2j * np.pi * np.asarray(freqs)
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def sampled_tones(freqs, gains, cycles=500, amplitude=5e-12, drift=0.0):
    times = np.arange(cycles) / F_REF
    phases = np.linspace(0, np.pi, len(freqs))
    reference = sum(amplitude * np.sin(2 * np.pi * f * times + p) for f, p in zip(freqs, phases))
    output = sum(amplitude * abs(g) * np.sin(2 * np.pi * f * times + p + np.angle(g))
                 for f, p, g in zip(freqs, phases, gains))
    return times, reference, output + drift * times


def test_tone_response_recovers_each_gain():
    freqs = np.array([0.1, 0.5, 1.0, 2.0, 2.5, 3.0, 5.0]) * 1e6
    gains = second_order(freqs)
    times, reference, output = sampled_tones(freqs, gains, drift=3e-6)
    response = measure.tone_response(times, reference, output, freqs)
    assert np.allclose(response, gains, rtol=1e-9, atol=1e-9)
    # a lagging output has a negative phase, and a factor of two shows
    assert np.angle(response[-1]) < 0
    times, reference, output = sampled_tones(freqs, 2 * gains)
    assert np.allclose(measure.tone_response(times, reference, output, freqs), 2 * gains)


def test_bandwidth_of_a_sampled_second_order_loop():
    freqs = np.arange(0.1, 8.05, 0.1) * 1e6
    dense = np.linspace(0.1e6, 8e6, 200001)
    level = 20 * np.log10(np.abs(second_order(dense)))
    expected = dense[np.flatnonzero(level < -10 * np.log10(2))[0]]
    times, reference, output = sampled_tones(freqs, second_order(freqs), cycles=500)
    response = measure.tone_response(times, reference, output, freqs)
    assert measure.closed_loop_bandwidth(freqs, np.abs(response), in_band=1.0) == pytest.approx(expected, rel=1e-3)
    # the first tone already shows the peaking, so it is no measure of the in-band gain
    assert measure.closed_loop_bandwidth(freqs, np.abs(response)) < 0.99 * expected
    # a loop with half the natural frequency has about half the bandwidth
    times, reference, output = sampled_tones(freqs, second_order(freqs, fn=0.45e6), cycles=500)
    half = measure.closed_loop_bandwidth(freqs, np.abs(measure.tone_response(times, reference, output, freqs)), 1.0)
    assert half == pytest.approx(expected / 2, rel=0.02)


def test_tone_response_refuses_bad_records():
    freqs = np.array([1e6, 2e6])
    times, reference, output = sampled_tones(freqs, [1, 1])
    with pytest.raises(ValueError):
        measure.tone_response(times, reference, output[:-1], freqs)
    with pytest.raises(ValueError):
        measure.tone_response(times, reference, output, [1e6, 30e6])
    with pytest.raises(ValueError):
        measure.tone_response(times[:20], reference[:20], output[:20], [1e6, 1.01e6])
    with pytest.raises(ValueError):
        measure.tone_response(times, np.zeros_like(reference), output, freqs)
    with pytest.raises(ValueError):
        measure.tone_response(times, reference, output, [2e6, 1e6])
    with pytest.raises(ValueError):
        measure.tone_response(times, reference, np.where(times > 1e-6, np.nan, output), freqs)


def test_count_frequency_of_a_wrapping_counter():
    times = np.arange(40) / F_REF
    counts = np.mod(20.25 * np.arange(40) + 3.5, 512)
    assert np.allclose(measure.count_frequency(times, counts, 512), 20.25 * F_REF)
    with pytest.raises(ValueError):
        measure.count_frequency(times, counts)
    # a step longer than the modulus cannot be told from a short one
    assert np.allclose(measure.count_frequency(times, np.mod(530.0 * np.arange(40), 512), 512), 18 * F_REF)
    with pytest.raises(ValueError):
        measure.count_frequency(times[::-1], counts, 512)
    with pytest.raises(ValueError):
        measure.count_frequency(times, counts[:5], 512)


def test_relock_time_of_an_exponential_approach():
    times = np.arange(1, 401) / F_REF
    start = 0.0
    # 10 % off, decaying with 0.5 us, reaches 100 ppm at 0.5 us x ln(1000)
    freqs = 1e9 * (1 + 0.1 * np.exp(-times / 0.5e-6))
    assert measure.relock_time(times, freqs, 1e9, 100, start) == pytest.approx(0.5e-6 * np.log(1000), rel=2e-3)
    assert measure.relock_time(times, 1e9 * (1 - 0.1 * np.exp(-times / 0.5e-6)), 1e9, 100, start) == \
        pytest.approx(0.5e-6 * np.log(1000), rel=2e-3)
    # the start is subtracted, and intervals before it are ignored
    late = np.where(times <= 2e-6, 1.2e9, 1e9)
    assert measure.relock_time(times, late, 1e9, 100, 2e-6) == pytest.approx(1 / F_REF, rel=1e-9)
    with pytest.raises(ValueError):
        measure.relock_time(times, 1.01e9 * np.ones(400), 1e9, 100, start)
    with pytest.raises(ValueError):
        measure.relock_time(times, freqs, 1e9, 100, times[-1])
    with pytest.raises(ValueError):
        measure.relock_time(times, freqs, -1e9, 100, start)
