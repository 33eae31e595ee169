import numpy as np
import pytest

from lethe import noise

F0 = 1e9


# jitter integration

def test_jitter_of_flat_phase_noise():
    grid = noise.jitter_grid(400)
    pn = np.full(grid.size, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * np.pi * F0)
    assert noise.jitter_seconds(grid, pn, F0) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_one_over_f_squared():
    grid = noise.jitter_grid(4000)
    pn = 1e-7 * (1e6 / grid) ** 2
    expected = np.sqrt(2 * 1e-7 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * F0)
    assert noise.jitter_seconds(grid, pn, F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_halves_with_a_quarter_of_the_noise():
    grid = noise.jitter_grid(400)
    pn = 1e-9 * (1e5 / grid)
    assert noise.jitter_seconds(grid, pn / 4, F0) == pytest.approx(noise.jitter_seconds(grid, pn, F0) / 2)


def test_jitter_takes_only_the_band():
    grid = np.logspace(3, 8, 501)
    pn = np.where((grid >= 10e3) & (grid <= 25e6), 1e-12, 1.0)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * np.pi * F0)
    assert noise.jitter_seconds(grid, pn, F0) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("freqs, pn", [
    (np.logspace(4.5, 7.4, 50), np.ones(50)),
    (np.logspace(4, 7.3, 50), np.ones(50)),
    (noise.jitter_grid(50), -np.ones(50)),
    (noise.jitter_grid(50), np.ones(49)),
    (noise.jitter_grid(50)[::-1], np.ones(50)),
    (noise.jitter_grid(50), np.full(50, np.nan)),
])
def test_jitter_refuses_bad_spectra(freqs, pn):
    with pytest.raises(ValueError):
        noise.jitter_seconds(freqs, pn, F0)


def test_loglog_is_exact_on_a_power_law():
    known = np.logspace(3, 8, 11)
    values = 3e-20 * (1e3 / known) ** 1.7
    freqs = np.array([2.2e3, 7e5, 9.9e7])
    np.testing.assert_allclose(noise.loglog(freqs, known, values), 3e-20 * (1e3 / freqs) ** 1.7, rtol=1e-9)
    with pytest.raises(ValueError):
        noise.loglog([2e8], known, values)


# loop

def second_order(icp, kvco=700e6, n=20, r=10e3, c1=30e-12):
    """Natural frequency and damping of the loop without C2."""
    wn = np.sqrt(icp * kvco / (n * c1))
    zeta = r / 2 * np.sqrt(icp * kvco * c1 / n)
    return wn, zeta


def test_bandwidth_of_a_second_order_loop():
    icp = 30e-6
    wn, zeta = second_order(icp)
    expected = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * np.pi)
    measured = noise.bandwidth(700e6, icp, 20, 10e3, 30e-12, 30e-21)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_closed_loop_is_one_in_band_and_falls_outside():
    h = noise.closed_loop([1e3, 1e9], 700e6, 30e-6, 20, 10e3, 30e-12, 3e-12)
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(h[1]) < 1e-3


def test_pump_current_gives_the_bandwidth():
    current = noise.pump_current_for(2.5e6, 650e6, 20, 10e3, 31.7e-12, 3.3e-12)
    assert noise.bandwidth(650e6, current, 20, 10e3, 31.7e-12, 3.3e-12) == pytest.approx(2.5e6, rel=1e-6)
    assert 20e-6 < current < 50e-6


def test_pump_current_halves_with_twice_the_gain():
    first = noise.pump_current_for(2.5e6, 400e6, 20, 10e3, 31.7e-12, 3.3e-12)
    second = noise.pump_current_for(2.5e6, 800e6, 20, 10e3, 31.7e-12, 3.3e-12)
    assert second == pytest.approx(first / 2, rel=1e-6)


def test_pump_current_refuses_an_unreachable_bandwidth():
    with pytest.raises(ValueError):
        noise.pump_current_for(1.0, 650e6, 20, 10e3, 31.7e-12, 3.3e-12)
    with pytest.raises(ValueError):
        noise.pump_current_for(2.5e6, 650e6, 20, 10e3, 31.7e-12, -3.3e-12)


@pytest.mark.parametrize("current, expected", [
    (31.2e-6, (0, 42, True)),
    (9e-6, (0, 12, False)),
    (60e-6, (1, 40, True)),
    (200e-6, (1, 63, False)),
])
def test_pump_setting(current, expected):
    assert noise.pump_setting(current) == expected


