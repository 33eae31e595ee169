from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lethe import measure, spice
from lethe.spice import SimulationError

ROOT = spice.ROOT
CELLS = ["lethe_bias", "lethe_pfd", "lethe_cp", "lethe_lpf", "lethe_ring", "lethe_bank",
         "lethe_div", "lethe_prescaler", "lethe_capture", "lethe_obuf"]

F_REF = 50e6
N_DIV = 20
CODE = 32
RANGE = 1
SAMPLE_BITS = 34
CONTROL_WINDOW = (0.35, 1.30)


def context(mode):
    return spice.context(mode, CELLS, ("lethe_vco.spice", "lethe_pll.spice"))


def ngspice(ctx, name, deck):
    return spice.run(ctx.workdir, name, deck)


# deck pieces

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(node, bit):
    """A fixed logic level from a source through a kit inverter."""
    return (f"v{node}_src {node}_src 0 {'0' if bit else '{vdd}'}\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def levels(prefix, value, width):
    return [level(f"{prefix}{index}", bit) for index, bit in zip(reversed(range(width)), bits(value, width))]


def bus(prefix, width):
    return " ".join(f"{prefix}{index}" for index in reversed(range(width)))


def supplies(root=True):
    lines = ["vsup vdd 0 {vdd}", "vload vdd_load 0 {vdd}", "vgnd vss 0 0"]
    if root:
        lines += [
            "* clock-tree root on its own supply",
            "xroot clk_out vss vss vdd_load vdd_load root_out sky130_fd_sc_hd__clkbuf_16",
            "cwire_out clk_out vss 0.2p",
            "croot root_out vss 50f",
        ]
    return "\n".join(lines)


def bias_loads(ring=True):
    """The input diodes of the bias consumers that a deck leaves out, sized as in those cells."""
    lines = [
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1",
    ]
    if ring:
        lines.append("xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4")
    return lines


def pll_instance():
    return (f"xpll vdd vss ref en preset range {bus('code', 6)} {bus('band', 3)} {bus('n', 5)} count_en count_rst "
            f"{bus('dither', 4)}\n+ clk_out fb vctrl {bus('sample', SAMPLE_BITS)} take lethe_pll")


def reference(delay):
    """50 MHz reference from a kit clock buffer, first rising edge at delay."""
    return "\n".join([
        f"vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {0.5 / F_REF - 30e-12:.4e} {1 / F_REF:.4e})",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
    ])


def ramp(name, node, t_on, vdd_expr="{vdd}"):
    return (f"v{name}_src {node}_src 0 pwl(0 0 {t_on:.4e} 0 {t_on + 30e-12:.4e} {vdd_expr})\n"
            f"x{name}_drv {node}_src vss vss vdd_load vdd_load {node}_b sky130_fd_sc_hd__inv_1\n"
            f"x{name}_drv2 {node}_b vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def control_block(ctx, t_stop, max_step, outputs, wrdata_name, options="", commands=(), pauses=(), finish=None,
                  uic=False):
    """One transient, stopped at each (condition, commands) of pauses in turn to run those commands.

    A pause lets a stimulus follow the circuit, for example a reference edge placed against a
    feedback edge already simulated. Each pause writes its time to <wrdata_name>.pause<k>, so that
    the caller can check that it happened. With finish, an expression of the last pause's vectors,
    the run ends at that time instead of t_stop. With uic the run starts from the deck's .ic values
    and no operating point.
    """
    lines = spice.transient(max_step, t_stop, max_step, ctx.workdir / wrdata_name, outputs,
                            f"method=trap {options}".rstrip(), commands)
    if uic:
        lines = [line + " uic" if line.startswith("tran ") else line for line in lines]
    if not pauses:
        return "\n".join(lines)
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    check = next(index for index, line in enumerate(lines) if line.startswith("let stop = 0"))
    steps = [f"stop when {pauses[0][0]}", lines[run]]
    for index, (_, actions) in enumerate(pauses):
        steps += ["let paused = time[length(time) - 1]",
                  f"echo \"$&paused\" > {ctx.workdir / wrdata_name}.pause{index}",
                  *actions, "delete all"]
        if index + 1 < len(pauses):
            steps += [f"stop when {pauses[index + 1][0]}", "resume"]
    if finish is None:
        steps += ["resume", *lines[check:]]
    else:
        steps += [f"let finish = {finish}", "set finish_at = \"$&finish\"", "stop when time > $finish_at", "resume",
                  "let stop = 0", "let stop = time[length(time) - 1]", "if stop < finish",
                  *lines[check + 3:]]
    return "\n".join(lines[:run] + steps)


def pause_times(ctx, wrdata_name, count):
    times = []
    for index in range(count):
        path = ctx.workdir / f"{wrdata_name}.pause{index}"
        try:
            times.append(float(path.read_text().split()[0]))
        except (OSError, IndexError, ValueError) as error:
            raise SimulationError(f"pause {index} of {wrdata_name} did not happen") from error
    return times


# oscillator and divider at a held control voltage

@dataclass
class OscillatorFit:
    band: int
    volts: np.ndarray
    freqs: np.ndarray
    divider_delay: float
    v_lock: float
    kvco: float
    preset_freqs: dict = field(default_factory=dict)

    def frequency(self, volts):
        return float(np.interp(volts, self.volts, self.freqs))

    def scaled(self, ratio, target=F_REF * N_DIV):
        """The same band with every frequency multiplied by ratio, and its lock voltage and gain moved to match."""
        freqs = self.freqs * ratio
        return OscillatorFit(self.band, self.volts.copy(), freqs, self.divider_delay,
                             float(np.interp(target, freqs, self.volts)), self.kvco * ratio, dict(self.preset_freqs))


# at ff_cold with the sign-off models neither gmin nor source stepping finds this deck's operating
# point, and ngspice's default transient search (100 ns steps over 10 us) then ran for 54 minutes on
# band 3; a 100 ns search at 100 ps steps lands on the same bias and ring nodes within a few mV
OSCILLATOR_OPTRAN = "optran 1 1 1 100p 100n 0"
FIT_WORKERS = 2


def oscillator_deck(ctx, name, band, volts, n=N_DIV):
    return "\n".join([
        f"lethe oscillator and divider, {ctx.corner}, band {band}, vctrl {volts:.4f}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        *levels("band", band, 3), *levels("n", n, 5),
        level("bias_en", 1),
        ramp("en", "en", 1e-9),
        "xbias vdd vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        f"vforce vctrl 0 {volts:.4f}",
        f"xvco vdd vss vctrl ib_ring en {bus('band', 3)} ph0 ph1 ph2 lethe_vco",
        f"xdiv vdd vss ph0 {bus('n', 5)} fb lethe_div",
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
        control_block(ctx, 60e-9, 15e-12, ["v(ph0)", "v(fb)"], f"{name}.txt", commands=[OSCILLATOR_OPTRAN]),
    ])


def oscillator_reading(ctx, name, volts):
    """Frequency of ph0 and the ph0-to-fb delay from one oscillator run."""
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
    return frequency, float(np.mean(fb_edges - clocks))


def oscillator_points(ctx, points, n=N_DIV):
    """The ring, its banks and the divider at held control voltages, two runs at a time.

    points holds (name, band, volts); returns {name: (frequency, delay)} and the CPU seconds.
    """
    decks = {name: oscillator_deck(ctx, name, band, volts, n) for name, band, volts in points}
    cpu = spice.run_many(ctx.workdir, decks, FIT_WORKERS)
    return {name: oscillator_reading(ctx, name, volts) for name, _, volts in points}, cpu


def choose_band(at_preset, target):
    """The band search's pick: the band whose frequency at the preset voltage lies nearest the target."""
    return min(at_preset, key=lambda band: abs(at_preset[band] - target))


def fit_oscillator(ctx, v_preset, target=F_REF * N_DIV, n=N_DIV, span=0.05):
    """The band that the band search picks, its tuning curve over the window, refined about the lock voltage.

    Band 0 is the fastest, so the bands are tried at the preset voltage upward, two at a time, until
    one runs below the target.
    """
    cpu = 0.0
    at_preset, delays = {}, {}
    for first in range(0, 8, FIT_WORKERS):
        bands = range(first, min(first + FIT_WORKERS, 8))
        readings, seconds = oscillator_points(ctx, [(f"fit_band_{band}", band, v_preset) for band in bands], n)
        cpu += seconds
        for band in bands:
            at_preset[band], delays[band] = readings[f"fit_band_{band}"]
        if min(at_preset[band] for band in bands) < target:
            break
    band = choose_band(at_preset, target)

    points = {v_preset: (at_preset[band], delays[band])}
    readings, seconds = oscillator_points(
        ctx, [(f"fit_oscillator_{volts:.3f}", band, volts) for volts in CONTROL_WINDOW], n)
    cpu += seconds
    for volts in CONTROL_WINDOW:
        points[volts] = readings[f"fit_oscillator_{volts:.3f}"]
    volts = np.array(sorted(points))
    freqs = np.array([points[v][0] for v in volts])
    if not (freqs.min() < target < freqs.max()) or np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} gives {', '.join(f'{f / 1e6:.0f}' for f in freqs)} MHz "
                              f"at {', '.join(f'{v:.2f}' for v in volts)} V, not {target / 1e6:.0f} MHz")
    v_guess = float(np.interp(target, freqs, volts))
    low, high = v_guess - span, v_guess + span
    readings, seconds = oscillator_points(
        ctx, [(f"fit_oscillator_{volts_local:.3f}", band, volts_local) for volts_local in (low, high)], n)
    cpu += seconds
    for volts_local in (low, high):
        # the oscillator model needs strictly rising control points
        for near in [v for v in points if abs(v - volts_local) < 5e-3]:
            del points[near]
        points[volts_local] = readings[f"fit_oscillator_{volts_local:.3f}"]
    volts = np.array(sorted(points))
    freqs = np.array([points[v][0] for v in volts])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} does not rise monotonically about {v_guess:.3f} V")
    kvco = (points[high][0] - points[low][0]) / (high - low)
    v_lock = low + (target - points[low][0]) / kvco
    delay = float(np.mean([points[low][1], points[high][1]]))
    return OscillatorFit(band, volts, freqs, delay, float(v_lock), float(kvco), at_preset), cpu


