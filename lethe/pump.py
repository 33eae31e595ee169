import sys
from dataclasses import dataclass

import numpy as np

from lethe import logic, measure, noise, spice
from lethe.spice import SimulationError, report

CELLS = ["lethe_bias", "lethe_pfd", "lethe_cp", "lethe_lpf", "lethe_ring", "lethe_bank"]

F_REF = 50e6
PERIOD = 1 / F_REF
F_TARGET = 1e9
N_DIV = round(F_TARGET / F_REF)
BANDWIDTH = 2.5e6
WINDOW = (0.35, 0.825, 1.30)
MIDDLE = 0.825
OFFSETS = (-3e-9, -2e-9, -1e-9, 1e-9, 2e-9, 3e-9)
MISMATCH_CODES = ((16, 0), (16, 1), (32, 1), (63, 0), (63, 1))
# first reference edge; the later ones follow every PERIOD
T_FIRST = 10e-9
# zero offset for WINDOW_CYCLES; then a sweep that sets each offset in OFFSETS after two settling
# cycles, with a zero cycle after each; last, LOCK_CYCLES with the ring running at the offset where
# the charge per cycle crosses zero, the ripple taken over the last two
LOCK_CYCLES = 5
SETTLE_CYCLES = 2
SWEEP_CYCLES = SETTLE_CYCLES + 2 * len(OFFSETS)
WINDOW_CYCLES = 4
# the ripple converges more slowly with the time step than the charge per cycle does
LOCK_STEP = 20e-12
SWEEP_STEP = 100e-12
# the ring's frequency is taken from its edges after it has started
OSC_STOP = 16e-9
OSC_SETTLE = 5e-9
BAND_STEP = 0.25
GAIN_STEP = 0.03


