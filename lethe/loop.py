import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lethe import measure, spice
from lethe.model import LoopParameters, SampledLoop
from lethe.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["lethe_bias", "lethe_pfd", "lethe_cp", "lethe_lpf", "lethe_ring", "lethe_bank",
         "lethe_div", "lethe_prescaler", "lethe_capture", "lethe_obuf"]
CORNER_SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}

F_REF = 50e6
N_DIV = 20
# CTRL with enable set and preset_time 3, which skips the preset
CTRL_START = 0xC1
# the logic's reset holds the filter at its preset, about 3 time constants of the preset switch
RESET_CYCLES = 30
CODE = 32
RANGE = 1
PHASE_STEP = 1.5e-9
PHASE_STEP_IN_LOCK = 0.3e-9
SETTLE_CYCLES = 150
WINDOW = 16
COUNT_CYCLES = 10


@dataclass
class Context:
    corner: str
    vdd: float
    workdir: Path
    header: Path
    netlist: Path

    def includes(self):
        lines = [f".include {self.header}"]
        if "sky130_fd_sc_hd.spice" not in self.header.read_text():
            lines.append(f".include {KIT_CELLS}")
        lines += [f".include {self.netlist}",
                  f".include {ROOT / 'spice/lethe_vco.spice'}",
                  f".include {ROOT / 'spice/lethe_pll.spice'}"]
        return "\n".join(lines)


def context():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop" / corner)
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build/models" / f"{corner}.spice")
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        netlist = workdir / "cells.spice"
        netlist.write_text("".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in CELLS))
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY.get(corner, 1.8)))
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(path)
    return Context(corner, vdd, workdir, header, netlist)


def ngspice(ctx, name, deck):
    return spice.run(ctx.workdir, name, deck)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(node, bit):
    """A fixed logic level from a source through a kit inverter."""
    return (f"v{node}_src {node}_src 0 {'0' if bit else '{vdd}'}\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def levels(prefix, value, width):
    return [level(f"{prefix}{index}", bit) for index, bit in zip(reversed(range(width)), bits(value, width))]


def pll_instance():
    code = " ".join(f"code{index}" for index in reversed(range(6)))
    band = " ".join(f"band{index}" for index in reversed(range(3)))
    n = " ".join(f"n{index}" for index in reversed(range(5)))
    dither = " ".join(f"dither{index}" for index in reversed(range(4)))
    sample = " ".join(f"sample{index}" for index in reversed(range(29)))
    return (f"xpll vdd vss ref en preset range {code} {band} {n} count_en count_rst {dither}\n"
            f"+ clk_out fb vctrl {sample} take lethe_pll")


def supplies():
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        "* clock-tree root on its own supply",
        "xroot clk_out vss vss vdd_load vdd_load root_out sky130_fd_sc_hd__clkbuf_16",
        "cwire_out clk_out vss 0.2p",
        "croot root_out vss 50f",
    ])