def test_pump_noise_scales_white_by_duty_and_flicker_by_its_square():
    white, flicker, off = np.array([4.0]), np.array([9.0]), np.array([1.0])
    assert noise.pump_noise(white, flicker, off, 0.1)[0] == pytest.approx(0.4 + 0.09 + 0.9)
    with pytest.raises(ValueError):
        noise.pump_noise(white, flicker, off, 1.5)
    with pytest.raises(ValueError):
        noise.pump_noise(-white, flicker, off, 0.1)


def test_output_phase_noise_of_each_source():
    loop = (700e6, 30e-6, 20, 10e3, 31.7e-12, 3.3e-12)
    grid = np.array([1e4, 1e6, 1e8])
    offsets = np.logspace(3, 8, 6)
    out = noise.pll_phase_noise(grid, offsets, {"ring_stage": 1e-8 * (1e6 / offsets) ** 2},
                                np.full(offsets.size, 1e-24), np.full(offsets.size, 1e-16), loop)
    h = noise.closed_loop(grid, *loop)
    assert out["ring_stage"][2] == pytest.approx(1e-12 * abs(1 - h[2]) ** 2)
    assert out["ring_stage"][0] < 1e-6 * 1e-8 * 1e4
    assert out["pump"][0] == pytest.approx(1e-24 * (2 * np.pi * 20 / 30e-6) ** 2 / 2 * abs(h[0]) ** 2)
    assert out["filter"][2] == pytest.approx(700e6 ** 2 * 1e-16 / 1e16 / 2 * abs(1 - h[2]) ** 2)
    assert out["reference"][0] == pytest.approx(10 ** -14 * 400 * abs(h[0]) ** 2, rel=1e-3)


def test_reference_noise_as_assumed():
    pn = 10 * np.log10(noise.reference_phase_noise([10e3, 100e3, 50e6]))
    assert pn[0] == pytest.approx(-140.0)
    assert pn[1] == pytest.approx(10 * np.log10(10 ** -15.5 + (10 ** -14 - 10 ** -15.5) / 10))
    assert pn[2] == pytest.approx(-155.0, abs=0.05)


# supply sensitivity

def test_supply_gain_sign_and_scale():
    assert noise.supply_gain(991.2e6, 1008.8e6, 0.02) == pytest.approx(440e6)
    assert noise.supply_gain(1008.8e6, 991.2e6, 0.02) == pytest.approx(-440e6)


def test_supply_tone_jitter_and_spur_of_the_plan():
    assert noise.tone_jitter(440e6, 1e-3, 5e6, F0, 1.0) * 1e12 == pytest.approx(9.90, abs=0.01)
    assert noise.tone_jitter(-440e6, 2e-3, 5e6, F0, 0.5) * 1e12 == pytest.approx(9.90, abs=0.01)
    assert noise.tone_spur_dbc(440e6, 1e-3, 50e6, 1.0) == pytest.approx(-47.13, abs=0.01)
    assert noise.tone_spur_dbc(440e6, 2e-3, 50e6, 1.0) == pytest.approx(-47.13 + 6.02, abs=0.01)


# impulse sensitivity

def sine_isf(phases, dc=0.2e12, amplitude=1e12):
    return dc + amplitude * np.cos(2 * np.pi * np.asarray(phases))


def test_isf_rms_and_dc_of_a_sine():
    phases = (np.arange(48) + 0.3) / 48
    isf = noise.Isf(phases, sine_isf(phases))
    assert isf.dc == pytest.approx(0.2e12, rel=0.01)
    assert isf.rms == pytest.approx(np.sqrt(0.2e12 ** 2 + 0.5e24), rel=0.01)


def test_isf_shifted_follows_later():
    phases = np.arange(36) / 36
    isf = noise.Isf(phases, sine_isf(phases, dc=0.0))
    later = isf.shifted(0.25)
    assert later.at([0.25])[0] == pytest.approx(isf.at([0.0])[0])
    assert later.at([0.5])[0] == pytest.approx(isf.at([0.25])[0], abs=1e9)


@pytest.mark.parametrize("phases, values", [
    ([0.1, 0.2, 0.3], [1.0, 2.0, 3.0]),
    ([0.1, 0.2, 0.3, 1.2], [1.0, 2.0, 3.0, 4.0]),
    ([0.1, 0.2, 0.2, 0.3], [1.0, 2.0, 3.0, 4.0]),
    ([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, np.nan, 4.0]),
    ([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0]),
])
def test_isf_refuses_bad_samples(phases, values):
    with pytest.raises(ValueError):
        noise.Isf(phases, values)


def test_isf_from_kicks_scale_and_sign():
    phases = [0.0, 0.25, 0.5, 0.75]
    isf = noise.isf_from_kicks(phases, [1e-12, 0.0, -1e-12, 0.0], 2e-15, F0)
    assert isf.sensitivity[0] == pytest.approx(2 * np.pi * F0 * 1e-12 / 2e-15)
    assert isf.sensitivity[2] == pytest.approx(-2 * np.pi * F0 * 1e-12 / 2e-15)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(phases, [1e-12] * 4, 0.0, F0)


