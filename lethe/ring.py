import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from lethe import logic, measure, spice
from lethe.spice import SimulationError

CELLS = ["lethe_bias", "lethe_ring", "lethe_bank", "lethe_lpf", "lethe_div", "lethe_obuf"]

BANDS = 8
POINTS = (0.35, 0.59, 0.83, 1.065, 1.30)
PRESET = 0.83
N_DIV = 20
TARGET = 1e9
WORKERS = 2

# the run starts from the operating point with s0 held low; its second period is within 0.3 % of
# the settled one, so only the first is dropped
SETTLE_PERIODS = 1
PERIODS = 5
STEPS_PER_PERIOD = 50
# the sweep's frequencies from interpolated edges move by less than 0.1 % from 50 to 40 steps a period
SWEEP_STEPS_PER_PERIOD = 40
# the second point is guessed 15 % above the first, the later ones by the last step's ratio, and a run
# of 8.5 guessed periods holds the 7 edges needed up to a guess 1.2 times too fast
NEXT_GUESS = 1.15
RUN_PERIODS = 8.5

# start-up from en at the slowest point, settled when every later period is within 1 %
ENABLE_AT = 2e-9
STARTUP_BUDGET = 20e-9
STARTUP_TOLERANCE = 0.01

# phase buffer pfets, whose drain currents are the buffers' supply current
BUFFER_PFETS = ["xmb0_p1", "xmb0_p2", "xmb1_p1", "xmb1_p2", "xmb2_p1", "xmb2_p2"]

# band search as lethe_ctrl runs it, one count of 32 reference cycles a step
SEARCH_CYCLES = 32
SEARCH_SATURATION = 1 << 12

# the picked bands' lock points are run on top of the sweep, because five points put the gain change
# several percent off where a curve bends; a lock point within LOCK_SPACING of a run takes that run
LOCK_SPACING = 0.025
# the seventh edge comes 6.4 periods after the operating point, and the sweep's curve gives the
# frequency to within 0.2 % at tt, so 6.8 periods hold it for a guess up to 6 % fast
LOCK_RUN_PERIODS = 6.8


# measurement

def _curve(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise ValueError("a tuning curve needs matching control voltages and frequencies, at least two")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("tuning curve holds a non-finite value")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("control voltages must rise")
    if np.any(freqs <= 0):
        raise ValueError("frequencies must be positive")
    return volts, freqs


def frequency(edges, periods):
    """Mean frequency over the last `periods` intervals between rising edges."""
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError("periods must be a positive integer")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be finite times")
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} edges, {periods + 1} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise")
    last = edges[-(periods + 1):]
    return periods / (last[-1] - last[0])


def least_gain(volts, freqs):
    """Least slope df/dV over the segments of a tuning curve."""
    volts, freqs = _curve(volts, freqs)
    return float(np.min(np.diff(freqs) / np.diff(volts)))


def _preset_index(volts, preset):
    matches = np.flatnonzero(np.isclose(volts, preset, rtol=0, atol=1e-9))
    if matches.size != 1:
        raise ValueError(f"the preset {preset} V is not a point of the curve")
    index = int(matches[0])
    if index in (0, volts.size - 1):
        raise ValueError("the preset must lie inside the curve")
    return index


def tuning(volts, freqs, preset):
    """Tuning below and above the preset frequency, in percent of it: (down, up)."""
    volts, freqs = _curve(volts, freqs)
    index = _preset_index(volts, preset)
    centre = freqs[index]
    return 100 * (1 - freqs[0] / centre), 100 * (freqs[-1] / centre - 1)


def normalised_gain(volts, freqs, preset):
    """(1/f) df/dV at the preset, from the points either side of it."""
    volts, freqs = _curve(volts, freqs)
    index = _preset_index(volts, preset)
    slope = (freqs[index + 1] - freqs[index - 1]) / (volts[index + 1] - volts[index - 1])
    return float(slope / freqs[index])


