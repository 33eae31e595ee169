import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from lethe import measure, spice
from lethe.loop import context, control_block, level, levels, ramp
from lethe.model import BANDS, Capture, Filter, ModelParameters, Pump, Tuning
from lethe.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

# control voltages of the tuning staircase, the preset among them
TUNING_VOLTS = (0.35, 0.6, 0.83, 1.05, 1.30)
TUNING_START = 10e-9
TUNING_START_VOLTS = 0.83
TUNING_HOLD = 12e-9
TUNING_SETTLE = 3e-9
TUNING_N = 20


# oscillator bands on the staircase

def tuning_deck(ctx, band, max_step, name):
    """The ring in one band, its divider and its loads, with vctrl held on each step of the staircase."""
    band_nets = " ".join(f"band{index}" for index in reversed(range(3)))
    n = " ".join(f"n{index}" for index in reversed(range(5)))
    points, last = [f"0 {TUNING_START_VOLTS:.4f}"], TUNING_START_VOLTS
    for index, volts in enumerate(TUNING_VOLTS):
        start = TUNING_START + index * TUNING_HOLD
        points += [f"{start:.4e} {last:.4f}", f"{start + 50e-12:.4e} {volts:.4f}"]
        last = volts
    t_stop = TUNING_START + len(TUNING_VOLTS) * TUNING_HOLD
    return "\n".join([
        f"lethe oscillator band {band} over the control window, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        *levels("band", band, 3), *levels("n", TUNING_N, 5),
        "* the bias runs from the operating point, as its start-up is a run of its own",
        level("bias_en", 1),
        ramp("en", "en", 1e-9),
        "xbias vdd vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        f"vforce vctrl 0 pwl({' '.join(points)})",
        f"xvco vdd vss vctrl ib_ring en {band_nets} ph0 ph1 ph2 lethe_vco",
        f"xdiv vdd vss ph0 {n} fb lethe_div",
        "* prescaler, output buffer and capture inputs as kit gates, wires as in lethe_pll",
        "xload_pre ph0 vss vss vdd_load vdd_load pre_in sky130_fd_sc_hd__inv_2",
        "xload_obuf ph0 vss vss vdd_load vdd_load obuf_in sky130_fd_sc_hd__inv_2",
        "xload_cap ph0 vss vss vdd_load vdd_load cap_in0 sky130_fd_sc_hd__inv_2",
        "xload_ph1 ph1 vss vss vdd_load vdd_load cap_in1 sky130_fd_sc_hd__inv_2",
        "xload_ph2 ph2 vss vss vdd_load vdd_load cap_in2 sky130_fd_sc_hd__inv_2",
        "xload_fb fb vss vss vdd_load vdd_load fb_in sky130_fd_sc_hd__inv_2",
        "cw_ph0 ph0 vss 30f",
        "cw_ph1 ph1 vss 15f",
        "cw_ph2 ph2 vss 15f",
        "cw_fb fb vss 20f",
        control_block(ctx, t_stop, max_step, ["v(ph0)", "v(ph1)", "v(ph2)", "v(fb)"], f"{name}.txt"),
    ])


def plateau_figures(wave, vdd, start, stop):
    """Frequency, ph0-to-fb delay and the starts of the six fine states over one plateau."""
    time = wave["time"]
    half = vdd / 2
    rise = {name: measure.crossings(time, wave[name], half, "rise") for name in ("ph0", "ph1", "ph2", "fb")}
    fall = {name: measure.crossings(time, wave[name], half, "fall") for name in ("ph0", "ph1", "ph2")}
    edges = rise["ph0"][(rise["ph0"] >= start) & (rise["ph0"] <= stop)]
    if edges.size < 6:
        raise SimulationError(f"only {edges.size} ph0 edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # the fine state steps at these edges, in this order, after each rising ph0
    order = (fall["ph1"], rise["ph2"], fall["ph0"], rise["ph1"], fall["ph2"])
    thresholds = [0.0]
    for crossing in order:
        after = []
        for edge in edges[:-1]:
            inside = crossing[(crossing > edge) & (crossing <= edge + period)]
            if inside.size != 1:
                raise SimulationError(f"phase edges out of order near {edge * 1e9:.3f} ns")
            after.append((inside[0] - edge) / period)
        thresholds.append(float(np.mean(after)))
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])) or thresholds[-1] >= 1:
        raise SimulationError(f"fine states out of order: {thresholds}")

    fb = rise["fb"][(rise["fb"] > edges[0]) & (rise["fb"] < edges[-1])]
    delays = [edge - edges[np.searchsorted(edges, edge) - 1] for edge in fb]
    return 1 / period, thresholds, float(np.mean(delays)) if delays else None