# pump and detector into the real filter and the oscillator's control input

PUMP_OFFSETS = (1e-9, -1e-9, 2e-9, -2e-9, 0.0, 0.0, -2e-9, 2e-9, -1e-9, 1e-9)


@dataclass
class PumpFit:
    i_up: float
    i_dn: float
    offsets: np.ndarray
    charges: np.ndarray

    def static_charge(self):
        return float(np.mean(self.charges[self.offsets == 0]))


def pump_front(ctx, title, code=CODE, pump_range=RANGE):
    """Bias, detector, pump and filter as in lethe_pll, the ring held off so that only its control input loads vctrl.

    The ring's V-to-I input and its bias mirror do not depend on en, so its load on vctrl and ib_ring is the
    loop's, without the 1 GHz steps.
    """
    return [
        title,
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("en", 1),
        level("ring_en", 0),
        level("preset", 0),
        *levels("code", code, 6),
        level("range", pump_range),
        *levels("band", 0, 3),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "xpfd vdd vss ref fb up upb dn dnb lethe_pfd",
        f"xcp vdd vss up upb dn dnb {bus('code', 6)} range ib_cp pump_out lethe_cp",
        "* current probe between the pump and the filter",
        "vprobe pump_out vctrl 0",
        "xlpf vdd vss vctrl preset lethe_lpf",
        f"xvco vdd vss vctrl ib_ring ring_en {bus('band', 3)} ph0 ph1 ph2 lethe_vco",
        "* the capture's and the corrector's bias inputs, diodes as in those cells",
        *bias_loads(ring=False),
        "* wire loads as in lethe_pll",
        "cw_ref ref vss 25f",
        "cw_fb fb vss 20f",
        "cw_up up vss 5f",
        "cw_dn dn vss 5f",
        "cw_vctrl vctrl vss 20f",
        "cw_ibcp ib_cp vss 10f",
        "cw_ibring ib_ring vss 10f",
    ]