def ramp(name, node, t_on, vdd_expr="{vdd}"):
    return (f"v{name}_src {node}_src 0 pwl(0 0 {t_on:.4e} 0 {t_on + 30e-12:.4e} {vdd_expr})\n"
            f"x{name}_drv {node}_src vss vss vdd_load vdd_load {node}_b sky130_fd_sc_hd__inv_1\n"
            f"x{name}_drv2 {node}_b vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def control_block(ctx, t_stop, max_step, outputs, wrdata_name, options="", commands=()):
    return "\n".join(spice.transient(max_step, t_stop, max_step, ctx.workdir / wrdata_name, outputs,
                                      f"method=trap {options}".rstrip(), commands))


# oscillator and divider on their bench, loaded as in the loop, at forced control voltages

@dataclass
class OscillatorFit:
    band: int
    volts: np.ndarray
    freqs: np.ndarray
    divider_delay: float
    v_lock: float
    kvco: float


def oscillator_point(ctx, name, band, volts):
    """Frequency of ph0 and the ph0-to-fb delay of the ring, its banks and the divider, loaded as in the loop."""
    band_nets = " ".join(f"band{index}" for index in reversed(range(3)))
    n = " ".join(f"n{index}" for index in reversed(range(5)))
    deck = "\n".join([
        f"lethe oscillator and divider fit {ctx.corner} vctrl {volts:.4f}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        *levels("band", band, 3), *levels("n", N_DIV, 5),
        level("bias_en", 1),
        ramp("en", "en", 1e-9),
        "xbias vdd vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        f"vforce vctrl 0 {volts:.4f}",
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
        control_block(ctx, 60e-9, 15e-12, ["v(ph0)", "v(fb)"], f"{name}.txt"),
    ])
    cpu = ngspice(ctx, name, deck)
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ph0", "fb"])
    edges = measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise")
    edges = edges[edges > 20e-9]
    if edges.size < 10:
        raise SimulationError(f"oscillator shows {edges.size} edges at vctrl = {volts}")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    fb_edges = measure.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    fb_edges = fb_edges[(fb_edges > edges[0]) & (fb_edges < edges[-1])]
    if fb_edges.size < 1:
        raise SimulationError(f"divider gives no edge at vctrl = {volts}")
    clocks = edges[np.searchsorted(edges, fb_edges) - 1]
    return frequency, float(np.mean(fb_edges - clocks)), cpu


def fit_oscillator(ctx, coarse=(0.35, 0.9, 1.45), span=0.05, middle=0.9):
    """Band nearest the target at mid-window, its tuning curve, refined around the lock voltage.

    Band 0 is the fastest, so the bands are tried upward until one runs below the target.
    """
    target = F_REF * N_DIV
    cpu = 0.0
    at_middle = {}
    for band in range(8):
        frequency, _, seconds = oscillator_point(ctx, f"fit_band_{band}", band, middle)
        at_middle[band] = frequency
        cpu += seconds
        if frequency < target:
            break
    band = min(at_middle, key=lambda candidate: abs(at_middle[candidate] - target))

    points = {}
    for volts in coarse:
        frequency, delay, seconds = oscillator_point(ctx, f"fit_oscillator_{volts:.3f}", band, volts)
        points[volts] = (frequency, delay)
        cpu += seconds
    volts = np.array(sorted(points))
    freqs = np.array([points[v][0] for v in volts])
    if not (freqs.min() < target < freqs.max()) or np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} gives {', '.join(f'{f / 1e6:.0f}' for f in freqs)} MHz "
                              f"at {', '.join(f'{v:.2f}' for v in volts)} V, not {target / 1e6:.0f} MHz")
    v_guess = float(np.interp(target, freqs, volts))
    for volts_local in (v_guess - span, v_guess + span):
        frequency, delay, seconds = oscillator_point(ctx, f"fit_oscillator_{volts_local:.3f}", band, volts_local)
        points[volts_local] = (frequency, delay)
        cpu += seconds
    volts = np.array(sorted(points))
    freqs = np.array([points[v][0] for v in volts])
    low, high = v_guess - span, v_guess + span
    kvco = (points[high][0] - points[low][0]) / (high - low)
    v_lock = low + (target - points[low][0]) / kvco
    delay = float(np.mean([points[low][1], points[high][1]]))
    return OscillatorFit(band, volts, freqs, delay, v_lock, kvco), cpu


# pump currents at the lock voltage

def pump_deck(ctx, v_lock, fb_delay, title):
    return "\n".join([
        f"lethe pump {title} {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "* the other bias outputs into diode loads as in the loop",
        "xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "vref_src ref_src 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)",
        f"vfb_src fb_src 0 pulse(0 {{vdd}} {fb_delay:.4e} 30p 30p 9.97n 20n)",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
        "xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
        "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
        *levels("code", CODE, 6),
        level("range", RANGE),
        "xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 range ib_cp vctrl lethe_cp",
        f"vhold vctrl 0 {v_lock:.4f}",
    ])


def fit_pump(ctx, v_lock, offsets=(-4e-9, -2e-9, 2e-9, 4e-9)):
    """Mean pump current over a reference cycle for each ref-to-fb offset."""
    charge = {}
    cpu = 0.0
    for index, offset in enumerate(offsets):
        deck = "\n".join([pump_deck(ctx, v_lock, 10e-9 + offset, f"fit offset {offset}"),
                          control_block(ctx, 100e-9, 10e-12, ["i(vhold)"], f"fit_pump_{index}.txt")])
        cpu += ngspice(ctx, f"fit_pump_{index}", deck)
        wave = measure.read_wrdata(ctx.workdir / f"fit_pump_{index}.txt", ["current"])
        # the pump's output current flows into the hold source, positive into its + node
        window = (wave["time"] >= 40e-9) & (wave["time"] <= 100e-9)
        charge[offset] = np.trapezoid(wave["current"][window], wave["time"][window]) / 3
    # a positive offset delays fb, so up is on for the offset; the difference of two offsets
    # removes the reset pulse and any leakage
    i_up = (charge[4e-9] - charge[2e-9]) / 2e-9
    i_dn = -(charge[-4e-9] - charge[-2e-9]) / 2e-9
    if i_up <= 0 or i_dn <= 0:
        raise SimulationError(f"pump currents up {i_up:.3e} A, down {i_dn:.3e} A")
    return i_up, i_dn, cpu


