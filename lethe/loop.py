import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lethe import blocks, measure
from lethe.model import BANDS, LoopParameters, SampledLoop, Tuning
from lethe.spice import SimulationError, report

ROOT = blocks.ROOT
F_REF = blocks.F_REF
N_DIV = blocks.N_DIV
CODE = blocks.CODE
RANGE = blocks.RANGE
ADDR_CTRL = 0
ADDR_BAND = 2
ENABLE = 0x01
FORCE_BAND = 0x04
PRESET_HOLD = 0x20
RESET_CYCLES = 4
# the logic starts the bias 100 cycles ahead of the hold, and the pump's sink mirror settles on
# code 32 in about 2 us after that
HOLD_CYCLES = 220
REF_DELAY = 20e-9
PHASE_STEP = 1.5e-9
IN_LOCK_LAG = 0.3e-9
# the detector's down flop can come up set in the first 0.2 ns of the uic start, with fb resting
# high; a reference pulse this long after the first pause then clears it before fb's first edge
EARLY_CLEAR = 50e-12
EARLY_CLEAR_WIDTH = 1e-9
COUNT_RELEASE = 5e-9
SETTLE_CYCLES = 150
WINDOW = 16
COUNT_CYCLES = 10
# the count needs COUNT_CYCLES + 1 feedback edges, the correction sign half a cycle after the last
IN_LOCK_CYCLES = COUNT_CYCLES + 1.6


# stimulus shared by the closed-loop runs

def register_writes(band):
    """(edge, address, data): the band, then enable with the preset held, then the hold's end."""
    return [(RESET_CYCLES + 1, ADDR_BAND, band),
            (RESET_CYCLES + 2, ADDR_CTRL, ENABLE | FORCE_BAND | PRESET_HOLD),
            (RESET_CYCLES + 2 + HOLD_CYCLES, ADDR_CTRL, ENABLE | FORCE_BAND)]


def release_edge(writes):
    """The reference edge at which the preset ends, the one after the write that ends the hold."""
    return writes[-1][0] + 1


def register_stimulus(delay, writes):
    """rst_n until edge RESET_CYCLES; each write held across its reference edge, edge k at delay + k / F_REF."""
    def bit_pwl(values):
        points = ["0 0"]
        for (edge, _, _), high in zip(writes, values):
            if high:
                t = delay + edge / F_REF
                points += [f"{t - 5e-9:.6e} 0", f"{t - 4.97e-9:.6e} {{vdd}}",
                           f"{t + 5e-9:.6e} {{vdd}}", f"{t + 5.03e-9:.6e} 0"]
        return " ".join(points)

    t_reset = delay + RESET_CYCLES / F_REF - 5e-9
    lines = [f"vrst rst_n_a 0 pwl(0 0 {t_reset:.6e} 0 {t_reset + 30e-12:.6e} {{vdd}})",
             f"vwe we_a 0 pwl({bit_pwl([1] * len(writes))})"]
    for index in range(3):
        lines.append(f"vaddr{index} addr{index}_a 0 pwl({bit_pwl([(address >> index) & 1 for _, address, _ in writes])})")
    for index in range(8):
        lines.append(f"vwdata{index} wdata{index}_a 0 pwl({bit_pwl([(data >> index) & 1 for _, _, data in writes])})")
    return lines


# lethe_ctrl's outputs in the order of its d_cosim shim, after rdata
LOGIC_OUTPUTS = ["en", "lock", "dither3", "dither2", "dither1", "dither0", "count_rst", "count_en", "preset", "range",
                 "code5", "code4", "code3", "code2", "code1", "code0", "band2", "band1", "band0",
                 "n4", "n3", "n2", "n1", "n0"]
LOGIC_SAMPLE_BITS = 34

# logic outputs that reach a block of the behavioural loop
BUFFERED = ["en", "preset", "range", "code5", "code4", "code3", "code2", "code1", "code0"]


