import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lethe import measure, spice
from lethe.spice import SimulationError

ROOT = spice.ROOT
KIT_CELLS = spice.KIT_CELLS

WIDTH = 34
FINE_STATES = 6
JOHNSON_STATES = 16
GRAY_STATES = 32
COARSE_STATES = JOHNSON_STATES * GRAY_STATES
COUNT_MODULUS = FINE_STATES * COARSE_STATES

RISING_LOW = 3
FALLING_LOW = 16
LATE_LOW = 29

# {ph2, ph1, ph0} after ph0 rises: ph2 lags ph0 by a third of a period, ph1 by two thirds
FINE_CODES = {0b011: 0, 0b001: 1, 0b101: 2, 0b100: 3, 0b110: 4, 0b010: 5}


def _johnson_codes():
    codes = {}
    for state in range(JOHNSON_STATES):
        if state <= 8:
            codes[(1 << state) - 1] = state
        else:
            codes[0xFF & ~((1 << (state - 8)) - 1)] = state
    return codes


JOHNSON_CODES = _johnson_codes()

# the falling copy is read when the strobe lies within a sixth of a rising ph0 edge
FALLING_COPY_STATES = (5, 0)

# Both copies close on a falling ph0 edge, in the middle of a prescaler state. The rising copy
# closes on the second falling edge after its resynchronising rise, so it holds the count two
# periods on from the last rise before the strobe. The falling copy closes one period after its
# resynchronising fall, so it holds one period on, or two once the strobe is past the falling edge.
RISING_LAG = 2
FALLING_LAG = 1

# just after a wrap the gray count may still be moving, so these states take the late copy
LATE_STATES = (0, 1)


def _bits(sample):
    if isinstance(sample, (str, bytes)):
        raise ValueError("sample must be a sequence of bits indexed by bit number")
    try:
        values = list(sample)
    except TypeError as error:
        raise ValueError("sample is not a sequence") from error
    if len(values) != WIDTH:
        raise ValueError(f"sample has {len(values)} bits, expected {WIDTH}")
    bits = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or value not in (0, 1):
            raise ValueError(f"sample[{index}] is {value!r}, not 0 or 1")
        bits.append(int(value))
    return bits


def _field(bits, low, width):
    return sum(bit << index for index, bit in enumerate(bits[low:low + width]))


def fine_state(bits):
    code = _field(bits, 0, 3)
    if code not in FINE_CODES:
        raise ValueError(f"fine phase {{ph2, ph1, ph0}} = {code:03b} is not a ring state")
    return FINE_CODES[code]


def johnson_state(pattern):
    if pattern not in JOHNSON_CODES:
        raise ValueError(f"pstate {pattern:08b} is not a Johnson state")
    return JOHNSON_CODES[pattern]


def gray_to_binary(gray):
    if not 0 <= gray < GRAY_STATES:
        raise ValueError(f"gray count {gray} out of range")
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def decode(sample):
    """Combined count in sixths of a VCO period, modulo 3072, from sample[33:0].

    sample[i] is bit i: {ph2, ph1, ph0} in bits 2..0, the rising copy {gray, pstate} in
    bits 15..3, the falling copy in bits 28..16 and the late gray copy in bits 33..29.
    """
    bits = _bits(sample)
    fine = fine_state(bits)
    states = {low: johnson_state(_field(bits, low, 8)) for low in (RISING_LOW, FALLING_LOW)}

    low = FALLING_LOW if fine in FALLING_COPY_STATES else RISING_LOW
    state = states[low]
    gray = gray_to_binary(_field(bits, LATE_LOW if state in LATE_STATES else low + 8, 5))
    lag = RISING_LAG if low == RISING_LOW else FALLING_LAG + (1 if fine >= 3 else 0)
    periods = JOHNSON_STATES * gray + state - lag
    return (FINE_STATES * periods + fine) % COUNT_MODULUS


def decode_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise ValueError("sample word must be an integer")
    if not 0 <= word < 1 << WIDTH:
        raise ValueError(f"sample word {word:#x} is wider than {WIDTH} bits")
    return decode([(int(word) >> index) & 1 for index in range(WIDTH)])