def test_isf_deviation_in_both_orders():
    phases = np.arange(24) / 24
    first = noise.Isf(phases, sine_isf(phases))
    values = sine_isf(phases[::2])
    values[3] += 0.12e12
    second = noise.Isf(phases[::2], values)
    assert noise.isf_deviation(first, second) == pytest.approx(0.12 / 1.2, rel=2e-3)
    values = sine_isf(phases[::2])
    values[7] -= 0.06e12
    second = noise.Isf(phases[::2], values)
    assert noise.isf_deviation(first, second) == pytest.approx(0.06 / 1.2, rel=2e-3)


def kicked_edges(period, kicks, advances, cycles):
    """Rising and falling edges of a clean run, and of one whose edges after each kick move earlier."""
    rises = (np.arange(cycles) + 0.1) * period
    falls = rises + period / 2
    clean = {"rise": rises, "fall": falls}
    moved = {}
    for name, edges in clean.items():
        shift = np.zeros_like(edges)
        for kick, advance in zip(kicks, advances):
            shift[edges > kick + 0.3 * period] -= advance
        moved[name] = edges + shift
    return clean, moved


def test_kick_advances_known_shifts():
    period = 1e-9
    kicks = np.array([5.0, 7.3, 9.6, 11.9]) * period
    advances = np.array([3e-12, -2e-12, 5e-12, 0.5e-12])
    clean, moved = kicked_edges(period, kicks, advances, 15)
    found, unsettled = noise.kick_advances(clean, moved, kicks, period)
    np.testing.assert_allclose(found, advances, atol=1e-18)
    assert unsettled == pytest.approx(0.0, abs=1e-18)


def test_kick_advances_sees_an_unsettled_kick():
    period = 1e-9
    kicks = np.array([5.0, 7.3]) * period
    clean, moved = kicked_edges(period, kicks, [3e-12, 2e-12], 11)
    moved["fall"] = moved["fall"] + np.where(clean["fall"] > 8.0 * period, 0.4e-12, 0.0)
    _, unsettled = noise.kick_advances(clean, moved, kicks, period)
    assert unsettled == pytest.approx(0.4e-12)


def test_kick_advances_refuses_garbled_records():
    period = 1e-9
    kicks = np.array([5.0, 7.3]) * period
    clean, moved = kicked_edges(period, kicks, [3e-12, 2e-12], 11)
    with pytest.raises(ValueError):
        noise.kick_advances(clean, {"rise": moved["rise"][:-1], "fall": moved["fall"]}, kicks, period)
    with pytest.raises(ValueError):
        noise.kick_advances(clean, {"rise": moved["rise"]}, kicks, period)
    with pytest.raises(ValueError):
        noise.kick_advances(clean, moved, np.array([5.0, 5.5]) * period, period)
    with pytest.raises(ValueError):
        noise.kick_advances(clean, {"rise": moved["rise"] + 0.3 * period, "fall": moved["fall"]}, kicks, period)


def test_paired_edges_matches_an_advanced_and_a_delayed_record():
    period = 1e-9
    clean = {"rise": np.arange(10) * period, "fall": np.arange(10) * period + 0.5 * period}
    end = 9.3 * period
    cut = {edge: times[times < end] for edge, times in clean.items()}
    advanced = {edge: times - 0.2 * period for edge, times in clean.items()}
    advanced = {edge: times[times < end + period / 4] for edge, times in advanced.items()}
    paired = noise.paired_edges(cut, advanced)
    assert [paired[edge].size for edge in ("rise", "fall")] == [10, 9]
    np.testing.assert_allclose(paired["rise"], clean["rise"] - 0.2 * period)
    delayed = {edge: times + 0.2 * period for edge, times in clean.items()}
    delayed = {edge: times[times < end + period / 4] for edge, times in delayed.items()}
    paired = noise.paired_edges(cut, delayed)
    np.testing.assert_allclose(paired["fall"], clean["fall"][:9] + 0.2 * period)


def test_paired_edges_refuses_a_short_or_missing_record():
    clean = {"rise": np.arange(5.0), "fall": np.arange(5.0) + 0.5}
    with pytest.raises(ValueError):
        noise.paired_edges(clean, {"rise": np.arange(4.0), "fall": np.arange(5.0) + 0.5})
    with pytest.raises(ValueError):
        noise.paired_edges(clean, {"rise": np.arange(5.0)})


