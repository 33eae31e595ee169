import argparse
import sys

import numpy as np

from lethe import blocks, duty, measure, spice
from lethe.spice import SimulationError, report

CELLS = ["lethe_bias", "lethe_ring", "lethe_bank", "lethe_obuf"]

TARGETS = (500e6, 1e9)
PRESET = 0.83
SEARCH_POINTS = (0.59, 1.065)
WINDOW = (0.35, 1.30)

# ring search, one short run a point
SEARCH_STOP = 16e-9
SEARCH_SETTLE = 5e-9
SEARCH_STEP = 20e-12

# corrector from power-up: en rises at ENABLE_AT, coarse steps until the last WINDOW_CYCLES periods
ENABLE_AT = 1e-9
RUN_TIME = {500e6: 0.8e-6, 1e9: 0.7e-6}
COARSE_STEPS = 50
FINE_STEPS = 200
# ngspice cuts its step to a tenth of the gap after every breakpoint and then doubles it, so
# breakpoints a quarter of the fine step's count apart give about FINE_STEPS steps a period
BREAKPOINTS = FINE_STEPS // 4
WINDOW_CYCLES = 20
SETTLE_BAND = 0.5

# the amplifier alone, ctrl held at a typical lock level and integ swept around vdd/2
OFFSET_SEEDS = 30
OFFSET_CTRL = 0.7
OFFSET_SPAN = 0.06
OFFSET_STEP = 0.25e-3


def context():
    return spice.context("corrector", CELLS)


def circuit(ctx, title):
    """Ring, bank, bias and output buffer, every point set by alterparam on the same netlist.

    A mismatch sample is drawn once per netlist, so every deck of the bench shares this text and
    sees the same devices.
    """
    return [
        title,
        ctx.includes(),
        "",
        ".param vset=0.83 b2=0 b1=0 b0=0 period=1n fine_at=1",
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vroot vroot 0 {vdd}",
        "vgnd vss 0 0",
        "",
        blocks.level("bias_en", True),
        "xbias vdd vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "* the pump's and the capture's input diodes",
        "xcp_load ib_cp ib_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2",
        "xcap_load ib_cap ib_cap vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1",
        "",
        "* control voltage held through a kit resistor onto 2 pf of mim",
        "vctrl_src vctrl_src 0 {vset}",
        "xrctrl vctrl_src vctrl vss sky130_fd_pr__res_high_po_0p35 l=12 mult=1 m=1",
        "xcshunt vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1",
        *[f"vband{k}_src band{k}_src 0 {{vdd*(1-b{k})}}\n"
          f"xband{k}_drv band{k}_src vss vss vdd_load vdd_load band{k} sky130_fd_sc_hd__inv_1" for k in (2, 1, 0)],
        "* the ring runs from its enabled operating point, so that its floor filter starts settled, and",
        "* the buffer from its power-up state",
        blocks.level("ring_en", True),
        "xvco vdd vss vctrl ib_ring ring_en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
        f"ven_src en_src 0 pwl(0 {{vdd}} {ENABLE_AT:.4e} {{vdd}} {ENABLE_AT + 30e-12:.4e} 0)",
        "xen_drv en_src vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1",
        "xobuf vdd vss ph0 en ib_dcc clk_out lethe_obuf",
        "",
        "* clock-tree root on its own supply",
        "xroot clk_out vss vss vroot vroot root_out sky130_fd_sc_hd__clkbuf_16",
        "cw_out clk_out vss 0.2p",
        "* ph0 also drives the divider, prescaler and capture, ph1 and ph2 the capture",
        *[f"xload_{name} ph0 vss vss vdd_load vdd_load {name}_in sky130_fd_sc_hd__inv_2"
          for name in ("div", "pre", "cap0")],
        "xload_cap1 ph1 vss vss vdd_load vdd_load cap1_in sky130_fd_sc_hd__inv_2",
        "xload_cap2 ph2 vss vss vdd_load vdd_load cap2_in sky130_fd_sc_hd__inv_2",
        "cw_ph0 ph0 vss 30f",
        "cw_ph1 ph1 vss 15f",
        "cw_ph2 ph2 vss 15f",
        "",
        "* breakpoints from fine_at on, which hold the time step short there",
        "vfine fine 0 pulse(0 1 {fine_at} {period/GAPS} {period/GAPS} {period/GAPS} {3*period/GAPS})"
        .replace("GAPS", str(BREAKPOINTS)),
        "rfine fine 0 1k",
        "",
        ".ic v(vctrl)={vset} v(xvco.s0)=0",
        ".option method=trap",
    ]


def band_lines(band):
    return [f"alterparam b{k}={(band >> k) & 1}" for k in (2, 1, 0)]


