import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lethe import measure, spice
from lethe.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["lethe_bias", "lethe_pfd", "lethe_cp", "lethe_lpf", "lethe_ring", "lethe_bank"]
CORNER_SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}

F_REF = 50e6
PERIOD = 1 / F_REF
F_TARGET = 1e9
CODE = 32
RANGE = 1
WINDOW = (0.35, 0.825, 1.30)
MIDDLE = 0.825
OFFSETS = (-3e-9, -2e-9, -1e-9, 1e-9, 2e-9, 3e-9)
MISMATCH_CODES = ((16, 0), (16, 1), (32, 1), (63, 0), (63, 1))
# first reference edge; the later ones follow every PERIOD
T_FIRST = 10e-9
# zero offset at the lock voltage for LOCK_CYCLES, the ripple taken over the last two; then a sweep
# that sets each offset in OFFSETS after two settling cycles, with a zero cycle after each
LOCK_CYCLES = 6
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
        lines += [f".include {self.netlist}", f".include {ROOT / 'spice/lethe_vco.spice'}"]
        return "\n".join(lines)


def context():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/pump" / corner)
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


def check_stop(t_stop):
    return [f"if time[length(time) - 1] < {t_stop * 0.999:.6e}", "  echo simulation failed", "  quit 1", "end"]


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
                  f"tran 10p {OSC_STOP:.4e} 0 10p", *check_stop(OSC_STOP),
                  f"wrdata {ctx.workdir / f'{name}_{index}.txt'} v(ph0)"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def oscillator(ctx, points, name):
    """Frequencies of ph0 at the (band, vctrl) points, and the CPU seconds."""
    cpu = spice.run(ctx.workdir, name, oscillator_deck(ctx, points, name))
    freqs = []
    for index, (band, volts) in enumerate(points):
        wave = measure.read_wrdata(ctx.workdir / f"{name}_{index}.txt", ["ph0"])
        edges = measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise")
        try:
            freqs.append(measure.mean_frequency(edges, OSC_SETTLE, OSC_STOP))
        except ValueError as error:
            raise SimulationError(f"band {band} at {volts:.3f} V does not oscillate: {error}") from error
    return freqs, cpu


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