def read_operating_point(path):
    """The node voltages at the first point of an ngspice ASCII raw file, an operating point or a transient."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split() for index in range(count)]
        values = lines[lines.index("Values:") + 1:]
        numbers = [float(values[0].split()[1])] + [float(value) for value in values[1:count]]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"operating point not readable from {path}") from error
    if len(numbers) != count:
        raise SimulationError(f"{path} holds {len(numbers)} of {count} values")
    return {name[1]: value for name, value in zip(names, numbers) if name[2] == "voltage"}


def edge_train(name, node, edges, period=1 / F_REF):
    """Rising edges at the given times, each pulse half a period long, through a kit clock buffer."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + 30e-12:.5e} {{vdd}}",
                   f"{edge + 0.5 * period:.5e} {{vdd}}", f"{edge + 0.5 * period + 30e-12:.5e} 0"]
    return (f"v{name}_src {node}_src 0 pwl({' '.join(points)})\n"
            f"x{name}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__clkbuf_2")


def fit_pump(ctx, v_start, code=CODE, pump_range=RANGE, offsets=PUMP_OFFSETS, lead_in=3):
    """Charge a reference cycle into the filter at each fb - ref offset, and the up and down currents.

    The offsets come in pairs of opposite sign, so the filter stays within a few mV of v_start.
    """
    period = 1 / F_REF
    offsets = np.array(offsets, dtype=float)
    ref_edges = 20e-9 + period * np.arange(lead_in + offsets.size)
    fb_edges = ref_edges + np.concatenate([np.zeros(lead_in), offsets])
    t_stop = ref_edges[-1] + period
    name = "fit_pump"
    deck = "\n".join([
        *pump_front(ctx, f"lethe pump into the filter, {ctx.corner}, code {code}, range {pump_range}",
                    code, pump_range),
        edge_train("ref", "ref", ref_edges),
        edge_train("fb", "fb", fb_edges),
        f".ic v(vctrl)={v_start:.4f} v(xlpf.zero)={v_start:.4f}",
        control_block(ctx, t_stop, 50e-12, ["i(vprobe)", "v(vctrl)"], f"{name}.txt"),
    ])
    cpu = ngspice(ctx, name, deck)
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["current", "vctrl"])
    time = wave["time"]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (wave["current"][1:] + wave["current"][:-1]) * np.diff(time))))
    bounds = np.interp(ref_edges[lead_in:, None] + np.array([-0.5, 0.5]) * period, time, cumulative)
    charges = bounds[:, 1] - bounds[:, 0]

    # fb after ref leaves up on for the offset; fitting both signs separately removes the reset pulse
    late, early = offsets > 0, offsets < 0
    i_up = np.polyfit(offsets[late | (offsets == 0)], charges[late | (offsets == 0)], 1)[0]
    i_dn = np.polyfit(offsets[early | (offsets == 0)], charges[early | (offsets == 0)], 1)[0]
    if i_up <= 0 or i_dn <= 0:
        raise SimulationError(f"pump currents up {i_up:.3e} A, down {i_dn:.3e} A")
    return PumpFit(float(i_up), float(i_dn), offsets, charges), cpu