def logic_block(vcd):
    """lethe_ctrl's gate-level model in d_cosim; every output that reaches a block does so through a kit buffer."""
    vvp = ROOT / "build/rtl/lethe_ctrl_gate_cosim.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(vvp)
    sample_analog = " ".join(f"sample{index}" for index in reversed(range(LOGIC_SAMPLE_BITS)))
    sample = " ".join(f"sample{index}_d" for index in reversed(range(LOGIC_SAMPLE_BITS)))
    port_names = [f"addr{index}" for index in reversed(range(3))] + [f"wdata{index}" for index in reversed(range(8))]
    port_analog = " ".join(f"{name}_a" for name in port_names)
    port = " ".join(f"{name}_d" for name in port_names)
    outputs = "rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 " + " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    lines = [
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"ain_bridge [ref rst_n_a we_a {port_analog} take {sample_analog}]",
        f"+ [ref_d rst_n_d we_d {port} take_d {sample}] to_digital",
        f".model lethe_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\" \"+vcd+{vcd}\"] delay=10p",
        "alogic",
        f"+ [ref_d rst_n_d we_d {port} take_d",
        f"+  {sample}]",
        f"+ [{outputs}]",
        "+ lethe_logic",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p",
        f"aout_bridge [{' '.join(name + '_d' for name in BUFFERED)}]",
        f"+ [{' '.join(name + '_b' for name in BUFFERED)}] to_analog",
    ]
    lines += [f"x{name}_drv {name}_b vss vss vdd_load vdd_load {name} sky130_fd_sc_hd__buf_2" for name in BUFFERED]
    return "\n".join(lines)


# the two closed loops: all transistors, and behavioural oscillator and dividers

def reference_source(first_edge):
    """The 50 MHz reference from a kit clock buffer; a pause can move its first edge later."""
    return "\n".join([
        f"vref_src ref_src 0 pulse(0 {{vdd}} {first_edge:.6e} 30p 30p {0.5 / F_REF - 30e-12:.4e} {1 / F_REF:.4e})",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
    ])


def move_reference(vdd, edge):
    """Control lines that restart the reference source with its next rising edge at the vector edge."""
    return [f"alter @vref_src[pulse] = [ 0 {vdd:.4f} $&{edge} 30p 30p {0.5 / F_REF - 30e-12:.4e} {1 / F_REF:.4e} ]"]


def transistor_circuit(ctx, fit):
    """Every block on transistors in lethe_pll, the codes held by kit gates, the reference from a source.

    The count path leaves reset at COUNT_RELEASE, once the ring runs, as the logic releases it at start-up.
    """
    count_rst = "\n".join([
        f"vcount_rst_src count_rst_src 0 pwl(0 0 {COUNT_RELEASE:.4e} 0 {COUNT_RELEASE + 30e-12:.4e} {{vdd}})",
        "xcount_rst_drv count_rst_src vss vss vdd_load vdd_load count_rst sky130_fd_sc_hd__inv_1",
    ])
    return [
        ctx.includes(),
        blocks.supplies(),
        reference_source(1.0),
        *blocks.levels("code", CODE, 6), *blocks.levels("band", fit.band, 3),
        *blocks.levels("n", N_DIV, 5), *blocks.levels("dither", 0, 4),
        blocks.level("range", RANGE), blocks.level("preset", 0), blocks.level("count_en", 1),
        count_rst, blocks.level("en", 1),
        blocks.pll_instance(),
    ]


def run_lock_state(ctx, fit, name="loop_state"):
    """Node voltages of the whole loop at rest, with vctrl and the filter held at the lock voltage.

    The count path is still in reset there, because its flops have no state of their own with the
    ring at rest, and source stepping fails on them at ss_hot and ff_cold. The detector's flops are
    held clear, because with fb resting high the search may set the down flop, and with the down
    current held on the pump's dump node runs up to the supply. The filter and the flops are held by
    .ic, which ngspice keeps only in a transient's operating point, so the state is the first point
    of a short transient of the in-lock circuit.
    """
    deck = "\n".join([
        f"lethe closed loop at rest on transistors, {ctx.corner}, vctrl {fit.v_lock:.4f}",
        *transistor_circuit(ctx, fit),
        f".ic v(vctrl)={fit.v_lock:.4f} v(xpll.xlpf.zero)={fit.v_lock:.4f} v(xpll.xpfd.q_up)=0 v(xpll.xpfd.q_dn)=0",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "* at ss_hot only true gmin stepping finds this state, and source stepping is the last resort; the",
        "* transient operating point that ngspice tries after them is refused below, so keep it short",
        "optran 1 1 1 100p 2n 0",
        "tran 1p 2p",
        "set filetype=ascii",
        f"write {ctx.workdir / name}.raw",
        "quit 0",
        ".endc",
        ".end",
    ])
    cpu = blocks.ngspice(ctx, name, deck)
    if "Transient op started" in (ctx.workdir / f"{name}.log").read_text():
        raise SimulationError(f"{name}: neither gmin nor source stepping found the operating point")
    return blocks.read_operating_point(ctx.workdir / f"{name}.raw"), cpu