def fit_band(ctx, band, max_step):
    """Tuning curve of one band, its fine thresholds at the preset, and the divider delay."""
    name = f"tuning_band_{band}"
    cpu = spice.run(ctx.workdir, name, tuning_deck(ctx, band, max_step, name))
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ph0", "ph1", "ph2", "fb"])
    freqs, delays, thresholds = [], [], None
    for index, volts in enumerate(TUNING_VOLTS):
        start = TUNING_START + index * TUNING_HOLD + TUNING_SETTLE
        frequency, fine, delay = plateau_figures(wave, ctx.vdd, start, start + TUNING_HOLD - TUNING_SETTLE)
        freqs.append(frequency)
        if delay is not None:
            delays.append(delay)
        if volts == 0.83:
            thresholds = fine
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise SimulationError(f"band {band} does not rise over the window: "
                              + ", ".join(f"{f / 1e6:.0f}" for f in freqs) + " MHz")
    return Tuning(list(TUNING_VOLTS), freqs, thresholds), delays, cpu


# bias start-up with its consumers as loads

BIAS_STOP = 1.5e-6
BIAS_SETTLED = 2e-3


def bias_deck(ctx, name):
    code = " ".join(f"code{index}" for index in reversed(range(6)))
    band = " ".join(f"band{index}" for index in reversed(range(3)))
    return "\n".join([
        f"lethe bias start-up, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        ramp("en", "en", 10e-9),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "* consumers idle, as their bias inputs are the load",
        level("ring_en", 0),
        *levels("band", 0, 3), *levels("code", 32, 6), level("range", 1),
        level("up", 0), level("upb", 1), level("dn", 0), level("dnb", 1),
        "vctrl_src vctrl 0 0.83",
        f"xvco vdd vss vctrl ib_ring ring_en {band} ph0 ph1 ph2 lethe_vco",
        f"xcp vdd vss up upb dn dnb {code} range ib_cp vctrl lethe_cp",
        "xobuf vdd vss ph0 ring_en ib_dcc clk_out lethe_obuf",
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
        "cw_ibcp ib_cp vss 10f",
        "cw_ibring ib_ring vss 10f",
        "cw_ibcap ib_cap vss 10f",
        "cw_ibdcc ib_dcc vss 10f",
        control_block(ctx, BIAS_STOP, 5e-9, ["v(ib_ring)", "v(ib_cp)"], f"{name}.txt"),
    ])


def fit_bias(ctx):
    """Time from en until the ring and pump bias voltages stay within 2 mV of their final values."""
    name = "bias_start"
    cpu = spice.run(ctx.workdir, name, bias_deck(ctx, name))
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ib_ring", "ib_cp"])
    time = wave["time"]
    settled = 0.0
    for node in ("ib_ring", "ib_cp"):
        values = wave[node]
        tail = values[time > 0.9 * BIAS_STOP]
        if np.ptp(tail) > 0.2 * BIAS_SETTLED:
            raise SimulationError(f"{node} still moves {np.ptp(tail) * 1e3:.2f} mV at the end of the start-up run")
        try:
            settled = max(settled, measure.settle_time(time, values - tail[-1], BIAS_SETTLED))
        except ValueError as error:
            raise SimulationError(f"{node} does not settle: {error}") from None
    return settled - 10e-9, cpu


# pump charge per reference cycle, loaded by the filter

PUMP_OFFSETS = (3e-9, -3e-9, 1.5e-9, -1.5e-9, 0.0)
PUMP_STEP = 30e-12
PUMP_RUNS = ((32, 1, 0.83), (63, 1, 0.83), (16, 1, 0.83), (32, 0, 0.83), (32, 1, 0.35), (32, 1, 1.30))
PUMP_START = 10e-9


def pump_schedule(settings):
    """(code, range, offset) of every cycle: a settling cycle at zero offset after each setting change."""
    cycles = []
    for code, range_bit in settings:
        cycles.append((code, range_bit, None))
        cycles += [(code, range_bit, offset) for offset in PUMP_OFFSETS]
    return cycles


def _switched_level(node, values, times):
    """A logic level that takes values[k] from times[k], from a source through a kit inverter."""
    points = []
    for index, (value, start) in enumerate(zip(values, times)):
        volts = "0" if value else "{vdd}"
        if index == 0:
            points.append(f"0 {volts}")
        else:
            points += [f"{start:.4e} {points[-1].split()[1]}", f"{start + 30e-12:.4e} {volts}"]
    return (f"v{node}_src {node}_src 0 pwl({' '.join(points)})\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def _edge_train(node, edges, period):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + 30e-12:.5e} {{vdd}}",
                   f"{edge + period / 2:.5e} {{vdd}}", f"{edge + period / 2 + 30e-12:.5e} 0"]
    return (f"v{node}_src {node}_src 0 pwl({' '.join(points)})\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__clkbuf_2")


