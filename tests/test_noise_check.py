import numpy as np
import pytest

from lethe import noise_check

F0 = 1e9


# seeded noise

def test_noise_samples_of_a_flat_spectrum():
    current = noise_check.noise_samples([1e3, 1e8], [4e-22, 4e-22], 200000, 0.5e-9, 7)
    assert np.var(current) == pytest.approx(4e-22 * 1e8, rel=0.02)


def test_noise_samples_follow_the_slope_of_flicker():
    freqs = np.array([1e3, 1e8])
    current = noise_check.noise_samples(freqs, 1e-18 * 1e3 / freqs, 2 ** 18, 0.5e-9, 3)
    bins = np.fft.rfftfreq(current.size, 0.5e-9)
    power = np.abs(np.fft.rfft(current)) ** 2
    low = power[(bins > 1e6) & (bins < 2e6)].mean()
    high = power[(bins > 10e6) & (bins < 20e6)].mean()
    assert 10 * np.log10(low / high) == pytest.approx(10, abs=1)


def test_noise_samples_repeat_with_the_seed_only():
    first = noise_check.noise_samples([1e3, 1e8], [1e-22, 1e-22], 1000, 1e-9, 5)
    again = noise_check.noise_samples([1e3, 1e8], [1e-22, 1e-22], 1000, 1e-9, 5)
    other = noise_check.noise_samples([1e3, 1e8], [1e-22, 1e-22], 1000, 1e-9, 6)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("freqs, psd", [
    ([1e3, 1e8], [1e-22]),
    ([1e8, 1e3], [1e-22, 1e-22]),
    ([1e3, 1e8], [1e-22, -1e-22]),
    ([1e3, 1e8], [1e-22, np.nan]),
])
def test_noise_samples_refuse_a_bad_spectrum(freqs, psd):
    with pytest.raises(ValueError):
        noise_check.noise_samples(freqs, psd, 1000, 1e-9, 1)


# phase noise from edges

def modulated_edges(amplitude, tone, count=4000):
    clean = (np.arange(count) + 0.25) / F0
    return clean + amplitude * np.sin(2 * np.pi * tone * clean) / (2 * np.pi * F0), clean


def test_phase_noise_of_a_tone_holds_its_power():
    noisy, clean = modulated_edges(1e-3, 8e6)
    offsets, pn = noise_check.phase_noise_of_edges(noisy, clean, F0, 1e-6)
    step = offsets[1] - offsets[0]
    near = np.abs(offsets - 8e6) < 4 * step
    # a tone of peak phase a holds a^2 / 2 of S_phi, so a^2 / 4 of L
    assert np.sum(pn[near]) * step == pytest.approx(1e-6 / 4, rel=0.05)
    assert offsets[np.argmax(pn)] == pytest.approx(8e6, abs=step)


def test_phase_noise_grows_with_the_square_of_the_tone():
    small = noise_check.phase_noise_of_edges(*modulated_edges(1e-3, 8e6), F0, 1e-6)[1]
    large = noise_check.phase_noise_of_edges(*modulated_edges(2e-3, 8e6), F0, 1e-6)[1]
    assert np.max(large) / np.max(small) == pytest.approx(4, rel=1e-3)


def test_phase_noise_refuses_unpaired_or_short_records():
    noisy, clean = modulated_edges(1e-3, 8e6)
    with pytest.raises(ValueError):
        noise_check.phase_noise_of_edges(noisy[10:], clean, F0, 1e-6)
    with pytest.raises(ValueError):
        noise_check.phase_noise_of_edges(noisy[:100], clean[:100], F0, 1e-6)
    with pytest.raises(ValueError):
        noise_check.phase_noise_of_edges(noisy[::-1], clean, F0, 1e-6)


def test_band_ratio_in_both_orders():
    offsets = np.linspace(1e6, 30e6, 30)
    low, high = np.full(30, 1e-10), np.full(30, 2e-10)
    assert noise_check.band_ratio_db(offsets, high, low, (3e6, 25e6)) == pytest.approx(3.0103, abs=1e-3)
    assert noise_check.band_ratio_db(offsets, low, high, (3e6, 25e6)) == pytest.approx(-3.0103, abs=1e-3)
    with pytest.raises(ValueError):
        noise_check.band_ratio_db(offsets, low, high, (40e6, 50e6))
    with pytest.raises(ValueError):
        noise_check.band_ratio_db(offsets, low[:-1], high, (3e6, 25e6))


def test_deck_nodes_follow_the_instance():
    cells = {"lethe_vco": (["vdd", "vss", "vctrl"], [])}
    lines = ["* deck", "xvco vdd vss_ring vctrl lethe_vco", "vgnd vss 0 0"]
    assert noise_check.deck_nodes(lines, cells, ("xvco.xring.nb", "vss"), "xvco", "lethe_vco") == \
        ("xvco.xring.nb", "vss_ring")
    with pytest.raises(ValueError):
        noise_check.deck_nodes(lines, cells, ("xbias.ng", "vss"), "xvco", "lethe_vco")
    with pytest.raises(ValueError):
        noise_check.deck_nodes(lines[:1], cells, ("xvco.xring.nb", "vss"), "xvco", "lethe_vco")
