import resource
from dataclasses import dataclass

import numpy as np

from lethe import measure, noise, spice
from lethe.spice import SimulationError

SEED = 20261221
RECORD = 1.0e-6
SAMPLE = 0.5e-9
HIGHEST = 1e8
SEGMENT = 0.5e-6
BAND = (3e6, 25e6)
AGREEMENT_DB = 3.0
STEPS_PER_PERIOD = 50
# a second run at 10 dB more noise, scaled back, shows the time step's own contribution
LOUDER_DB = 10.0
# steady current across the channel and vctrl step, either way, for the running ring's gains
STATIC_CURRENT = 0.5e-6
STATIC_VOLTS = 5e-3
STATIC_STOP = 60e-9


# measurement

def noise_samples(freqs, psd, count, sample, seed):
    """A seeded Gaussian record of count samples whose one-sided PSD follows psd (A^2/Hz) at freqs.

    The spectrum is interpolated in log frequency and log value, and is zero at DC and above the
    highest of freqs.
    """
    freqs = measure._times(freqs, "freqs", 2)
    psd = measure._series(psd, "psd", 2)
    if psd.size != freqs.size or np.any(psd < 0):
        raise ValueError("psd must be one non-negative value per frequency")
    count = measure._count(count, "count")
    sample = measure._scalar(sample, "sample", positive=True)
    bins = np.fft.rfftfreq(count, sample)
    target = np.zeros(bins.size)
    inside = (bins > 0) & (bins <= freqs[-1])
    clipped = np.maximum(bins[inside], freqs[0])
    target[inside] = np.exp(np.interp(np.log(clipped), np.log(freqs), np.log(np.maximum(psd, 1e-300))))
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)) / np.sqrt(2)
    spectrum *= np.sqrt(target * count / (2 * sample))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def phase_noise_of_edges(noisy, clean, f0, segment):
    """L(f) in dBc/Hz terms (linear) of the phase difference between two records of rising edges.

    The k-th edge of each record is paired, the phase difference 2 pi f0 (t_noisy - t_clean) is
    taken as sampled at f0, and Welch's method with a Hann window and half overlap gives S_phi, of
    which L is half. Returns (offsets, L).
    """
    noisy = measure._times(noisy, "noisy edges", 8)
    clean = measure._times(clean, "clean edges", 8)
    f0 = measure._scalar(f0, "f0", positive=True)
    count = min(noisy.size, clean.size)
    if abs(noisy.size - clean.size) > 1:
        raise ValueError(f"{noisy.size} noisy and {clean.size} clean edges")
    phase = 2 * np.pi * f0 * (noisy[:count] - clean[:count])
    step_phase = np.diff(phase)
    if np.max(np.abs(step_phase)) > np.pi / 2:
        raise ValueError("the records are not paired edge for edge")
    length = int(round(measure._scalar(segment, "segment", positive=True) * f0))
    if length < 8 or length > step_phase.size:
        raise ValueError(f"a segment of {length} edges for a record of {count}")

    # the first difference whitens a phase that falls steeply with offset, so that the window's
    # sidelobes do not carry the low offsets' power into the band
    window = np.hanning(length)
    starts = range(0, step_phase.size - length + 1, length // 2)
    power = np.zeros(length // 2 + 1)
    for start in starts:
        piece = step_phase[start:start + length]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power /= len(starts)
    offsets = np.fft.rfftfreq(length, 1 / f0)[1:]
    s_step = 2 * power[1:] / (f0 * np.sum(window ** 2))
    s_phi = s_step / (2 * np.sin(np.pi * offsets / f0)) ** 2
    return offsets, s_phi / 2


def band_ratio_db(offsets, measured, estimated, band):
    """10 log10 of the measured over the estimated integral of L over band."""
    offsets = measure._times(offsets, "offsets", 2)
    measured = measure._series(measured, "measured", 2)
    estimated = measure._series(estimated, "estimated", 2)
    if not measured.size == estimated.size == offsets.size:
        raise ValueError("offsets, measured and estimated differ in length")
    inside = (offsets >= band[0]) & (offsets <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three offsets inside the band")
    measured_sum, estimated_sum = np.sum(measured[inside]), np.sum(estimated[inside])
    if estimated_sum <= 0 or measured_sum <= 0:
        raise ValueError("a band integral is not positive")
    return float(10 * np.log10(measured_sum / estimated_sum))


# decks

def device_source(devices, path):
    """The two channel nodes of a bias-path device, between which its noise current is injected."""
    found = [device for device in devices if device.path == path]
    if len(found) != 1:
        raise ValueError(f"no single device {path} in the netlist")
    channel = noise._channel(found[0])
    if channel is None:
        raise ValueError(f"{path} has no channel")
    return channel


def deck_nodes(lines, cells, nodes, instance, cell):
    """Nodes named as in the flattened cell, renamed to the nets that the deck's instance binds its ports to."""
    found = [line.split() for line in lines if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise ValueError(f"no single instance {instance} in the deck")
    ports = cells[cell][0]
    bound = found[0][1:-1]
    if len(bound) != len(ports):
        raise ValueError(f"{instance} binds {len(bound)} nets to the {len(ports)} ports of {cell}")
    binding = dict(zip(ports, bound))
    renamed = []
    for node in nodes:
        if node.startswith(f"{instance}."):
            renamed.append(node)
        elif node in binding:
            renamed.append(binding[node])
        else:
            raise ValueError(f"{node} is neither inside {instance} nor one of its ports")
    return tuple(renamed)


def transfer_deck(ctx, lock, devices, cells, channel, owner):
    """.noise of the bias path as the bench runs it, and the transimpedance from a current across the channel."""
    lines = noise.held_circuit(ctx, f"lethe noise cross-check transfer, {ctx.corner}", lock.band, lock.volts,
                               devices.stages)
    nodes = deck_nodes(lines, cells, channel, *owner)
    lines += [*noise.frequency_output(devices.gates, lock.gate_gains),
              f"iinject {nodes[0]} {nodes[1]} dc 0 ac 0"]
    body = ["set sqrnoise", "set filetype=binary"]
    body += [f"alter rhold{node} = 1e12" for node in range(3)]
    body += ["op"]
    body += [f"let held{node} = v({devices.stages[node]})" for node in range(3)]
    for node in range(3):
        body += [f"alter vhold{node} dc = $&held{node}", f"alter rhold{node} = {noise.HOLD_OHMS}"]
    body += [f"noise v(freq) vctrl_src {noise.NOISE_GRID} 1", "setplot previous",
             f"write {ctx.workdir / 'check_noise.raw'}", "destroy all",
             "alter vctrl_src ac = 0", "alter iinject ac = 1", f"ac {noise.NOISE_GRID}",
             f"wrdata {ctx.workdir / 'check_transfer.txt'} mag(v(freq))"]
    return "\n".join(lines + noise.control(body)) + "\n"


def transient_deck(ctx, name, lock, cells, channel, owner, times, current, stop):
    lines = noise.oscillator_circuit(ctx, f"lethe noise cross-check {name}, {ctx.corner}, band {lock.band}, "
                                     f"vctrl {lock.volts:.4f} V", lock.band, lock.volts, lock.state)
    nodes = deck_nodes(lines, cells, channel, *owner)
    points = [f"{time:.6e} {value:.6e}" for time, value in zip(times, current)]
    lines += ["* seeded device noise across the channel", f"iinject {nodes[0]} {nodes[1]} pwl("]
    lines += ["+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    lines += ["+ )"]
    step = 1 / (STEPS_PER_PERIOD * noise.F_TARGET)
    lines += spice.transient(step, stop, step, ctx.workdir / f"{name}.txt", ["v(ph0)"], "method=trap",
                             ["save v(ph0)"])
    return "\n".join(lines) + "\n"


def static_deck(ctx, name, lock, cells, channel, owner, current, volts):
    lines = noise.oscillator_circuit(ctx, f"lethe noise cross-check {name}, {ctx.corner}, band {lock.band}, "
                                     f"vctrl {volts:.4f} V", lock.band, volts, lock.state)
    nodes = deck_nodes(lines, cells, channel, *owner)
    lines += ["* a steady current across the channel", f"iinject {nodes[0]} {nodes[1]} dc {current:.6e}"]
    step = 1 / (STEPS_PER_PERIOD * noise.F_TARGET)
    lines += spice.transient(step, STATIC_STOP, step, ctx.workdir / f"{name}.txt", ["v(ph0)"], "method=trap",
                             ["save v(ph0)"])
    return "\n".join(lines) + "\n"


def static_gains(ctx, lock, cells, channel, owner):
    """Settled df/dI of a steady current across the channel and df/dV of vctrl, in the running ring."""
    runs = {"static_up": (STATIC_CURRENT, lock.volts), "static_down": (-STATIC_CURRENT, lock.volts),
            "static_high": (0.0, lock.volts + STATIC_VOLTS), "static_low": (0.0, lock.volts - STATIC_VOLTS)}
    decks = {name: static_deck(ctx, name, lock, cells, channel, owner, current, volts)
             for name, (current, volts) in runs.items()}
    noise.fresh(ctx, *[f"{name}.txt" for name in decks])
    spice.run_many(ctx.workdir, decks, noise.WORKERS)
    freqs = {}
    for name in decks:
        wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ph0"])
        freqs[name], drift = noise.settled_frequency(
            measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise"), STATIC_STOP)
        if abs(drift) > noise.SETTLE_TOLERANCE:
            raise SimulationError(f"{name} has not settled: {100 * drift:+.3f} % between its last two windows")
    return ((freqs["static_up"] - freqs["static_down"]) / (2 * STATIC_CURRENT),
            (freqs["static_high"] - freqs["static_low"]) / (2 * STATIC_VOLTS))


@dataclass
class CrossCheck:
    path: str
    described: str
    offsets: np.ndarray
    measured: np.ndarray
    louder: np.ndarray
    estimated: np.ndarray
    ratio_db: float
    louder_ratio_db: float
    injected_rms: float
    creep: float
    current_gain: float
    referred_gain: float
    cpu: float


def dominant(bias, band=BAND):
    """The bias-path device with the most free-running phase noise over band."""
    inside = (bias.offsets >= band[0]) & (bias.offsets <= band[1])
    if not np.any(inside):
        raise ValueError("no offset of the bias spectra inside the band")
    return max(bias.pn, key=lambda path: float(np.sum(bias.pn[path][inside])))


def cross_check(ctx, path=None, record=RECORD):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    devices = noise.find_devices(ctx)
    lock = noise.lock_point(ctx, devices.inner, devices.gates)
    bias = noise.bias_noise(ctx, lock, devices)
    path = path or dominant(bias)
    if path not in bias.pn:
        raise ValueError(f"{path} is not a device of the ring's bias path or the bias cell")
    cells = noise.subcircuits(ctx.netlist.read_text() + (spice.ROOT / "spice" / "lethe_vco.spice").read_text())
    owner = ("xvco", "lethe_vco") if path.startswith("xvco.") else ("xbias", "lethe_bias")
    channel = device_source(noise.flatten(cells, owner[1], owner[0]).devices, path)

    noise.fresh(ctx, "check_noise.raw", "check_transfer.txt")
    spice.run(ctx.workdir, "check_transfer", transfer_deck(ctx, lock, devices, cells, channel, owner))
    spectra = noise.device_noise(*noise.read_raw(ctx.workdir / "check_noise.raw"), [path])
    transfer = measure.read_wrdata(ctx.workdir / "check_transfer.txt", ["mag"])
    if transfer["mag"].size != spectra.freqs.size or not np.allclose(transfer["time"], spectra.freqs):
        raise SimulationError("the transfer and noise runs differ in their frequencies")
    keep = spectra.freqs <= HIGHEST
    freqs = spectra.freqs[keep]
    current_psd = ((spectra.white[path] + spectra.flicker[path]) / transfer["mag"] ** 2)[keep]
    current_gain, _ = static_gains(ctx, lock, cells, channel, owner)
    referred_gain = transfer["mag"][0] / noise.FREQ_SCALE
    if record == 0:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return CrossCheck(path, devices.described.get(path, "unknown"), None, None, None, None, None, None,
                          float(np.sqrt(np.trapezoid(current_psd, freqs))), None, current_gain, referred_gain, cpu)

    count = int(round(record / SAMPLE))
    current = noise_samples(freqs, current_psd, count, SAMPLE, SEED)
    times = np.arange(count) * SAMPLE
    louder = 10 ** (LOUDER_DB / 20)
    decks = {name: transient_deck(ctx, name, lock, cells, channel, owner, times, values, record)
             for name, values in (("check_noisy", current), ("check_louder", louder * current),
                                  ("check_clean", 0 * current))}
    noise.fresh(ctx, *[f"{name}.txt" for name in decks])
    spice.run_many(ctx.workdir, decks, noise.WORKERS)
    edges = {}
    for name in decks:
        wave = measure.read_wrdata(ctx.workdir / f"{name}.txt", ["ph0"])
        edges[name] = measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise")
    offsets, measured = phase_noise_of_edges(edges["check_noisy"], edges["check_clean"], noise.F_TARGET, SEGMENT)
    _, louder_pn = phase_noise_of_edges(edges["check_louder"], edges["check_clean"], noise.F_TARGET, SEGMENT)
    inside = (offsets >= bias.offsets[0]) & (offsets <= min(HIGHEST, bias.offsets[-1]))
    offsets, measured, louder_pn = offsets[inside], measured[inside], louder_pn[inside] / louder ** 2
    estimated = noise.loglog(offsets, bias.offsets, bias.pn[path])
    ratio = band_ratio_db(offsets, measured, estimated, BAND)
    louder_ratio = band_ratio_db(offsets, louder_pn, estimated, BAND)
    _, creep = noise.settled_frequency(edges["check_clean"], record, record / 2)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return CrossCheck(path, devices.described.get(path, "unknown"), offsets, measured, louder_pn, estimated, ratio,
                      louder_ratio, float(np.std(current)), creep, current_gain, referred_gain, cpu)


def main(ctx, path=None, record=RECORD):
    try:
        result = cross_check(ctx, path, record)
    except (SimulationError, ValueError, OSError) as error:
        print(f"noise cross-check failed at {ctx.corner}: {error}")
        return 1
    print(f"device: {result.path} ({result.described})")
    gains = {"check_current_gain_hz_per_ua": abs(result.current_gain) * 1e-6,
             "check_referred_gain_hz_per_ua": result.referred_gain * 1e-6,
             "check_gain_ratio_db": 20 * np.log10(abs(result.current_gain) / result.referred_gain)}
    if record == 0:
        noise.report({**gains, "check_cpu_s": result.cpu})
        return 0
    print(f"injected: seed {SEED}, {record * 1e6:g} us sampled every {SAMPLE * 1e9:g} ns, "
          f"{result.injected_rms * 1e9:.3g} nA rms up to {HIGHEST / 1e6:g} MHz")
    for offset in (3e6, 5e6, 10e6, 20e6):
        index = int(np.argmin(np.abs(result.offsets - offset)))
        print(f"L at {result.offsets[index] / 1e6:.0f} MHz: transient {10 * np.log10(result.measured[index]):.1f}, "
              f"at +{LOUDER_DB:g} dB scaled back {10 * np.log10(result.louder[index]):.1f}, "
              f"estimate {10 * np.log10(result.estimated[index]):.1f} dBc/Hz")
    noise.report({"check_band_ratio_db": result.ratio_db, "check_louder_ratio_db": result.louder_ratio_db,
                  "check_creep_pct": 100 * result.creep, **gains, "check_cpu_s": result.cpu})
    verdict = "agrees" if abs(result.ratio_db) <= AGREEMENT_DB else "does not agree"
    print(f"the transient {verdict} with the estimate within {AGREEMENT_DB:g} dB from "
          f"{BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz, commit {noise.commit()}")
    return 0 if abs(result.ratio_db) <= AGREEMENT_DB else 1