def pump_deck(ctx, volts, cycles, name, max_step):
    period = 1 / 50e6
    ref_edges = [PUMP_START + index * period for index in range(len(cycles))]
    fb_edges = [edge + (offset or 0.0) for edge, (_, _, offset) in zip(ref_edges, cycles)]
    # settings change half a cycle before the cycle that uses them
    switch = [edge - period / 2 for edge in ref_edges]
    code_lines = [_switched_level(f"code{bit}", [code >> bit & 1 for code, _, _ in cycles], switch)
                  for bit in range(6)]
    code = " ".join(f"code{index}" for index in reversed(range(6)))
    t_stop = ref_edges[-1] + period / 2
    return "\n".join([
        f"lethe pump charge against phase offset at {volts:.2f} V, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "* the other bias outputs into diode loads",
        "xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        _edge_train("ref", ref_edges, period),
        _edge_train("fb", fb_edges, period),
        "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
        *code_lines,
        _switched_level("range", [range_bit for _, range_bit, _ in cycles], switch),
        "* the pump's current is read in a zero-volt source on its way into the filter",
        f"xcp vdd vss up upb dn dnb {code} range ib_cp cp_out lethe_cp",
        "vmeter cp_out vctrl 0",
        level("preset", 0),
        "xlpf vdd vss vctrl preset lethe_lpf",
        "cw_fb fb vss 20f",
        "cw_ref ref vss 25f",
        "cw_up up vss 5f",
        "cw_dn dn vss 5f",
        "cw_vctrl vctrl vss 20f",
        f".ic v(vctrl)={volts:.4f} v(xlpf.zero)={volts:.4f}",
        control_block(ctx, t_stop, max_step, ["i(vmeter)", "v(up)", "v(dn)"], f"{name}.txt"),
    ]), ref_edges, period


def cycle_charges(wave, ref_edges, period):
    """Charge into the filter in each cycle, from half a period before its reference edge."""
    time, current = wave["time"], wave["current"]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    bounds = np.array([edge - period / 2 for edge in ref_edges] + [ref_edges[-1] + period / 2])
    at = np.interp(bounds, time, cumulative)
    return np.diff(at)


def pulse_widths(time, volts, level_v, start, stop):
    rise = measure.crossings(time, volts, level_v, "rise")
    fall = measure.crossings(time, volts, level_v, "fall")
    rise = rise[(rise >= start) & (rise < stop)]
    widths = []
    for edge in rise:
        after = fall[fall > edge]
        if after.size:
            widths.append(after[0] - edge)
    return widths


def charge_line(offsets, charges, sign):
    """Slope and intercept of the charge over the offsets of one sign and zero."""
    pick = [(o, q) for o, q in zip(offsets, charges) if o * sign >= 0]
    x = np.array([o for o, _ in pick])
    y = np.array([q for _, q in pick])
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_pump_charge(ctx, max_step=PUMP_STEP):
    """Up and down currents, static charge and reset pulse of each pump setting, from the charge per
    cycle into the real filter. Each setting is a run of its own, because the pump's bias line takes
    microseconds to recover from a change of code."""
    cpu = 0.0
    table = {}
    resets = []
    for code, range_bit, volts in PUMP_RUNS:
        cycles = pump_schedule([(code, range_bit)])
        name = f"pump_{code}_{range_bit}_{volts:.2f}"
        deck, ref_edges, period = pump_deck(ctx, volts, cycles, name, max_step)
        cpu += spice.run(ctx.workdir, name, deck)
        wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["current", "up", "dn"])
        charges = cycle_charges(wave, ref_edges, period)
        index = [k for k, cycle in enumerate(cycles) if cycle[2] is not None]
        offsets = [cycles[k][2] for k in index]
        values = [charges[k] for k in index]
        i_up, _ = charge_line(offsets, values, +1)
        i_dn, _ = charge_line(offsets, values, -1)
        static = float(np.mean([q for o, q in zip(offsets, values) if o == 0.0]))
        if i_up <= 0 or i_dn <= 0:
            raise SimulationError(f"pump at code {code}, range {range_bit}, {volts} V: "
                                  f"up {i_up * 1e6:.2f} uA, down {i_dn * 1e6:.2f} uA")
        table[(code, range_bit, volts)] = (i_up, i_dn, static)
        for k in index:
            offset = cycles[k][2]
            if abs(offset) > 1e-9:
                node = "dn" if offset > 0 else "up"
                edge = ref_edges[k] + max(offset, 0.0)
                resets += pulse_widths(wave["time"], wave[node], ctx.vdd / 2, edge - 0.1e-9, edge + 1e-9)
    if not resets:
        raise SimulationError("no reset pulse of the detector found")
    return table, float(np.mean(resets)), cpu


