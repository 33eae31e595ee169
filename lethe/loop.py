import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lethe import blocks, measure
from lethe.model import LoopParameters, SampledLoop
from lethe.spice import SimulationError

ROOT = blocks.ROOT
F_REF = blocks.F_REF
N_DIV = blocks.N_DIV
CODE = blocks.CODE
RANGE = blocks.RANGE
# CTRL with enable set and preset_time 3, which skips the preset
CTRL_START = 0xC1
# the logic's reset holds the filter at its preset, about 3 time constants of the preset switch
RESET_CYCLES = 30
PHASE_STEP = 1.5e-9
PHASE_STEP_IN_LOCK = 0.3e-9
SETTLE_CYCLES = 150
WINDOW = 16
COUNT_CYCLES = 10


# stimulus shared by the closed-loop runs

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
    sample_analog = " ".join(f"sample{index}" for index in reversed(range(blocks.SAMPLE_BITS)))
    sample = " ".join(f"sample{index}_d" for index in reversed(range(blocks.SAMPLE_BITS)))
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
        blocks.supplies(),
        blocks.reference(delay),
        *blocks.levels("code", CODE, 6), *blocks.levels("band", fit.band, 3),
        *blocks.levels("n", N_DIV, 5), *blocks.levels("dither", 0, 4),
        blocks.level("range", RANGE), blocks.level("preset", 0), blocks.level("count_en", 1),
        blocks.level("count_rst", 0), blocks.level("en", 1),
        blocks.pll_instance(),
        f".ic v(vctrl)={fit.v_lock:.4f} v(xpll.xlpf.zero)={fit.v_lock:.4f} v(xpll.xvco.s0)=0",
        "* gmin stepping fails on this circuit and costs half of the operating point, so go to source stepping;",
        "* where that fails too, a 2 ns transient operating point, not the default 10 us one",
        blocks.control_block(ctx, t_stop, 20e-12,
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
        blocks.supplies(),
        blocks.reference(delay),
        *register_stimulus(delay, register_writes(fit.band)),
        logic_block(ctx.workdir / f"{name}.vcd"),
        blocks.level("en", 1),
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
        blocks.control_block(ctx, t_stop, 100e-12,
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
    cpu = blocks.ngspice(ctx, f"{name}_start", build(ctx, fit, probe_delay, probe_stop, f"{name}_start"))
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
    cpu += blocks.ngspice(ctx, name, build(ctx, fit, delay, t_stop, name))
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

    ctx = blocks.context("loop")
    fits = blocks.fit_blocks(ctx)
    print(fits.summary(ctx))
    print(f"fit_cpu_s = {fits.cpu:.6g}")
    fit, pump, lpf = fits.oscillator, fits.pump, fits.filter
    c1, c2 = lpf.c1, lpf.c2
    params = LoopParameters(f_ref=F_REF, n=N_DIV, i_up=pump.i_up, i_dn=pump.i_dn, r=lpf.r, c1=c1, c2=c2,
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