def test_kick_phases():
    period = 1e-9
    rises = np.arange(10) * period + 0.2e-9
    phases = noise.kick_phases(rises, np.array([0.45e-9, 3.9e-9]), period)
    np.testing.assert_allclose(phases, [0.25, 0.7])
    with pytest.raises(ValueError):
        noise.kick_phases(rises, np.array([0.1e-9]), period)
    with pytest.raises(ValueError):
        noise.kick_phases(rises[[0, 5]], np.array([3.2e-9]), period)


def test_stage_delays():
    period = 1e-9
    rises = np.arange(8) * period
    np.testing.assert_allclose(noise.stage_delays(rises, [rises + 2 / 3 * period, rises + 1 / 3 * period], period),
                               [2 / 3, 1 / 3])


def test_charge_swing_of_a_fixed_capacitance():
    assert noise.charge_swing([0.2, 0.9, 1.5], [50e-15] * 3, 0.0, 1.8) == pytest.approx(90e-15)
    assert noise.charge_swing([1.5, 0.2], [60e-15, 40e-15], 0.2, 1.5) == pytest.approx(50e-15 * 1.3)
    with pytest.raises(ValueError):
        noise.charge_swing([0.2, 0.9], [50e-15, -1e-15], 0.0, 1.8)


# cyclostationary combination

def test_white_noise_takes_the_rms_of_the_isf():
    phases = (np.arange(64) + 0.5) / 64
    sensitivity = sine_isf(phases, dc=0.0)[None, :]
    white = np.full((1, 64), 1e-24)
    offsets = np.array([1e6])
    white_pn, flicker_pn = noise.stage_phase_noise(offsets, sensitivity, white, np.zeros((1, 64, 1)))
    rms2 = 0.5e24
    assert white_pn[0] == pytest.approx(rms2 * 1e-24 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert flicker_pn[0] == 0


def test_flicker_noise_takes_the_dc_of_the_effective_isf():
    phases = (np.arange(64) + 0.5) / 64
    sensitivity = sine_isf(phases, dc=0.0)[None, :]
    offsets = np.array([1e5, 1e6])
    steady = np.full((1, 64, 2), 1e-22)
    _, pn = noise.stage_phase_noise(offsets, sensitivity, np.zeros((1, 64)), steady)
    assert np.all(pn < 1e-30)
    # noise only while the cosine is positive: the effective ISF keeps a dc part of 1/pi of the peak
    gated = steady * (np.cos(2 * np.pi * phases) > 0)[None, :, None]
    _, pn = noise.stage_phase_noise(offsets, sensitivity, np.zeros((1, 64)), gated)
    expected = (1e12 / np.pi) ** 2 * 1e-22 / (2 * (2 * np.pi * offsets) ** 2)
    np.testing.assert_allclose(pn, expected, rtol=2e-3)


def test_stage_phase_noise_refuses_bad_shapes():
    with pytest.raises(ValueError):
        noise.stage_phase_noise([1e6], np.ones((3, 4)), np.ones((3, 5)), np.ones((3, 4, 1)))
    with pytest.raises(ValueError):
        noise.stage_phase_noise([1e6], np.ones((3, 4)), np.ones((3, 4)), np.ones((3, 4, 2)))
    with pytest.raises(ValueError):
        noise.stage_phase_noise([1e6], np.ones((3, 4)), -np.ones((3, 4)), np.ones((3, 4, 1)))


def test_modulation_phase_noise():
    pn = noise.modulation_phase_noise([1e6], 700e6, [1e-12])
    assert pn[0] == pytest.approx(700e6 ** 2 * 1e-12 / (2 * 1e12))


# ngspice output

def raw_text(names, rows, binary):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    body = []
    for index, row in enumerate(rows):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(header + ["Values:"] + body) + "\n").encode()


NAMES = ["frequency", "inoise_spectrum", "onoise.m.x1.xa.msky130_fd_pr__nfet_01v8",
         "onoise.m.x1.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.x1.xa.msky130_fd_pr__nfet_01v8.id",
         "onoise_r.x1.xr.x0.rbody", "onoise_r.x1.xr.x0.rbody_1overf", "onoise_r.x1.xr.x0.rbody_thermal",
         "onoise.m.x2.msky130_fd_pr__pfet_01v8", "onoise_spectrum"]
ROWS = [[1e3, 1e-10, 5e-20, 4e-20, 1e-20, 3e-20, 2e-20, 1e-20, 1e-20, 9e-20],
        [1e6, 1e-11, 1.004e-20, 4e-23, 1e-20, 1.002e-20, 2e-23, 1e-20, 1e-21, 2.106e-20]]


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_both_forms(tmp_path, binary):
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_text(NAMES, ROWS, binary))
    names, values = noise.read_raw(path)
    assert names == NAMES
    np.testing.assert_allclose(values, ROWS)