def overlap_pct(first, second):
    """Overlap of two bands' ranges as a share of the lower band's range, in percent.

    Each band is given by its frequencies over the control window. A gap is negative.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    for band in (first, second):
        if band.ndim != 1 or band.size < 2 or not np.all(np.isfinite(band)) or np.any(band <= 0):
            raise ValueError("a band needs at least two positive frequencies")
    lower, upper = (first, second) if np.median(first) < np.median(second) else (second, first)
    span = lower.max() - lower.min()
    if span <= 0:
        raise ValueError("the lower band does not tune")
    return 100 * (min(lower.max(), upper.max()) - max(lower.min(), upper.min())) / span


def tuning_needs(presets):
    """Tuning each band needs below and above its preset frequency, in percent: (down, up) per band.

    Band 0 is the fastest. A band tunes 10 % plus half the step to the neighbour on that side,
    and 10 % where it has no neighbour.
    """
    presets = np.asarray(presets, dtype=float)
    if presets.ndim != 1 or presets.size < 2 or not np.all(np.isfinite(presets)) or np.any(presets <= 0):
        raise ValueError("need at least two positive preset frequencies")
    if np.any(np.diff(presets) >= 0):
        raise ValueError("preset frequencies must fall from band 0 to the last band")
    steps = presets[:-1] / presets[1:] - 1
    down = 10 + 50 * np.append(steps, 0.0)
    up = 10 + 50 * np.insert(steps, 0, 0.0)
    return list(zip(down, up))


def settling_time(edges, start, tolerance):
    """Time from start to the rising edge after which every period lies within tolerance of the last."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least four rising edges")
    if not 0 < tolerance < 1:
        raise ValueError("tolerance is a share of the period")
    periods = np.diff(edges)
    off = np.flatnonzero(np.abs(periods / periods[-1] - 1) > tolerance)
    first = 0 if off.size == 0 else off[-1] + 1
    if first >= periods.size - 2:
        raise ValueError("the period has not settled by the end of the record")
    if edges[first] < start:
        raise ValueError("the oscillation runs before the enable")
    return edges[first] - start


def _after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise ValueError("an edge is missing")
    return later[0]


def phase_timing(edges, period):
    """Phase spacing and fine-state widths from the edges of ph0, ph1 and ph2.

    edges maps "ph0_rise", "ph0_fall", ... to crossing times. Returns the mean delays
    ph0 to ph2, ph2 to ph1 and ph1 to ph0 (rising edges), and the mean widths of the six
    fine states, which begin at ph0 rising, ph1 falling, ph2 rising, ph0 falling, ph1 rising
    and ph2 falling. Every period must show the six edges in that order.
    """
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    order = ["ph0_rise", "ph1_fall", "ph2_rise", "ph0_fall", "ph1_rise", "ph2_fall"]
    arrays = {}
    for name in order:
        if name not in edges:
            raise ValueError(f"{name} edges missing")
        values = np.asarray(edges[name], dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} edges are not rising times")
        arrays[name] = values
    starts = arrays["ph0_rise"]
    widths, spacing = [], []
    for start, stop in zip(starts[:-1], starts[1:]):
        times = [start]
        for name in order[1:]:
            times.append(_after(arrays[name], times[-1]))
        times.append(stop)
        if times[-2] >= stop or stop - start > 1.5 * period or stop - start < 0.5 * period:
            raise ValueError(f"the phases do not follow {', '.join(order)} within the period at {start:.4e} s")
        widths.append(np.diff(times))
        ph2 = times[2]
        ph1 = times[4]
        spacing.append((ph2 - start, ph1 - ph2, stop - ph1))
    if not widths:
        raise ValueError("fewer than two ph0 rising edges")
    return np.mean(spacing, axis=0), np.mean(widths, axis=0)


# band search and lock points

def count_errors(freq, n):
    """The counts the search can take for freq against 32 n, in sixths of a period, positive when too fast.

    The capture reads the phase at each end of the window to a sixth, so the count is the exact one
    rounded down or up, as the window's ends fall.
    """
    # rounded to a billionth of a sixth, so that floating point does not split a whole count
    exact = round(SEARCH_CYCLES * logic.SIXTHS * (freq / logic.F_REF - n), 9)
    low = math.floor(exact)
    return [low] if low == exact else [low, low + 1]


def search_distance(error):
    """The count error as the search compares it: steps of four sixths, saturated at 1023."""
    magnitude = abs(error)
    return 0x3FF if magnitude >= SEARCH_SATURATION else magnitude >> 2