def lock_state(state):
    """.ic lines for every node of the loop at rest, with one ring stage pulled low to start the ring.

    The nodes inside the kit's device models are left out, and start from 0 V.
    """
    values = {key[2:-1]: volts for key, volts in state.items() if not key.startswith("v(m.")}
    values["xpll.xvco.s0"] = 0.0
    items = [f"v({node})={volts:.6g}" for node, volts in values.items()]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def start_clear(vdd, record):
    """Control lines that write the down flop's voltage to record and clear the flop if it is set."""
    return ["let q_dn_start = v(xpll.xpfd.q_dn)[length(time) - 1]",
            f"echo \"$&q_dn_start\" > {record}",
            f"if q_dn_start > {vdd / 2:.4f}",
            f"  let early = time[length(time) - 1] + {EARLY_CLEAR:.4e}",
            f"  alter @vref_src[pulse] = [ 0 {vdd:.4f} $&early 30p 30p {EARLY_CLEAR_WIDTH:.4e} 1 ]",
            "end"]


def transistor_deck(ctx, fit, state, t_stop, name):
    """The loop on transistors, started with uic from its state at rest with one ring stage pulled low.

    The pulled stage is set only at the start, not held through the state at rest. The reference
    stays low until the first feedback edge, and one reference edge follows it by IN_LOCK_LAG to clear
    the detector. The reference then runs from IN_LOCK_LAG after the second feedback edge, so the loop
    starts in lock. Where the detector's down flop has come up set by the first pause, a reference
    pulse clears it at once, since held until the first reference edge its current would draw some
    460 fC from the filter; the flop's voltage there goes to <name>.txt.start.
    """
    half = ctx.vdd / 2
    period = 1 / F_REF
    pulse = f"30p 30p {0.5 * period - 30e-12:.4e}"
    # a stop whose condition holds at the start comes before any time point, so the first one
    # waits for the transient to start
    pauses = [
        ("time > 5e-10", start_clear(ctx.vdd, ctx.workdir / f"{name}.txt.start")),
        (f"v(fb) < {half:.4f}", []),
        (f"v(fb) > {half:.4f}", [f"meas tran fb_first when v(fb)={half:.4f} rise=last",
                                  f"let clear = fb_first + {IN_LOCK_LAG:.4e}",
                                  f"alter @vref_src[pulse] = [ 0 {ctx.vdd:.4f} $&clear {pulse} 1 ]"]),
        (f"v(fb) < {half:.4f}", []),
        (f"v(fb) > {half:.4f}", [f"meas tran fb_second when v(fb)={half:.4f} rise=last",
                                  f"let edge = fb_second + {IN_LOCK_LAG:.4e}",
                                  *move_reference(ctx.vdd, "edge")]),
    ]
    return "\n".join([
        f"lethe closed loop on transistors, {ctx.corner}, N = {N_DIV}",
        *transistor_circuit(ctx, fit),
        *lock_state(state),
        blocks.control_block(ctx, t_stop, 20e-12,
                             ["v(ref)", "v(fb)", "v(xpll.ph0)", "i(vsup)", "v(vctrl)", "v(xpll.xlpf.zero)"],
                             f"{name}.txt", pauses=pauses, finish=f"edge + {IN_LOCK_CYCLES / F_REF:.4e}", uic=True),
    ])