def _centred(difference):
    return (np.asarray(difference) + COUNT_MODULUS // 2) % COUNT_MODULUS - COUNT_MODULUS // 2


def _counts(counts, name):
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 2:
        raise ValueError(f"need at least two {name}")
    if not np.issubdtype(counts.dtype, np.integer):
        raise ValueError(f"{name} must be integers")
    if np.any(counts < 0) or np.any(counts >= COUNT_MODULUS):
        raise ValueError(f"{name} out of range")
    return counts.astype(np.int64)


def count_steps(counts, periods_per_sample, modulus=COUNT_MODULUS):
    """Rise of the combined count from one sample to the next, less the periods between them.

    A strobe that slides later by less than a sixth a sample gives steps of 0 or 1. With the gray
    count held, counts repeat every 96 sixths, and modulus says so.
    """
    counts = _counts(counts, "counts")
    if modulus not in (FINE_STATES * JOHNSON_STATES, COUNT_MODULUS):
        raise ValueError(f"modulus {modulus} is neither 96 nor {COUNT_MODULUS}")
    steps = np.diff(counts) - FINE_STATES * periods_per_sample
    return (steps + modulus // 2) % modulus - modulus // 2


def fine_widths(steps, slide):
    """Width of each fine state in seconds, from the steps of a sweep over exactly one period.

    A sweep over one period crosses each of the six boundaries once; the state cut in two by the
    ends of the sweep is put back together.
    """
    steps = np.asarray(steps)
    if steps.ndim != 1 or np.any((steps != 0) & (steps != 1)):
        raise ValueError("steps must be 0 or 1")
    edges = np.flatnonzero(steps == 1)
    if edges.size != FINE_STATES:
        raise ValueError(f"{edges.size} fine steps in one period, expected {FINE_STATES}")
    widths = np.append(np.diff(edges), edges[0] + steps.size - edges[-1])
    return widths * slide


def true_counts(strobes, rises):
    """Sixths of a VCO period from the first ph0 rise to each strobe, modulo 3072.

    Each strobe needs a rise before it and one after it; the period is the one it falls in.
    """
    strobes, rises = np.asarray(strobes, dtype=float), np.asarray(rises, dtype=float)
    for name, times in (("strobes", strobes), ("rises", rises)):
        if times.ndim != 1 or times.size < 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} must be finite and strictly increasing")
    last = np.searchsorted(rises, strobes, side="right") - 1
    if np.any(last < 0) or np.any(last >= rises.size - 1):
        raise ValueError("every strobe needs a ph0 rise before and after it")
    fraction = (strobes - rises[last]) / (rises[last + 1] - rises[last])
    fine = np.minimum(np.floor(FINE_STATES * fraction).astype(np.int64), FINE_STATES - 1)
    return (FINE_STATES * last + fine) % COUNT_MODULUS


def count_errors(decoded, truth, tolerance=1):
    """Indices of samples whose decoded count strays from the true one by more than tolerance sixths.

    The decode's count starts where the prescaler was reset, so the offset between the two is the
    one that leaves the fewest samples outside the tolerance. The tolerance allows for the few
    picoseconds between the fine comparators' own decision and the crossings that the true count
    is taken from.
    """
    decoded = _counts(decoded, "decoded counts")
    truth = _counts(truth, "true counts")
    if decoded.size != truth.size:
        raise ValueError(f"{decoded.size} decoded counts against {truth.size} true ones")
    difference = (decoded - truth) % COUNT_MODULUS
    candidates = np.unique(difference)
    strays = [np.flatnonzero(np.abs(_centred(difference - offset)) > tolerance) for offset in candidates]
    return min(strays, key=len)


def read_levels(voltages, vdd):
    """Logic levels of the sampled outputs; a voltage between 20 % and 80 % of vdd fails."""
    voltages = np.asarray(voltages, dtype=float)
    if not np.all(np.isfinite(voltages)):
        raise ValueError("non-finite sample voltage")
    high = voltages > 0.8 * vdd
    low = voltages < 0.2 * vdd
    if not np.all(high | low):
        raise ValueError("sample voltage between logic levels")
    return high.astype(int)


# capture bench

# The sweep runs ref at three VCO periods, not twenty, with the gray count held and the Johnson
# state from sources, because the cost of a long transient is set by what switches; both copies
# close within 2.7 periods of the strobe. The wrap run then takes the real prescaler through six
# wraps, one sample every 16.5 periods, so the chosen copy is in Johnson states 15, 0 and 1 on
# both copies, and reads each sample after its late copy.
T_VCO = 1e-9
SLIDE = 5e-12
SWEEP_PERIODS = 3
SWEEP_REF_HIGH = 1.8e-9
WARMUP = 2
WRAP_PERIODS = 16.5
WRAP_REF_HIGH = 8e-9
WRAP_SAMPLES = 6
WRAP_FIRST = 15.87e-9
DITHER_CODE = 0
# outputs are read this long after a ref edge, before the strobe it starts at dither code 0
T_READ = 0.2e-9
T_PHASE = 0.5e-9
T_EDGE = 20e-12
T_STATE = 300e-12
RELEASE = T_PHASE + 2.7 * T_VCO
HELD_GRAY = 0b10110
OUTPUTS = [f"sample{index}" for index in range(WIDTH)] + ["take"]


def _context():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_DIR" in os.environ:
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        workdir = ROOT / "build/capture" / corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build/models" / f"{corner}.spice")
    if "SIGNOFF_NETLIST" in os.environ:
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        netlists = [ROOT / "build/xschem/lethe_capture.spice", ROOT / "build/xschem/lethe_prescaler.spice"]
    for path in [header] + netlists:
        if not path.is_file():
            raise FileNotFoundError(path)
    text = "".join(path.read_text() for path in netlists)
    for cell in ("lethe_capture", "lethe_prescaler"):
        if f".subckt {cell} " not in text:
            raise FileNotFoundError(f"no subcircuit {cell} in {', '.join(map(str, netlists))}")
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNER_SUPPLY.get(corner, 1.8)))
    return corner, workdir, header, netlists, vdd