# filter preset

def preset_deck(ctx, name):
    return "\n".join([
        f"lethe filter with its preset on, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("preset", 1),
        "xlpf vdd vss vctrl preset lethe_lpf",
        "itest 0 vctrl dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "op",
        f"echo preset_volts $&v(vctrl) > {ctx.workdir / (name + '_op.txt')}",
        "ac dec 20 10k 1g",
        f"wrdata {ctx.workdir / (name + '.txt')} real(v(vctrl)) imag(v(vctrl))",
        "quit 0",
        ".endc",
        ".end",
    ])


def preset_impedance(omega, r, c1, c2, r_source, r_switch):
    """Impedance at vctrl of the filter with both preset switches closed onto the divider."""
    g, gs, gt = 1 / r, 1 / r_switch, 1 / r_source
    impedance = []
    for w in np.atleast_1d(omega):
        y = np.array([[1j * w * c2 + g + gs, -g, -gs],
                      [-g, 1j * w * c1 + g + gs, -gs],
                      [-gs, -gs, gt + 2 * gs]])
        impedance.append(np.linalg.solve(y, np.array([1.0, 0.0, 0.0]))[0])
    return np.array(impedance)


def fit_preset(ctx, r, c1, c2):
    """The preset's voltage from the operating point, and its source and switch resistances."""
    from scipy.optimize import least_squares

    name = "filter_preset"
    cpu = spice.run(ctx.workdir, name, preset_deck(ctx, name))
    words = (ctx.workdir / f"{name}_op.txt").read_text().split()
    if len(words) != 2 or words[0] != "preset_volts":
        raise SimulationError("preset voltage not readable")
    v_preset = float(words[1])
    data = np.loadtxt(ctx.workdir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise SimulationError("preset impedance not readable")
    omega = 2 * np.pi * data[:, 0]
    measured = data[:, 1] + 1j * data[:, 3]

    def residual(x):
        ratio = np.log(preset_impedance(omega, r, c1, c2, *np.exp(x)) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, np.log([5e3, 1e3]))
    r_source, r_switch = np.exp(fit.x)
    return v_preset, float(r_source), float(r_switch), cpu


# strobe delay of each dither code

DITHER_PERIOD = 5e-9
DITHER_WARMUP = 2


def capture_ports(ctx):
    """Port names of lethe_capture in the netlist, continuation lines joined."""
    text = ctx.netlist.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "lethe_capture":
            return words[2:]
    raise SimulationError("no lethe_capture in the netlist")


def dither_deck(ctx, name):
    ports = capture_ports(ctx)
    codes = [0] * DITHER_WARMUP + list(range(16))
    edges = [2e-9 + index * DITHER_PERIOD for index in range(len(codes))]
    # each code is set at the falling reference edge before the rising edge that uses it
    switch = [edge - DITHER_PERIOD / 2 for edge in edges]
    nets = {port: port.replace("[", "").replace("]", "") for port in ports}
    static = {"ph0": 0, "ph1": 0, "ph2": 0}
    lines = [
        f"lethe capture strobe delay against dither code, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        _edge_train("ref", edges, DITHER_PERIOD),
        "cw_ref ref vss 25f",
    ]
    lines += [_switched_level(f"dither{bit}", [code >> bit & 1 for code in codes], switch) for bit in range(4)]
    for port in ports:
        net = nets[port]
        if net in static:
            lines.append(level(net, static[net]))
        elif net.startswith("pstate") or net.startswith("gray"):
            lines.append(level(net, 0))
    lines.append(f"xcap {' '.join(nets[port] for port in ports)} lethe_capture")
    t_stop = edges[-1] + DITHER_PERIOD / 2
    lines.append(control_block(ctx, t_stop, 25e-12, ["v(ref)", "v(xcap.strobe)"], f"{name}.txt"))
    return "\n".join(lines), edges[DITHER_WARMUP:]


def fit_dither(ctx):
    """Delay from the reference edge to the capture's strobe for each of the 16 dither codes."""
    name = "capture_dither"
    deck, edges = dither_deck(ctx, name)
    cpu = spice.run(ctx.workdir, name, deck)
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ref", "strobe"])
    ref = measure.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    strobe = measure.crossings(wave["time"], wave["strobe"], ctx.vdd / 2, "rise")
    delays = []
    for edge in edges:
        near = ref[np.abs(ref - edge) < 1e-9]
        after = strobe[(strobe > edge) & (strobe < edge + DITHER_PERIOD / 2)]
        if near.size != 1 or after.size != 1:
            raise SimulationError(f"no strobe after the reference edge at {edge * 1e9:.1f} ns")
        delays.append(float(after[0] - near[0]))
    return delays, cpu