def behavioural_deck(ctx, fit, t_stop, name, error=PHASE_STEP):
    """Pump, filter, detector, bias and logic as in the loop; oscillator and divider fitted at this corner.

    The run pauses before the edge that ends the preset and moves the reference so that this edge
    leads the next feedback edge by error. The feedback period is then one reference period, as the
    preset and the pump hold the loop in lock by then.
    """
    writes = register_writes(fit.band)
    period = 1 / F_REF
    before = REF_DELAY + (release_edge(writes) - 1) * period
    t_pause = before + 0.5 * period + 0.5e-9
    half = ctx.vdd / 2
    pause = (f"time > {t_pause:.6e}", [
        f"meas tran fb_last when v(fb)={half:.4f} rise=last",
        f"meas tran ref_last when v(ref)={half:.4f} rise=last",
        f"let edge = fb_last + {period:.4e} - {error:.4e} - (ref_last - {before:.6e})",
        f"if edge < {t_pause + 0.3e-9:.6e}",
        f"  let edge = edge + {period:.4e}",
        "end",
        *move_reference(ctx.vdd, "edge"),
    ])
    cntl = " ".join(f"{v:.4f}" for v in fit.volts)
    freq = " ".join(f"{f:.6e}" for f in fit.freqs)
    code = " ".join(f"code{index}" for index in reversed(range(6)))
    return "\n".join([
        f"lethe closed loop with behavioural oscillator and divider, {ctx.corner}, N = {N_DIV}",
        ctx.includes(),
        blocks.supplies(root=False),
        reference_source(REF_DELAY),
        *register_stimulus(REF_DELAY, writes),
        logic_block(ctx.workdir / f"{name}.vcd"),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        *blocks.bias_loads(),
        "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
        f"xcp vdd vss up upb dn dnb {code} range ib_cp vctrl lethe_cp",
        "xlpf vdd vss vctrl preset lethe_lpf",
        "* wire loads as in lethe_pll",
        "cw_fb fb vss 20f",
        "cw_ref ref vss 25f",
        "cw_up up vss 5f",
        "cw_dn dn vss 5f",
        "cw_vctrl vctrl vss 20f",
        "cw_ibcp ib_cp vss 10f",
        "cw_ibring ib_ring vss 10f",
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
        blocks.control_block(ctx, t_stop, 100e-12,
                             ["v(ref)", "v(fb)", "v(ph0)", "i(vsup)", "v(vctrl)", "v(xlpf.zero)", "v(preset)"],
                             f"{name}.txt", pauses=[pause]),
    ])


WAVES = ["ref", "fb", "ph0", "supply", "vctrl", "zero"]


@dataclass
class Run:
    name: str
    wave: dict
    step: float
    release: float
    cpu: float
    cleared_at_start: bool = False


def first_edge_after(ctx, wave, node, t_start, edge="rise"):
    edges = measure.crossings(wave["time"], wave[node], ctx.vdd / 2, edge)
    edges = edges[edges > t_start]
    if edges.size == 0:
        raise SimulationError(f"no {edge} of {node} after {t_start * 1e9:.1f} ns")
    return float(edges[0])


def run_settling(ctx, fit, name="loop_behavioural"):
    """The settling run from the logic's preset; the step is the reference edge that ends the preset."""
    t_stop = REF_DELAY + (release_edge(register_writes(fit.band)) + SETTLE_CYCLES) / F_REF
    cpu = blocks.ngspice(ctx, name, behavioural_deck(ctx, fit, t_stop, name))
    t_pause, = blocks.pause_times(ctx, f"{name}.txt", 1)
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", WAVES + ["preset"])
    step = first_edge_after(ctx, wave, "ref", t_pause)
    release = first_edge_after(ctx, wave, "preset", t_pause, "fall")
    if not step < release < step + 2e-9:
        raise SimulationError(f"{name}: the preset ends at {release * 1e9:.2f} ns, not at the step edge "
                              f"at {step * 1e9:.2f} ns")
    return Run(name, wave, step, release, cpu)


def run_in_lock(ctx, fit, name="loop_transistors"):
    """The in-lock run, which ends IN_LOCK_CYCLES after its first reference edge."""
    t_stop = 120e-9 + IN_LOCK_CYCLES / F_REF
    state, cpu = run_lock_state(ctx, fit)
    cpu += blocks.ngspice(ctx, name, transistor_deck(ctx, fit, state, t_stop, name))
    *_, t_pause = blocks.pause_times(ctx, f"{name}.txt", 5)
    try:
        q_dn_start = float((ctx.workdir / f"{name}.txt.start").read_text().split()[0])
    except (OSError, IndexError, ValueError) as error:
        raise SimulationError(f"{name}: the detector's state at the start was not written") from error
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", WAVES)
    step = first_edge_after(ctx, wave, "ref", t_pause)
    return Run(name, wave, step, float("nan"), cpu, q_dn_start > ctx.vdd / 2)


# figures

def edges_of(ctx, run):
    level_v = ctx.vdd / 2
    time = run.wave["time"]
    ref = measure.crossings(time, run.wave["ref"], level_v, "rise")
    fb = measure.crossings(time, run.wave["fb"], level_v, "rise")
    vco = measure.crossings(time, run.wave["ph0"], level_v, "rise")
    ref = ref[ref >= run.step - 1e-9]
    fb = fb[fb >= run.step - 0.5 / F_REF]
    return ref, fb, vco