def _check_n(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n not in logic.N_VALUES:
        raise ValueError(f"N must be an integer from {logic.N_VALUES[0]} to {logic.N_VALUES[-1]}")


def _search(presets, n, errors):
    """Every (band, band_fail) that the search ends in when each count may take any of errors(freq, n)."""
    presets = np.asarray(presets, dtype=float)
    if presets.shape != (BANDS,) or not np.all(np.isfinite(presets)) or np.any(presets <= 0):
        raise ValueError(f"the search needs {BANDS} positive frequencies at the preset")
    _check_n(n)
    outcomes = set()

    def step(bit, result, fast_error, slow_error, have_fast, have_slow):
        band = result | bit
        for error in errors(presets[band], n):
            too_fast = error > 0
            distance = search_distance(error)
            result_next = result | bit if bit and too_fast else result
            fast_next = distance if too_fast else fast_error
            slow_next = slow_error if too_fast else distance
            fast, slow = have_fast or too_fast, have_slow or not too_fast
            if bit == 0 or (bit == 1 and result_next != 0):
                if not slow:
                    outcomes.add((BANDS - 1, True))
                elif not fast:
                    outcomes.add((0, True))
                else:
                    outcomes.add((result_next if fast_next <= slow_next else result_next + 1, False))
            else:
                step(bit >> 1, result_next, fast_next, slow_next, fast, slow)

    step(BANDS // 2, 0, 0, 0, False, False)
    return sorted(outcomes)


def band_search(presets, n):
    """The band that lethe_ctrl's search picks for n with each count rounded to the nearest sixth, and
    whether it raises band_fail.

    presets holds every band's frequency at the preset voltage, band 0 (the fastest) first. The steps
    follow the RTL's sequencer: a binary search from band 4 in which a count above 32 n keeps the trial
    bit, band 0 counted last when every trial was too slow, and the nearer of the last fast and last
    slow count chosen, the faster on a tie.
    """
    [outcome] = _search(presets, n, lambda freq, n: [round(SEARCH_CYCLES * logic.SIXTHS * (freq / logic.F_REF - n))])
    return outcome


def search_outcomes(presets, n):
    """Every (band, band_fail) that the search can end in for n, as the counts' ends fall."""
    return _search(presets, n, count_errors)


def reach_margin_pct(freqs, target):
    """Tuning left beyond target toward the nearer end of the band, in percent of target; negative when out of reach."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("a band needs at least two positive frequencies")
    if not np.isfinite(target) or target <= 0:
        raise ValueError("target must be a positive frequency")
    return 100 * min(target / freqs.min() - 1, freqs.max() / target - 1)


def band_curve(volts, freqs):
    """A not-a-knot cubic spline through a band's points, which must rise."""
    volts, freqs = _curve(volts, freqs)
    if volts.size < 4:
        raise ValueError("a band's curve needs at least four points")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("the band's frequency does not rise over its points")
    return CubicSpline(volts, freqs)


def lock_voltage(curve, target):
    """Where curve reaches target inside its points, or None when it does not."""
    roots = curve.solve(target, extrapolate=False)
    roots = roots[np.isfinite(roots)]
    if roots.size == 0:
        return None
    if np.ptp(roots) > 1e-9:
        raise ValueError(f"the curve reaches {target / 1e6:.1f} MHz more than once")
    return float(roots[0])


def local_gain(curve, volts):
    gain = float(curve(volts, 1))
    if not gain > 0:
        raise ValueError(f"the curve does not rise at {volts:.4f} V")
    return gain


def gain_change_pct(gain, neighbour):
    """Change of local gain from a lock point to its neighbour's, in percent."""
    for value in (gain, neighbour):
        if not np.isfinite(value) or value <= 0:
            raise ValueError("gains must be positive")
    return 100 * (neighbour / gain - 1)


def worst_change(changes):
    """The largest gain change in size, from an iterable of signed percentages."""
    changes = np.asarray(list(changes), dtype=float)
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)):
        raise ValueError("need at least one finite gain change")
    return float(np.max(np.abs(changes)))


def neighbours(n):
    return [m for m in (n - 1, n + 1) if m in logic.N_VALUES]


@dataclass
class Pick:
    n: int
    band: int
    band_fail: bool
    margin: float
    primary: bool = True


def picks(curves):
    """Every band that the search can pick for every N, from the bands' runs at the preset, with its
    reach over the window; the pick with counts rounded to the nearest sixth comes first and is primary."""
    if sorted(curves) != list(range(BANDS)):
        raise ValueError("the band search needs every band")
    presets = [curves[band][1][POINTS.index(PRESET)] for band in range(BANDS)]
    chosen = []
    for n in logic.N_VALUES:
        primary = band_search(presets, n)
        for band, failed in sorted(search_outcomes(presets, n), key=lambda outcome: outcome != primary):
            margin = reach_margin_pct(curves[band][1], n * logic.F_REF)
            chosen.append(Pick(n, band, failed, margin, (band, failed) == primary))
    return chosen


def lock_targets(curves, chosen):
    """Control voltages and frequencies to run per band: the lock points of N and N +/- 1 on the band picked for N.

    Each is placed from a spline through the band's run points, and one within LOCK_SPACING of a run
    point or of another lock point takes that run.
    """
    wanted = {}
    for pick in chosen:
        for m in [pick.n] + neighbours(pick.n):
            wanted.setdefault(pick.band, set()).add(m)
    targets = {}
    for band, ns in sorted(wanted.items()):
        volts, freqs = curves[band]
        try:
            curve = band_curve(volts, freqs)
        except ValueError:
            continue
        placed = []
        for m in sorted(ns):
            try:
                where = lock_voltage(curve, m * logic.F_REF)
            except ValueError:
                continue
            if where is None or np.min(np.abs(np.append(volts, [v for v, _ in placed]) - where)) < LOCK_SPACING:
                continue
            placed.append((where, float(curve(where))))
        if placed:
            targets[band] = placed
    return targets