def search_deck(ctx, points, name):
    lines = circuit(ctx, f"lethe corrector bench ring search {ctx.corner}")
    lines += [".control", "set num_threads=1", "set numdgt=15"]
    for index, (band, volts) in enumerate(points):
        lines += [*band_lines(band), f"alterparam vset={volts:.4f}", "alterparam fine_at=1", "reset",
                  f"tran {SEARCH_STEP:.3e} {SEARCH_STOP:.4e} 0 {SEARCH_STEP:.3e}", *spice.stop_check(SEARCH_STOP),
                  f"wrdata {ctx.workdir / f'{name}_{index}.txt'} v(ph0)", "destroy all"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def search(ctx, points, name):
    cpu = spice.run(ctx.workdir, name, search_deck(ctx, points, name))
    return spice.held_frequencies(ctx.workdir, name, points, ctx.vdd, SEARCH_SETTLE, SEARCH_STOP), cpu


def nearest_band(presets, target):
    """The band whose preset frequency is nearest the target, on a log scale."""
    presets = measure._series(presets, "preset frequencies", 1)
    target = measure._scalar(target, "target", positive=True)
    if np.any(presets <= 0):
        raise ValueError("preset frequencies must be positive")
    return int(np.argmin(np.abs(np.log(presets / target))))


def control_for(volts, freqs, target):
    """The control voltage at which a quadratic through three tuning points gives the target."""
    volts = measure._times(volts, "control voltages", 3)
    freqs = measure._series(freqs, "frequencies", 3)
    target = measure._scalar(target, "target", positive=True)
    if volts.size != 3 or freqs.size != 3:
        raise ValueError("three tuning points are needed")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequency does not rise with the control voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e6:.0f} MHz lies outside {freqs[0] / 1e6:.0f} to {freqs[-1] / 1e6:.0f} MHz")
    # Newton steps on the quadratic from the straight-line estimate, in volts from the middle point
    offset = volts - volts[1]
    curve = np.polyfit(offset, freqs / target - 1, 2)
    slope = np.polyder(curve)
    guess = float(np.interp(target, freqs, offset))
    for _ in range(20):
        gradient = np.polyval(slope, guess)
        if gradient <= 0:
            raise ValueError("the tuning curve turns over between its points")
        guess -= np.polyval(curve, guess) / gradient
    if not offset[0] - 1e-9 <= guess <= offset[-1] + 1e-9 or abs(np.polyval(curve, guess)) > 1e-9:
        raise ValueError("no control voltage between the points gives the target")
    return float(volts[1] + guess)


def settings(ctx):
    """(band, control voltage) for each target, and the CPU seconds."""
    presets, cpu = search(ctx, [(band, PRESET) for band in range(8)], "presets")
    bands = [nearest_band(presets, target) for target in TARGETS]
    points = [(band, volts) for band in bands for volts in SEARCH_POINTS]
    freqs, seconds = search(ctx, points, "tuning")
    cpu += seconds
    chosen = []
    for index, (band, target) in enumerate(zip(bands, TARGETS)):
        low, high = freqs[2 * index], freqs[2 * index + 1]
        volts = control_for([SEARCH_POINTS[0], PRESET, SEARCH_POINTS[1]], [low, presets[band], high], target)
        if not WINDOW[0] <= volts <= WINDOW[1]:
            raise SimulationError(f"band {band} needs {volts:.3f} V for {target / 1e6:.0f} MHz, outside the window")
        chosen.append((band, volts))
    return chosen, cpu


def correction_deck(ctx, band, volts, target, name):
    period = 1 / target
    t_stop = RUN_TIME[target]
    fine_at = t_stop - (WINDOW_CYCLES + 1) * period
    lines = circuit(ctx, f"lethe corrector bench {ctx.corner}")
    lines += [".control", "set num_threads=1", "set numdgt=15",
              *band_lines(band), f"alterparam vset={volts:.4f}", f"alterparam period={period:.6e}",
              f"alterparam fine_at={fine_at:.6e}", "reset",
              f"tran {period / COARSE_STEPS:.4e} {t_stop:.6e} 0 {period / COARSE_STEPS:.4e}", *spice.stop_check(t_stop),
              "let steps = length(time)",
              f"echo \"$&steps\" > {ctx.workdir / f'{name}_steps.txt'}",
              f"wrdata {ctx.workdir / f'{name}.txt'} v(clk_out) v(ph0) v(xobuf.ctrl)",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines)


def correction(ctx, chosen):
    decks = {f"duty_{round(target / 1e6)}mhz": correction_deck(ctx, band, volts, target, f"duty_{round(target / 1e6)}mhz")
             for (band, volts), target in zip(chosen, TARGETS)}
    cpu = spice.run_many(ctx.workdir, decks, workers=2)
    results = {}
    for target in TARGETS:
        name = f"duty_{round(target / 1e6)}mhz"
        wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["clk_out", "ph0", "ctrl"])
        level = ctx.vdd / 2
        rises = measure.crossings(wave["time"], wave["clk_out"], level, "rise")
        if rises.size < WINDOW_CYCLES + 1:
            raise SimulationError(f"{name}: clk_out has {rises.size} rising edges")
        freq = WINDOW_CYCLES / (rises[-1] - rises[-WINDOW_CYCLES - 1])
        results[target] = {
            "clock_mhz": freq / 1e6,
            "raw_pct": duty.duty_pct(wave["time"], wave["ph0"], level, WINDOW_CYCLES),
            "duty_pct": duty.duty_pct(wave["time"], wave["clk_out"], level, WINDOW_CYCLES),
            "settle_us": duty.settle_time(wave["time"], wave["clk_out"], level, WINDOW_CYCLES, SETTLE_BAND) * 1e6,
            "ctrl_v": float(wave["ctrl"][-1]),
        }
        fine_at = RUN_TIME[target] - (WINDOW_CYCLES + 1) / target
        last = wave["time"][wave["time"] >= fine_at]
        results[target]["fine_steps"] = (last.size - 1) / (WINDOW_CYCLES + 1)
        if results[target]["fine_steps"] < 0.9 * FINE_STEPS:
            raise SimulationError(f"{name}: {last.size} time points over the last {WINDOW_CYCLES + 1} cycles")
        if results[target]["settle_us"] * 1e-6 > fine_at:
            raise SimulationError(f"{name}: the duty has not settled within {SETTLE_BAND} % by the last "
                                  f"{WINDOW_CYCLES} cycles")
    return results, cpu