# filter from its impedance in place, with the pump idle and the ring's control input on it

@dataclass
class FilterFit:
    r: float
    c1: float
    c2: float
    v_preset: float


def fit_filter(ctx, v_bias=0.9):
    """R, C1 and C2 from the impedance at vctrl, and the voltage that the preset holds.

    A 1 TOhm resistor sets the operating point of the floating node without loading it above 1 kHz.
    """
    name = "fit_filter"
    deck = "\n".join([
        *pump_front(ctx, f"lethe filter in place, {ctx.corner}"),
        "vref_src ref_src 0 0",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
        "vfb_src fb_src 0 0",
        "xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
        "itest 0 vctrl dc 0 ac 1",
        f"vbias bias 0 {v_bias:.4f}",
        "rbias bias vctrl 1e12",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "ac dec 20 10k 1g",
        f"wrdata {ctx.workdir / name}.txt real(v(vctrl)) imag(v(vctrl))",
        "alter vpreset_src dc=0",
        "op",
        f"echo preset_volts $&v(vctrl) > {ctx.workdir / name}_preset.txt",
        "quit 0",
        ".endc",
        ".end",
    ])
    cpu = ngspice(ctx, name, deck)
    data = np.loadtxt(ctx.workdir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise SimulationError("filter impedance not readable")
    try:
        words = (ctx.workdir / f"{name}_preset.txt").read_text().split()
        v_preset = float(words[1])
    except (OSError, IndexError, ValueError) as error:
        raise SimulationError("preset voltage not readable") from error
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
    if not CONTROL_WINDOW[0] <= v_preset <= CONTROL_WINDOW[1]:
        raise SimulationError(f"the preset holds vctrl at {v_preset:.3f} V, outside the control window")
    return FilterFit(float(r), float(c1), float(c2), v_preset), cpu


@dataclass
class BlockFits:
    oscillator: OscillatorFit
    pump: PumpFit
    filter: FilterFit
    cpu: float

    def summary(self, ctx):
        osc, pump, lpf = self.oscillator, self.pump, self.filter
        return (f"fits at {ctx.corner}: band {osc.band}, vctrl {osc.v_lock:.4f} V for {F_REF * N_DIV / 1e6:.0f} MHz, "
                f"gain {osc.kvco / 1e6:.1f} MHz/V, divider delay {osc.divider_delay * 1e12:.0f} ps, "
                f"pump up {pump.i_up * 1e6:.2f} uA and down {pump.i_dn * 1e6:.2f} uA, "
                f"{pump.static_charge() * 1e15:+.1f} fC at zero offset, "
                f"R {lpf.r / 1e3:.2f} kOhm, C1 {lpf.c1 * 1e12:.2f} pF, C2 {lpf.c2 * 1e12:.3f} pF, "
                f"preset {lpf.v_preset:.3f} V; at the preset "
                + ", ".join(f"band {band} runs {freq / 1e6:.0f} MHz" for band, freq in osc.preset_freqs.items()))


def fit_blocks(ctx, target=F_REF * N_DIV, n=N_DIV):
    lpf, filter_cpu = fit_filter(ctx)
    oscillator, osc_cpu = fit_oscillator(ctx, lpf.v_preset, target, n)
    pump, pump_cpu = fit_pump(ctx, oscillator.v_lock)
    return BlockFits(oscillator, pump, lpf, osc_cpu + pump_cpu + filter_cpu)


# the sampled model's parameters: every band, the pump's codes and ranges, the bias start-up, the
# preset's resistance and the strobe delays

TUNING_VOLTS = (0.35, 0.6, 0.83, 1.05, 1.30)
PRESET_VOLTS = 0.83
# Every point runs from its own operating point, because a step of vctrl takes 15 to 20 ns to reach
# the ring through the V-to-I mirrors and their gate lines. The ring's start still moves the gate
# lines by about 3 %, which decays with about 2.5 ns, so the periods are read from TUNING_SETTLE on.
TUNING_SETTLE = 10e-9
TUNING_PERIODS = 5
STEPS_PER_PERIOD = 40
# the first band's step and a frequency below its slowest point, before any frequency is known
FIRST_BAND_STEP = 15e-12
FIRST_BAND_GUESS = 0.8e9
# the second band is guessed at this share of the first at each point, and a later band at this margin
# below the ratio of the two bands before it, which grows from band to band
BAND_RATIO_GUESS = 0.65
BAND_RATIO_MARGIN = 0.9


# a point too short for its periods runs again this many times longer
TUNING_STRETCHES = (1, 2, 4)


class ShortPlateau(SimulationError):
    pass


def tuning_stop(guess, stretch=1, divider=False):
    """End of a point's run, long enough for TUNING_PERIODS after the settling time at the guessed frequency.

    With divider the run also holds a whole division after the ring's second edge, so that fb rises in it.
    """
    if not guess > 0 or not stretch > 0:
        raise ValueError(f"guess {guess} and stretch {stretch} must be positive")
    t_stop = TUNING_SETTLE + stretch * (TUNING_PERIODS + 1) / guess
    if divider:
        t_stop = max(t_stop, (N_DIV + 3) / guess)
    return t_stop


def tuning_deck(ctx, band, points, name):
    """The ring in one band with its divider and its loads, run at each held control voltage of points in turn.

    points holds (index, volts, max_step, t_stop), and each run writes <name>_<index>.txt.
    """
    control = [".option method=trap gmin=1e-10", ".control", "set num_threads=1", "set numdgt=15"]
    for index, volts, max_step, t_stop in points:
        control += [
            f"alter @vforce[dc] = {volts:.4f}",
            f"tran {max_step:.6e} {t_stop:.6e} 0 {max_step:.3e}",
            *spice.stop_check(t_stop),
            f"wrdata {ctx.workdir / name}_{index}.txt v(ph0) v(ph1) v(ph2) v(fb)",
            "destroy all",
        ]
    return "\n".join([
        f"lethe oscillator band {band} at held control voltages, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        *levels("band", band, 3), *levels("n", N_DIV, 5),
        "* the bias and the ring run from the operating point, as their start-up is a run of its own",
        level("bias_en", 1),
        level("en", 1),
        "xbias vdd vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        f"vforce vctrl 0 {points[0][1]:.4f}",
        f"xvco vdd vss vctrl ib_ring en {bus('band', 3)} ph0 ph1 ph2 lethe_vco",
        f"xdiv vdd vss ph0 {bus('n', 5)} fb lethe_div",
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
        "* one stage node held low in every operating point, so the ring starts at once",
        ".ic v(xvco.s0)=0",
        "* a gmin of 0.1 nS eases the divider's operating point and moved band 4 at tt by 0.03 % at most",
        *control,
        "quit 0",
        ".endc",
        ".end",
    ])


def divider_delays(ph0_edges, fb_edges):
    """Delay of every fb rising edge from the ph0 rising edge before it, inside the span of ph0_edges."""
    ph0_edges, fb_edges = np.asarray(ph0_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if ph0_edges.size < 2:
        return []
    inside = fb_edges[(fb_edges > ph0_edges[0]) & (fb_edges < ph0_edges[-1])]
    return [float(edge - ph0_edges[np.searchsorted(ph0_edges, edge) - 1]) for edge in inside]


def plateau_figures(wave, vdd, start, stop, least_edges=3):
    """Frequency, ph0-to-fb delays, the starts of the six fine states and the drift of the frequency
    over the window of one held point."""
    time = wave["time"]
    half = vdd / 2
    rise = {name: measure.crossings(time, wave[name], half, "rise") for name in ("ph0", "ph1", "ph2", "fb")}
    fall = {name: measure.crossings(time, wave[name], half, "fall") for name in ("ph0", "ph1", "ph2")}
    edges = rise["ph0"][(rise["ph0"] >= start) & (rise["ph0"] <= stop)]
    if edges.size < least_edges:
        raise ShortPlateau(f"only {edges.size} ph0 edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    periods = np.diff(edges)
    drift = float(periods[0] / periods[-1] - 1)

    # {ph2, ph1, ph0} changes at these edges, in this order, after every rising ph0
    order = (fall["ph1"], rise["ph2"], fall["ph0"], rise["ph1"], fall["ph2"])
    thresholds = [0.0]
    for crossing in order:
        after = []
        for edge in edges[:-1]:
            inside = crossing[(crossing > edge) & (crossing <= edge + period)]
            if inside.size != 1:
                raise SimulationError(f"ring phases out of order near {edge * 1e9:.3f} ns")
            after.append((inside[0] - edge) / period)
        thresholds.append(float(np.mean(after)))
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])) or thresholds[-1] >= 1:
        raise SimulationError(f"fine states out of order: {thresholds}")

    return 1 / period, thresholds, divider_delays(edges, rise["fb"]), drift