# filter from its impedance

def fit_filter(ctx):
    deck = "\n".join([
        f"lethe filter fit {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "vpreset preset 0 0",
        "xlpf vdd vss vctrl preset lethe_lpf",
        "itest 0 vctrl dc 0 ac 1",
        "vbias bias 0 0.9",
        "rbias bias vctrl 1e12",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "ac dec 20 10k 1g",
        f"wrdata {ctx.workdir / 'fit_filter.txt'} real(v(vctrl)) imag(v(vctrl))",
        "quit 0",
        ".endc",
        ".end",
    ])
    cpu = ngspice(ctx, "fit_filter", deck)
    data = np.loadtxt(ctx.workdir / "fit_filter.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise SimulationError("filter impedance not readable")
    freqs = data[:, 0]
    impedance = data[:, 1] + 1j * data[:, 3]
    omega = 2 * np.pi * freqs

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = 1 / (1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1)))
        ratio = np.log(model / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, np.log([10e3, 32e-12, 3.2e-12]))
    r, c1, c2 = np.exp(fit.x)
    return r, c1, c2, cpu


# stimulus shared by the closed-loop runs

def reference(delay):
    """50 MHz reference from a kit clock buffer, first rising edge at delay."""
    return "\n".join([
        f"vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {0.5 / F_REF - 30e-12:.4e} {1 / F_REF:.4e})",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
    ])


def register_writes(band):
    return [(2, band), (0, CTRL_START)]


def release_edge(writes):
    return RESET_CYCLES + len(writes) + 1


def register_stimulus(delay, writes):
    """rst_n until edge RESET_CYCLES, then write k held across edge RESET_CYCLES + k + 1.

    The preset ends at edge release_edge(writes).
    """
    edges = [delay + (RESET_CYCLES + index + 1) / F_REF for index in range(len(writes))]

    def bit_pwl(values):
        points, last = ["0 0"], "0"
        for edge, high in zip(edges, values):
            value = "{vdd}" if high else "0"
            points += [f"{edge - 5e-9:.4e} {last}", f"{edge - 4.97e-9:.4e} {value}"]
            last = value
        points += [f"{edges[-1] + 5e-9:.4e} {last}", f"{edges[-1] + 5.03e-9:.4e} 0"]
        return " ".join(points)

    t_reset = delay + RESET_CYCLES / F_REF - 5e-9
    lines = [f"vrst rst_n_a 0 pwl(0 0 {t_reset:.4e} 0 {t_reset + 30e-12:.4e} {{vdd}})",
             f"vwe we_a 0 pwl({bit_pwl([1] * len(writes))})"]
    for index in range(3):
        lines.append(f"vaddr{index} addr{index}_a 0 pwl({bit_pwl([(address >> index) & 1 for address, _ in writes])})")
    for index in range(8):
        lines.append(f"vwdata{index} wdata{index}_a 0 pwl({bit_pwl([(data >> index) & 1 for _, data in writes])})")
    return lines


LOGIC_DRIVEN = ["dither3", "dither2", "dither1", "dither0", "count_rst", "count_en", "preset", "range",
                "code5", "code4", "code3", "code2", "code1", "code0", "band2", "band1", "band0",
                "n4", "n3", "n2", "n1", "n0"]