@pytest.mark.parametrize("damage", ["truncate", "count", "word", "empty"])
def test_read_raw_refuses_damage(tmp_path, damage):
    path = tmp_path / "noise.raw"
    data = raw_text(NAMES, ROWS, binary=damage == "truncate")
    if damage == "truncate":
        data = data[:-8]
    elif damage == "count":
        data = data.replace(b"No. Points: 2", b"No. Points: 3")
    elif damage == "word":
        data = data.replace(b"1.000000000000000e-10", b"1.0000x0000000000e-10")
    else:
        data = b""
    path.write_bytes(data)
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_device_noise_splits_flicker_and_owners():
    spectra = noise.device_noise(NAMES, np.array(ROWS), ["x1.xa", "x1.xr"])
    np.testing.assert_allclose(spectra.flicker["x1.xa"], [4e-20, 4e-23])
    np.testing.assert_allclose(spectra.white["x1.xa"], [1e-20, 1e-20])
    np.testing.assert_allclose(spectra.flicker["x1.xr"], [2e-20, 2e-23])
    assert "x2" not in spectra.white
    np.testing.assert_allclose(spectra.gain, [9e-10, 2.106e-9])


def test_device_noise_refuses_a_sum_that_does_not_add_up():
    rows = np.array(ROWS)
    rows[0, -1] *= 1.5
    with pytest.raises(ValueError):
        noise.device_noise(NAMES, rows, ["x1.xa"])
    with pytest.raises(ValueError):
        noise.device_noise(NAMES[:-1], rows[:, :-1], ["x1.xa"])


def test_owner_takes_the_longest_path():
    paths = ["xvco.xring.x1", "xvco.xring.x10", "xvco.xring"]
    assert noise.owner("onoise.m.xvco.xring.x10.msky130_fd_pr__nfet_01v8.1overf", paths) == "xvco.xring.x10"
    assert noise.owner("onoise_r.xvco.xring.x1.x0.rbody", paths) == "xvco.xring.x1"
    assert noise.owner("onoise.m.xbias.xm1.msky130_fd_pr__pfet_01v8", paths) is None
    assert noise.owner("inoise_spectrum", paths) is None


# netlist rules

RING = """
.subckt lethe_ring vdd vss vctrl ib_ring en s0 s1 s2 ph0 ph1 ph2
XP0 s0 s2 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XN0 s0 s2 tail0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XT0 top0 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 m=1
XB0 tail0 nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XP1 s1 s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 m=1
XN1 s1 s0 tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XB1 tail1 nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XP2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 m=1
XN2 s2 s1 tail2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XB2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 m=1
XI0 mid0 s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 m=1
XO0 ph0 mid0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XI1 ph1 s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XI2 ph2 s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XD nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XV nb vctrl rs vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 m=1
XR vss rs vss sky130_fd_pr__res_high_po_0p35 L=13
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 m=1
XF pb nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XC ph1 vss sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 MF=1 m=1
.ends
.subckt lethe_bank vdd vss node band[2] band[1] band[0]
XC1 node plate0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1
XM1 plate0 band[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 m=1
.ends
.subckt lethe_vco vdd vss vctrl ib_ring en band[2] band[1] band[0] ph0 ph1 ph2
xring vdd vss vctrl ib_ring en s0 s1 s2 ph0 ph1 ph2 lethe_ring
xbank0 vdd vss s0 band[2] band[1] band[0] lethe_bank
xbank1 vdd vss s1 band[2] band[1] band[0] lethe_bank
cw_s0 s0 vss 2f
.ends lethe_vco
"""


def ring_classes(text=RING):
    flat = noise.flatten(noise.subcircuits(text), "lethe_vco", "xvco")
    stages, phases = noise.ring_nets(flat)
    return noise.classify(flat.devices, stages, phases, {"vdd", "vss"})


def test_classify_by_channel_groups():
    classes = ring_classes()
    kinds = {path.split(".")[-1]: kind for path, kind in classes.items() if ".xring." in path}
    assert {name for name, kind in kinds.items() if kind == "stage"} == {
        "xp0", "xn0", "xt0", "xb0", "xp1", "xn1", "xb1", "xp2", "xn2", "xb2"}
    assert {name for name, kind in kinds.items() if kind == "buffer"} == {"xi0", "xo0", "xi1", "xi2"}
    assert {name for name, kind in kinds.items() if kind == "bias"} == {"xd", "xv", "xr", "xpb", "xf"}
    assert classes["xvco.xbank0.xm1"] == "bank"
    assert "xvco.xring.xc" not in classes