def offset_deck(ctx, seed, name):
    """ctrl held at a typical lock level, integ swept; the balance is where no current flows into ctrl."""
    header = ctx.header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    if "MC_MM_SWITCH=1" not in header:
        raise SimulationError(f"{ctx.header} does not set MC_MM_SWITCH")
    path = ctx.workdir / f"{name}_header.spice"
    path.write_text(header)
    middle = ctx.vdd / 2
    lines = [f"lethe corrector amplifier offset {ctx.corner} seed {seed}",
             f".include {path}", f".include {ctx.netlist}",
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", "vin in 0 0", "iib ib_dcc 0 10u",
             "xdut vdd 0 in en ib_dcc clk_out lethe_obuf",
             f"vinteg xdut.integ 0 {middle:.4f}",
             f"vhold xdut.ctrl 0 {OFFSET_CTRL}",
             f".option seed={seed}",
             ".control", "set num_threads=1", "set numdgt=12",
             f"dc vinteg {middle - OFFSET_SPAN:.5f} {middle + OFFSET_SPAN:.5f} {OFFSET_STEP:.6f}",
             f"wrdata {ctx.workdir / f'{name}.txt'} i(vhold)",
             "quit 0", ".endc", ".end"]
    return "\n".join(lines)


def balance(volts, current):
    """The input voltage at which the output current crosses zero, which it must do once."""
    volts, current = measure._waveform(volts, current, "current")
    sign = np.sign(current)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if changes.size != 1:
        raise ValueError(f"the output current crosses zero {changes.size} times")
    index = changes[0]
    return float(volts[index] - current[index] * (volts[index + 1] - volts[index]) / (current[index + 1] - current[index]))


def offsets(ctx):
    """The amplifier's offset in percent of duty for each seed, and the CPU seconds."""
    decks = {f"offset_seed{seed}": offset_deck(ctx, seed, f"offset_seed{seed}") for seed in range(1, OFFSET_SEEDS + 1)}
    cpu = spice.run_many(ctx.workdir, decks, workers=2)
    values = []
    for name in decks:
        data = np.loadtxt(ctx.workdir / f"{name}.txt", ndmin=2)
        if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
            raise SimulationError(f"{name}: sweep not readable")
        values.append(100 * (balance(data[:, 0], data[:, 1]) - ctx.vdd / 2) / ctx.vdd)
    return np.array(values), cpu


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe corrector")
    parser.add_argument("--offset", action="store_true",
                        help="the amplifier's input offset over fixed mismatch seeds, outside sign-off")
    args = parser.parse_args()
    ctx = context()

    if args.offset:
        try:
            values, cpu = offsets(ctx)
        except (SimulationError, ValueError, OSError) as error:
            print(f"offset run failed at {ctx.corner}: {error}")
            return 1
        for seed, value in enumerate(values, start=1):
            print(f"offset_seed{seed}_pct = {value:.4f}")
        report({"offset_mean_pct": float(np.mean(values)), "offset_sigma_pct": float(np.std(values, ddof=1)),
                "offset_worst_pct": duty.worst_duty(values + 50) - 50, "offset_cpu_s": cpu})
        return 0

    try:
        chosen, cpu = settings(ctx)
        results, seconds = correction(ctx, chosen)
        cpu += seconds
    except (SimulationError, ValueError, OSError) as error:
        print(f"corrector bench failed at {ctx.corner}: {error}")
        return 1

    figures = {}
    for (band, volts), target in zip(chosen, TARGETS):
        tag = f"{round(target / 1e6)}mhz"
        figures[f"band_{tag}"] = band
        figures[f"vctrl_{tag}_v"] = volts
        figures.update({f"{key}_{tag}": value for key, value in results[target].items()})
    figures["duty_pct"] = duty.worst_duty([results[target]["duty_pct"] for target in TARGETS])
    figures["corrector_cpu_s"] = cpu
    print(f"ring and corrector from power-up at {ctx.corner}; duty over the last {WINDOW_CYCLES} cycles at "
          f"{FINE_STEPS} steps a period, duty_pct the one further from 50 %")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