@dataclass
class BandFit:
    band: int
    volts: list
    freqs: list
    thresholds: list
    divider_delays: list
    drift: float


def fit_band(ctx, band, steps, guesses):
    """Tuning curve of one band, its fine thresholds at the preset, and the divider delays seen.

    steps and guesses give each point's time step and a frequency at or below its own. The points
    run one after another in one ngspice, which reads the models once, and a point with too few
    periods runs again longer.
    """
    cpu, found, delays = 0.0, {}, []
    name = f"tuning_band_{band}"
    for stretch in TUNING_STRETCHES:
        points = [(index, volts, step, tuning_stop(guess, stretch, volts == PRESET_VOLTS))
                  for index, (volts, step, guess) in enumerate(zip(TUNING_VOLTS, steps, guesses)) if volts not in found]
        for index, _, _, _ in points:
            (ctx.workdir / f"{name}_{index}.txt").unlink(missing_ok=True)
        cpu += ngspice(ctx, name, tuning_deck(ctx, band, points, name))
        for index, volts, _, t_stop in points:
            wave = measure.read_wrdata(ctx.workdir / f"{name}_{index}.txt", ["ph0", "ph1", "ph2", "fb"])
            try:
                found[volts] = plateau_figures(wave, ctx.vdd, TUNING_SETTLE, t_stop, TUNING_PERIODS + 1)
            except ShortPlateau:
                if stretch == TUNING_STRETCHES[-1]:
                    raise
                continue
            # the divider's delay does not wait for the settling time, and the preset point holds an fb edge
            half = ctx.vdd / 2
            ph0 = measure.crossings(wave["time"], wave["ph0"], half, "rise")
            delays += divider_delays(ph0[1:], measure.crossings(wave["time"], wave["fb"], half, "rise"))
        if len(found) == len(TUNING_VOLTS):
            break
    freqs = [float(found[volts][0]) for volts in TUNING_VOLTS]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise SimulationError(f"band {band} does not rise over the window: "
                              + ", ".join(f"{f / 1e6:.0f}" for f in freqs) + " MHz")
    if not delays:
        raise SimulationError(f"band {band} shows no fb edge")
    drift = max((found[volts][3] for volts in TUNING_VOLTS), key=abs)
    return BandFit(band, list(TUNING_VOLTS), freqs, found[PRESET_VOLTS][1], delays, drift), cpu