def test_flatten_names_nets_as_ngspice_does():
    flat = noise.flatten(noise.subcircuits(RING), "lethe_vco", "xvco")
    devices = {device.path: device for device in flat.devices}
    assert devices["xvco.xring.xn0"].nodes == ("xvco.s0", "xvco.s2", "xvco.xring.tail0", "vss")
    assert devices["xvco.xbank1.xm1"].nodes == ("xvco.xbank1.plate0", "band[0]", "vss", "vss")
    assert "l=0.15" in devices["xvco.xring.xp0"].size


def test_classify_fails_loudly_when_the_rule_does_not_fit():
    with pytest.raises(ValueError):
        ring_classes(RING.replace("XP1 s1 s0 vdd", "XP1 s9 s0 vdd").replace("XN1 s1 s0", "XN1 s9 s0"))
    with pytest.raises(ValueError):
        ring_classes(RING.replace("ph0 ph1 ph2\nXP0", "ph0 ph1\nXP0", 1))
    with pytest.raises(ValueError):
        ring_classes(RING.replace("xring vdd vss", "xring vdd vss extra"))
    with pytest.raises(ValueError):
        noise.subcircuits(RING.replace(".ends lethe_vco", ""))
    with pytest.raises(ValueError):
        ring_classes(RING.replace("lethe_ring\nxbank0", "lethe_nothing\nxbank0"))


# band choice

def test_band_order_in_both_orders():
    assert noise.band_order({0: 1.08e9, 1: 0.95e9}) == [1, 0]
    assert noise.band_order({0: 1.04e9, 1: 0.93e9}) == [0, 1]
    with pytest.raises(ValueError):
        noise.band_order({})


def test_crossing_of_a_tuning_curve():
    assert noise.crossing({0.8: 0.95e9, 0.9: 1.05e9}, 1e9) == pytest.approx(0.85)
    assert noise.crossing({0.8: 0.95e9, 0.9: 0.99e9}, 1e9) is None
    with pytest.raises(noise.SimulationError):
        noise.crossing({0.8: 1.05e9, 0.9: 0.95e9}, 1e9)


def test_extrapolated_beyond_either_end():
    assert noise.extrapolated({0.8: 0.9e9, 0.9: 0.95e9}, 1e9) == pytest.approx(1.02)
    assert noise.extrapolated({0.8: 1.1e9, 0.9: 1.15e9}, 1e9) == pytest.approx(0.58)
    assert noise.extrapolated({1.2: 0.9e9, 1.3: 0.91e9}, 1e9) is None


# settling