@dataclass
class Lock:
    n: int
    band: int
    volts: dict
    gains: dict
    changes: dict
    problem: str | None


def lock_gains(curves, chosen):
    """Lock voltages, local gains and gain changes to each neighbour for every pick of the search.

    curves maps each band to its run points (volts, freqs). A pair that cannot be judged is left out of
    changes, and problem says why.
    """
    locks = []
    for pick in chosen:
        volts, gains, changes, problem = {}, {}, {}, None
        try:
            curve = band_curve(*curves[pick.band])
            for m in [pick.n] + neighbours(pick.n):
                where = lock_voltage(curve, m * logic.F_REF)
                if where is None:
                    problem = f"band {pick.band} does not reach N {m} inside the window"
                    continue
                volts[m], gains[m] = where, local_gain(curve, where)
            if pick.n in gains:
                changes = {m: gain_change_pct(gains[pick.n], gains[m]) for m in neighbours(pick.n) if m in gains}
        except ValueError as error:
            problem = f"band {pick.band}: {error}"
        locks.append(Lock(pick.n, pick.band, volts, gains, changes, problem))
    return locks


# bench

def context(drawn=False):
    if drawn:
        # the drawn cells alone, which the ring's own configuration judges, with the rest of CELLS as loads
        return spice.context("ring", spice.DRAWN, schematic=[cell for cell in CELLS if cell not in spice.DRAWN])
    return spice.context("ring", CELLS)