def logic_block(vcd):
    """lethe_ctrl's gate-level model in d_cosim; every output reaches its block through a kit buffer."""
    vvp = ROOT / "build/rtl/lethe_ctrl_gate_cosim.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(vvp)
    sample_analog = " ".join(f"sample{index}" for index in reversed(range(29)))
    sample = " ".join(f"sample{index}_d" for index in reversed(range(29)))
    port_names = [f"addr{index}" for index in reversed(range(3))] + [f"wdata{index}" for index in reversed(range(8))]
    port_analog = " ".join(f"{name}_a" for name in port_names)
    port = " ".join(f"{name}_d" for name in port_names)
    outputs = "rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 irq_d lock_d " + \
        " ".join(f"{name}_d" for name in LOGIC_DRIVEN)
    lines = [
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"ain_bridge [ref rst_n_a we_a {port_analog} take fb {sample_analog}]",
        f"+ [ref_d rst_n_d we_d {port} take_d fb_d {sample}] to_digital",
        f".model lethe_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\" \"+vcd+{vcd}\"] delay=10p",
        "alogic",
        f"+ [ref_d rst_n_d we_d {port} take_d fb_d",
        f"+  {sample}]",
        f"+ [{outputs}]",
        "+ lethe_logic",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p",
        f"aout_bridge [{' '.join(name + '_d' for name in LOGIC_DRIVEN)}]",
        f"+ [{' '.join(name + '_b' for name in LOGIC_DRIVEN)}] to_analog",
        "alock_bridge [lock_d] [lock] to_analog",
    ]
    lines += [f"x{name}_drv {name}_b vss vss vdd_load vdd_load {name} sky130_fd_sc_hd__buf_2" for name in LOGIC_DRIVEN]
    return "\n".join(lines)


# the two closed loops: all transistors, and behavioural oscillator and dividers

def transistor_deck(ctx, fit, delay, t_stop, name):
    """Every block on transistors, the codes held by kit gates; the ring is kicked from its operating point."""
    return "\n".join([
        f"lethe closed loop on transistors, {ctx.corner}, N = {N_DIV}",
        ctx.includes(),
        supplies(),
        reference(delay),
        *levels("code", CODE, 6), *levels("band", fit.band, 3), *levels("n", N_DIV, 5), *levels("dither", 0, 4),
        level("range", RANGE), level("preset", 0), level("count_en", 1), level("count_rst", 0), level("en", 1),
        pll_instance(),
        f".ic v(vctrl)={fit.v_lock:.4f} v(xpll.xlpf.zero)={fit.v_lock:.4f} v(xpll.xvco.s0)=0",
        "* gmin stepping fails on this circuit and costs half of the operating point, so go to source stepping;",
        "* where that fails too, a 2 ns transient operating point, not the default 10 us one",
        control_block(ctx, t_stop, 20e-12,
                      ["v(ref)", "v(fb)", "v(xpll.ph0)", "i(vsup)", "v(vctrl)", "v(xpll.xlpf.zero)"],
                      f"{name}.txt", options="gminsteps=0", commands=["optran 1 0 1 100p 2n 0"]),
    ])


def behavioural_deck(ctx, fit, delay, t_stop, name):
    """Pump, filter, detector, bias and logic as in the loop; oscillator and divider fitted at this corner."""
    cntl = " ".join(f"{v:.4f}" for v in fit.volts)
    freq = " ".join(f"{f:.6e}" for f in fit.freqs)
    code = " ".join(f"code{index}" for index in reversed(range(6)))
    return "\n".join([
        f"lethe closed loop with behavioural oscillator and divider, {ctx.corner}, N = {N_DIV}",
        ctx.includes(),
        supplies(),
        reference(delay),
        *register_stimulus(delay, register_writes(fit.band)),
        logic_block(ctx.workdir / f"{name}.vcd"),
        level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4",
        "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
        f"xcp vdd vss up upb dn dnb {code} range ib_cp vctrl lethe_cp",
        "xlpf vdd vss vctrl preset lethe_lpf",
        "* wire loads as in lethe_pll",
        "cw_fb fb vss 20f",
        "cw_ref ref vss 25f",
        "cw_up up vss 5f",
        "cw_dn dn vss 5f",
        "cw_vctrl vctrl vss 20f",
        "* oscillator from the fitted tuning curve",
        f".model oscillator d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0",
        "+ rise_delay=1p fall_delay=1p)",
        "avco vctrl vco_d oscillator",
        "* divider delay from the fit, less the kit buffer that drives fb",
        f".model divider d_fdiv(div_factor={N_DIV} high_cycles={N_DIV // 2} i_count=0 "
        f"rise_delay={max(fit.divider_delay - 80e-12, 1e-12):.4e} fall_delay={max(fit.divider_delay - 80e-12, 1e-12):.4e})",
        "adivide vco_d fb_d0 divider",
        "afb_bridge [fb_d0 vco_d] [fb_b ph0] to_analog",
        "xfb_drv fb_b vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
        "* no .ic: the logic's reset holds the filter at its preset until CTRL is written, and an .ic",
        "* or .nodeset in a deck with d_cosim crashes ngspice 45 in its operating point",
        control_block(ctx, t_stop, 100e-12,
                      ["v(ref)", "v(fb)", "v(ph0)", "i(vsup)", "v(vctrl)", "v(xlpf.zero)"],
                      f"{name}.txt"),
    ])