def _driven(name, net, waveform):
    """A source through a kit inverter, so the net sees a real edge; waveform is the inverse."""
    return [f"v{name} {name}_src 0 {waveform}",
            f"x{name} {name}_src vss vss vdd vdd {net} sky130_fd_sc_hd__inv_1"]


def _square(name, node, period, delay, high):
    """A square wave through a tanh, which sets no breakpoints, into a kit inverter for a real edge.

    The source is the inverse of the net; delay is the net's rising edge and high its high time.
    """
    omega = 2 * math.pi / period
    middle = delay + high / 2
    level = math.cos(math.pi * high / period)
    return [f"b{name} {node}_src 0 v={{vdd/2}}*(1-tanh(30*(cos({omega:.6e}*(time-{middle:.6e}))-{level:.6f})))",
            f"x{name} {node}_src vss vss vdd vdd {node} sky130_fd_sc_hd__inv_1"]


def _count_sources():
    lines = ["* johnson state from sources, one step after each ph0 rise, and the gray count held"]
    for index in range(8):
        lines += _square(f"s{index}", f"pstate{index}", 16 * T_VCO, T_PHASE + (index + 1) * T_VCO + T_STATE, 8 * T_VCO)
    for index in range(5):
        lines.append(f"vg{index} gray{index}_src 0 {{vdd*{HELD_GRAY >> index & 1}}}")
        lines.append(f"rg{index} gray{index}_src gray{index} 2k")
    return lines


def _prescaler():
    pstate = " ".join(f"pstate{index}" for index in reversed(range(8)))
    gray = " ".join(f"gray{index}" for index in reversed(range(5)))
    return ["* prescaler, reset with its clock running",
            *_driven("en", "count_en", "0"),
            *_driven("rst", "count_rst", f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + T_EDGE:.4e} {{vdd}})"),
            f"xprescaler vdd vss ph0 count_en count_rst {pstate} {gray} lethe_prescaler"]


def _control(t_step, t_stop, t_max, saved, writes):
    """ngspice -b returns 0 after a failed transient, so the last time point is checked."""
    return [
        ".option method=trap klu seed=1",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"save {' '.join(saved)}",
        f"tran {t_step:.6e} {t_stop:.6e} 0 {t_max:.3e}",
        "let stop = 0",
        "let stop = time[length(time) - 1]",
        f"if stop < {t_stop * 0.999:.6e}",
        "  echo simulation failed",
        "  quit 1",
        "end",
        *writes,
        "quit 0",
        ".endc",
        ".end",
    ]