class FittedLoop(LoopParameters):
    """The sampled model with the settling run's own tuning curve in place of a straight line."""

    def __init__(self, curve, **values):
        super().__init__(**values)
        self.curve = curve

    def model(self):
        params = super().model()
        volts, freqs = self.curve
        # the behavioural oscillator interpolates straight between its points, so the model's
        # monotone cubic is given enough points on each segment to follow those lines
        dense = np.unique(np.concatenate([np.linspace(a, b, 12) for a, b in zip(volts[:-1], volts[1:])]))
        params.bands = [Tuning(list(dense), list(np.interp(dense, volts, freqs)))] * BANDS
        return params


def loop_parameters(fits, oscillator):
    pump, lpf = fits.pump, fits.filter
    return FittedLoop((oscillator.volts, oscillator.freqs),
                      f_ref=F_REF, n=N_DIV, i_up=pump.i_up, i_dn=pump.i_dn, r=lpf.r, c1=lpf.c1, c2=lpf.c2,
                      f0=F_REF * N_DIV, v0=oscillator.v_lock, kvco=oscillator.kvco,
                      divider_delay=oscillator.divider_delay, v_preset=lpf.v_preset)


def settling_figures(ctx, run, params):
    """Frequency, phase wander, settling and the model's agreement, from a settling run."""
    time = run.wave["time"]
    ref, fb, vco = edges_of(ctx, run)
    ref_times, errors = measure.unwrapped_phase_errors(ref, fb)
    _, tail = measure.tail_phase_errors(ref, fb, WINDOW)
    t_window = ref[-WINDOW - 1]
    start = np.searchsorted(time, run.step - 0.5e-9)
    figures = {
        "initial_error_ns": errors[0] * 1e9,
        "cycle_slips": measure.cycle_slips(ref, fb),
        "freq_error_ppm": measure.freq_error_ppm(vco, F_REF * N_DIV, t_window, time[-1]),
        "phase_wander_ps": float(np.ptp(tail) * 1e12),
        "settle_us": (measure.settle_time(ref_times, errors - np.mean(errors[-WINDOW:]), 5e-12) - run.step) * 1e6,
        "static_phase_ps": float(np.mean(tail) * 1e12),
        "vctrl_step_v": run.wave["vctrl"][start],
    }
    if abs(errors[0]) < 1e-9:
        raise SimulationError(f"{run.name}: the phase error at the step is {errors[0] * 1e9:.2f} ns, under 1 ns")

    # the model from the run's own state half a nanosecond before the step, the preset still on
    t0 = time[start]
    model_ref, model_fb, _ = SampledLoop(params).run(time[-1] - t0, ref[0] - t0, fb[0] - t0,
                                                     run.wave["zero"][start], run.wave["vctrl"][start],
                                                     release=run.release - t0)
    _, model_errors = measure.unwrapped_phase_errors(model_ref + t0, model_fb + t0)
    count = min(errors.size, model_errors.size)
    response = errors[:count] - np.mean(errors[count - WINDOW:count])
    model_response = model_errors[:count] - np.mean(model_errors[count - WINDOW:count])
    figures["model_error_pct"] = 100 * np.max(np.abs(model_response - response)) / np.max(np.abs(response))
    return figures, (ref_times[:count], response, model_response)


def load_ratio(ctx, run, fit):
    """Frequency of the ring in the transistor loop over that of the fit at the same control voltage.

    Each VCO period is compared with the fit at the mean control voltage over that period, from the
    first reference edge on, when the ring has run for about twenty cycles from its kick.
    """
    time = run.wave["time"]
    vco = measure.crossings(time, run.wave["ph0"], ctx.vdd / 2, "rise")
    vco = vco[vco > run.step]
    if vco.size < 50:
        raise SimulationError(f"{run.name}: only {vco.size} oscillator edges after the first reference edge")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (run.wave["vctrl"][1:] + run.wave["vctrl"][:-1]) * np.diff(time))))
    volts = np.diff(np.interp(vco, time, integral)) / np.diff(vco)
    ratios = (1 / np.diff(vco)) / np.interp(volts, fit.volts, fit.freqs)
    return float(np.median(ratios)), float(np.mean(volts))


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