WAVES = ["ref", "fb", "ph0", "supply", "vctrl", "zero"]


@dataclass
class Run:
    name: str
    wave: dict
    resume: float
    cpu: float


def run_from_start(ctx, fit, build, name, release, error, cycles):
    """Reference edge `release` lands so that fb - ref = error at its feedback edge.

    Before that edge the loop is open (no reference yet, or the logic's preset), so the feedback edges
    do not depend on the reference, and a short first run finds them. Release 0 pairs the first reference
    edge with the first feedback edge, a later release with the nearest one.
    """
    probe_delay = 30e-9 if release else 100e-9
    probe_stop = probe_delay + release / F_REF + 12e-9 if release else 60e-9
    cpu = ngspice(ctx, f"{name}_start", build(ctx, fit, probe_delay, probe_stop, f"{name}_start"))
    start = measure.read_wrdata(ctx.workdir / f"{name}_start.txt", WAVES)
    fb_edges = measure.crossings(start["time"], start["fb"], ctx.vdd / 2, "rise")
    if fb_edges.size == 0:
        raise SimulationError(f"{name}: no feedback edge in the start")
    if release:
        target = probe_delay + release / F_REF
        fb_edge = fb_edges[np.argmin(np.abs(fb_edges - target))]
    else:
        fb_edge = fb_edges[0]
    delay = fb_edge - error - release / F_REF
    if delay <= 0:
        raise SimulationError(f"{name}: the first feedback edge at {fb_edge * 1e9:.2f} ns is too early")
    t_stop = delay + cycles / F_REF
    cpu += ngspice(ctx, name, build(ctx, fit, delay, t_stop, name))
    return Run(name, measure.read_wrdata(ctx.workdir / f"{name}.txt", WAVES), delay + release / F_REF, cpu)


# figures

def edges_of(ctx, run):
    level_v = ctx.vdd / 2
    time = run.wave["time"]
    ref = measure.crossings(time, run.wave["ref"], level_v, "rise")
    fb = measure.crossings(time, run.wave["fb"], level_v, "rise")
    vco = measure.crossings(time, run.wave["ph0"], level_v, "rise")
    ref = ref[ref >= run.resume - 1e-9]
    fb = fb[fb >= run.resume - 10e-9]
    return ref, fb, vco


def settling_figures(ctx, run, params):
    """Frequency, phase wander, settling and the model's agreement, from a settling run."""
    time = run.wave["time"]
    ref, fb, vco = edges_of(ctx, run)
    ref_times, errors = measure.phase_errors(ref, fb)
    t_window = ref[-WINDOW - 1]
    figures = {
        "initial_error_ns": errors[0] * 1e9,
        "freq_error_ppm": measure.freq_error_ppm(vco, F_REF * N_DIV, t_window, time[-1]),
        "phase_wander_ps": measure.phase_wander_ps(ref, fb, WINDOW),
        "settle_us": (measure.settle_time(ref_times, errors - np.mean(errors[-WINDOW:]), 5e-12) - run.resume) * 1e6,
        "static_phase_ps": np.mean(errors[-WINDOW:]) * 1e12,
    }

    # the model from the run's own state, taken just before the step while the detector is idle
    start = np.searchsorted(time, run.resume - 0.5e-9)
    t0 = time[start]
    model_ref, model_fb, _ = SampledLoop(params).run(time[-1] - t0, ref[0] - t0, fb[0] - t0,
                                                     run.wave["zero"][start], run.wave["vctrl"][start])
    _, model_errors = measure.phase_errors(model_ref, model_fb)
    count = min(errors.size, model_errors.size)
    response = errors[:count] - np.mean(errors[count - WINDOW:count])
    model_response = model_errors[:count] - np.mean(model_errors[count - WINDOW:count])
    figures["model_error_pct"] = 100 * np.max(np.abs(model_response - response)) / np.max(np.abs(response))
    return figures, (ref_times[:count], response, model_response)