def context():
    return spice.context("pump", CELLS)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(node, bit, vdd):
    """A fixed logic level from a source through a kit inverter."""
    return (f"v{node}_src {node}_src 0 {0 if bit else vdd}\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def levels(prefix, value, width, vdd):
    return [level(f"{prefix}{index}", bit, vdd) for index, bit in zip(reversed(range(width)), bits(value, width))]


def supplies():
    return "\n".join(["vsup vdd 0 {vdd}", "vload vdd_load 0 {vdd}", "vgnd vss 0 0"])


def bias(suffix, vdd, ring_load):
    """The bias, enabled, with each output into its consumer's input device.

    ib_cp goes to the pump and, when ring_load, ib_ring to the ring of the same deck. The capture
    and output buffer are not in this bench, so their input diodes (pfet 2/1 and 8/1) stand in.
    """
    lines = [level(f"bias_en{suffix}", 1, vdd),
             f"xbias{suffix} vdd vss bias_en{suffix} ib_cp{suffix} ib_ring{suffix} ib_cap{suffix} ib_dcc{suffix} lethe_bias",
             f"xcap_in{suffix} ib_cap{suffix} ib_cap{suffix} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
             f"xdcc_in{suffix} ib_dcc{suffix} ib_dcc{suffix} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1",
             f"cw_ibcp{suffix} ib_cp{suffix} vss 10f",
             f"cw_ibring{suffix} ib_ring{suffix} vss 10f"]
    if not ring_load:
        lines.append(f"xring_in{suffix} ib_ring{suffix} ib_ring{suffix} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4")
    return "\n".join(lines)


def phase_loads(suffix):
    """ph0 drives the divider, prescaler, capture and output buffer; kit inverters stand in for them."""
    return "\n".join([
        *[f"xload_{name}{suffix} ph0{suffix} vss vss vdd_load vdd_load {name}_in{suffix} sky130_fd_sc_hd__inv_2"
          for name in ("div", "pre", "cap0", "obuf")],
        f"xload_cap1{suffix} ph1{suffix} vss vss vdd_load vdd_load cap1_in{suffix} sky130_fd_sc_hd__inv_2",
        f"xload_cap2{suffix} ph2{suffix} vss vss vdd_load vdd_load cap2_in{suffix} sky130_fd_sc_hd__inv_2",
        f"cw_ph0{suffix} ph0{suffix} vss 30f",
        f"cw_ph1{suffix} ph1{suffix} vss 15f",
        f"cw_ph2{suffix} ph2{suffix} vss 15f",
    ])


# oscillator gain at 1 GHz

def oscillator_deck(ctx, points, name):
    """The ring, its banks and bias, vctrl held through the filter, one transient per (band, vctrl) point.

    Every oscillator deck has the same netlist and sets its points by alterparam, so that a
    mismatch sample keeps the same ring in every deck of the bench.
    """
    v = ctx.vdd
    lines = [f"lethe pump bench oscillator {ctx.corner}", ctx.includes(), supplies(),
             ".param vf=0.8 b2=0 b1=0 b0=0",
             bias("", v, ring_load=True),
             *[f"vband{k}_src band{k}_src 0 {{vdd*(1-b{k})}}\n"
               f"xband{k}_drv band{k}_src vss vss vdd_load vdd_load band{k} sky130_fd_sc_hd__inv_1"
               for k in (2, 1, 0)],
             f"ven_src en_src 0 pwl(0 {v} 1n {v} 1.03n 0)",
             "xen_drv en_src vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1",
             "vforce force 0 {vf}",
             "rhold force vctrl 100k",
             level("preset", 0, v),
             "xlpf vdd vss vctrl preset lethe_lpf",
             "xvco vdd vss vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
             phase_loads(""),
             ".ic v(vctrl)={vf} v(xlpf.zero)={vf}",
             ".option method=trap reltol=1e-4",
             ".control", "set num_threads=1", "set numdgt=15"]
    for index, (band, volts) in enumerate(points):
        lines += [*[f"alterparam b{k}={bit}" for k, bit in zip((2, 1, 0), bits(band, 3))],
                  f"alterparam vf={volts:.4f}", "reset",
                  f"tran 10p {OSC_STOP:.4e} 0 10p", *spice.stop_check(OSC_STOP),
                  f"wrdata {ctx.workdir / f'{name}_{index}.txt'} v(ph0)"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def oscillator(ctx, points, name):
    """Frequencies of ph0 at the (band, vctrl) points, and the CPU seconds."""
    cpu = spice.run(ctx.workdir, name, oscillator_deck(ctx, points, name))
    return spice.held_frequencies(ctx.workdir, name, points, ctx.vdd, OSC_SETTLE, OSC_STOP), cpu


@dataclass
class Gain:
    band: int
    v_lock: float
    kvco: float


def ring_gain(ctx):
    """The band that holds 1 GHz nearest mid-window, its lock voltage and its gain there.

    Band 0 is the fastest. A bisection at mid-window finds the two bands either side of 1 GHz, a
    second point on each gives the voltage where it runs at 1 GHz, and the nearer band is measured
    either side of that voltage.
    """
    cpu = 0.0
    at_middle = {}
    low, high = 0, 8
    while low < high:
        band = (low + high) // 2
        (frequency,), seconds = oscillator(ctx, [(band, MIDDLE)], f"osc_band{band}")
        at_middle[band] = frequency
        cpu += seconds
        if frequency < F_TARGET:
            high = band
        else:
            low = band + 1
    candidates = [band for band in (low - 1, low) if 0 <= band <= 7]
    missing = [band for band in candidates if band not in at_middle]
    if missing:
        freqs, seconds = oscillator(ctx, [(band, MIDDLE) for band in missing], "osc_middle")
        at_middle.update(zip(missing, freqs))
        cpu += seconds
    points = [(band, MIDDLE - BAND_STEP if at_middle[band] > F_TARGET else MIDDLE + BAND_STEP) for band in candidates]
    freqs, seconds = oscillator(ctx, points, "osc_candidates")
    cpu += seconds
    crossing = {}
    for (band, volts), frequency in zip(points, freqs):
        slope = (frequency - at_middle[band]) / (volts - MIDDLE)
        if slope <= 0:
            raise SimulationError(f"band {band} runs {at_middle[band] / 1e6:.0f} MHz at {MIDDLE} V and "
                                  f"{frequency / 1e6:.0f} MHz at {volts:.3f} V, no positive gain")
        crossing[band] = MIDDLE + (F_TARGET - at_middle[band]) / slope
    band = min(crossing, key=lambda candidate: abs(crossing[candidate] - MIDDLE))
    guess = crossing[band]
    if not 0.1 < guess < ctx.vdd - 0.1:
        raise SimulationError(f"no band reaches {F_TARGET / 1e6:.0f} MHz inside the supply (band {band} "
                              f"would need {guess:.2f} V)")
    # a second pair of points where the first lands more than a step from 1 GHz
    for attempt in range(2):
        points = [(band, guess - GAIN_STEP), (band, guess + GAIN_STEP)]
        (f_low, f_high), seconds = oscillator(ctx, points, f"osc_gain{attempt}")
        cpu += seconds
        kvco = (f_high - f_low) / (2 * GAIN_STEP)
        if kvco <= 0:
            raise SimulationError(f"band {band} has no positive gain at {guess:.3f} V")
        v_lock = guess - GAIN_STEP + (F_TARGET - f_low) / kvco
        if abs(v_lock - guess) <= 2 * GAIN_STEP:
            break
        guess = v_lock
    else:
        raise SimulationError(f"band {band}: the lock voltage moved from {guess:.3f} V twice, no stable estimate")
    return Gain(band, v_lock, kvco), cpu


# pump currents over the window and the filter's values

def dc_deck(ctx, name):
    """Pump currents into a held output over the window at each code, and the filter's admittance.

    The ring's input diode stands in for the ring, which adds only run time to a DC sweep.
    """
    v = ctx.vdd
    lines = [f"lethe pump bench currents {ctx.corner}", ctx.includes(), supplies(),
             bias("", v, ring_load=False),
             *[level(node, 0, v) for node in ("up", "upb", "dn", "dnb")],
             *levels("code", MISMATCH_CODES[0][0], 6, v), level("range", MISMATCH_CODES[0][1], v),
             "xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 range ib_cp vhold lethe_cp",
             f"vhold vhold 0 {MIDDLE}",
             "* a second filter, held by an ac source, for its values",
             f"vfilter fc 0 dc {MIDDLE} ac 1",
             level("preset", 0, v),
             "xlpf vdd vss fc preset lethe_lpf",
             ".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, (code, range_bit) in enumerate(MISMATCH_CODES):
        for node, bit in zip([f"code{k}" for k in reversed(range(6))], bits(code, 6)):
            lines.append(f"alter v{node}_src dc = {0 if bit else v}")
        lines.append(f"alter vrange_src dc = {0 if range_bit else v}")
        for side, on in (("up", ("up", "dnb")), ("dn", ("dn", "upb"))):
            for node in ("up", "upb", "dn", "dnb"):
                lines.append(f"alter v{node}_src dc = {0 if node in on else v}")
            lines += [f"dc vhold {WINDOW[0]} {WINDOW[-1] + 1e-4} 0.095",
                      "if length(v(vhold)) < 11", "  quit 1", "end",
                      f"wrdata {ctx.workdir / f'{name}_{index}_{side}.txt'} i(vhold)"]
    lines += ["ac lin 1 1k 1k", f"wrdata {ctx.workdir / f'{name}_low.txt'} i(vfilter)",
              "ac lin 1 100meg 100meg", f"wrdata {ctx.workdir / f'{name}_high.txt'} i(vfilter)",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines)


def currents(ctx):
    """Up and down currents over the window for each code, and R, C1 and C2 of the filter."""
    name = "currents"
    cpu = spice.run(ctx.workdir, name, dc_deck(ctx, name))
    sweeps = {}
    for index in range(len(MISMATCH_CODES)):
        for side in ("up", "dn"):
            data = np.loadtxt(ctx.workdir / f"{name}_{index}_{side}.txt", ndmin=2)
            if data.shape[1] != 2 or not np.all(np.isfinite(data)):
                raise SimulationError(f"{name}: sweep {index} {side} not readable")
            # the held source takes the up current in at its + node and gives the down current out
            sweeps[index, side] = (data[:, 0], data[:, 1] if side == "up" else -data[:, 1])
    filter_values = []
    for part, omega in (("low", 2 * np.pi * 1e3), ("high", 2 * np.pi * 100e6)):
        data = np.loadtxt(ctx.workdir / f"{name}_{part}.txt", ndmin=2)
        if data.shape != (1, 3) or not np.all(np.isfinite(data)):
            raise SimulationError(f"{name}: filter admittance {part} not readable")
        admittance = -(data[0, 1] + 1j * data[0, 2])
        filter_values.append((admittance, omega))
    (y_low, w_low), (y_high, w_high) = filter_values
    c_total = y_low.imag / w_low
    c2 = y_high.imag / w_high
    r = 1 / y_high.real
    return sweeps, (r, c_total - c2, c2), cpu


# the setting that calibration would reach

@dataclass
class Setting:
    current: float
    code: int
    range_bit: int


def calibrated_setting(kvco, filter_values, n=N_DIV, bandwidth=BANDWIDTH):
    """The plan's current for the target bandwidth at this gain and filter, and its code and range.

    Icp = K (C1 + C2) N / Kvco, with K the loop gain that puts the closed-loop -3 dB point at
    bandwidth. A current outside the pump's codes is refused, as calibration would refuse it.
    """
    r, c1, c2 = filter_values
    for value, name in ((kvco, "kvco"), (r, "r"), (c1, "c1"), (c2, "c2"), (n, "n")):
        measure._scalar(value, name, positive=True)
    loop_gain = logic.gain_for_bandwidth(bandwidth, filt=(r, c1, c2))
    current = loop_gain * n * (c1 + c2) / kvco
    range_bit, code, in_range = noise.pump_setting(current)
    if not in_range:
        raise ValueError(f"{current * 1e6:.1f} uA lies outside the pump's codes")
    return Setting(current, code, range_bit)


def parting_pct(first, second):
    """200 (first - second) / (first + second), for two positive currents."""
    first = measure._scalar(first, "first", positive=True)
    second = measure._scalar(second, "second", positive=True)
    return 200 * (first - second) / (first + second)


def owed_points(offsets, charges, followers, static):
    """Each offset with its cycle's charge plus the late part that the next, zero-offset cycle carries.

    The dump node is still off the output when the next reset pulse joins the sum nodes to it, so
    part of a pulse's charge lands one cycle late; the zero cycle's excess over the static charge
    belongs to the offset before it. The point (0, static) comes first.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    followers = np.asarray(followers, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or charges.shape != offsets.shape or followers.shape != offsets.shape:
        raise ValueError("offsets, charges and the following zero cycles must match, two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and np.all(np.isfinite(followers))
            and np.isfinite(static)):
        raise ValueError("a non-finite charge or offset")
    return [(0.0, float(static))] + [(float(x), float(q + late - static))
                                     for x, q, late in zip(offsets, charges, followers)]


# pump, detector and filter in lock and against phase offset

def fb_source(cycles):
    """fb from a source whose edge k lands {o<k>} after reference edge k."""
    points = ["0 0"]
    for k in range(cycles):
        edge = f"{T_FIRST + k * PERIOD:.6e}+o{k}"
        points += [f"{{{edge}}} 0", f"{{{edge}+3e-11}} {{vdd}}", f"{{{edge}+1e-08}} {{vdd}}",
                   f"{{{edge}+1.003e-08}} 0"]
    return "vfb_src fb_src 0 pwl(" + " ".join(points) + ")"


SAVED = ["v(vctrl)", "v(xlpf.zero)", "v(ref)", "v(fb)", "v(xcp.dump)"]


def pump_netlist(ctx, gain, setting, ring_on):
    """Detector, pump and filter with the ring as load; every deck of a sample shares it but for en."""
    cycles = SWEEP_CYCLES
    v = ctx.vdd
    # the ring starts from a rising en after the operating point, as in the loop
    enable = f"pwl(0 {v} 1n {v} 1.03n 0)" if ring_on else f"{v}"
    return [f"lethe pump bench transfer and ripple {ctx.corner}", ctx.includes(), supplies(),
            f".param v0={gain.v_lock:.4f} " + " ".join(f"o{k}=0" for k in range(cycles)),
            bias("", v, ring_load=True),
            f"vref_src ref_src 0 pulse(0 {{vdd}} {T_FIRST:.4e} 30p 30p {PERIOD / 2 - 30e-12:.4e} {PERIOD:.4e})",
            fb_source(cycles),
            "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
            "xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
            "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
            *levels("code", setting.code, 6, v), level("range", setting.range_bit, v),
            "xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 range ib_cp vctrl lethe_cp",
            level("preset", 0, v),
            "xlpf vdd vss vctrl preset lethe_lpf",
            *levels("band", gain.band, 3, v),
            f"ven_src en_src 0 {enable}",
            "xen_drv en_src vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1",
            "xvco vdd vss vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
            phase_loads(""),
            "* wire loads as in lethe_pll",
            "cw_fb fb vss 20f", "cw_ref ref vss 25f", "cw_up up vss 5f", "cw_dn dn vss 5f", "cw_vctrl vctrl vss 20f",
            "* either detector flop can power up set, which holds its pump on until the first edge and",
            "* pins the dump node to a rail, so every run starts with both flops cleared",
            ".ic v(vctrl)={v0} v(xlpf.zero)={v0} v(xpfd.reset_b)=0",
            ".option method=trap reltol=1e-4",
            ".control", "set num_threads=1", "set numdgt=15"]


def pump_run(ctx, name, output, stop, step, saved=SAVED):
    return ["reset", f"tran 5p {stop:.6e} 0 {step:.3e}", *spice.stop_check(stop),
            f"wrdata {ctx.workdir / f'{name}_{output}.txt'} {' '.join(saved)}"]


def pump_deck(ctx, gain, setting, name, sweep_at):
    """At each of sweep_at the static charge at zero offset, then a sweep of the offsets."""
    lines = pump_netlist(ctx, gain, setting, ring_on=False)

    def run(stop, step, output):
        return pump_run(ctx, name, output, stop, step)

    for index, volts in enumerate(sweep_at):
        lines += [f"alterparam v0={volts:.4f}", *run(T_FIRST + WINDOW_CYCLES * PERIOD, SWEEP_STEP, f"static{index}")]
    lines += [f"alterparam o{SETTLE_CYCLES + 2 * k}={offset:.3e}" for k, offset in enumerate(OFFSETS)]
    for index, volts in enumerate(sweep_at):
        lines += [f"alterparam v0={volts:.4f}", *run(T_FIRST + SWEEP_CYCLES * PERIOD, SWEEP_STEP, f"sweep{index}")]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def lock_deck(ctx, gain, setting, name, offset):
    """The same netlist with the ring running and every feedback edge at offset from its reference edge."""
    lines = pump_netlist(ctx, gain, setting, ring_on=True)
    lines += [f"alterparam o{k}={offset:.4e}" for k in range(LOCK_CYCLES)]
    lines += pump_run(ctx, name, "lock", T_FIRST + LOCK_CYCLES * PERIOD, LOCK_STEP, SAVED + ["v(ph0)"])
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def lock_offset(offsets, charges):
    """The offset at which the charge per cycle crosses zero, where a loop in lock settles.

    The charge must rise with the offset (fb later than ref gives up charge) through exactly one
    zero, which is interpolated between the two measured points either side of it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError("offsets and charges must be two or more matching values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets or charges hold a non-finite value")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("an offset repeats")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge per cycle does not rise with the offset")
    if charges[0] > 0 or charges[-1] < 0:
        raise ValueError("the charge per cycle does not cross zero inside the offsets")
    above = int(np.searchsorted(charges, 0.0))
    if charges[above] == 0:
        return float(offsets[above])
    x0, x1 = offsets[above - 1], offsets[above]
    q0, q1 = charges[above - 1], charges[above]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


def edge_check(ctx, wave, cycles):
    """The reference and feedback edges must be where the deck put them."""
    ref = measure.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    if ref.size != cycles or fb.size != cycles:
        raise SimulationError(f"{ref.size} reference and {fb.size} feedback edges, {cycles} expected")
    return fb - ref


def ring_frequency(time, ph0, vdd, start, stop, target=F_TARGET, tolerance=0.25):
    """The ring's mean frequency over start to stop, which must lie within tolerance of target.

    A ring that has not started, or that runs in another band, would leave the ripple without the
    ring's own part, so the run is refused. The tolerance is wide because the gain runs read the
    ring within 16 ns of its start, while its gate lines settle over tens of nanoseconds.
    """
    edges = measure.crossings(np.asarray(time, dtype=float), np.asarray(ph0, dtype=float), vdd / 2, "rise")
    frequency = measure.mean_frequency(edges, start, stop)
    if abs(frequency / target - 1) > tolerance:
        raise SimulationError(f"the ring runs at {frequency / 1e6:.1f} MHz in lock, not {target / 1e6:.0f} MHz")
    return frequency


@dataclass
class Sweep:
    volts: float
    points: list
    owed: list
    offset_errors: np.ndarray
    dump_error: float


@dataclass
class Transfer:
    sweeps: list
    statics: list
    lock_offset: float
    lock_charge: float
    spur: float
    ring: float
    cpu: float


def transfer(ctx, gain, setting, filter_values, sweep_at=None, lock=True):
    """Charge per cycle against offset at each of sweep_at (the lock voltage alone by default), then lock."""
    name = "pump"
    sweep_at = [gain.v_lock] if sweep_at is None else list(sweep_at)
    cpu = spice.run(ctx.workdir, name, pump_deck(ctx, gain, setting, name, sweep_at))
    _, c1, c2 = filter_values
    names = ["vctrl", "zero", "ref", "fb", "dump"]
    instants = T_FIRST - PERIOD / 2 + np.arange(SWEEP_CYCLES + 1) * PERIOD

    def cycles_of(output, count, extra=()):
        wave = measure.read_wrdata(ctx.workdir / f"{name}_{output}.txt", names + list(extra))
        offsets = edge_check(ctx, wave, count)
        charges = measure.cycle_charges(wave["time"], wave["vctrl"], wave["zero"], c1, c2, instants[:count + 1])
        return wave, offsets, charges

    # the first cycles let the bias and detector settle
    statics = []
    for index in range(len(sweep_at)):
        _, _, charges = cycles_of(f"static{index}", WINDOW_CYCLES)
        statics.append(float(np.mean(charges[2:])))

    swept = [SETTLE_CYCLES + 2 * k for k in range(len(OFFSETS))]
    sweeps = []
    for index, volts in enumerate(sweep_at):
        wave, offsets, charges = cycles_of(f"sweep{index}", SWEEP_CYCLES)
        measured = offsets[swept] - np.mean(offsets[:SETTLE_CYCLES])
        static = statics[index]
        points = sorted([(0.0, static)] + [(offset, charges[k]) for offset, k in zip(measured, swept)])
        owed = owed_points(measured, charges[swept], charges[[k + 1 for k in swept]], static)
        settled = wave["time"] >= instants[SETTLE_CYCLES]
        dump_error = measure.largest_magnitude((wave["dump"] - wave["vctrl"])[settled])
        sweeps.append(Sweep(volts, points, owed, measured - np.array(OFFSETS), dump_error))

    if not lock:
        return Transfer(sweeps, statics, float("nan"), float("nan"), float("nan"), float("nan"), cpu)

    # in lock the loop holds the offset at which the net charge per cycle is zero
    offset = lock_offset(*zip(*sweeps[0].points))
    cpu += spice.run(ctx.workdir, f"{name}_lock", lock_deck(ctx, gain, setting, name, offset))
    wave, _, charges = cycles_of("lock", LOCK_CYCLES, ["ph0"])
    ring = ring_frequency(wave["time"], wave["ph0"], ctx.vdd, instants[2], instants[LOCK_CYCLES])
    spur = measure.reference_spur_dbc(wave["time"], wave["vctrl"], F_REF, gain.kvco, instants[LOCK_CYCLES - 2], 2)
    return Transfer(sweeps, statics, offset, float(np.mean(charges[2:])), spur, ring, cpu)


def label(volts):
    return f"{round(volts * 1000):d}mv"


def sweep_figures(sweep, suffix=""):
    """Charges, slopes and their parting, and the up and down currents with the late charge included."""
    offsets, charges = zip(*sweep.points)
    slope_up, slope_down = measure.transfer_slopes(offsets, charges)
    figures = {}
    for offset, charge in sweep.points:
        name = "zero" if offset == 0 else f"{'plus' if offset > 0 else 'minus'}_{abs(round(offset * 1e9))}ns"
        figures[f"charge_{name}{suffix}_fc"] = charge * 1e15
    i_up, i_dn = measure.transfer_slopes(*zip(*sweep.owed))
    figures.update({f"slope_up{suffix}_ua": slope_up * 1e6, f"slope_down{suffix}_ua": slope_down * 1e6,
                    f"slope_parting{suffix}_pct": parting_pct(slope_up, slope_down),
                    f"i_up_lock{suffix}_ua": i_up * 1e6, f"i_dn_lock{suffix}_ua": i_dn * 1e6,
                    f"pump_matching{suffix}_pct": parting_pct(i_up, i_dn),
                    f"dump_error{suffix}_mv": sweep.dump_error * 1e3,
                    f"offset_error{suffix}_ps": measure.largest_magnitude(sweep.offset_errors) * 1e12})
    return figures


def main():
    ctx = context()
    cpu = 0.0
    try:
        gain, seconds = ring_gain(ctx)
        cpu += seconds
        sweeps, filter_values, seconds = currents(ctx)
        cpu += seconds
        setting = calibrated_setting(gain.kvco, filter_values)
        result = transfer(ctx, gain, setting, filter_values)
        cpu += result.cpu
        figures_lock = sweep_figures(result.sweeps[0])
    except (SimulationError, ValueError, OSError) as error:
        print(f"pump bench failed at {ctx.corner}: {error}")
        return 1

    r, c1, c2 = filter_values
    figures = {"band": gain.band, "vctrl_lock_v": gain.v_lock, "kvco_mhz_per_v": gain.kvco / 1e6,
               "lpf_r_kohm": r / 1e3, "lpf_c1_pf": c1 * 1e12, "lpf_c2_pf": c2 * 1e12,
               "icp_target_ua": setting.current * 1e6, "pump_code": setting.code, "pump_range": setting.range_bit}
    print(f"ring at {ctx.corner}: band {gain.band} holds {F_TARGET / 1e6:.0f} MHz nearest {MIDDLE} V, "
          f"at {gain.v_lock:.3f} V; the pump current for {BANDWIDTH / 1e6:.1f} MHz at N = {N_DIV} from that "
          f"gain and the filter, and its code and range")
    report(figures)

    figures = {}
    worst = []
    for index, (code, range_bit) in enumerate(MISMATCH_CODES):
        volts, i_up = sweeps[index, "up"]
        _, i_dn = sweeps[index, "dn"]
        mismatch = measure.largest_magnitude(200 * (i_up - i_dn) / (i_up + i_dn))
        figures[f"mismatch_code{code}_range{range_bit}_pct"] = mismatch
        worst.append(mismatch)
    figures["mismatch_worst_pct"] = measure.largest_magnitude(worst)
    print(f"pump currents into a held output, mismatch 200 (up - down) / (up + down), worst over "
          f"{WINDOW[0]} to {WINDOW[-1]} V")
    report(figures)

    print(f"at code {setting.code} range {setting.range_bit} and the lock voltage, filter as load: charge per "
          "reference cycle against the fb - ref offset and the parting of its slopes; the up and down currents "
          "in lock count the late charge that the next cycle carries; dump_error_mv is the largest difference "
          "of the dump node from vctrl over the sweep")
    report(figures_lock)

    figures = {"lock_offset_ps": result.lock_offset * 1e12, "lock_charge_fc": result.lock_charge * 1e15,
               "ripple_uv": 10 ** (result.spur / 20) * 2 * F_REF / gain.kvco * 1e6,
               "ring_lock_mhz": result.ring / 1e6, "spur_dbc": result.spur, "pump_cpu_s": cpu}
    print("in lock with the ring running: every feedback edge at the offset where the charge per cycle crosses "
          "zero, the residual charge per cycle there, and the spur from the ripple with the ring's gain above")
    report(figures)
    return 0


def window_main(codes):
    """Design run: offset sweeps at both ends and the middle of the window at each (code, range)."""
    ctx = context()
    try:
        gain, cpu = ring_gain(ctx)
        _, filter_values, seconds = currents(ctx)
        cpu += seconds
        figures = {}
        partings, matchings, dumps = [], [], []
        for code, range_bit in codes:
            setting = Setting(code * noise.PUMP_STEPS[range_bit], code, range_bit)
            result = transfer(ctx, gain, setting, filter_values, sweep_at=WINDOW, lock=False)
            cpu += result.cpu
            for sweep in result.sweeps:
                values = sweep_figures(sweep, f"_code{code}_range{range_bit}_{label(sweep.volts)}")
                values[f"static_charge_code{code}_range{range_bit}_{label(sweep.volts)}_fc"] = sweep.owed[0][1] * 1e15
                figures.update(values)
                partings.append(values[f"slope_parting_code{code}_range{range_bit}_{label(sweep.volts)}_pct"])
                matchings.append(values[f"pump_matching_code{code}_range{range_bit}_{label(sweep.volts)}_pct"])
                dumps.append(sweep.dump_error * 1e3)
    except (SimulationError, ValueError, OSError) as error:
        print(f"pump window run failed at {ctx.corner}: {error}")
        return 1
    figures.update({"slope_parting_worst_pct": measure.largest_magnitude(partings),
                    "pump_matching_worst_pct": measure.largest_magnitude(matchings),
                    "dump_error_worst_mv": measure.largest_magnitude(dumps), "cpu_s": cpu})
    print(f"pump over the window at {ctx.corner}, band {gain.band}, filter as load")
    report(figures)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(window_main([tuple(int(part) for part in item.split(":")) for item in sys.argv[1:]]))
    sys.exit(main())