def trim_vcd(source, target, t_start):
    """A copy of a VCD that starts at t_start with every signal's value there, for the activity in lock."""
    lines = Path(source).read_text().splitlines()
    end = next(index for index, line in enumerate(lines) if line.startswith("$enddefinitions"))
    header = lines[:end + 1]
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", " ".join(header))
    if not match:
        raise ValueError(f"{source}: timescale not understood")
    unit = int(match.group(1)) * {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match.group(2)]
    start_tick = int(round(t_start / unit))
    values, body, started = {}, [], False
    for line in lines[end + 1:]:
        word = line.strip()
        if not word or word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            tick = int(word[1:])
            if tick >= start_tick and not started:
                started = True
                body += [f"#{start_tick}", "$dumpvars", *values.values(), "$end"]
            if started and tick > start_tick:
                body.append(word)
            continue
        if started:
            body.append(word)
        elif word[0] in "01xzXZ":
            values[word[1:]] = word
        elif word[0] in "bBrR":
            values[word.split()[1]] = word
    if not started:
        raise ValueError(f"{source} ends before {t_start * 1e9:.1f} ns")
    Path(target).write_text("\n".join(header + body) + "\n")


def plot_lock(path, ctx, settling, response):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref_times, run_response, model_response = response
    time = settling.wave["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot((time - settling.step) * 1e6, settling.wave["vctrl"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot((ref_times - settling.step) * 1e6, run_response * 1e12, ".", markersize=3, label="ngspice")
    bottom.plot((ref_times - settling.step) * 1e6, model_response * 1e12, linewidth=0.8, label="model")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time after the phase step (us)")
    bottom.set_xlim(-0.2, None)
    bottom.legend(frameon=False)
    top.set_title(f"lethe-clock lock at {ctx.corner}, N = {N_DIV}, settling run {settling.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe loop")
    parser.add_argument("--plot", type=Path, help="draw the lock transient into this PNG")
    args = parser.parse_args()

    from lethe import logic

    ctx = blocks.context("loop")
    status = 0
    fits = blocks.fit_blocks(ctx)
    print(fits.summary(ctx))
    report({"fit_cpu_s": fits.cpu})
    cpu = fits.cpu

    # in lock on transistors first, so that the settling run has the ring as the loop loads it
    oscillator = fits.oscillator
    try:
        in_lock = run_in_lock(ctx, fits.oscillator)
    except SimulationError as error:
        print(f"transistor run loop_transistors failed: {error}")
        in_lock, status = None, 1
    if in_lock is not None:
        cpu += in_lock.cpu
        ratio, volts = load_ratio(ctx, in_lock, fits.oscillator)
        oscillator = fits.oscillator.scaled(ratio)
        figures = transistor_figures(ctx, in_lock, fits.filter.c1, fits.filter.c2)
        figures["in_lock_cpu_s"] = in_lock.cpu
        figures["oscillator_load_ratio"] = ratio
        print(f"transistor run {in_lock.name}: count_error, correction_sign, power_analog_mw; the ring runs "
              f"{(ratio - 1) * 1e6:+.0f} ppm off its fit at {volts:.4f} V, so the settling run and the model "
              f"use the fit scaled by oscillator_load_ratio")
        if in_lock.cleared_at_start:
            print(f"transistor run {in_lock.name}: the detector's down flop came up set at the start, and a "
                  f"reference pulse {EARLY_CLEAR * 1e12:.0f} ps after the first pause cleared it")
        report(figures)
        analog_mw = figures["power_analog_mw"]

    settling = run_settling(ctx, oscillator)
    cpu += settling.cpu
    figures, response = settling_figures(ctx, settling, loop_parameters(fits, oscillator))
    trimmed = ctx.workdir / f"{settling.name}_lock.vcd"
    trim_vcd(ctx.workdir / f"{settling.name}.vcd", trimmed, settling.step)
    logic_mw, share = logic.logic_power(trimmed, ctx.workdir / "power")
    figures["power_logic_mw"] = logic_mw
    figures["logic_annotated_pct"] = 100 * share
    figures["settle_transistors"] = 0
    figures["vctrl_lock_v"] = oscillator.v_lock
    figures["kvco_mhz_per_v"] = oscillator.kvco / 1e6
    figures["settling_cpu_s"] = settling.cpu
    print(f"settling run {settling.name}: freq_error_ppm, phase_wander_ps, settle_us, initial_error_ns, "
          f"model_error_pct (against the sampled model started from the run's state at the step)")
    print(f"logic power from OpenSTA on the synthesised netlist, typical Liberty, activity of {settling.name} "
          f"from the step on")
    report(figures)
    if args.plot:
        plot_lock(args.plot, ctx, settling, response)

    if in_lock is not None:
        report({"power_mw": analog_mw + logic_mw})
    report({"loop_cpu_s": cpu})
    return status


if __name__ == "__main__":
    sys.exit(main())