def dc_deck(ctx, band, name):
    """Pump currents into a held output over the window at each code, and the filter's admittance."""
    v = ctx.vdd
    lines = [f"lethe pump bench currents {ctx.corner}", ctx.includes(), supplies(),
             bias("", v, ring_load=True),
             *levels("band", band, 3, v), level("en", 0, v),
             "xvco vdd vss vhold ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
             *[level(node, 0, v) for node in ("up", "upb", "dn", "dnb")],
             *levels("code", CODE, 6, v), level("range", RANGE, v),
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


def currents(ctx, band):
    """Up and down currents over the window for each code, and R, C1 and C2 of the filter."""
    name = "currents"
    cpu = spice.run(ctx.workdir, name, dc_deck(ctx, band, name))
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


# pump, detector and filter in lock and against phase offset

def fb_source(cycles):
    """fb from a source whose edge k lands {o<k>} after reference edge k."""
    points = ["0 0"]
    for k in range(cycles):
        edge = f"{T_FIRST + k * PERIOD:.6e}+o{k}"
        points += [f"{{{edge}}} 0", f"{{{edge}+3e-11}} {{vdd}}", f"{{{edge}+1e-08}} {{vdd}}",
                   f"{{{edge}+1.003e-08}} 0"]
    return "vfb_src fb_src 0 pwl(" + " ".join(points) + ")"


def pump_deck(ctx, gain, name):
    cycles = SWEEP_CYCLES
    v = ctx.vdd
    saved = ["v(vctrl)", "v(xlpf.zero)", "v(ref)", "v(fb)"]
    lines = [f"lethe pump bench transfer and ripple {ctx.corner}", ctx.includes(), supplies(),
             f".param v0={gain.v_lock:.4f} " + " ".join(f"o{k}=0" for k in range(cycles)),
             bias("", v, ring_load=True),
             f"vref_src ref_src 0 pulse(0 {{vdd}} {T_FIRST:.4e} 30p 30p {PERIOD / 2 - 30e-12:.4e} {PERIOD:.4e})",
             fb_source(cycles),
             "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
             "xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
             "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
             *levels("code", CODE, 6, v), level("range", RANGE, v),
             "xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 range ib_cp vctrl lethe_cp",
             level("preset", 0, v),
             "xlpf vdd vss vctrl preset lethe_lpf",
             "* the ring, not enabled, loads vctrl and ib_ring as in the loop",
             *levels("band", gain.band, 3, v), level("en", 0, v),
             "xvco vdd vss vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
             "* wire loads as in lethe_pll",
             "cw_fb fb vss 20f", "cw_ref ref vss 25f", "cw_up up vss 5f", "cw_dn dn vss 5f", "cw_vctrl vctrl vss 20f",
             ".ic v(vctrl)={v0} v(xlpf.zero)={v0}",
             ".option method=trap reltol=1e-4",
             ".control", "set num_threads=1", "set numdgt=15"]

    def run(stop, step, output):
        return ["reset", f"tran 5p {stop:.6e} 0 {step:.3e}", *check_stop(stop),
                f"wrdata {ctx.workdir / f'{name}_{output}.txt'} {' '.join(saved)}"]

    lines += run(T_FIRST + LOCK_CYCLES * PERIOD, LOCK_STEP, "lock")
    lines += [f"alterparam o{SETTLE_CYCLES + 2 * k}={offset:.3e}" for k, offset in enumerate(OFFSETS)]
    lines += run(T_FIRST + SWEEP_CYCLES * PERIOD, SWEEP_STEP, "sweep")
    lines += [f"alterparam o{SETTLE_CYCLES + 2 * k}=0" for k in range(len(OFFSETS))]
    for index, volts in enumerate(WINDOW):
        lines += [f"alterparam v0={volts}", *run(T_FIRST + WINDOW_CYCLES * PERIOD, SWEEP_STEP, f"window{index}")]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines)


def edge_check(ctx, wave, cycles):
    """The reference and feedback edges must be where the deck put them."""
    ref = measure.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    if ref.size != cycles or fb.size != cycles:
        raise SimulationError(f"{ref.size} reference and {fb.size} feedback edges, {cycles} expected")
    return fb - ref


def transfer(ctx, gain, filter_values):
    name = "pump"
    cpu = spice.run(ctx.workdir, name, pump_deck(ctx, gain, name))
    _, c1, c2 = filter_values
    names = ["vctrl", "zero", "ref", "fb"]
    instants = T_FIRST - PERIOD / 2 + np.arange(SWEEP_CYCLES + 1) * PERIOD

    def cycles_of(output, count):
        wave = measure.read_wrdata(ctx.workdir / f"{name}_{output}.txt", names)
        offsets = edge_check(ctx, wave, count)
        charges = measure.cycle_charges(wave["time"], wave["vctrl"], wave["zero"], c1, c2, instants[:count + 1])
        return wave, offsets, charges

    # the first cycles let the bias and detector settle
    lock, _, charges = cycles_of("lock", LOCK_CYCLES)
    static = float(np.mean(charges[2:]))
    spur = measure.reference_spur_dbc(lock["time"], lock["vctrl"], F_REF, gain.kvco, instants[LOCK_CYCLES - 2], 2)

    _, offsets, charges = cycles_of("sweep", SWEEP_CYCLES)
    swept = [SETTLE_CYCLES + 2 * k for k in range(len(OFFSETS))]
    measured = offsets[swept] - np.mean(offsets[:SETTLE_CYCLES])
    points = sorted([(0.0, static)] + [(offset, charges[index]) for offset, index in zip(measured, swept)])

    window = []
    for index in range(len(WINDOW)):
        _, _, charges = cycles_of(f"window{index}", WINDOW_CYCLES)
        window.append(float(np.mean(charges[2:])))
    ripple = 10 ** (spur / 20) * 2 * F_REF / gain.kvco
    return points, measured - np.array(OFFSETS), window, spur, ripple, cpu


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def label(volts):
    return f"{round(volts * 1000):d}mv"