def band_guesses(fits):
    """Frequencies at or below the next band's at each point, from the bands already fitted, fastest first."""
    if not fits:
        return [FIRST_BAND_GUESS] * len(TUNING_VOLTS)
    faster = np.array(fits[-1].freqs, dtype=float)
    if len(fits) == 1:
        guesses = BAND_RATIO_GUESS * faster
    else:
        ratio = faster / np.array(fits[-2].freqs, dtype=float)
        guesses = BAND_RATIO_MARGIN * np.minimum(ratio, 1.0) * faster
    if guesses.shape != (len(TUNING_VOLTS),) or not np.all(guesses > 0):
        raise SimulationError(f"no frequency to guess the next band from: {guesses}")
    return [float(guess) for guess in guesses]


def fit_bands(ctx):
    """Every band from the fastest down, each point with a time step of a fortieth of the faster band's period there.

    The first band's step is a guess, so the band runs again when a point needs a finer one.
    """
    fits, cpu = [], 0.0
    steps = [FIRST_BAND_STEP] * len(TUNING_VOLTS)
    for band in range(8):
        guesses = band_guesses(fits)
        fit, seconds = fit_band(ctx, band, steps, guesses)
        cpu += seconds
        needed = [1 / (STEPS_PER_PERIOD * freq) for freq in fit.freqs]
        if band == 0 and any(need < 0.8 * step for need, step in zip(needed, steps)):
            steps = [min(need, step) for need, step in zip(needed, steps)]
            fit, seconds = fit_band(ctx, band, steps, guesses)
            cpu += seconds
        fits.append(fit)
        steps = needed
    return fits, cpu


# bias start-up with its consumers as loads

BIAS_STOP = 1.5e-6
BIAS_EN = 10e-9
BIAS_SETTLED = 2e-3


def fit_bias(ctx):
    """Time from en until the ring's and the pump's bias voltages stay within 2 mV of their final values.

    The consumers sit idle, with their bias inputs loading the bias as in lethe_pll.
    """
    name = "bias_start"
    deck = "\n".join([
        f"lethe bias start-up, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        ramp("en", "en", BIAS_EN),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        level("ring_en", 0),
        *levels("band", 0, 3), *levels("code", CODE, 6), level("range", RANGE),
        level("up", 0), level("upb", 1), level("dn", 0), level("dnb", 1),
        "vctrl_src vctrl 0 0.83",
        f"xvco vdd vss vctrl ib_ring ring_en {bus('band', 3)} ph0 ph1 ph2 lethe_vco",
        f"xcp vdd vss up upb dn dnb {bus('code', 6)} range ib_cp vctrl lethe_cp",
        "xobuf vdd vss ph0 ring_en ib_dcc clk_out lethe_obuf",
        "xcap_load ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1",
        "cw_ibcp ib_cp vss 10f",
        "cw_ibring ib_ring vss 10f",
        "cw_ibcap ib_cap vss 10f",
        "cw_ibdcc ib_dcc vss 10f",
        control_block(ctx, BIAS_STOP, 5e-9, ["v(ib_ring)", "v(ib_cp)"], f"{name}.txt"),
    ])
    cpu = ngspice(ctx, name, deck)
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
    return settled - BIAS_EN, cpu