def level(node, high):
    """A fixed logic level from a source through a kit inverter."""
    return (f"v{node}_src {node}_src 0 {'0' if high else '{vdd}'}\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def circuit(ctx, title, band, volts, enable_at=None):
    band_bits = [(band >> index) & 1 for index in range(3)]
    n_bits = [(N_DIV >> index) & 1 for index in range(5)]
    lines = [
        title,
        ctx.includes(),
        "",
        "* the oscillator alone on vsup, everything else on vdd_load",
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        "",
        level("bias_en", 1),
        level("en", 1) if enable_at is None else
        f"ven_src en_src 0 pwl(0 {{vdd}} {enable_at:.4e} {{vdd}} {enable_at + 30e-12:.4e} 0)\n"
        "xen_drv en_src vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1",
        "xbias vdd_load vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "* the pump's and the capture's input diodes on the outputs this bench does not use",
        "xcp_load ib_cp ib_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2",
        "xcap_load ib_cap ib_cap vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1",
        "",
        "* control voltage through a kit resistor into the loop filter",
        f"vctrl_src vctrl_src 0 {volts:.4f}",
        "xrctrl vctrl_src vctrl vss sky130_fd_pr__res_high_po_0p35 l=12 mult=1 m=1",
        level("preset", 0),
        "xlpf vdd_load vss vctrl preset lethe_lpf",
        "",
        *[level(f"band{index}", bit) for index, bit in enumerate(band_bits)],
        "xvco vdd vss vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
        "",
        "* ph0 drives the divider, the output buffer, the prescaler and the capture",
        *[level(f"n{index}", bit) for index, bit in enumerate(n_bits)],
        "xdiv vdd_load vss ph0 n4 n3 n2 n1 n0 fb lethe_div",
        "xfb_load fb vss vss vdd_load vdd_load fb_in sky130_fd_sc_hd__inv_2",
        "xobuf vdd_load vss ph0 en ib_dcc clk_out lethe_obuf",
        "xroot clk_out vss vss vroot vroot root_out sky130_fd_sc_hd__clkbuf_16",
        "vroot vroot 0 {vdd}",
        "cw_out clk_out vss 0.2p",
        "* stand-ins by input capacitance: the prescaler's clock pin (6.4 um of gate) as inv_4, and the",
        "* capture's kit cells on ph0 (13 fF) as inv_4 and clkinv_1 and on ph1 and ph2 (1.7 fF) as inv_1",
        "xpre_load ph0 vss vss vdd_load vdd_load pre_in sky130_fd_sc_hd__inv_4",
        "xcap_load0 ph0 vss vss vdd_load vdd_load cap_in0 sky130_fd_sc_hd__inv_4",
        "xcap_clock ph0 vss vss vdd_load vdd_load cap_clock sky130_fd_sc_hd__clkinv_1",
        "xcap_load1 ph1 vss vss vdd_load vdd_load cap_in1 sky130_fd_sc_hd__inv_1",
        "xcap_load2 ph2 vss vss vdd_load vdd_load cap_in2 sky130_fd_sc_hd__inv_1",
        "* wires as in lethe_pll",
        "cw_ph0 ph0 vss 30f",
        "cw_ph1 ph1 vss 15f",
        "cw_ph2 ph2 vss 15f",
        "cw_fb fb vss 20f",
        "",
        *(["* start from the operating point with one stage node held low", ".ic v(xvco.s0)=0"]
          if enable_at is None else []),
        "* a gmin of 0.1 nS halves the work of the operating point, which the divider's dynamic nodes",
        "* make hard, and moves no frequency by more than 10 ppm",
        ".option method=trap gmin=1e-10",
    ]
    return lines


def band_levels(ctx, band):
    """Control lines that set the band's levels, whose sources drive inverters."""
    return [f"alter @vband{index}_src[dc] = {0.0 if (band >> index) & 1 else ctx.vdd:.4f}" for index in range(3)]


def first_guess(band):
    # below every band's lowest frequency at the three corners, so the first run is long enough
    return 0.9e9 / (1 + 0.17 * band)


def timed_point(periods, slower):
    """Control lines that run one point for periods of its guessed frequency and time its edges.

    A measure that fails keeps its old value, so each one is cleared first and checked. A run too
    short for its point runs again after the line slower, twice at most.
    """
    return [
        "  let period = 1 / guess",
        f"  let t_stop = {periods} * period",
        f"  let t_step = period / {SWEEP_STEPS_PER_PERIOD}",
        "  tran $&t_step $&t_stop 0 $&t_step",
        "  let stop = 0",
        "  let stop = time[length(time) - 1]",
        "  if stop < t_stop * 0.999",
        "    echo simulation failed",
        "    quit 1",
        "  end",
        "  let half = v(vdd)[0] / 2",
        "  let t_first = -1",
        "  let t_last = -1",
        f"  meas tran t_first when v(ph0)=$&half rise={SETTLE_PERIODS + 1}",
        f"  meas tran t_last when v(ph0)=$&half rise={SETTLE_PERIODS + PERIODS + 1}",
        "  if t_first < 0 or t_last <= t_first",
        "    if retries > 1",
        "      echo too few periods",
        "      quit 1",
        "    end",
        "    let retries = retries + 1",
        f"    {slower}",
        "    destroy all",
        "  else",
    ]


def sweep_deck(ctx, bands):
    """The bands' control points in one run, each band from the bottom of the window up.

    Each transient is sized from the frequencies of the band's points below it.
    """
    points = " ".join(f"{volts:.4f}" for volts in POINTS)
    title = f"lethe_vco tuning curves, {ctx.corner}, bands {', '.join(map(str, bands))}"
    lines = circuit(ctx, title, bands[0], POINTS[0]) + [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "save v(ph0) v(ph1) v(ph2) i(vsup) v(vdd)",
        f"compose points values {points}",
    ]
    for band in bands:
        prefix = ctx.workdir / f"band{band}"
        lines += [
            *band_levels(ctx, band),
            f"let guess = {first_guess(band):.6e}",
            "let last = 0",
            "let retries = 0",
            "let index = 0",
            "while index < length(points)",
            "  let volts = points[index]",
            "  alter @vctrl_src[dc] = $&volts",
            *timed_point(RUN_PERIODS, "let guess = guess / 2"),
            "    set point = \"$&index\"",
            f"    wrdata {prefix}_{{$point}}.txt v(ph0) v(ph1) v(ph2) i(vsup)",
            f"    let now = {PERIODS} / (t_last - t_first)",
            f"    let guess = {NEXT_GUESS} * now",
            "    if last > 0",
            "      let guess = now * now / last",
            "    end",
            "    let last = now",
            "    let retries = 0",
            "    destroy all",
            "    let index = index + 1",
            "  end",
            "end",
        ]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_deck(ctx, runs, prefix):
    """Points of several bands in one run, each transient sized from the frequency expected there.

    runs holds (band, volts, freq). The band's levels are altered between points, and a point is
    repeated at half its frequency, twice at most, when its run holds too few edges.
    """
    sources = [[0.0 if (run[0] >> index) & 1 else ctx.vdd for run in runs] for index in range(3)]
    band, volts, _ = runs[0]
    lines = circuit(ctx, f"lethe_vco lock points, {ctx.corner}", band, volts) + [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "save v(ph0) v(ph1) v(ph2) i(vsup) v(vdd)",
        f"compose points values {' '.join(f'{volts:.5f}' for _, volts, _ in runs)}",
        f"compose guesses values {' '.join(f'{freq:.6e}' for _, _, freq in runs)}",
        *[f"compose bit{index} values {' '.join(f'{value:.4f}' for value in values)}"
          for index, values in enumerate(sources)],
        "let retries = 0",
        "let scale = 1",
        "let index = 0",
        "while index < length(points)",
        "  let volts = points[index]",
        "  alter @vctrl_src[dc] = $&volts",
        *[line for index in range(3) for line in (f"  let level = bit{index}[index]",
                                                   f"  alter @vband{index}_src[dc] = $&level")],
        "  let guess = guesses[index] * scale",
        *timed_point(LOCK_RUN_PERIODS, "let scale = scale / 2"),
        "    set point = \"$&index\"",
        f"    wrdata {prefix}_{{$point}}.txt v(ph0) v(ph1) v(ph2) i(vsup)",
        "    let retries = 0",
        "    let scale = 1",
        "    destroy all",
        "    let index = index + 1",
        "  end",
        "end",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def buffers_named(netlist_text):
    """Whether the ring's phase buffer pfets keep their schematic names, which an extraction renumbers."""
    names = {line.split()[0].lower() for line in netlist_text.splitlines() if line[:1] in "xX" and line.split()}
    return all(name in names for name in BUFFER_PFETS)


def point_deck(ctx, band, volts, t_stop, max_step, output, probed):
    """One control point, with the phase buffers' supply current probed where their names are known."""
    probes = [f"@m.xvco.xring.{name}.msky130_fd_pr__pfet_01v8[id]" for name in BUFFER_PFETS] if probed else []
    outputs = ["v(ph0)", "v(ph1)", "v(ph2)", "i(vsup)"] + probes
    lines = circuit(ctx, f"lethe_vco at 1 GHz, {ctx.corner}, band {band}, vctrl {volts:.4f} V", band, volts)
    lines += spice.transient(max_step, t_stop, max_step, output, outputs, "method=trap",
                             [f"save {' '.join(outputs)}"])
    return "\n".join(lines) + "\n"


@dataclass
class Point:
    band: int
    volts: float
    freq: float
    supply: float
    edges: dict
    buffer_supply: float | None


def analyse(ctx, band, volts, path, probed=False):
    """Frequency, supply and phase edges over the settled periods of one run."""
    names = ["ph0", "ph1", "ph2", "supply"] + (BUFFER_PFETS if probed else [])
    wave = measure.read_wrdata(path, names)
    time = wave["time"]
    half = ctx.vdd / 2
    edges = {}
    for phase in ("ph0", "ph1", "ph2"):
        for edge in ("rise", "fall"):
            edges[f"{phase}_{edge}"] = measure.crossings(time, wave[phase], half, edge)
    # the same periods at every point: the second still runs up to 0.4 % short, so a window that
    # followed the record's end moved a frequency by 0.05 % with the run's length
    rising = edges["ph0_rise"][SETTLE_PERIODS:SETTLE_PERIODS + PERIODS + 1]
    if rising.size < PERIODS + 1:
        raise SimulationError(f"band {band} at {volts} V gives {rising.size} settled ph0 edges, {PERIODS + 1} needed")
    freq = frequency(rising, PERIODS)
    first, last = rising[-(PERIODS + 1)], rising[-1]
    window = (time >= first) & (time <= last)
    supply = -np.trapezoid(wave["supply"][window], time[window]) / (last - first) * ctx.vdd
    buffer_supply = None
    if probed:
        current = sum(np.abs(wave[pfet]) for pfet in BUFFER_PFETS)
        buffer_supply = np.trapezoid(current[window], time[window]) / (last - first) * ctx.vdd
    kept = {key: value[(value >= first) & (value <= last + 0.5 / freq)] for key, value in edges.items()}
    return Point(band, volts, freq, supply, kept, buffer_supply)


def sweep_bands(ctx, bands):
    name = "bands" + "_".join(map(str, bands))
    spice.run(ctx.workdir, name, sweep_deck(ctx, bands))
    return {band: [analyse(ctx, band, volts, ctx.workdir / f"band{band}_{index}.txt")
                   for index, volts in enumerate(POINTS)] for band in bands}


def run_locks(ctx, targets):
    """The lock points of every band in WORKERS runs of about equal length: {band: [Point]}."""
    runs = [(band, volts, freq) for band, placed in sorted(targets.items()) for volts, freq in placed]
    if not runs:
        return {}
    shares = [runs[index::WORKERS] for index in range(WORKERS)]
    shares = [share for share in shares if share]

    def share_points(index):
        prefix = ctx.workdir / f"locks{index}"
        spice.run(ctx.workdir, f"locks{index}", lock_deck(ctx, shares[index], prefix))
        return [analyse(ctx, band, volts, Path(f"{prefix}_{point}.txt"))
                for point, (band, volts, _) in enumerate(shares[index])]

    with ThreadPoolExecutor(WORKERS) as pool:
        measured = [point for points in pool.map(share_points, range(len(shares))) for point in points]
    found = {}
    for point in measured:
        found.setdefault(point.band, []).append(point)
    return found


def merged_curves(curves, extra):
    """Every band's run points, the sweep's and the lock points', as sorted (volts, freqs)."""
    merged = {}
    for band, points in curves.items():
        every = sorted(points + extra.get(band, []), key=lambda point: point.volts)
        merged[band] = (np.array([point.volts for point in every]), np.array([point.freq for point in every]))
    return merged


def startup(ctx, freq):
    """The slowest point from a disabled ring, with the bias already running, recorded for the periods
    that its swept frequency gives."""
    band, volts = BANDS - 1, POINTS[0]
    period = 1 / freq
    t_stop = ENABLE_AT + STARTUP_BUDGET + (SETTLE_PERIODS + PERIODS) * period
    output = ctx.workdir / "startup.txt"
    lines = circuit(ctx, f"lethe_vco start-up, {ctx.corner}, band {band}, vctrl {volts:.4f} V", band, volts,
                    enable_at=ENABLE_AT)
    lines += spice.transient(period / STEPS_PER_PERIOD, t_stop, period / STEPS_PER_PERIOD, output,
                             ["v(ph0)"], "method=trap", ["save v(ph0)"])
    spice.run(ctx.workdir, "startup", "\n".join(lines) + "\n")
    wave = measure.read_wrdata(output, ["ph0"])
    edges = measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise")
    return settling_time(edges, ENABLE_AT, STARTUP_TOLERANCE)


def phase_point(ctx, band, volts):
    """The point at 1 GHz, with the phase buffers' supply current where the netlist names them."""
    period = 1 / TARGET
    output = ctx.workdir / "phase.txt"
    probed = buffers_named(ctx.netlist.read_text())
    spice.run(ctx.workdir, "phase", point_deck(ctx, band, volts, (RUN_PERIODS + 1) * period,
                                               period / STEPS_PER_PERIOD, output, probed))
    return analyse(ctx, band, volts, output, probed=probed)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe ring")
    parser.add_argument("--bands", default="0-7", help="band range, for design runs")
    parser.add_argument("--drawn", action="store_true",
                        help="take only the ring and its bank from signoff, the loads around them from build/xschem")
    args = parser.parse_args()
    low, _, high = args.bands.partition("-")
    bands = list(range(int(low), int(high or low) + 1))
    if not bands or bands[0] < 0 or bands[-1] >= BANDS:
        parser.error("bands lie in 0-7")

    ctx = context(args.drawn)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        # one run a worker, because every run first spends about 4 s reading the kit
        shares = [share for share in (bands[index::WORKERS] for index in range(WORKERS)) if share]
        curves = {}
        with ThreadPoolExecutor(WORKERS) as pool:
            for found in pool.map(lambda share: sweep_bands(ctx, share), shares):
                curves.update(found)
        chosen, locks = None, None
        if len(bands) == BANDS:
            coarse = merged_curves(curves, {})
            chosen = picks(coarse)
            extra = run_locks(ctx, lock_targets(coarse, chosen))
            locks = lock_gains(merged_curves(curves, extra), chosen)
            lock_runs = sum(len(points) for points in extra.values())
        presets = np.array([curves[band][POINTS.index(PRESET)].freq for band in bands])

        # the band whose preset lies nearest 1 GHz, at the voltage that gives it
        nearest = bands[int(np.argmin(np.abs(np.log(presets / TARGET))))]
        volts = np.array(POINTS)
        freqs = np.array([point.freq for point in curves[nearest]])
        if not freqs.min() < TARGET < freqs.max():
            raise SimulationError(f"band {nearest} does not reach 1 GHz within the window")
        v_target = float(np.interp(TARGET, freqs, volts))
        at_target = phase_point(ctx, nearest, v_target)
        settle = startup(ctx, curves[BANDS - 1][0].freq) if bands[-1] == BANDS - 1 else None
    except (SimulationError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    try:
        report(curves, bands, at_target, v_target)
        if settle is not None:
            print(f"startup_ns = {settle * 1e9:.2f}")
        if locks is None:
            print("the band search needs every band, so its picks and the gain changes are not judged", file=sys.stderr)
        else:
            report_locks(chosen, locks)
            print(f"lock_runs = {lock_runs}")
    except ValueError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"ring_cpu_s = {cpu:.1f}")
    return 0


def report(curves, bands, phase_point, v_target):
    volts = np.array(POINTS)
    freqs = {band: np.array([point.freq for point in curves[band]]) / 1e6 for band in bands}
    for band in bands:
        for index, value in enumerate(freqs[band]):
            print(f"f_b{band}_p{index}_mhz = {value:.1f}")
    for index, value in enumerate(POINTS):
        print(f"vctrl_p{index}_v = {value:.4f}")

    presets = [freqs[band][POINTS.index(PRESET)] for band in bands]
    needs = tuning_needs(presets) if len(bands) > 1 else [(10.0, 10.0)]
    margin, least = np.inf, np.inf
    for band, (need_down, need_up) in zip(bands, needs):
        down, up = tuning(volts, freqs[band], PRESET)
        gain = least_gain(volts, freqs[band])
        print(f"f_preset_b{band}_mhz = {freqs[band][POINTS.index(PRESET)]:.1f}")
        print(f"tune_down_b{band}_pct = {down:.1f}")
        print(f"tune_up_b{band}_pct = {up:.1f}")
        print(f"need_down_b{band}_pct = {need_down:.1f}")
        print(f"need_up_b{band}_pct = {need_up:.1f}")
        print(f"gain_min_b{band}_mhz_per_v = {gain:.0f}")
        print(f"gain_norm_b{band}_per_v = {normalised_gain(volts, freqs[band], PRESET):.3f}")
        margin = min(margin, down - need_down, up - need_up)
        least = min(least, gain)

    print(f"fmin_mhz = {min(freqs[band].min() for band in bands):.1f}")
    print(f"fmax_mhz = {max(freqs[band].max() for band in bands):.1f}")
    if len(bands) > 1:
        overlaps = [overlap_pct(freqs[band], freqs[band + 1]) for band in bands[:-1]]
        for band, value in zip(bands, overlaps):
            print(f"overlap_b{band}_b{band + 1}_pct = {value:.1f}")
        print(f"overlap_pct = {min(overlaps):.1f}")
    print(f"gain_min_mhz_per_v = {least:.0f}")
    print(f"tuning_margin_pct = {margin:.1f}")

    period = 1 / phase_point.freq
    spacing, widths = phase_timing(phase_point.edges, period)
    print(f"phase_band = {phase_point.band}")
    print(f"phase_vctrl_v = {v_target:.4f}")
    print(f"phase_freq_mhz = {phase_point.freq / 1e6:.1f}")
    for name, value in zip(("ph0_ph2", "ph2_ph1", "ph1_ph0"), spacing):
        print(f"spacing_{name}_ps = {value * 1e12:.1f}")
    for index, value in enumerate(widths):
        print(f"fine_state{index}_ps = {value * 1e12:.1f}")
    print(f"fine_state_min_ps = {widths.min() * 1e12:.1f}")
    print(f"fine_state_max_ps = {widths.max() * 1e12:.1f}")
    print(f"vco_power_mw = {phase_point.supply * 1e3:.3f}")
    if phase_point.buffer_supply is None:
        print("the extracted ring's devices are renumbered, so its buffers' share of the power is not split out",
              file=sys.stderr)
    else:
        print(f"buffer_power_mw = {phase_point.buffer_supply * 1e3:.3f}")
        print(f"core_power_mw = {(phase_point.supply - phase_point.buffer_supply) * 1e3:.3f}")


def report_locks(chosen, locks):
    for pick, lock in zip(chosen, locks):
        n, band = pick.n, pick.band
        if pick.primary:
            print(f"search_band_n{n} = {band}")
            print(f"search_bands_n{n} = {sum(other.n == n for other in chosen)}")
            print(f"band_fail_n{n} = {int(any(other.band_fail for other in chosen if other.n == n))}")
        print(f"reach_margin_n{n}_b{band}_pct = {pick.margin:.1f}")
        if n in lock.volts:
            print(f"lock_n{n}_b{band}_v = {lock.volts[n]:.4f}")
            print(f"gain_n{n}_b{band}_mhz_per_v = {lock.gains[n] / 1e6:.1f}")
        for m, change in lock.changes.items():
            print(f"gain_change_n{n}_b{band}_{'up' if m > n else 'down'}_pct = {change:.2f}")

    unreached = sorted({pick.n for pick in chosen if pick.margin < 0})
    failed = sorted({pick.n for pick in chosen if pick.band_fail})
    print(f"band_search_unreached = {len(unreached)}")
    print(f"band_search_failed = {len(failed)}")
    print(f"reach_margin_min_pct = {min(pick.margin for pick in chosen):.1f}")
    if unreached:
        print(f"a band that the search can pick does not reach N = {', '.join(map(str, unreached))} inside the "
              "control window, so the loop would pin vctrl there", file=sys.stderr)
    if failed:
        print(f"no two bands bracket N = {', '.join(map(str, failed))} at the preset, so the search would raise "
              "band_fail there", file=sys.stderr)

    missing = [lock for lock in locks if len(lock.changes) != len(neighbours(lock.n))]
    print(f"gain_change_unjudged = {len(missing)}")
    for lock in missing:
        print(f"N = {lock.n} in band {lock.band}: {lock.problem or 'no lock point'}", file=sys.stderr)
    if missing:
        print("the largest gain change is not printed while any pick is unjudged", file=sys.stderr)
    else:
        print(f"gain_change_max_pct = {worst_change(c for lock in locks for c in lock.changes.values()):.2f}")