def build_deck(header, netlists, vdd, wrap, positions=None, slide=SLIDE):
    """The sweep (wrap false) or the wrap run; returns the deck, the reference period and its first edge."""
    if wrap:
        t_ref, t_first, high = WRAP_PERIODS * T_VCO, WRAP_FIRST, WRAP_REF_HIGH
        t_stop = t_first + WRAP_SAMPLES * t_ref + 2 * T_READ
    else:
        # the first ref edge falls T_READ before a grid point of the reference period
        t_ref, high = SWEEP_PERIODS * T_VCO + slide, SWEEP_REF_HIGH
        t_first = t_ref - T_READ
        t_stop = (positions + WARMUP + 1) * t_ref
    includes = [f".include {header}"]
    if "sky130_fd_sc_hd.spice" not in header.read_text():
        includes.append(f".include {KIT_CELLS}")
    includes += [f".include {path}" for path in netlists]
    dither = [(DITHER_CODE >> index) & 1 for index in range(4)]
    title = "lethe_capture across prescaler wraps" if wrap else "lethe_capture strobe sweep over one VCO period"
    lines = [title, ""] + includes + [
        "",
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        "vcell vdd_cell 0 {vdd}",
        "iib_cap ib_cap vss 10u",
        "",
        "* reference and ring phases through kit drivers",
        *([f"vref ref_src 0 pulse({{vdd}} 0 {t_first:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {high - T_EDGE:.6e} {t_ref:.6e})",
           "xref ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_2"] if wrap else
          [line.replace("inv_1", "inv_2") for line in _square("ref", "ref", t_ref, t_first, high)]),
    ]
    # A steep sine through a tanh sets no breakpoints, and a kit buffer of two stages keeps each
    # phase near 50 % duty, as the ring's own two-stage phase buffers do. Every phase gets the
    # drive and load of ph0, the ring's enlarged buffer into the divider, prescaler, output buffer
    # and route, so the three arrive evenly spaced and the fine states measure the capture alone.
    for name, lag in (("ph0", 0.0), ("ph2", 1 / 3), ("ph1", 2 / 3)):
        phase = 2 * math.pi * ((T_PHASE / T_VCO + lag) % 1.0)
        lines.append(f"b{name} {name}_src 0 v={{vdd/2}}*(1+tanh(30*sin({2 * math.pi / T_VCO:.6e}*time-{phase:.6f})))")
        lines.append(f"x{name} {name}_src vss vss vdd vdd {name} sky130_fd_sc_hd__buf_4")
        lines.append(f"c{name} {name} vss 35f")
    lines.append("")
    for index, bit in enumerate(dither):
        lines.append(f"vd{index} dither{index}_src 0 {{vdd*{bit}}}")
        lines.append(f"rd{index} dither{index}_src dither{index} 1k")
    lines.append("")
    lines += _prescaler() if wrap else _count_sources()
    lines += [f"cs{index} pstate{index} vss 5f" for index in range(8)]
    lines += [f"cg{index} gray{index} vss 5f" for index in range(5)]
    samples = [f"sample{index}" for index in range(WIDTH)]
    lines += [
        "",
        "xdut vdd_cell vss ref " + " ".join(f"dither{index}" for index in reversed(range(4)))
        + " ph0 ph1 ph2 " + " ".join(f"pstate{index}" for index in reversed(range(8)))
        + " " + " ".join(f"gray{index}" for index in reversed(range(5)))
        + " ib_cap " + " ".join(reversed(samples)) + " take lethe_capture",
        "",
        "* logic input pin and its wire",
    ]
    lines += [f"cload_{name} {name} vss 7f" for name in OUTPUTS]
    lines += [
        "",
        "* cell charge",
        "fcharge vss charge vcell 1",
        "ccharge charge vss 1n",
        "rcharge charge vss 1e12",
        ".ic v(charge)=0",
        "",
    ]
    saved = OUTPUTS + ["charge"]
    outputs = " ".join(saved)
    if wrap:
        # a short run, so every output is written at full resolution and read in Python
        saved = ["xdut.strobe", "ph0"] + saved
        writes = [f"wrdata wrap.txt xdut.strobe ph0 {outputs}"]
    else:
        # the grid of the reference period falls T_READ after each ref edge
        writes = [f"linearize {outputs}", f"wrdata sweep.txt {outputs}"]
    # the sweep needs 50 steps a period, so the decisions of neighbouring positions 5 ps apart
    # do not flicker with the time step; the wrap run reads samples in mid-state
    lines += _control(t_ref, t_stop, T_VCO / (20 if wrap else 50), saved, writes)
    return "\n".join(lines) + "\n", t_ref, t_first


def _sample_bits(table, row, vdd):
    return read_levels([table[name][row] for name in OUTPUTS[:WIDTH]], vdd)


def chosen_state(bits):
    low = FALLING_LOW if fine_state(bits) in FALLING_COPY_STATES else RISING_LOW
    return johnson_state(_field(bits, low, 8))


def _check_take(levels, when):
    if levels != 1:
        raise ValueError(f"take low at {when:.4e} s")