# pump currents at each code, range and control voltage

# one run a setting, as the pump's bias line takes microseconds to recover from a change of code
PUMP_RUNS = ((32, 1, 0.83), (63, 1, 0.83), (16, 1, 0.83), (32, 0, 0.83), (32, 1, 0.35), (32, 1, 1.30))
PUMP_TABLE_OFFSETS = (3e-9, -3e-9, 1.5e-9, -1.5e-9, 0.0)
# the other settings need only the slopes and the static charge
PUMP_SHAPE_OFFSETS = (3e-9, -3e-9, 0.0)
PUMP_TABLE_STEP = 30e-12


@dataclass
class PumpPoint:
    code: int
    range: int
    volts: float
    i_up: float
    i_dn: float
    static_charge: float
    reset_pulse: float


def pulse_widths(time, volts, level_v, start, stop):
    rise = measure.crossings(time, volts, level_v, "rise")
    fall = measure.crossings(time, volts, level_v, "fall")
    widths = []
    for edge in rise[(rise >= start) & (rise < stop)]:
        after = fall[fall > edge]
        if after.size:
            widths.append(float(after[0] - edge))
    return widths


def interleave_zeros(offsets):
    """Each offset followed by a cycle at zero offset, and one more zero cycle at the end."""
    sequence = []
    for offset in offsets:
        sequence += [offset, 0.0]
    return np.array(sequence + [0.0], dtype=float)