def settling_edges(f_end, change, tau, stop):
    """Rising edges of an oscillator whose frequency approaches f_end from f_end (1 - change) with time constant tau."""
    time = np.linspace(0, stop, 400001)
    freq = f_end * (1 - change * np.exp(-time / tau))
    phase = np.concatenate([[0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, time)


def test_settled_frequency_of_a_steady_ring():
    edges = np.arange(1, 41) * 1e-9 + 0.3e-9
    freq, drift = noise.settled_frequency(edges, 40.5e-9, 10e-9)
    assert freq == pytest.approx(1e9, rel=1e-9)
    assert drift == pytest.approx(0, abs=1e-12)


def test_settled_frequency_sees_the_sign_of_a_drift():
    rising = settling_edges(1e9, 0.01, 20e-9, 40e-9)
    falling = settling_edges(1e9, -0.01, 20e-9, 40e-9)
    # mean frequency error over a window from a to b is change tau / (b - a) (exp(-a / tau) - exp(-b / tau))
    expected = 0.01 * 2 * ((np.exp(-1) - np.exp(-1.5)) - (np.exp(-1.5) - np.exp(-2)))
    assert noise.settled_frequency(rising, 40e-9, 10e-9)[1] == pytest.approx(expected, rel=0.1)
    assert noise.settled_frequency(falling, 40e-9, 10e-9)[1] == pytest.approx(-expected, rel=0.1)


def test_settled_frequency_of_a_settled_tail():
    edges = settling_edges(1e9, 0.01, 3e-9, 40e-9)
    freq, drift = noise.settled_frequency(edges, 40e-9, 10e-9)
    assert freq == pytest.approx(1e9, rel=1e-5)
    assert abs(drift) < noise.SETTLE_TOLERANCE


@pytest.mark.parametrize("edges, stop", [
    (np.arange(1, 15) * 1e-9, 40e-9),
    (np.arange(1, 41) * 1e-9, 40e-9 * np.nan),
    (np.arange(41, 1, -1) * 1e-9, 40e-9),
    ([], 40e-9),
])
def test_settled_frequency_refuses_a_short_or_garbled_record(edges, stop):
    with pytest.raises(ValueError):
        noise.settled_frequency(edges, stop, 10e-9)


def test_first_below_finds_the_bracket_in_few_runs():
    freqs = [1.4e9, 1.25e9, 1.12e9, 0.98e9, 0.88e9, 0.8e9, 0.72e9, 0.66e9]
    asked = []

    def frequency(band):
        asked.append(band)
        return freqs[band]

    assert noise.first_below(frequency, 8, 1e9) == 3
    assert len(set(asked)) <= 4
    assert noise.first_below(lambda band: freqs[band], 8, 2e9) == 0
    assert noise.first_below(lambda band: freqs[band], 8, 0.5e9) == 8
    assert noise.first_below(lambda band: freqs[band], 8, 0.7e9) == 7


# gate-line gains and the bias referral

def test_cycle_mean_takes_whole_cycles():
    time = np.linspace(0, 40e-9, 40001)
    wave = 0.6 + 0.05 * np.sin(2 * np.pi * 1e9 * time) + 0.2 * (time < 29e-9)
    edges = np.arange(1, 40) * 1e-9 + 0.25e-9
    assert noise.cycle_mean(time, wave, edges, 40e-9) == pytest.approx(0.6, abs=1e-6)
    ramp = 0.5 + 1e6 * time
    assert noise.cycle_mean(time, ramp, edges, 40e-9) == pytest.approx(0.5 + 1e6 * 34.75e-9, rel=1e-6)


@pytest.mark.parametrize("time, wave, edges", [
    (np.linspace(0, 40e-9, 401), np.ones(400), np.arange(1, 40) * 1e-9),
    (np.linspace(0, 40e-9, 401), np.ones(401), np.array([1e-9, 2e-9])),
    (np.linspace(0, 40e-9, 401), np.full(401, np.nan), np.arange(1, 40) * 1e-9),
    (np.linspace(0, 30e-9, 301), np.ones(301), np.arange(1, 40) * 1e-9),
])
def test_cycle_mean_refuses_a_short_or_garbled_record(time, wave, edges):
    with pytest.raises(ValueError):
        noise.cycle_mean(time, wave, edges, 40e-9)


KP, KN = -420e6, 910e6


def gate_runs(kp=KP, kn=KN):
    """Shifts (df, dV(pb), dV(nb)) of a current into pb, which leaves nb nearly alone, and into nb, which pulls pb down."""
    pb_run = (5e-3, 0.1e-3)
    nb_run = (-4e-3, 3e-3)
    return [(kp * vp + kn * vn, vp, vn) for vp, vn in (pb_run, nb_run)]


def test_gate_gains_known_answer():
    kp, kn = noise.gate_gains(*gate_runs())
    assert kp == pytest.approx(KP, rel=1e-9)
    assert kn == pytest.approx(KN, rel=1e-9)
    kp, kn = noise.gate_gains(*gate_runs(2 * KP, KN / 2))
    assert (kp, kn) == (pytest.approx(2 * KP, rel=1e-9), pytest.approx(KN / 2, rel=1e-9))


def test_gate_gains_catch_a_swap_or_a_sign():
    pb_run, nb_run = gate_runs()
    with pytest.raises(ValueError, match="pb"):
        noise.gate_gains(nb_run, pb_run)
    with pytest.raises(ValueError, match="nb"):
        noise.gate_gains(pb_run, (-nb_run[0], *nb_run[1:]))
    with pytest.raises(ValueError, match="pb"):
        noise.gate_gains((-pb_run[0], *pb_run[1:]), nb_run)


@pytest.mark.parametrize("pb_run, nb_run", [
    ((-2e6, 5e-3), (1e6, -4e-3, 3e-3)),
    ((-2e6, 5e-3, np.nan), (1e6, -4e-3, 3e-3)),
    ((-2e6, 5e-3, 1e-3), (1e6, 5e-3, 1e-3)),
    ((-2e6, 0.0, 0.0), (1e6, -4e-3, 3e-3)),
])
def test_gate_gains_refuse_garbled_or_singular_runs(pb_run, nb_run):
    with pytest.raises(ValueError):
        noise.gate_gains(pb_run, nb_run)


class Workdir:
    def __init__(self, path):
        self.workdir = path
        self.vdd = 1.8


def write_run(path, name, freq, pb, nb, stop=40e-9):
    time = np.arange(0, stop + 1e-13, 2e-12)
    ph0 = 0.9 + 0.9 * np.sin(2 * np.pi * freq * time - 0.3)
    ripple = 0.02 * np.sin(2 * np.pi * freq * time)
    (path / f"{name}.txt").write_text("".join(f"{t:.12e} {v:.9e}\n" for t, v in zip(time, ph0)))
    (path / f"{name}_state.txt").write_text("".join(
        f"{t:.12e} {p:.9e} {t:.12e} {n:.9e}\n" for t, p, n in zip(time, pb + ripple, nb - ripple)))


def settled(names, stop=40e-9):
    return {name: noise.Settled(noise.Run(name, 2, 0.77, 1.8, stop, 20e-12), freq, 0.0)
            for name, freq in names.items()}


def test_gate_shifts_from_the_runs(tmp_path):
    nets = ["xvco.xring.pb", "xvco.xring.nb"]
    runs = {"lock": (1.000e9, 0.9, 0.6), "gate_pb": (0.998e9, 0.905, 0.6001), "gate_nb": (1.003e9, 0.896, 0.603)}
    for name, (freq, pb, nb) in runs.items():
        write_run(tmp_path, name, freq, pb, nb)
    shifts = noise.gate_shifts(Workdir(tmp_path), settled({name: run[0] for name, run in runs.items()}), nets, nets)
    assert shifts["pb"] == pytest.approx((-2e6, 5e-3, 0.1e-3), rel=1e-3, abs=2e-6)
    assert shifts["nb"] == pytest.approx((3e6, -4e-3, 3e-3), rel=1e-3, abs=2e-6)


def test_gate_shifts_refuse_a_missing_or_garbled_run(tmp_path):
    nets = ["xvco.xring.pb", "xvco.xring.nb"]
    for name in ("lock", "gate_pb"):
        write_run(tmp_path, name, 1e9, 0.9, 0.6)
    items = settled({"lock": 1e9, "gate_pb": 1e9, "gate_nb": 1e9})
    with pytest.raises(ValueError):
        noise.gate_shifts(Workdir(tmp_path), items, nets, nets)
    write_run(tmp_path, "gate_nb", 1e9, 0.9, 0.6)
    state = tmp_path / "gate_nb_state.txt"
    state.write_text(state.read_text().replace("e-01\n", "e-01 1\n", 1))
    with pytest.raises(ValueError):
        noise.gate_shifts(Workdir(tmp_path), items, nets, nets)


def test_gate_nets_inside_the_ring():
    flat = noise.flatten(noise.subcircuits(RING), "lethe_vco", "xvco")
    assert noise.gate_nets(flat) == ["xvco.xring.pb", "xvco.xring.nb"]
    broken = RING.replace("XT0 top0 pb", "XT0 top0 pq").replace("XPB pb pb", "XPB pb pq").replace("XF pb nb", "XF pb pq")
    with pytest.raises(ValueError, match="pb"):
        noise.gate_nets(noise.flatten(noise.subcircuits(broken), "lethe_vco", "xvco"))


def test_frequency_output_sums_both_lines():
    lines = noise.frequency_output(["xvco.xring.pb", "xvco.xring.nb"], (KP, KN))
    sources = [line.split() for line in lines if line.startswith("e")]
    assert [words[3] for words in sources] == ["xvco.xring.pb", "xvco.xring.nb"]
    assert float(sources[0][5]) == pytest.approx(KP * noise.FREQ_SCALE)
    assert float(sources[1][5]) == pytest.approx(KN * noise.FREQ_SCALE)
    assert sources[0][1] == "freq" and sources[0][2] == sources[1][1] and sources[1][2] == "0"
    with pytest.raises(ValueError):
        noise.frequency_output(["xvco.xring.pb", "xvco.xring.nb"], (KP, np.nan))


def test_referral_through_the_measured_gain():
    kvco = 740e6
    # 1 uV/rtHz at vctrl is kvco^2 1e-12 Hz^2/Hz of frequency
    volts = noise.referred_to_vctrl([kvco ** 2 * 1e-12, 4 * kvco ** 2 * 1e-12], kvco, 0.95 * kvco)
    assert volts == pytest.approx([1e-12, 4e-12])
    pn = noise.modulation_phase_noise([1e6, 2e6], kvco, volts)
    assert pn == pytest.approx([1e-12 * kvco ** 2 / 2e12, 4e-12 * kvco ** 2 / 8e12])
    assert noise.referred_to_vctrl([1.0], 2 * kvco, 2 * kvco)[0] == pytest.approx(0.25 / kvco ** 2)


@pytest.mark.parametrize("held", [0.85, 1.15, 0.5, 2.0, -1.0, np.nan])
def test_referral_refuses_a_held_gain_that_disagrees(held):
    with pytest.raises(ValueError):
        noise.referred_to_vctrl([1e6], 740e6, held * 740e6)


@pytest.mark.parametrize("psd", [[-1.0], [np.nan], []])
def test_referral_refuses_a_garbled_spectrum(psd):
    with pytest.raises(ValueError):
        noise.referred_to_vctrl(psd, 740e6, 740e6)
