import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lethe import measure, spice
from lethe.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

WIDTH = 29
FINE_STATES = 6
JOHNSON_STATES = 16
GRAY_STATES = 32
COARSE_STATES = JOHNSON_STATES * GRAY_STATES
COUNT_MODULUS = FINE_STATES * COARSE_STATES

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


def coarse_count(bits, low):
    """VCO periods from one copy: 16 x Gray count + Johnson state, modulo 512."""
    state = johnson_state(_field(bits, low, 8))
    gray = gray_to_binary(_field(bits, low + 8, 5))
    return JOHNSON_STATES * gray + state


def decode(sample):
    """Combined count in sixths of a VCO period, modulo 3072, from sample[28:0].

    sample[i] is bit i: {ph2, ph1, ph0} in bits 2..0, the rising copy {gray, pstate}
    in bits 15..3 and the falling copy in bits 28..16.
    """
    bits = _bits(sample)
    fine = fine_state(bits)
    rising = coarse_count(bits, 3)
    falling = coarse_count(bits, 16)

    # each copy holds the count after the ph0 edge that followed its resync
    if fine in FALLING_COPY_STATES:
        periods = falling - 1 - (1 if fine >= 3 else 0)
    else:
        periods = rising - 1
    return (FINE_STATES * periods + fine) % COUNT_MODULUS


def decode_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise ValueError("sample word must be an integer")
    if not 0 <= word < 1 << WIDTH:
        raise ValueError(f"sample word {word:#x} is wider than {WIDTH} bits")
    return decode([(int(word) >> index) & 1 for index in range(WIDTH)])


def count_steps(counts, periods_per_sample):
    """Rise of the combined count from one sample to the next, less N periods.

    A strobe that slides later by less than a sixth a sample gives steps of 0 or 1.
    """
    counts = np.asarray(counts, dtype=np.int64)
    if counts.ndim != 1 or counts.size < 2:
        raise ValueError("need at least two counts")
    if np.any(counts < 0) or np.any(counts >= COUNT_MODULUS):
        raise ValueError("count out of range")
    steps = np.diff(counts) - FINE_STATES * periods_per_sample
    return (steps + COUNT_MODULUS // 2) % COUNT_MODULUS - COUNT_MODULUS // 2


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

# ref runs at six VCO periods here, not twenty, because both copies are taken
# within 3.5 ns of the ref edge and the flops clear in the low time; the rest of
# a 20 ns cycle would only add CPU time
T_VCO = 1e-9
N_PERIODS = 6
REF_HIGH = 3.5e-9
SLIDE = 5e-12
# the sweep runs as this many ngspice processes side by side, one thread each
CHUNKS = 4
WARMUP = 3
DITHER_CODE = 8
T_START = 0.2e-9
T_PHASE = 0.5e-9
T_EDGE = 20e-12
T_STATE = 150e-12
T_GRAY = 400e-12
CORNER_SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}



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
        netlists = [ROOT / "build/xschem/lethe_capture.spice"]
        prescaler = ROOT / "build/xschem/lethe_prescaler.spice"
        if prescaler.is_file():
            netlists.append(prescaler)
    for path in [header] + netlists:
        if not path.is_file():
            raise FileNotFoundError(path)
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY.get(corner, 1.8)))
    return corner, workdir, header, netlists, vdd


def _pulse(name, node, delay, width, period):
    return (f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
            f"{width - T_EDGE:.6e} {period:.6e})")


def _counter_stimulus():
    lines = ["* johnson state and gray count from sources"]
    for index in range(8):
        lines.append(_pulse(f"s{index}", f"pstate{index}", T_PHASE + (index + 1) * T_VCO + T_STATE,
                            8 * T_VCO, 16 * T_VCO))
        lines.append(f"rs{index} pstate{index}_src pstate{index} 2k")
    for index in range(5):
        count = 16 * T_VCO
        if index < 4:
            delay, width, period = (1 << index) * count, (2 << index) * count, (4 << index) * count
        else:
            delay, width, period = 16 * count, 16 * count, 32 * count
        lines.append(_pulse(f"g{index}", f"gray{index}", T_PHASE + delay + T_GRAY, width, period))
        lines.append(f"rg{index} gray{index}_src gray{index} 2k")
    return lines