def main():
    ctx = context()
    cpu = 0.0
    try:
        gain, seconds = ring_gain(ctx)
        cpu += seconds
        sweeps, filter_values, seconds = currents(ctx, gain.band)
        cpu += seconds
        points, offset_errors, window, spur, ripple, seconds = transfer(ctx, gain, filter_values)
        cpu += seconds
    except (SimulationError, ValueError, OSError) as error:
        print(f"pump bench failed at {ctx.corner}: {error}")
        return 1

    r, c1, c2 = filter_values
    figures = {"band": gain.band, "vctrl_lock_v": gain.v_lock, "kvco_mhz_per_v": gain.kvco / 1e6,
               "lpf_r_kohm": r / 1e3, "lpf_c1_pf": c1 * 1e12, "lpf_c2_pf": c2 * 1e12}
    print(f"ring at {ctx.corner}: band {gain.band} holds {F_TARGET / 1e6:.0f} MHz nearest {MIDDLE} V, "
          f"at {gain.v_lock:.3f} V")
    report(figures)

    # currents at the reset setting near the lock voltage, and the worst mismatch of each code
    volts, i_up = sweeps[MISMATCH_CODES.index((CODE, RANGE)), "up"]
    _, i_dn = sweeps[MISMATCH_CODES.index((CODE, RANGE)), "dn"]
    figures = {"i_up_ua": np.interp(gain.v_lock, volts, i_up) * 1e6,
               "i_dn_ua": np.interp(gain.v_lock, volts, i_dn) * 1e6}
    worst = []
    for index, (code, range_bit) in enumerate(MISMATCH_CODES):
        volts, i_up = sweeps[index, "up"]
        _, i_dn = sweeps[index, "dn"]
        mismatch = measure.largest_magnitude(200 * (i_up - i_dn) / (i_up + i_dn))
        figures[f"mismatch_code{code}_range{range_bit}_pct"] = mismatch
        worst.append(mismatch)
    figures["mismatch_worst_pct"] = measure.largest_magnitude(worst)
    print(f"pump currents into a held output, code {CODE} range {RANGE} at the lock voltage; "
          f"mismatch 200 (up - down) / (up + down), worst over {WINDOW[0]} to {WINDOW[-1]} V")
    report(figures)

    # charge per cycle with the filter as load, at the lock voltage
    offsets, charges = zip(*points)
    slope_up, slope_down = measure.transfer_slopes(offsets, charges)
    figures = {}
    for offset, charge in points:
        name = "zero" if offset == 0 else f"{'plus' if offset > 0 else 'minus'}_{abs(offset) * 1e9:.0f}ns"
        figures[f"charge_{name}_fc"] = charge * 1e15
    figures["slope_up_ua"] = slope_up * 1e6
    figures["slope_down_ua"] = slope_down * 1e6
    figures["slope_mismatch_pct"] = 200 * (slope_up - slope_down) / (slope_up + slope_down)
    figures["offset_error_ps"] = measure.largest_magnitude(offset_errors) * 1e12
    print("charge per reference cycle against the fb - ref offset, filter as load, at the lock voltage; "
          "offset_error_ps is the largest difference of the offset at the detector from the one set")
    report(figures)

    figures = {f"static_charge_{label(volts)}_fc": charge * 1e15 for volts, charge in zip(WINDOW, window)}
    figures["static_charge_worst_fc"] = measure.largest_magnitude(window) * 1e15
    figures["ripple_uv"] = ripple * 1e6
    figures["spur_dbc"] = spur
    figures["pump_cpu_s"] = cpu
    print("static charge per cycle at zero offset over the window; spur from the ripple at the lock voltage "
          "with both pulses at zero offset and the ring's gain above")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