def sweep_figures(workdir, t_ref, positions, vdd):
    table = measure.read_wrdata(workdir / "sweep.txt", OUTPUTS + ["charge"])
    rows = np.rint(table["time"] / t_ref).astype(int)
    chosen = [np.flatnonzero(rows == k)[0] for k in range(WARMUP, WARMUP + positions + 1)]
    counts = []
    for row in chosen:
        _check_take(read_levels([table["take"][row]], vdd)[0], table["time"][row])
        counts.append(decode(_sample_bits(table, row, vdd)))
    steps = count_steps(np.array(counts), SWEEP_PERIODS, FINE_STATES * JOHNSON_STATES)
    charge = table["charge"][chosen]
    span = table["time"][chosen[-1]] - table["time"][chosen[0]]
    return steps, vdd * abs(charge[-1] - charge[0]) * 1e-9 / span


def wrap_figures(workdir, t_ref, t_first, vdd):
    table = measure.read_wrdata(workdir / "wrap.txt", ["strobe", "ph0"] + OUTPUTS + ["charge"])
    time = table["time"]
    rises = measure.crossings(time, table["ph0"], vdd / 2, "rise")

    # sample k is read just after ref edge k + 1, the last one at the end of the run
    read_at = t_first + t_ref * np.arange(1, WRAP_SAMPLES + 1) + T_READ
    strobes = measure.crossings(time, table["strobe"], vdd / 2, "rise")
    strobes = strobes[strobes < read_at[-1]]
    if strobes.size != WRAP_SAMPLES:
        raise ValueError(f"{strobes.size} strobes in the wrap run, expected {WRAP_SAMPLES}")
    if np.any(read_at - strobes <= 0) or np.any(read_at - strobes > t_ref):
        raise ValueError("a read in the wrap run has no strobe before it")
    counts, states = [], []
    for when in read_at:
        levels = [np.interp(when, time, table[name]) for name in OUTPUTS]
        _check_take(read_levels(levels[-1:], vdd)[0], when)
        bits = read_levels(levels[:WIDTH], vdd)
        counts.append(decode(bits))
        states.append(chosen_state(bits))
    counts = np.array(counts)
    truth = true_counts(strobes, rises[rises > RELEASE])
    return counts, truth, count_errors(counts, truth), states


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe capture")
    parser.add_argument("--slide-ps", type=float, default=SLIDE * 1e12, help="strobe step a reference cycle")
    args = parser.parse_args()
    if not 0 < args.slide_ps < 1e12 * T_VCO / FINE_STATES:
        parser.error("--slide-ps must be positive and below a sixth of a VCO period")
    slide = args.slide_ps * 1e-12
    positions = int(round(T_VCO / slide))

    try:
        corner, workdir, header, netlists, vdd = _context()
        sweep, t_sweep, _ = build_deck(header, netlists, vdd, False, positions, slide)
        wrap, t_wrap, t_first = build_deck(header, netlists, vdd, True)
        sweep_cpu = spice.run(workdir, "capture_sweep", sweep)
        wrap_cpu = spice.run(workdir, "capture_wrap", wrap)
    except (FileNotFoundError, SimulationError) as error:
        print(error, file=sys.stderr)
        return 1

    try:
        steps, power = sweep_figures(workdir, t_sweep, positions, vdd)
        counts, truth, errors, states = wrap_figures(workdir, t_wrap, t_first, vdd)
    except (ValueError, IndexError) as error:
        print(f"unreadable sample: {error}", file=sys.stderr)
        return 1

    misses = np.flatnonzero((steps != 0) & (steps != 1))
    for index in misses:
        print(f"miss at position {index + 1}: step {steps[index]:+d} sixths")
    widths = fine_widths(steps, slide) if misses.size == 0 else None
    for index in errors:
        print(f"wrap run sample {index}: decoded {counts[index]}, true {truth[index]} sixths")
    print("wrap run chosen states: " + " ".join(str(state) for state in states))

    print(f"capture_slide_ps = {slide * 1e12:g}")
    print(f"capture_steps = {steps.size}")
    print(f"capture_misses = {misses.size}")
    print(f"capture_fine_steps = {int(np.sum(steps == 1))}")
    if widths is not None:
        print(f"capture_fine_min_ps = {widths.min() * 1e12:g}")
        print(f"capture_fine_max_ps = {widths.max() * 1e12:g}")
    print(f"wrap_samples = {counts.size}")
    print(f"wrap_late_copies = {sum(state in LATE_STATES for state in states)}")
    print(f"wrap_errors = {errors.size}")
    print(f"capture_sweep_power_uw = {power * 1e6:.1f}")
    print(f"capture_sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"capture_wrap_cpu_s = {wrap_cpu:.1f}")
    print(f"capture_cpu_s = {sweep_cpu + wrap_cpu:.1f}")
    return 0