def _prescaler():
    pstate = " ".join(f"pstate{index}" for index in reversed(range(8)))
    gray = " ".join(f"gray{index}" for index in reversed(range(5)))
    return ["* prescaler held in reset for the first ph0 cycles",
            "ven_src en_src 0 0",
            "xen en_src vss vss vdd vdd count_en sky130_fd_sc_hd__inv_1",
            f"vrst rst_src 0 pwl(0 0 {T_PHASE + 2.7 * T_VCO:.4e} 0 {T_PHASE + 2.7 * T_VCO + T_EDGE:.4e} {{vdd}})",
            "xrst rst_src vss vss vdd vdd count_rst sky130_fd_sc_hd__inv_1",
            f"xprescaler vdd vss ph0 count_en count_rst {pstate} {gray} lethe_prescaler"]


def build_deck(header, netlists, vdd, use_prescaler, positions, slide=SLIDE, first=0, output="samples.txt"):
    """Sweep positions first to first + positions; sample k is read at k reference periods."""
    t_ref = N_PERIODS * T_VCO + slide
    t_stop = (positions + WARMUP + 1) * t_ref
    t_start = T_START + first * slide
    includes = [f".include {header}"]
    if "sky130_fd_sc_hd.spice" not in header.read_text():
        includes.append(f".include {KIT_CELLS}")
    includes += [f".include {path}" for path in netlists]
    dither = [(DITHER_CODE >> index) & 1 for index in range(4)]
    samples = [f"sample{index}" for index in range(WIDTH)]
    lines = ["lethe_capture strobe sweep over one VCO period", ""] + includes + [
        "",
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        "vcell vdd_cell 0 {vdd}",
        "iib_cap ib_cap vss 10u",
        "",
        "* reference and ring phases through kit drivers",
        f"vref ref_src 0 pulse({{vdd}} 0 {t_start:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {REF_HIGH - T_EDGE:.6e} {t_ref:.6e})",
        "xref ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_2",
    ]
    # sine sources set no breakpoints, two kit inverters square them up, and the
    # last one is as strong as the ring's phase buffer
    for name, lag in (("ph0", 0.0), ("ph2", 1 / 3), ("ph1", 2 / 3)):
        phase = -360.0 * ((T_PHASE / T_VCO + lag) % 1.0)
        lines.append(f"v{name} {name}_src 0 sin({{vdd/2}} {{vdd/2}} {1 / T_VCO:.6e} 0 0 {phase:.4f})")
        lines.append(f"x{name}_shape {name}_src vss vss vdd vdd {name}_b sky130_fd_sc_hd__inv_2")
        lines.append(f"x{name} {name}_b vss vss vdd vdd {name} sky130_fd_sc_hd__inv_4")
    lines += ["cph0 ph0 vss 25f", "cph1 ph1 vss 5f", "cph2 ph2 vss 5f", ""]
    for index, bit in enumerate(dither):
        lines.append(f"vd{index} dither{index}_src 0 {vdd * bit}")
        lines.append(f"rd{index} dither{index}_src dither{index} 1k")
    lines.append("")
    lines += _prescaler() if use_prescaler else _counter_stimulus()
    lines += [f"cs{index} pstate{index} vss 5f" for index in range(8)]
    lines += [f"cg{index} gray{index} vss 5f" for index in range(5)]
    lines += [
        "",
        "xdut vdd_cell vss ref " + " ".join(f"dither{index}" for index in reversed(range(4)))
        + " ph0 ph1 ph2 " + " ".join(f"pstate{index}" for index in reversed(range(8)))
        + " " + " ".join(f"gray{index}" for index in reversed(range(5)))
        + " ib_cap " + " ".join(reversed(samples)) + " take lethe_capture",
        "",
        "* logic inputs",
    ]
    for name in samples + ["take"]:
        lines.append(f"xload_{name} {name} vss vss vdd vdd {name}_b sky130_fd_sc_hd__inv_1")
        lines.append(f"cwire_{name} {name} vss 5f")
    lines += [
        "",
        "* cell charge, read at every reference period",
        "fcharge vss charge vcell 1",
        "ccharge charge vss 1n",
        "rcharge charge vss 1e12",
        ".ic v(charge)=0",
        "",
        *spice.transient(t_ref, t_stop, T_VCO / 20, output,
                         [f"v({name})" for name in samples + ["take", "charge"]],
                         "method=trap klu seed=1 interp"),
    ]
    return "\n".join(lines) + "\n", t_ref


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe capture")
    parser.add_argument("--slide-ps", type=float, default=SLIDE * 1e12, help="strobe step a reference cycle")
    parser.add_argument("--sources", action="store_true", help="drive pstate and gray from sources")
    args = parser.parse_args()
    if not 0 < args.slide_ps < 1e12 * T_VCO / FINE_STATES:
        parser.error("--slide-ps must be positive and below a sixth of a VCO period")
    slide = args.slide_ps * 1e-12
    positions = int(round(T_VCO / slide))

    corner, workdir, header, netlists, vdd = _context()
    use_prescaler = not args.sources and any(".subckt lethe_prescaler " in path.read_text() for path in netlists)
    if positions % CHUNKS:
        parser.error(f"the sweep of {positions} positions does not split into {CHUNKS} runs")
    length = positions // CHUNKS
    decks = {}
    for chunk in range(CHUNKS):
        deck, t_ref = build_deck(header, netlists, vdd, use_prescaler, length, slide, chunk * length,
                                 f"samples_{chunk}.txt")
        decks[f"capture_sweep_{chunk}"] = deck
    try:
        cpu = spice.run_many(workdir, decks)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    names = [f"sample{index}" for index in range(WIDTH)] + ["take", "charge"]
    steps, power = [], []
    try:
        for chunk in range(CHUNKS):
            table = measure.read_wrdata(workdir / f"samples_{chunk}.txt", names)
            # sample k is read just before ref edge k, after the strobe of edge k - 1
            rows = np.rint(table["time"] / t_ref).astype(int)
            chosen = [np.flatnonzero(rows == k)[0] for k in range(WARMUP, WARMUP + length + 1)]
            counts = []
            for row in chosen:
                voltages = [table[f"sample{index}"][row] for index in range(WIDTH)]
                if read_levels([table["take"][row]], vdd)[0] != 1:
                    raise ValueError(f"take low at {table['time'][row]:.4e} s in run {chunk}")
                counts.append(decode(read_levels(voltages, vdd)))
            steps.append(count_steps(counts, N_PERIODS))
            charge = table["charge"]
            span = table["time"][chosen[-1]] - table["time"][chosen[0]]
            power.append(vdd * abs(charge[chosen[-1]] - charge[chosen[0]]) * 1e-9 / span)
    except (ValueError, IndexError) as error:
        print(f"unreadable sample: {error}", file=sys.stderr)
        return 1

    # each run repeats the previous run's last position, so every step of the sweep is inside one run
    steps = np.concatenate(steps)
    misses = np.flatnonzero((steps != 0) & (steps != 1))
    for index in misses:
        print(f"miss at position {index + 1}: step {steps[index]:+d} sixths")
    power = float(np.mean(power))

    print(f"capture_with_prescaler = {int(use_prescaler)}")
    print(f"capture_slide_ps = {slide * 1e12:g}")
    print(f"capture_steps = {steps.size}")
    print(f"capture_misses = {misses.size}")
    print(f"capture_fine_steps = {int(np.sum(steps == 1))}")
    print(f"capture_sweep_power_uw = {power * 1e6:.1f}")
    print(f"capture_cpu_s = {cpu:.1f}")
    return 0