def transistor_figures(ctx, run, c1, c2):
    """Count, correction sign and supply power from a run with every block on transistors."""
    time = run.wave["time"]
    ref, fb, vco = edges_of(ctx, run)
    # pump charge from the filter's own capacitors, so no probe sits in the control line
    charge = c1 * run.wave["zero"] + c2 * run.wave["vctrl"]
    current = np.gradient(charge, time)
    t_window = fb[-COUNT_CYCLES - 1]
    return {
        "count_error": measure.count_error(vco, fb, N_DIV, COUNT_CYCLES),
        "correction_sign": measure.correction_sign(time, current, ref, fb, threshold=20e-12),
        "power_analog_mw": measure.mean_power_mw(time, -run.wave["supply"], ctx.vdd, t_window, fb[-1]),
    }


def plot_lock(path, ctx, settling, response):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref_times, run_response, model_response = response
    time = settling.wave["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot((time - settling.resume) * 1e6, settling.wave["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot((ref_times - settling.resume) * 1e6, run_response * 1e12, ".", markersize=3, label="ngspice")
    bottom.plot((ref_times - settling.resume) * 1e6, model_response * 1e12, linewidth=0.8, label="model")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time after the phase step (us)")
    bottom.legend(frameon=False)
    top.set_title(f"lethe-clock lock at {ctx.corner}, N = {N_DIV}, settling run {settling.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe loop")
    parser.add_argument("--form", choices=["single", "two"], default="two",
                        help="single: one all-transistor settling run; two: behavioural settling run "
                             "and a short all-transistor run in lock")
    parser.add_argument("--plot", type=Path, help="draw the lock transient into this PNG")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES,
                        help="reference cycles of the single all-transistor run")
    args = parser.parse_args()

    from lethe import logic

    ctx = context()
    fit, osc_cpu = fit_oscillator(ctx)
    i_up, i_dn, pump_cpu = fit_pump(ctx, fit.v_lock)
    r, c1, c2, filter_cpu = fit_filter(ctx)
    print(f"fits at {ctx.corner}: vctrl {fit.v_lock:.4f} V for {F_REF * N_DIV / 1e6:.0f} MHz in band {fit.band}, "
          f"gain {fit.kvco / 1e6:.1f} MHz/V, divider delay {fit.divider_delay * 1e12:.0f} ps, "
          f"pump up {i_up * 1e6:.2f} uA and down {i_dn * 1e6:.2f} uA, "
          f"R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    params = LoopParameters(f_ref=F_REF, n=N_DIV, i_up=i_up, i_dn=i_dn, r=r, c1=c1, c2=c2,
                            f0=F_REF * N_DIV, v0=fit.v_lock, kvco=fit.kvco)

    if args.form == "single":
        settling = run_from_start(ctx, fit, transistor_deck, "loop_transistors", 0, PHASE_STEP, args.cycles)
    else:
        release = release_edge(register_writes(fit.band))
        settling = run_from_start(ctx, fit, behavioural_deck, "loop_behavioural", release, PHASE_STEP,
                                  release + SETTLE_CYCLES)
    figures, response = settling_figures(ctx, settling, params)
    logic_mw, share = logic.logic_power(ctx.workdir / f"{settling.name}.vcd", ctx.workdir / "power")
    figures["power_logic_mw"] = logic_mw
    figures["logic_annotated_pct"] = 100 * share
    figures["settle_transistors"] = 1 if args.form == "single" else 0
    figures["vctrl_lock_v"] = fit.v_lock
    figures["kvco_mhz_per_v"] = fit.kvco / 1e6
    figures["fit_cpu_s"] = osc_cpu + pump_cpu + filter_cpu
    figures["settling_cpu_s"] = settling.cpu
    print(f"settling run {settling.name}: freq_error_ppm, phase_wander_ps, settle_us, initial_error_ns, "
          f"model_error_pct (against the sampled linear model with the fitted parameters)")
    print(f"logic power from OpenSTA on the synthesised netlist, typical Liberty, activity of {settling.name}")
    report(figures)
    if args.plot:
        plot_lock(args.plot, ctx, settling, response)

    if args.form == "single":
        in_lock = settling
    else:
        try:
            in_lock = run_from_start(ctx, fit, transistor_deck, "loop_transistors", 0, PHASE_STEP_IN_LOCK,
                                     COUNT_CYCLES + 2)
        except SimulationError as error:
            print(f"transistor run loop_transistors failed: {error}")
            return 1
        print(f"in_lock_cpu_s = {in_lock.cpu:.6g}")
    figures = transistor_figures(ctx, in_lock, c1, c2)
    figures["power_mw"] = figures["power_analog_mw"] + logic_mw
    print(f"transistor run {in_lock.name}: count_error, correction_sign, power_analog_mw; "
          f"power_mw adds the logic power above")
    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