def owed_charges(charges):
    """Charges of the offset cycles of an interleaved run, each with the late part that its zero cycle carries.

    The pump's dump node is still off the output when the next reset pulse joins the sum nodes to it,
    so part of a pulse's charge arrives one cycle late with the opposite sign. The last cycle follows a
    zero cycle and gives the static charge.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 3 or charges.size % 2 == 0 or not np.all(np.isfinite(charges)):
        raise ValueError("an interleaved run holds an odd number of finite charges, three or more")
    static = charges[-1]
    return charges[0:-1:2] + charges[1::2] - static, float(static)


def fit_pump_point(ctx, code, pump_range, volts, offsets=PUMP_TABLE_OFFSETS, max_step=PUMP_TABLE_STEP):
    """Currents, static charge and reset pulse of one setting, from the charge a cycle into the filter.

    Every offset cycle is followed by one at zero offset, whose excess over the static charge belongs
    to the offset. The reset pulse is the width of the later of up and dn, read where the offset is large.
    """
    period = 1 / F_REF
    swept = np.array([offset for offset in offsets if offset != 0.0], dtype=float)
    offsets = interleave_zeros(swept)
    ref_edges = 20e-9 + period * np.arange(1 + offsets.size)
    fb_edges = ref_edges + np.concatenate([[0.0], offsets])
    name = f"pump_{code}_{pump_range}_{volts:.2f}"
    deck = "\n".join([
        *pump_front(ctx, f"lethe pump into the filter, {ctx.corner}, code {code}, range {pump_range}, "
                         f"{volts:.2f} V", code, pump_range),
        edge_train("ref", "ref", ref_edges),
        edge_train("fb", "fb", fb_edges),
        "* both detector flops clear, as between edges in lock",
        f".ic v(vctrl)={volts:.4f} v(xlpf.zero)={volts:.4f} v(xpfd.reset_b)=0",
        control_block(ctx, ref_edges[-1] + 0.5 * period, max_step, ["i(vprobe)", "v(up)", "v(dn)"],
                      f"{name}.txt"),
    ])
    cpu = ngspice(ctx, name, deck)
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["current", "up", "dn"])
    time = wave["time"]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (wave["current"][1:] + wave["current"][:-1]) * np.diff(time))))
    bounds = np.interp(ref_edges[1:, None] + np.array([-0.5, 0.5]) * period, time, cumulative)
    owed, static = owed_charges(bounds[:, 1] - bounds[:, 0])
    late, early = swept > 0, swept < 0
    i_up = np.polyfit(np.append(swept[late], 0.0), np.append(owed[late], static), 1)[0]
    i_dn = np.polyfit(np.append(swept[early], 0.0), np.append(owed[early], static), 1)[0]
    if i_up <= 0 or i_dn <= 0:
        raise SimulationError(f"pump at code {code}, range {pump_range}, {volts} V: "
                              f"up {i_up * 1e6:.2f} uA, down {i_dn * 1e6:.2f} uA")
    resets = []
    for edge, offset in zip(ref_edges[1:], offsets):
        if abs(offset) > 1e-9:
            later = edge + max(offset, 0.0)
            resets += pulse_widths(time, wave["dn" if offset > 0 else "up"], ctx.vdd / 2, later - 0.1e-9, later + 1e-9)
    if not resets:
        raise SimulationError(f"no reset pulse found at code {code}, range {pump_range}, {volts} V")
    return PumpPoint(code, pump_range, volts, float(i_up), float(i_dn), static, float(np.mean(resets))), cpu


def fit_pump_table(ctx, runs=PUMP_RUNS):
    points, cpu = [], 0.0
    for index, (code, pump_range, volts) in enumerate(runs):
        offsets = PUMP_TABLE_OFFSETS if index == 0 else PUMP_SHAPE_OFFSETS
        point, seconds = fit_pump_point(ctx, code, pump_range, volts, offsets)
        points.append(point)
        cpu += seconds
    return points, cpu


# resistance of the preset, in place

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


def fit_preset(ctx, lpf):
    """Source and switch resistances of the preset, from the impedance at vctrl with the preset on."""
    name = "fit_preset"
    deck = "\n".join([
        *pump_front(ctx, f"lethe filter with the preset on, {ctx.corner}"),
        "vref_src ref_src 0 0",
        "xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2",
        "vfb_src fb_src 0 0",
        "xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2",
        "itest 0 vctrl dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "alter vpreset_src dc=0",
        "ac dec 20 10k 1g",
        f"wrdata {ctx.workdir / name}.txt real(v(vctrl)) imag(v(vctrl))",
        "quit 0",
        ".endc",
        ".end",
    ])
    cpu = ngspice(ctx, name, deck)
    data = np.loadtxt(ctx.workdir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise SimulationError("preset impedance not readable")
    omega = 2 * np.pi * data[:, 0]
    measured = data[:, 1] + 1j * data[:, 3]

    def residual(x):
        ratio = np.log(preset_impedance(omega, lpf.r, lpf.c1, lpf.c2, *np.exp(x)) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, np.log([5e3, 1e3]))
    r_source, r_switch = np.exp(fit.x)
    return float(r_source), float(r_switch), cpu


# strobe delay of each dither code

DITHER_PERIOD = 4e-9
DITHER_WARMUP = 1
DITHER_STEP = 25e-12


def switched_level(node, values, times):
    """A logic level that takes values[k] from times[k], from a source through a kit inverter."""
    points, last = [], None
    for value, start in zip(values, times):
        volts = "0" if value else "{vdd}"
        if last is None:
            points.append(f"0 {volts}")
        elif volts != last:
            points += [f"{start:.4e} {last}", f"{start + 30e-12:.4e} {volts}"]
        last = volts
    return (f"v{node}_src {node}_src 0 pwl({' '.join(points)})\n"
            f"x{node}_drv {node}_src vss vss vdd_load vdd_load {node} sky130_fd_sc_hd__inv_1")


def capture_ports(ctx):
    """Port names of lethe_capture in the netlist."""
    text = ctx.netlist.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "lethe_capture":
            return words[2:]
    raise SimulationError("no lethe_capture in the netlist")


def fit_dither(ctx):
    """Delay from the reference edge to the capture's strobe for each of the 16 dither codes.

    Each code is set at the falling reference edge before the rising edge that uses it, and the
    ring phases and count inputs are held low, so only the strobe path moves.
    """
    name = "capture_dither"
    ports = capture_ports(ctx)
    nets = [port.replace("[", "").replace("]", "") for port in ports]
    codes = [0] * DITHER_WARMUP + list(range(16))
    edges = 2e-9 + DITHER_PERIOD * np.arange(len(codes))
    lines = [
        f"lethe capture strobe delay against dither code, {ctx.corner}",
        ctx.includes(),
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "xring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4",
        "xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2",
        "xdcc_load ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1",
        edge_train("ref", "ref", edges, DITHER_PERIOD),
        "cw_ref ref vss 25f",
    ]
    lines += [switched_level(f"dither{bit}", [code >> bit & 1 for code in codes], edges - DITHER_PERIOD / 2)
              for bit in range(4)]
    lines += [level(net, 0) for net in nets
              if net in ("ph0", "ph1", "ph2") or net.startswith("pstate") or net.startswith("gray")]
    lines.append(f"xcap {' '.join(nets)} lethe_capture")
    lines.append(control_block(ctx, edges[-1] + DITHER_PERIOD / 2, DITHER_STEP, ["v(ref)", "v(xcap.strobe)"],
                               f"{name}.txt"))
    cpu = ngspice(ctx, name, "\n".join(lines))
    wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ref", "strobe"])
    ref = measure.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    strobe = measure.crossings(wave["time"], wave["strobe"], ctx.vdd / 2, "rise")
    delays = []
    for edge in edges[DITHER_WARMUP:]:
        near = ref[np.abs(ref - edge) < 1e-9]
        after = strobe[(strobe > edge) & (strobe < edge + DITHER_PERIOD / 2)]
        if near.size != 1 or after.size != 1:
            raise SimulationError(f"no strobe after the reference edge at {edge * 1e9:.1f} ns")
        delays.append(float(after[0] - near[0]))
    return delays, cpu
