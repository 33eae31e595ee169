import argparse
import dataclasses
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from lethe import blocks, measure, ring, spice
from lethe.spice import SimulationError, report

CELLS = ["lethe_bias", "lethe_ring", "lethe_bank", "lethe_cp", "lethe_lpf", "lethe_pfd", "lethe_div", "lethe_obuf"]

F_REF = 50e6
N_DIV = 20
F_TARGET = F_REF * N_DIV
BANDWIDTH = 2.5e6
JITTER_BAND = (10e3, 25e6)
PN_OFFSETS = (100e3, 1e6, 10e6)
PRESET = 0.83
WINDOW = (0.35, 1.30)
BANDS = 8
PUMP_STEPS = {0: 0.75e-6, 1: 1.5e-6}
PUMP_CODES = (16, 63)
RING_STAGES = ("s0", "s1", "s2")
RING_PHASES = ("ph0", "ph1", "ph2")
WORKERS = 2

# reference, falling 10 dB a decade to its floor
REFERENCE_NEAR = (10e3, -140.0)
REFERENCE_FLOOR = -155.0

# lock point
SEARCH_STEP = 20e-12
GUESS_GAIN = 0.7
GUESS_SPAN = 0.08
GAIN_STEP = 0.025
SUPPLY_STEP = 0.02
LOCK_TOLERANCE = 0.01

# settling after the operating point: a run's frequency is that of its last window, once it agrees
# with the window before; an unsettled run is repeated at twice the length, twice at most
SETTLE_STOP = 40e-9
SETTLE_WINDOW = 10e-9
SETTLE_TOLERANCE = 5e-4
SETTLE_DOUBLINGS = 2

# charge kicks into s0, each followed by two clear cycles
KICKS = 24
KICK_SPACING = 2
KICK_CHARGE = 2e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
KICK_LEAD = 5
KICK_TAIL = 2
ISF_STEP = 5e-12

# steady currents into the starvers' gate lines, for the running ring's gain to each; the pb diode
# carries three times the nb diode's current, so pb takes a larger current for a shift of like size
GATE_LINES = ("pb", "nb")
GATE_CURRENTS = {"pb": 2e-6, "nb": 0.5e-6}
# the held ring's .noise output, in volts per hertz of ring frequency
FREQ_SCALE = 1e-6
# the .noise gain from vctrl to that output against the measured oscillator gain
KVCO_AGREEMENT = 0.10

# held stage nodes
INSTANTS = 16
INSTANT_DECKS = 3
HOLD_OHMS = 1.0
# an inductor that holds a node's operating point and leaves it open from 1 kHz up
DC_HOLD_HENRY = 1e9
NOISE_GRID = "dec 10 1k 1g"
JITTER_POINTS = 400
LARGEST = 8

# tones on the ring's own supply: (frequency, amplitude)
SUPPLY_TONE = (5e6, 1e-3)
SUPPLY_RIPPLE = (50e6, 1e-3)

# reset pulse
PULSE_EDGE = 5e-9
PULSE_AFTER = 3e-9
PULSE_STEP = 10e-12


# netlist rules

@dataclass
class Device:
    path: str
    model: str
    nodes: tuple
    cell: str
    size: str = ""


def _joined(text):
    lines = []
    for raw in re.sub(r"'[^']*'|\{[^}]*\}", "0", text.lower()).splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines)."""
    found, current = {}, None
    for line in _joined(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return found


def _instance(words, known):
    """Nodes and cell of an X line: the cell is the last word before the parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"instance without a cell: {' '.join(words)}")
    cell = plain[-1]
    if cell not in known and not cell.startswith("sky130_"):
        raise ValueError(f"instance of an unknown cell {cell}: {' '.join(words)}")
    return tuple(plain[:-1]), cell


@dataclass
class Flat:
    devices: list
    instances: dict


def flatten(cells, top, prefix):
    """The kit devices under top, with paths and nets as ngspice names them.

    A net inside a cell that is not bound to a port becomes <path>.<net>. instances maps the path of
    every cell instance to its cell and its port bindings.
    """
    devices, instances = [], {}

    def expand(cell, path, binding):
        ports, elements = cells[cell]
        instances[path] = (cell, dict(binding))
        for words in elements:
            name = words[0]
            kind = name[0]
            if kind == "x":
                nodes, model = _instance(words, cells)
                nodes = tuple(binding.get(node, f"{path}.{node}") for node in nodes)
                if model in cells:
                    sub_ports = cells[model][0]
                    if len(sub_ports) != len(nodes):
                        raise ValueError(f"{path}.{name} gives {len(nodes)} nodes to {model}, which has {len(sub_ports)}")
                    expand(model, f"{path}.{name}", dict(zip(sub_ports, nodes)))
                else:
                    size = " ".join(word for word in words if word.split("=")[0] in ("w", "l", "m", "mult"))
                    devices.append(Device(f"{path}.{name}", model, nodes, cell, size))
            elif kind in "rmcd":
                count = 4 if kind == "m" else 2
                nodes = tuple(binding.get(node, f"{path}.{node}") for node in words[1:1 + count])
                model = {"r": "resistor", "m": "mosfet", "c": "capacitor", "d": "diode"}[kind]
                devices.append(Device(f"{path}.{name}", model, nodes, cell))

    if top not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    expand(top, prefix, {port: port for port in cells[top][0]})
    return Flat(devices, instances)


def ring_nets(flat, ring_cell="lethe_ring"):
    """The nets on the ring's stage nodes and phase outputs, from its one instance."""
    found = [(path, binding) for path, (cell, binding) in flat.instances.items() if cell == ring_cell]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances of {ring_cell}, one expected")
    _, binding = found[0]
    missing = [port for port in RING_STAGES + RING_PHASES if port not in binding]
    if missing:
        raise ValueError(f"{ring_cell} has no port {', '.join(missing)}")
    return [binding[port] for port in RING_STAGES], [binding[port] for port in RING_PHASES]


def gate_nets(flat, ring_cell="lethe_ring"):
    """The starvers' gate lines pb and nb inside the ring's one instance, as ngspice names them."""
    found = [path for path, (cell, _) in flat.instances.items() if cell == ring_cell]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances of {ring_cell}, one expected")
    nets = [f"{found[0]}.{name}" for name in GATE_LINES]
    gates = {device.nodes[1] for device in flat.devices if _gate(device) is not None}
    missing = [net for net in nets if net not in gates]
    if missing:
        raise ValueError(f"no transistor gate on {', '.join(missing)}")
    return nets


def _channel(device):
    """The two nodes a device conducts between, or None for a capacitor, diode or gate."""
    model = device.model.lower()
    if re.search(r"[np]fet", model) or model == "mosfet":
        if len(device.nodes) != 4:
            raise ValueError(f"{device.path}: a transistor needs four nodes")
        return device.nodes[0], device.nodes[2]
    if "res" in model:
        if len(device.nodes) < 2:
            raise ValueError(f"{device.path}: a resistor needs two nodes")
        return device.nodes[0], device.nodes[1]
    return None


def noisy(device):
    return _channel(device) is not None


def _gate(device):
    model = device.model.lower()
    if re.search(r"[np]fet", model) or model == "mosfet":
        return device.nodes[1]
    return None


def classify(devices, stages, phases, rails, ring_cell="lethe_ring", bank_cell="lethe_bank"):
    """Each noisy device of the ring and its banks as 'stage', 'bank', 'buffer' or 'bias'.

    Nets joined through transistor channels and resistors, cut at the rails, form groups. A ring
    device whose group holds a stage node belongs to the stage. A group whose gates hang on a stage
    node, or on a group so driven, is a phase buffer, and so is one that holds a phase output. The
    rest is the bias and starving path. Devices of a bank belong to the bank. A stage node that no
    channel reaches means the rule does not fit the ring.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        channel = _channel(device)
        if channel is None:
            continue
        inner = [net for net in channel if net not in rails]
        for net in inner:
            root(net)
        if len(inner) == 2:
            parent[root(inner[0])] = root(inner[1])

    stage_roots = set()
    for net in stages:
        if net not in parent:
            raise ValueError(f"no transistor channel reaches the stage node {net}")
        stage_roots.add(root(net))
    buffer_roots = {root(net) for net in phases if net in parent}
    if stage_roots & buffer_roots:
        raise ValueError("a stage node and a phase output share a channel-connected group")

    def groups(device):
        return {root(net) for net in _channel(device) if net not in rails}

    ring_devices = [device for device in devices if device.cell == ring_cell and _channel(device) is not None]
    driving = set(stages)
    changed = True
    while changed:
        changed = False
        for device in ring_devices:
            found = groups(device) - stage_roots - buffer_roots
            if found and _gate(device) in driving:
                buffer_roots |= found
                driving |= {net for net in parent if root(net) in found}
                changed = True
        driving |= {net for net in parent if root(net) in buffer_roots}

    classes = {}
    for device in devices:
        if _channel(device) is None:
            continue
        if device.cell == bank_cell:
            classes[device.path] = "bank"
        elif device.cell == ring_cell:
            found = groups(device)
            if found & stage_roots:
                classes[device.path] = "stage"
            elif found & buffer_roots:
                classes[device.path] = "buffer"
            else:
                classes[device.path] = "bias"
    if "stage" not in classes.values():
        raise ValueError("no stage device found")
    return classes


def owner(vector, paths):
    """The device path that a noise vector of ngspice belongs to, or None.

    ngspice names a contribution onoise.<type>.<path>... or onoise_<type>.<path>...
    """
    if not vector.startswith("onoise") or len(vector) < 8 or vector[6] not in "._":
        return None
    _, dot, path = vector[7:].partition(".")
    if not dot:
        return None
    paths = paths if isinstance(paths, (set, frozenset, dict)) else set(paths)
    cuts = [index for index, char in enumerate(path) if char == "."] + [len(path)]
    for cut in reversed(cuts):
        if path[:cut] in paths:
            return path[:cut]
    return None


# ngspice output

def read_raw(path):
    """Scale and vectors of a real ngspice raw file, binary or ASCII: (names, array of points x vectors)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}") from error
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise ValueError(f"{path}: no data section")
    header = data[:at].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, sep, value = line.partition(":")
        if sep and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header without counts") from error
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or start + count > len(header):
        raise ValueError(f"{path}: variable list short")
    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    body = data[at + len(marker):]
    if binary:
        if len(body) < 8 * count * points:
            raise ValueError(f"{path}: {len(body)} bytes for {count} x {points} values")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        try:
            numbers = [float(word) for word in body.decode().split()]
        except ValueError as error:
            raise ValueError(f"{path}: unreadable value") from error
        if len(numbers) != points * (count + 1):
            raise ValueError(f"{path}: {len(numbers)} numbers for {points} points of {count}")
        values = np.array(numbers).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")
    return names, values.copy()


@dataclass
class NoiseSpectra:
    freqs: np.ndarray
    total: np.ndarray
    gain: np.ndarray
    white: dict
    flicker: dict


def device_noise(names, values, paths):
    """Output noise of each device, split into flicker (the 1overf generators) and the rest.

    Every contribution must belong to one device of paths or be left out as belonging to none, and
    the contributions must add up to ngspice's own total.
    """
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in column:
            raise ValueError(f"noise output without {needed}")
    freqs = values[:, column["frequency"]]
    total = values[:, column["onoise_spectrum"]]
    gain = total / np.maximum(values[:, column["inoise_spectrum"]], 1e-300)
    vectors = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(vectors)
    parts = {name for name in vectors
             if any(name[:index] in known for index, char in enumerate(name) if char in "._")}
    paths = set(paths)
    white, flicker, summed = {}, {}, np.zeros_like(total)
    for name in vectors:
        path = owner(name, paths)
        if name in parts:
            if "1overf" in name.rsplit(".", 1)[-1] and path is not None:
                flicker[path] = flicker.get(path, 0.0) + values[:, column[name]]
            continue
        summed += values[:, column[name]]
        if path is not None:
            white[path] = white.get(path, 0.0) + values[:, column[name]]
    if not np.allclose(summed, total, rtol=1e-3, atol=1e-30):
        raise ValueError("the device contributions do not add up to the total output noise")
    for path in white:
        white[path] = np.maximum(white[path] - flicker.get(path, 0.0), 0.0)
    for path in paths:
        white.setdefault(path, np.zeros_like(total))
        flicker.setdefault(path, np.zeros_like(total))
    return NoiseSpectra(freqs, total, gain, white, flicker)


# impulse sensitivity

def kick_advances(clean, kicked, kick_times, period):
    """Lasting advance of the edges after each kick, in seconds, and the largest unsettled part.

    clean and kicked map 'rise' and 'fall' to crossing times of one node in runs that differ only
    by the kicks. The advance of kick k is the mean shift of the last rising and falling edges before
    it less that of the last ones before the next kick (or the end of the record), which must come a
    period or more after the kick. Where those two still disagree, the kick has not settled, and the
    largest such disagreement is returned with the advances.
    """
    kick_times = measure._times(kick_times, "kick_times")
    period = measure._scalar(period, "period", positive=True)
    shifts = {}
    for edge in ("rise", "fall"):
        if edge not in clean or edge not in kicked:
            raise ValueError(f"{edge} edges missing")
        reference = measure._times(clean[edge], f"clean {edge} edges", 3)
        moved = measure._times(kicked[edge], f"kicked {edge} edges", 3)
        if reference.size != moved.size:
            raise ValueError(f"{reference.size} clean and {moved.size} kicked {edge} edges")
        delta = moved - reference
        if np.max(np.abs(delta)) > period / 4:
            raise ValueError("a kick moved an edge by more than a quarter period")
        shifts[edge] = (reference, delta)
    end = min(shifts["rise"][0][-1], shifts["fall"][0][-1]) + period / 100

    def last_before(time):
        found = []
        for reference, delta in shifts.values():
            index = np.searchsorted(reference, time) - 1
            if index < 0:
                raise ValueError(f"no edge before {time:.4e} s")
            found.append((reference[index], delta[index]))
        return found

    advances, unsettled = [], 0.0
    for kick, limit in zip(kick_times, np.append(kick_times[1:], end)):
        before = last_before(kick)
        after = last_before(limit)
        if min(time for time, _ in after) < kick + period:
            raise ValueError(f"no edge a period after the kick at {kick:.4e} s and before the next")
        unsettled = max(unsettled, abs(after[0][1] - after[1][1]))
        advances.append(np.mean([delta for _, delta in before]) - np.mean([delta for _, delta in after]))
    return np.array(advances), unsettled


def paired_edges(clean, kicked):
    """The kicked run's first edges, as many as the clean run holds of each kind.

    The kicks move the kicked run's last edges by up to a quarter period, so its record is cut a
    quarter period later than the clean one's and then matched edge for edge.
    """
    paired = {}
    for edge, reference in clean.items():
        if edge not in kicked:
            raise ValueError(f"kicked {edge} edges missing")
        found = np.asarray(kicked[edge], dtype=float)
        if found.size < len(reference):
            raise ValueError(f"{len(reference)} clean and {found.size} kicked {edge} edges")
        paired[edge] = found[:len(reference)]
    return paired


def kick_phases(rises, kick_times, period):
    """Cycle fraction of each kick after the last rising crossing of the kicked node before it."""
    rises = measure._times(rises, "rises", 2)
    kick_times = measure._times(kick_times, "kick_times")
    period = measure._scalar(period, "period", positive=True)
    index = np.searchsorted(rises, kick_times) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising edge")
    phases = (kick_times - rises[index]) / period
    if np.any(phases >= 1.2):
        raise ValueError("a rising edge is missing before a kick")
    return np.mod(phases, 1.0)


@dataclass
class Isf:
    """Phase sensitivity of one node to injected charge, in rad/C, against the cycle fraction."""
    phases: np.ndarray
    sensitivity: np.ndarray

    def __post_init__(self):
        phases = measure._series(self.phases, "phases", 4)
        sensitivity = measure._series(self.sensitivity, "sensitivity", 4)
        if phases.size != sensitivity.size:
            raise ValueError("phases and sensitivity differ in length")
        if np.any((phases < 0) | (phases >= 1)):
            raise ValueError("phases are cycle fractions in [0, 1)")
        order = np.argsort(phases)
        if np.any(np.diff(phases[order]) <= 0):
            raise ValueError("two kicks share a phase")
        self.phases, self.sensitivity = phases[order], sensitivity[order]

    def at(self, phases):
        phases = np.mod(np.asarray(phases, dtype=float), 1.0)
        return np.interp(phases, self.phases, self.sensitivity, period=1.0)

    def shifted(self, delay):
        """The same sensitivity for a node that follows this one delay cycles later."""
        return Isf(np.mod(self.phases + delay, 1.0), self.sensitivity.copy())

    def _grid(self):
        return self.at((np.arange(3600) + 0.5) / 3600)

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self._grid() ** 2)))

    @property
    def dc(self):
        return float(np.mean(self._grid()))


def isf_from_kicks(phases, advances, charge, f0):
    """Sensitivity 2 pi f0 dt / dq of each kick, with dt the lasting advance of the edges."""
    charge = measure._scalar(charge, "charge")
    f0 = measure._scalar(f0, "f0", positive=True)
    if charge == 0:
        raise ValueError("the kick charge is zero")
    advances = measure._series(advances, "advances", 4)
    return Isf(phases, 2 * np.pi * f0 * advances / charge)


def isf_deviation(first, second):
    """Largest difference of a second sensitivity from the first at the second's own phases, as a share of
    the first's peak."""
    grid = (np.arange(720) + 0.5) / 720
    peak = np.max(np.abs(first.at(grid)))
    if peak == 0:
        raise ValueError("the sensitivity is zero")
    return float(np.max(np.abs(first.at(second.phases) - second.sensitivity)) / peak)


def charge_swing(volts, caps, v_low, v_high):
    """Charge that takes a node from v_low to v_high through the capacitance sampled at volts."""
    volts = measure._series(volts, "volts", 2)
    caps = measure._series(caps, "caps", 2)
    if volts.size != caps.size:
        raise ValueError("volts and caps differ in length")
    if np.any(caps <= 0):
        raise ValueError("a node capacitance is not positive")
    v_low, v_high = measure._scalar(v_low, "v_low"), measure._scalar(v_high, "v_high")
    if v_high <= v_low:
        raise ValueError("the swing must rise")
    order = np.argsort(volts)
    grid = np.linspace(v_low, v_high, 400)
    return float(np.trapezoid(np.interp(grid, volts[order], caps[order]), grid))


def stage_delays(rises, node_rises, period):
    """Mean delay of each node's rising crossing after the reference node's, as a cycle fraction."""
    rises = measure._times(rises, "rises", 2)
    period = measure._scalar(period, "period", positive=True)
    delays = []
    for other in node_rises:
        other = measure._times(other, "node rises", 2)
        index = np.searchsorted(other, rises[:-1])
        if np.any(index >= other.size):
            raise ValueError("a node's rising edge is missing")
        delays.append(float(np.mean((other[index] - rises[:-1]) / period)))
    return delays


# phase noise

def stage_phase_noise(offsets, sensitivity, white, flicker):
    """L(f) of one device's noise, cyclostationary, from its held-node spectra (Hajimiri and Lee).

    sensitivity[i, k] is node i's ISF at instant k in rad/C. white[i, k] is the device's white noise
    current into node i at instant k, and flicker[i, k, f] its flicker noise at each offset, in A^2/Hz.
    The white part takes the mean square of the product over the cycle, the flicker part the square
    of its mean, with the modulation taken as the root of the spectrum.
    """
    offsets = measure._series(offsets, "offsets")
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.ndim != 2 or white.shape != sensitivity.shape:
        raise ValueError("white noise and sensitivity must be nodes x instants")
    if flicker.shape != sensitivity.shape + (offsets.size,):
        raise ValueError("flicker noise must be nodes x instants x offsets")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise spectrum is negative")
    omega = 2 * np.pi * offsets
    white_part = np.sum(np.mean(sensitivity ** 2 * white, axis=1))
    flicker_part = np.sum(np.mean(sensitivity[:, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return white_part / (2 * omega ** 2), flicker_part / (2 * omega ** 2)


def modulation_phase_noise(offsets, kvco, volts_psd):
    """L(f) of a control-voltage noise on a free-running oscillator of gain kvco in Hz/V."""
    offsets = measure._series(offsets, "offsets")
    kvco = measure._scalar(kvco, "kvco", positive=True)
    volts_psd = measure._series(volts_psd, "volts_psd")
    if volts_psd.size != offsets.size:
        raise ValueError("offsets and spectrum differ in length")
    return kvco ** 2 * volts_psd / (2 * offsets ** 2)


def reference_phase_noise(offsets):
    offsets = measure._series(offsets, "offsets")
    floor = 10 ** (REFERENCE_FLOOR / 10)
    near = 10 ** (REFERENCE_NEAR[1] / 10)
    return floor + (near - floor) * REFERENCE_NEAR[0] / offsets


def loglog(freqs, known, values):
    """Spectrum values at freqs, interpolated in log frequency and log value."""
    known = measure._times(known, "known", 2)
    values = measure._series(values, "values", 2)
    if values.size != known.size:
        raise ValueError("known frequencies and values differ in length")
    freqs = np.asarray(freqs, dtype=float)
    if np.any(freqs < known[0] * (1 - 1e-9)) or np.any(freqs > known[-1] * (1 + 1e-9)):
        raise ValueError("a frequency lies outside the spectrum")
    return np.exp(np.interp(np.log(freqs), np.log(known), np.log(np.maximum(values, 1e-300))))


# loop

def open_loop(freqs, kvco, icp, n, r, c1, c2):
    """Loop gain of a charge-pump PLL with a second-order filter; kvco in Hz/V, icp in A."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n * s)


def closed_loop(freqs, kvco, icp, n, r, c1, c2):
    gain = open_loop(freqs, kvco, icp, n, r, c1, c2)
    return gain / (1 + gain)


def bandwidth(kvco, icp, n, r, c1, c2):
    """Closed-loop -3 dB frequency of the loop's reference-to-output transfer."""
    for value, name in ((kvco, "kvco"), (icp, "icp"), (n, "n"), (r, "r"), (c1, "c1"), (c2, "c2")):
        measure._scalar(value, name, positive=True)
    freqs = np.logspace(-1, 10, 4401)
    magnitude = np.abs(closed_loop(freqs, kvco, icp, n, r, c1, c2))
    if abs(magnitude[0] - 1) > 0.01:
        raise ValueError("the loop's bandwidth lies below 0.1 Hz")
    return measure.closed_loop_bandwidth(freqs, magnitude, in_band=1.0)


def pump_current_for(target, kvco, n, r, c1, c2):
    """The pump current that puts the closed-loop -3 dB frequency at target."""
    target = measure._scalar(target, "target", positive=True)

    def error(log_current):
        return np.log(bandwidth(kvco, np.exp(log_current), n, r, c1, c2) / target)

    low, high = np.log(1e-8), np.log(1e-2)
    if error(low) > 0 or error(high) < 0:
        raise ValueError(f"no pump current from 10 nA to 10 mA gives {target / 1e6:.3g} MHz")
    return float(np.exp(brentq(error, low, high, xtol=1e-9)))


def pump_setting(current):
    """Range and code nearest a pump current; range 0 while the code fits, and whether it lies in 16 to 63."""
    current = measure._scalar(current, "current", positive=True)
    for pump_range in (0, 1):
        code = int(round(current / PUMP_STEPS[pump_range]))
        if code <= PUMP_CODES[1]:
            break
    return pump_range, min(max(code, 1), PUMP_CODES[1]), PUMP_CODES[0] <= code <= PUMP_CODES[1]


def pump_noise(on_white, on_flicker, off_total, duty):
    """Pump output noise in A^2/Hz averaged over a reference cycle with both switches on for duty of it.

    White noise scales with the duty, and flicker with its square, because only the mean of the
    switching window reaches low frequency.
    """
    duty = measure._scalar(duty, "duty")
    if not 0 < duty < 1:
        raise ValueError("the duty must lie between 0 and 1")
    arrays = [np.asarray(value, dtype=float) for value in (on_white, on_flicker, off_total)]
    if any(np.any(array < 0) for array in arrays):
        raise ValueError("a noise spectrum is negative")
    return duty * arrays[0] + duty ** 2 * arrays[1] + (1 - duty) * arrays[2]


def jitter_seconds(freqs, pn, f0, band=JITTER_BAND):
    """RMS jitter from single-sideband phase noise L(f) over band: sqrt(2 integral L df) / (2 pi f0)."""
    freqs = measure._times(freqs, "freqs", 2)
    pn = measure._series(pn, "pn", 2)
    f0 = measure._scalar(f0, "f0", positive=True)
    if pn.size != freqs.size:
        raise ValueError("freqs and pn differ in length")
    if np.any(pn < 0):
        raise ValueError("phase noise is negative")
    if freqs[0] > band[0] * (1 + 1e-9) or freqs[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the spectrum does not cover the band")
    inside = (freqs >= band[0] * (1 - 1e-9)) & (freqs <= band[1] * (1 + 1e-9))
    return float(np.sqrt(2 * np.trapezoid(pn[inside], freqs[inside])) / (2 * np.pi * f0))


def jitter_grid(points, band=JITTER_BAND):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


# supply

def supply_gain(f_low, f_high, step):
    """Frequency change per volt of supply from runs at -step and +step."""
    step = measure._scalar(step, "step", positive=True)
    return (measure._scalar(f_high, "f_high", positive=True) - measure._scalar(f_low, "f_low", positive=True)) / (2 * step)


def cycle_mean(time, values, edges, stop, window=SETTLE_WINDOW):
    """Mean of a waveform over the whole cycles between the first and last rising edges in the last window."""
    time = measure._times(time, "time", 2)
    values = measure._series(values, "values", 2)
    if values.size != time.size:
        raise ValueError("time and values differ in length")
    edges = measure._times(edges, "edges", 2)
    stop = measure._scalar(stop, "stop", positive=True)
    inside = edges[(edges > stop - window) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} rising edges in the last {window * 1e9:g} ns, two needed")
    start, end = inside[0], inside[-1]
    if start < time[0] or end > time[-1]:
        raise ValueError("the waveform does not cover the cycles")
    keep = (time > start) & (time < end)
    grid = np.concatenate(([start], time[keep], [end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (end - start))


def gate_gains(pb_run, nb_run):
    """df/dV(pb) and df/dV(nb) in Hz/V from the shifts (df, dV(pb), dV(nb)) of a current into each line.

    The current into nb moves pb too, through the mirror, so the two are solved together. More current
    into pb must slow the ring and more into nb speed it, or the runs are not what they are taken for.
    """
    shifts = np.array([pb_run, nb_run], dtype=float)
    if shifts.shape != (2, 3) or not np.all(np.isfinite(shifts)):
        raise ValueError("each run needs a finite frequency shift and two voltage shifts")
    if shifts[0, 0] >= 0:
        raise ValueError(f"a current into pb moves the ring by {shifts[0, 0] / 1e6:+.4g} MHz, it must slow it")
    if shifts[1, 0] <= 0:
        raise ValueError(f"a current into nb moves the ring by {shifts[1, 0] / 1e6:+.4g} MHz, it must speed it")
    volts = shifts[:, 1:]
    if np.linalg.cond(volts) > 1e4:
        raise ValueError("the two runs do not move pb and nb apart")
    kp, kn = np.linalg.solve(volts, shifts[:, 0])
    return float(kp), float(kn)


def tone_jitter(gain, amplitude, tone, f0, error):
    """RMS jitter from a supply tone of amplitude at tone, through |1 - H| = error at that frequency."""
    phase = abs(gain) * amplitude / tone * error
    return phase / np.sqrt(2) / (2 * np.pi * f0)


def tone_spur_dbc(gain, amplitude, tone, error):
    """Sideband of a supply tone by narrowband FM, through |1 - H| = error at that frequency."""
    return float(20 * np.log10(abs(gain) * amplitude * error / (2 * tone)))


def band_order(at_preset, target=F_TARGET):
    """Bands measured at the preset, the band search's pick first and the rest by distance from target."""
    if not at_preset:
        raise ValueError("no band measured")
    first = blocks.choose_band(at_preset, target)
    return [first] + sorted((band for band in at_preset if band != first),
                            key=lambda band: (abs(at_preset[band] - target), band))


# decks

def context():
    return spice.context("noise", CELLS)


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=15", *lines, "quit 0", ".endc", ".end"]


def checked_tran(step, stop):
    return [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            "let stop = 0",
            "let stop = time[length(time) - 1]",
            f"if stop < {stop * 0.999:.6e}",
            "  echo simulation failed",
            "  quit 1",
            "end"]


def ring_settings(ctx, band, volts, supply):
    lines = [f"alter vband{index}_src dc = {0 if (band >> index) & 1 else ctx.vdd}" for index in range(3)]
    return lines + [f"alter vctrl_src dc = {volts:.5f}", f"alter vsup dc = {supply:.5f}"]


@dataclass
class Run:
    name: str
    band: int
    volts: float
    supply: float
    stop: float
    step: float
    keep_state: bool = False
    inject: tuple = ()


def oscillator_circuit(ctx, title, band, volts, state=None):
    """The ring bench's circuit with a kit inverter in the divider's place, from its operating point or a state.

    The divider's dynamic nodes cost four fifths of a run, and the inverter moved the frequency by
    8 ppm in a design run at tt. state maps the oscillator's inner nodes to the voltages that the
    run starts from, in place of the stage node held low.
    """
    lines = ring.circuit(ctx, title, band, volts)
    divider = [index for index, line in enumerate(lines) if line.startswith("x") and line.split()[-1] == "lethe_div"]
    if len(divider) != 1:
        raise SimulationError("the ring bench's circuit holds no single divider")
    lines[divider[0]] = "xdiv_in ph0 vss vss vdd_load vdd_load fb sky130_fd_sc_hd__inv_4"
    if state is not None:
        held = [index for index, line in enumerate(lines) if line.startswith(".ic ")]
        if len(held) != 1:
            raise SimulationError("the ring bench's circuit holds no single initial condition")
        lines[held[0]] = "\n".join(f".ic v({node})={value:.9g}" for node, value in state.items())
    return lines


def search_deck(ctx, title, runs, state_nodes=()):
    """The oscillator run once for each Run, writing v(ph0) to <name>.txt.

    A run that keeps its state also writes state_nodes to <name>_state.txt.
    """
    lines = oscillator_circuit(ctx, title, runs[0].band, runs[0].volts)
    injected = sorted({node for run in runs for node, _ in run.inject})
    if injected:
        lines += ["* steady currents into inner nets"]
        lines += [f"isense{number} 0 {node} dc 0" for number, node in enumerate(injected)]
    body = [f"save v(ph0) {' '.join(f'v({node})' for node in state_nodes)}".strip()]
    for run in runs:
        currents = dict(run.inject)
        step = [*ring_settings(ctx, run.band, run.volts, run.supply),
                *[f"alter isense{number} dc = {currents.get(node, 0.0):.6e}" for number, node in enumerate(injected)],
                *checked_tran(run.step, run.stop),
                f"wrdata {ctx.workdir / run.name}.txt v(ph0)"]
        if run.keep_state:
            if not state_nodes:
                raise ValueError(f"{run.name} keeps its state, but no nodes are named")
            step.append(f"wrdata {ctx.workdir / run.name}_state.txt "
                        + " ".join(f"v({node})" for node in state_nodes))
        step.append("destroy all")
        body += step
    return "\n".join(lines + control(body)) + "\n"


def settled_frequency(edges, stop, window=SETTLE_WINDOW):
    """Frequency of the rising edges in the last window before stop, and its change from the window before.

    The change is relative, positive when the frequency still rises.
    """
    edges = measure._times(edges, "edges", 2)
    stop = measure._scalar(stop, "stop", positive=True)
    window = measure._scalar(window, "window", positive=True)

    def over(start, end):
        inside = edges[(edges > start) & (edges <= end)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} rising edges from {start:.4e} to {end:.4e} s, three needed")
        return (inside.size - 1) / (inside[-1] - inside[0])

    last = over(stop - window, stop)
    return last, last / over(stop - 2 * window, stop - window) - 1


def run_edges(ctx, run):
    wave = measure.read_wrdata(ctx.workdir / f"{run.name}.txt", ["ph0"])
    return measure.crossings(wave["time"], wave["ph0"], ctx.vdd / 2, "rise")


def run_state(ctx, run, nodes):
    """The state nodes' voltages at the end of a run that kept them."""
    wave = measure.read_wrdata(ctx.workdir / f"{run.name}_state.txt", list(nodes))
    if abs(wave["time"][-1] - run.stop) > run.step:
        raise SimulationError(f"{run.name}: the state ends at {wave['time'][-1]:.4e} s, not at {run.stop:.4e} s")
    return {node: float(wave[node][-1]) for node in nodes}


@dataclass
class Settled:
    run: Run
    freq: float
    drift: float


def settled_runs(ctx, label, runs, title, state_nodes=()):
    """Settled frequency of every run, repeating a run at twice the length while its last two windows differ.

    A run still unsettled after SETTLE_DOUBLINGS repeats stops the bench.
    """
    found, pending = {}, list(runs)
    for attempt in range(SETTLE_DOUBLINGS + 1):
        fresh(ctx, *[f"{run.name}.txt" for run in pending], *[f"{run.name}_state.txt" for run in pending])
        spice.run(ctx.workdir, f"{label}{attempt or ''}", search_deck(ctx, title, pending, state_nodes=state_nodes))
        unsettled = []
        for run in pending:
            try:
                freq, drift = settled_frequency(run_edges(ctx, run), run.stop)
            except ValueError as error:
                raise SimulationError(f"{run.name}: {error}") from error
            if abs(drift) > SETTLE_TOLERANCE:
                unsettled.append(Settled(run, freq, drift))
            else:
                found[run.name] = Settled(run, freq, drift)
        if not unsettled:
            return found
        pending = [dataclasses.replace(item.run, stop=2 * item.run.stop) for item in unsettled]
    worst = max(unsettled, key=lambda item: abs(item.drift))
    raise SimulationError(f"{worst.run.name} has not settled in {worst.run.stop * 1e9:.0f} ns: its last "
                          f"{SETTLE_WINDOW * 1e9:.0f} ns differ by {100 * worst.drift:+.3f} % from those before")


def kick_source(times, current, node):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_RISE:.6e} {current:.6e}",
                   f"{time + KICK_RISE + KICK_FLAT:.6e} {current:.6e}",
                   f"{time + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def isf_deck(ctx, name, band, volts, times, charge, stop, stages, state, recorded=()):
    """The oscillator at the lock point with charge kicks into s0, continued from the settled lock run's state.

    The clean run carries the same source at zero current, so that its time steps break at the same
    instants as the kicked runs'.
    """
    current = charge / (KICK_RISE + KICK_FLAT)
    lines = oscillator_circuit(ctx, f"lethe noise bench ISF {name}, {ctx.corner}, band {band}, vctrl {volts:.4f} V",
                               band, volts, state)
    lines += ["* kicks into the first stage node", kick_source(times, current, stages[0])]
    outputs = ["v(ph0)", *[f"v({node})" for node in [*stages, *recorded]]]
    lines += spice.transient(ISF_STEP, stop, ISF_STEP, ctx.workdir / f"{name}.txt", outputs, "method=trap",
                             [f"save {' '.join(outputs)}"])
    return "\n".join(lines) + "\n"


def kick_times(period):
    """Start of each kick: one every KICK_SPACING cycles and a KICKS-th of a cycle later each time."""
    return KICK_LEAD * period + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


KICK_CENTRE = KICK_RISE + KICK_FLAT / 2


@dataclass
class IsfResult:
    isf: Isf
    half: Isf
    freq: float
    drift: float
    delays: list
    unsettled: float
    instants: np.ndarray
    held: np.ndarray
    inner_held: dict
    swing: tuple


def isf_runs(ctx, lock, stages, inner):
    period = 1 / F_TARGET
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + KICK_TAIL) * period
    half_count = KICKS // 2
    half_stop = times[half_count - 1] + (KICK_SPACING + KICK_TAIL) * period
    recorded = [node for node in inner if node not in stages]
    decks = {"isf_clean": isf_deck(ctx, "isf_clean", lock.band, lock.volts, times, 0.0, stop, stages, lock.state,
                                   recorded),
             "isf_full": isf_deck(ctx, "isf_full", lock.band, lock.volts, times, KICK_CHARGE, stop, stages,
                                  lock.state),
             "isf_half": isf_deck(ctx, "isf_half", lock.band, lock.volts, times[:half_count], KICK_CHARGE / 2,
                                  half_stop, stages, lock.state)}
    fresh(ctx, *[f"{name}.txt" for name in decks])
    spice.run_many(ctx.workdir, decks, WORKERS)
    names = ["ph0", "s0", "s1", "s2"]
    waves = {name: measure.read_wrdata(ctx.workdir / f"{name}.txt", names + (recorded if name == "isf_clean" else []))
             for name in decks}
    half = ctx.vdd / 2

    def edges(wave, node, end):
        return {edge: (lambda found: found[found < end])(measure.crossings(wave["time"], wave[node], half, edge))
                for edge in ("rise", "fall")}

    clean = waves["isf_clean"]
    rises = edges(clean, "s0", stop)["rise"]
    rises = rises[rises > times[0] - 3 * period]
    freq = ring.frequency(rises, rises.size - 1)
    _, drift = settled_frequency(rises, stop)
    period = 1 / freq

    results = {}
    for name, charge, count, end in (("isf_full", KICK_CHARGE, KICKS, stop), ("isf_half", KICK_CHARGE / 2, half_count,
                                                                              half_stop)):
        end = end - period / 2
        reference = edges(clean, "ph0", end)
        moved = paired_edges(reference, edges(waves[name], "ph0", end + period / 4))
        advances, unsettled = kick_advances(reference, moved, times[:count], period)
        phases = kick_phases(edges(waves[name], "s0", end)["rise"], times[:count] + KICK_CENTRE, period)
        results[name] = (isf_from_kicks(phases, advances, charge, freq), unsettled)

    # one cycle of the clean run, late in the record, for the held-node instants
    start, end = rises[-2], rises[-1]
    instants = start + (np.arange(INSTANTS) + 0.5) / INSTANTS * (end - start)
    held = np.array([np.interp(instants, clean["time"], clean[node]) for node in ("s0", "s1", "s2")]).T
    inner_held = {node: np.interp(instants, clean["time"], clean[node]) for node in recorded}
    cycle = (clean["time"] >= start) & (clean["time"] <= end)
    swing = (float(clean["s0"][cycle].min()), float(clean["s0"][cycle].max()))
    delays = stage_delays(rises, [edges(clean, node, stop)["rise"] for node in ("s1", "s2")], period)
    full, unsettled = results["isf_full"]
    half_isf, half_unsettled = results["isf_half"]
    return IsfResult(full, half_isf, freq, drift, delays, max(unsettled, half_unsettled),
                     (np.arange(INSTANTS) + 0.5) / INSTANTS, held, inner_held, swing)


def held_circuit(ctx, title, band, volts, stages):
    """The ring at a held control voltage with its stage nodes held through noiseless 1 Ohm resistors.

    The ring's supply and ground have sources of their own, so that its supply current can be read,
    and kit gates stand in for the loads on the phases.
    """
    lines = [
        title,
        ctx.includes(),
        "* the default sparse solver, because KLU breaks .noise",
        ".option sparse",
        "vsup vdd 0 {vdd}",
        "vring_gnd vss_ring 0 0",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        ring.level("bias_en", 1),
        ring.level("en", 1),
        "xbias vdd_load vss bias_en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        "xcp_load ib_cp ib_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2",
        "xcap_load ib_cap ib_cap vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1",
        "xdcc_load ib_dcc ib_dcc vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=1",
        f"vctrl_src vctrl 0 dc {volts:.5f} ac 1",
        *[ring.level(f"band{index}", (band >> index) & 1) for index in range(3)],
        "xvco vdd vss_ring vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco",
        "xload_ph0 ph0 vss vss vdd_load vdd_load load0 sky130_fd_sc_hd__inv_4",
        "xload_ph1 ph1 vss vss vdd_load vdd_load load1 sky130_fd_sc_hd__inv_1",
        "xload_ph2 ph2 vss vss vdd_load vdd_load load2 sky130_fd_sc_hd__inv_1",
        "cw_ph0 ph0 vss 30f",
        "cw_ph1 ph1 vss 15f",
        "cw_ph2 ph2 vss 15f",
    ]
    for node in range(3):
        lines += [f"vhold{node} hold{node} 0 dc {ctx.vdd / 2:.4f} ac 0",
                  f"rhold{node} hold{node} {stages[node]} {HOLD_OHMS} noisy=0"]
    return lines


def instants_deck(ctx, name, band, volts, instants, stages):
    """.noise into each held stage node at each instant, and the first node's capacitance.

    instants is a list of (index, (v_s0, v_s1, v_s2), {inner node: volts}). The inner nodes are set
    to their voltages in the running ring through inductors, which fix the operating point and leave
    the noise and the capacitance alone, so that slow nodes such as the starvers' bias lines and
    floating plates stand where the settled ring holds them.
    """
    lines = held_circuit(ctx, f"lethe noise bench held stage nodes {name}, {ctx.corner}", band, volts, stages)
    inner = sorted(instants[0][2]) if instants else []
    for number, node in enumerate(inner):
        lines += [f"lset{number} {node} set{number} {DC_HOLD_HENRY:g}", f"vset{number} set{number} 0 dc 0"]
    body = ["set sqrnoise", "set filetype=binary"]
    for index, held, inner_held in instants:
        if sorted(inner_held) != inner:
            raise ValueError(f"instant {index} sets other inner nodes than the first")
        body += [f"alter vhold{node} dc = {value:.6f}" for node, value in enumerate(held)]
        body += [f"alter vset{number} dc = {inner_held[node]:.6f}" for number, node in enumerate(inner)]
        for node in range(3):
            body += [f"noise v({stages[node]}, hold{node}) vctrl_src {NOISE_GRID} 1", "setplot previous",
                     f"write {ctx.workdir / f'instant{index}_s{node}.raw'}", "destroy all"]
        body += ["alter vhold0 ac = 1", f"ac lin 1 {F_TARGET:.4e} {F_TARGET:.4e}",
                 f"wrdata {ctx.workdir / f'instant{index}_cap.txt'} i(vhold0)", "alter vhold0 ac = 0",
                 "destroy all"]
    return "\n".join(lines + control(body)) + "\n"


def frequency_output(gates, gains):
    """Two voltage-controlled sources in series whose sum is the ring's frequency change, FREQ_SCALE V a hertz."""
    kp, kn = (measure._scalar(value, name) for value, name in zip(gains, ("kp", "kn")))
    return ["* ring frequency from its starvers' gate lines",
            f"efreq_pb freq freq_mid {gates[0]} 0 {kp * FREQ_SCALE:.9e}",
            f"efreq_nb freq_mid 0 {gates[1]} 0 {kn * FREQ_SCALE:.9e}"]


def bias_deck(ctx, band, volts, stages, gates, gains):
    """.noise of the ring's frequency, through its gate lines, against the control voltage.

    The stage nodes are held where the free ring rests (its metastable point), found by an operating
    point with the holders' resistors opened.
    """
    lines = held_circuit(ctx, f"lethe noise bench bias path, {ctx.corner}", band, volts, stages)
    lines += frequency_output(gates, gains)
    body = ["set sqrnoise", "set filetype=binary"]
    body += [f"alter rhold{node} = 1e12" for node in range(3)]
    body += ["op"]
    for node in range(3):
        body += [f"let held{node} = v({stages[node]})"]
    body += [f"echo $&held0 $&held1 $&held2 > {ctx.workdir / 'bias_rest.txt'}"]
    for node in range(3):
        body += [f"alter vhold{node} dc = $&held{node}", f"alter rhold{node} = {HOLD_OHMS}"]
    body += [f"noise v(freq) vctrl_src {NOISE_GRID} 1", "setplot previous",
             f"write {ctx.workdir / 'bias.raw'}"]
    return "\n".join(lines + control(body)) + "\n"


def loop_parts_deck(ctx, volts, code, pump_range):
    """.noise of the pump into a held output with both switches on and with both off, and of the filter alone."""
    lines = [
        f"lethe noise bench pump and filter, {ctx.corner}, code {code}, range {pump_range}",
        ctx.includes(),
        "* the default sparse solver, because KLU breaks .noise",
        ".option sparse",
        "vsup vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "vgnd vss 0 0",
        blocks.level("en", 1),
        "xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias",
        *blocks.bias_loads(ring=True),
        *blocks.levels("code", code, 6),
        blocks.level("range", pump_range),
        *[blocks.level(node, bit) for node, bit in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0))],
        f"xcp vdd vss up upb dn dnb {blocks.bus('code', 6)} range ib_cp out lethe_cp",
        "cw_ibcp ib_cp vss 10f",
        f"vhold hold 0 dc {volts:.5f} ac 1",
        f"rhold hold out {HOLD_OHMS} noisy=0",
        "* the filter alone, its floating node set by a noiseless 1 TOhm resistor",
        blocks.level("preset", 0),
        "xlpf vdd vss fvctrl preset lethe_lpf",
        f"vfilter fbias 0 dc {volts:.5f} ac 1",
        "rfilter fbias fvctrl 1e12 noisy=0",
    ]
    body = ["set sqrnoise", "set filetype=binary",
            f"noise v(out, hold) vhold {NOISE_GRID} 1", "setplot previous",
            f"write {ctx.workdir / 'pump_on.raw'}", "destroy all"]
    body += [f"alter v{node}_src dc = {value}" for node, value in
             (("up", ctx.vdd), ("upb", 0), ("dn", ctx.vdd), ("dnb", 0))]
    body += [f"noise v(out, hold) vhold {NOISE_GRID} 1", "setplot previous",
             f"write {ctx.workdir / 'pump_off.raw'}", "destroy all",
             f"noise v(fvctrl) vfilter {NOISE_GRID} 1", "setplot previous",
             f"write {ctx.workdir / 'filter.raw'}"]
    return "\n".join(lines + control(body)) + "\n"


def pulse_deck(ctx, volts):
    """Detector, pump and filter from rest with one reference and feedback edge together."""
    lines = [
        *blocks.pump_front(ctx, f"lethe noise bench reset pulse, {ctx.corner}"),
        blocks.edge_train("ref", "ref", [PULSE_EDGE]),
        blocks.edge_train("fb", "fb", [PULSE_EDGE]),
        "* both detector flops clear, as between edges in lock",
        f".ic v(vctrl)={volts:.4f} v(xlpf.zero)={volts:.4f} v(xpfd.reset_b)=0",
        blocks.control_block(ctx, PULSE_EDGE + PULSE_AFTER, PULSE_STEP, ["v(up)", "v(dn)"], "pulse.txt"),
    ]
    return "\n".join(lines) + "\n"


# bench

def fresh(ctx, *names):
    """Remove the outputs a deck will write, so that a run that stops short leaves nothing old behind."""
    for name in names:
        (ctx.workdir / name).unlink(missing_ok=True)


@dataclass
class LockPoint:
    band: int
    volts: float
    kvco: float
    supply_gain: float
    freq: float
    drift: float
    settle: float
    at_preset: dict
    state: dict
    gate_gains: tuple
    gate_shifts: dict


def gate_shifts(ctx, settled, gates, state_nodes):
    """Frequency and mean gate-line shifts (df, dV(pb), dV(nb)) of each gate run against the lock run."""
    means = {}
    for name, item in settled.items():
        wave = measure.read_wrdata(ctx.workdir / f"{name}_state.txt", list(state_nodes))
        edges = run_edges(ctx, item.run)
        means[name] = [cycle_mean(wave["time"], wave[net], edges, item.run.stop) for net in gates]
    base = means["lock"]
    return {label: (settled[f"gate_{label}"].freq - settled["lock"].freq,
                    *[value - reference for value, reference in zip(means[f"gate_{label}"], base)])
            for label in GATE_LINES}


def lock_point(ctx, state_nodes, gates):
    """The band that holds 1 GHz, its control voltage there, its gain, its supply sensitivity and its settled state.

    A bisection over the bands at the preset finds the first that runs below 1 GHz. Of the two that
    bracket it, the band search's pick comes first, and the other serves if the pick cannot reach
    1 GHz inside the control window. Every frequency is a settled one, and a last run at the lock
    voltage keeps the state of state_nodes for the runs that follow. Two more runs at the lock voltage,
    each with a steady current into one of the starvers' gate lines, give the running ring's gain to
    the voltage of each line.
    """
    missing = [net for net in gates if net not in state_nodes]
    if missing:
        raise ValueError(f"the gate lines {', '.join(missing)} are not among the oscillator's inner nets")
    at_preset = {}

    def preset(band):
        if band not in at_preset:
            run = Run(f"preset_band{band}", band, PRESET, ctx.vdd, SETTLE_STOP, SEARCH_STEP)
            at_preset[band] = settled_runs(ctx, f"search{band}_", [run],
                                           f"lethe noise bench band search, {ctx.corner}, band {band}")[run.name].freq
        return at_preset[band]

    first = first_below(preset, BANDS, F_TARGET)
    bracket = {band: preset(band) for band in (first - 1, first) if 0 <= band < BANDS}
    if first == BANDS:
        bracket = {band: preset(band) for band in (BANDS - 2, BANDS - 1)}

    for band in band_order(bracket):
        volts = guess_volts(bracket[band])
        if volts is None:
            continue
        points = {PRESET: bracket[band]}
        offsets = (-GUESS_SPAN, 0.0, GUESS_SPAN)
        for attempt in range(2):
            runs = [Run(f"guess{attempt}_{index}", band, volts + offset, ctx.vdd, SETTLE_STOP, SEARCH_STEP)
                    for index, offset in enumerate(offsets)]
            found = settled_runs(ctx, f"guess{attempt}_", runs,
                                 f"lethe noise bench lock guess, {ctx.corner}, band {band}")
            points.update({run.volts: found[run.name].freq for run in runs})
            crossed = crossing(points, F_TARGET)
            volts = extrapolated(points, F_TARGET)
            if crossed is not None or volts is None:
                break
            # one more point beyond the measured ones, where the slope at that end puts 1 GHz
            offsets = (0.0,)
        if crossed is not None:
            volts = crossed
            break
    else:
        raise SimulationError("no band reaches 1 GHz inside the control window: at the preset "
                              + ", ".join(f"band {band} {freq / 1e6:.0f} MHz" for band, freq in at_preset.items()))

    step = 1 / (50 * F_TARGET)
    runs = [Run("gain_low", band, volts - GAIN_STEP, ctx.vdd, SETTLE_STOP, step),
            Run("gain_high", band, volts + GAIN_STEP, ctx.vdd, SETTLE_STOP, step),
            Run("supply_low", band, volts, ctx.vdd - SUPPLY_STEP, SETTLE_STOP, step),
            Run("supply_high", band, volts, ctx.vdd + SUPPLY_STEP, SETTLE_STOP, step),
            Run("centre", band, volts, ctx.vdd, SETTLE_STOP, step)]
    found = settled_runs(ctx, "gain", runs, f"lethe noise bench gain and supply, {ctx.corner}, band {band}")
    freqs = {name: item.freq for name, item in found.items()}
    kvco = (freqs["gain_high"] - freqs["gain_low"]) / (2 * GAIN_STEP)
    if kvco <= 0:
        raise SimulationError(f"band {band} has no positive gain at {volts:.3f} V")
    if abs(freqs["centre"] / F_TARGET - 1) > LOCK_TOLERANCE:
        raise SimulationError(f"band {band} runs {freqs['centre'] / 1e6:.1f} MHz at the interpolated {volts:.4f} V")
    v_lock = volts + (F_TARGET - freqs["centre"]) / kvco
    gain = supply_gain(freqs["supply_low"], freqs["supply_high"], SUPPLY_STEP)

    last = Run("lock", band, float(v_lock), ctx.vdd, found["centre"].run.stop, step, keep_state=True)
    sensed = [dataclasses.replace(last, name=f"gate_{label}", inject=((net, GATE_CURRENTS[label]),))
              for label, net in zip(GATE_LINES, gates)]
    settled = settled_runs(ctx, "lock", [last, *sensed], f"lethe noise bench lock point, {ctx.corner}, band {band}",
                           state_nodes)
    locked = settled["lock"]
    if abs(locked.freq / F_TARGET - 1) > LOCK_TOLERANCE:
        raise SimulationError(f"band {band} runs {locked.freq / 1e6:.1f} MHz at the lock point {v_lock:.4f} V")
    state = run_state(ctx, locked.run, state_nodes)
    shifts = gate_shifts(ctx, settled, gates, state_nodes)
    try:
        gains = gate_gains(shifts["pb"], shifts["nb"])
    except ValueError as error:
        raise SimulationError(f"the gate-line runs: {error}") from error
    return LockPoint(band, float(v_lock), float(kvco), float(gain), locked.freq, locked.drift, locked.run.stop,
                     at_preset, state, gains, shifts)


def first_below(frequency, count, target):
    """The first of count bands, fastest first, whose frequency(band) lies below target, or count if none does.

    The search halves the span each time, so it asks for about log2(count) bands.
    """
    low, high = 0, count
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) < target:
            high = middle
        else:
            low = middle + 1
    return low


def guess_volts(at_preset):
    """Middle of three points about the voltage that a typical gain puts at 1 GHz, or None out of the window."""
    volts = PRESET + (F_TARGET / at_preset - 1) / GUESS_GAIN
    if volts < WINDOW[0] - GUESS_SPAN or volts > WINDOW[1] + GUESS_SPAN:
        return None
    return float(np.clip(volts, WINDOW[0] + GUESS_SPAN, WINDOW[1] - GUESS_SPAN))


def extrapolated(points, target):
    """Voltage a little past the one where the end segment of {volts: freq} reaches target, or None outside the window."""
    volts = np.array(sorted(points))
    freqs = np.array([points[value] for value in volts])
    pair = slice(-2, None) if target > freqs[-1] else slice(0, 2)
    slope = np.diff(freqs[pair])[0] / np.diff(volts[pair])[0]
    if slope <= 0:
        return None
    guess = volts[pair][0] + (target - freqs[pair][0]) / slope
    guess += 0.02 if target > freqs[-1] else -0.02
    return float(guess) if WINDOW[0] <= guess <= WINDOW[1] else None


def crossing(points, target):
    """Voltage at which a rising tuning curve, given as {volts: freq}, passes target, or None outside it."""
    volts = np.array(sorted(points))
    freqs = np.array([points[value] for value in volts])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError("the tuning curve does not rise: " + ", ".join(
            f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in zip(volts, freqs)))
    if not freqs[0] <= target <= freqs[-1]:
        return None
    return float(np.interp(target, freqs, volts))


@dataclass
class Devices:
    ring: dict
    bias: list
    pump: list
    filter: list
    described: dict
    stages: list
    inner: list
    gates: list

    def paths(self, *classes):
        return [path for path, kind in self.ring.items() if kind in classes]


def find_devices(ctx):
    """The ring's devices by class, and the bias cell's, pump's and filter's, from the netlist by rule."""
    text = ctx.netlist.read_text() + (spice.ROOT / "spice" / "lethe_vco.spice").read_text()
    cells = subcircuits(text)
    flat = flatten(cells, "lethe_vco", "xvco")
    stages, phases = ring_nets(flat)
    ring_classes = classify(flat.devices, stages, phases, {"vdd", "vss"})
    groups = [flatten(cells, cell, prefix).devices
              for cell, prefix in (("lethe_bias", "xbias"), ("lethe_cp", "xcp"), ("lethe_lpf", "xlpf"))]
    described = {device.path: describe(device) for device in flat.devices + groups[0]}
    inner = sorted({node for device in flat.devices for node in device.nodes if node.startswith("xvco.")})
    return Devices(ring_classes, *[[device.path for device in group if noisy(device)] for group in groups],
                   described, stages, inner, gate_nets(flat))


def describe(device):
    """A device as its model, its terminals without the instance path, and its size."""
    cell_path = device.path.rsplit(".", 1)[0] + "."
    nodes = [node[len(cell_path):] if node.startswith(cell_path) else node for node in device.nodes]
    terminals = dict(zip("dgsb", nodes)) if _gate(device) else dict(zip("ab", nodes))
    return " ".join([device.model.replace("sky130_fd_pr__", ""),
                     *[f"{key}={value}" for key, value in terminals.items()], device.size]).strip()


@dataclass
class StageNoise:
    offsets: np.ndarray
    white: dict
    flicker: dict
    caps: np.ndarray
    q_max: float


def stage_noise(ctx, lock, isf, devices):
    """Cyclostationary phase noise of every stage and bank device from .noise at held instants."""
    groups = [[(index, isf.held[index], {node: float(values[index]) for node, values in isf.inner_held.items()})
               for index in range(deck, INSTANTS, INSTANT_DECKS)] for deck in range(INSTANT_DECKS)]
    decks = {f"instants{deck}": instants_deck(ctx, f"instants{deck}", lock.band, lock.volts, group, devices.stages)
             for deck, group in enumerate(groups)}
    outputs = [f"instant{index}_s{node}.raw" for index in range(INSTANTS) for node in range(3)]
    fresh(ctx, *outputs, *[f"instant{index}_cap.txt" for index in range(INSTANTS)])
    spice.run_many(ctx.workdir, decks, WORKERS)

    paths = devices.paths("stage", "bank")
    spectra = [[device_noise(*read_raw(ctx.workdir / f"instant{index}_s{node}.raw"), paths)
                for index in range(INSTANTS)] for node in range(3)]
    freqs = spectra[0][0].freqs
    if any(not np.allclose(item.freqs, freqs) for row in spectra for item in row):
        raise SimulationError("the held-node runs differ in their frequencies")
    at_f0 = int(np.argmin(np.abs(np.log(freqs / isf.freq))))
    keep = freqs <= 1e8
    offsets = freqs[keep]

    caps = []
    for index in range(INSTANTS):
        data = np.loadtxt(ctx.workdir / f"instant{index}_cap.txt", ndmin=2)
        if data.shape != (1, 3) or not np.all(np.isfinite(data)):
            raise SimulationError(f"node capacitance at instant {index} not readable")
        caps.append(-data[0, 2] / (2 * np.pi * data[0, 0]))
    caps = np.array(caps)
    q_max = charge_swing(isf.held[:, 0], caps, *isf.swing)

    delays = [0.0] + list(isf.delays)
    sensitivity = np.array([isf.isf.shifted(delay).at(isf.instants) for delay in delays])
    scale = HOLD_OHMS ** 2
    white, flicker = {}, {}
    for path in paths:
        w = np.array([[spectra[node][index].white[path][at_f0] for index in range(INSTANTS)]
                      for node in range(3)]) / scale
        f = np.array([[spectra[node][index].flicker[path][keep] for index in range(INSTANTS)]
                      for node in range(3)]) / scale
        white[path], flicker[path] = stage_phase_noise(offsets, sensitivity, w, f)
    return StageNoise(offsets, white, flicker, caps, q_max)


@dataclass
class BiasNoise:
    offsets: np.ndarray
    pn: dict
    volts_psd: np.ndarray
    rest: list
    kvco: float


def referred_to_vctrl(freq_psd, kvco, held_gain, tolerance=KVCO_AGREEMENT):
    """A frequency noise in Hz^2/Hz as a control-voltage noise in V^2/Hz, through the measured gain kvco.

    held_gain is the .noise gain from vctrl to the same frequency output in Hz/V, which must agree
    with kvco within tolerance, or the gate-line gains do not describe the running ring.
    """
    kvco = measure._scalar(kvco, "kvco", positive=True)
    held_gain = measure._scalar(held_gain, "held_gain", positive=True)
    if abs(held_gain / kvco - 1) > tolerance:
        raise ValueError(f"the held ring's gain from vctrl is {held_gain / 1e6:.1f} MHz/V through its gate lines, "
                         f"against {kvco / 1e6:.1f} MHz/V measured, more than {100 * tolerance:g} % apart")
    freq_psd = measure._series(freq_psd, "freq_psd")
    if np.any(freq_psd < 0):
        raise ValueError("a noise spectrum is negative")
    return freq_psd / kvco ** 2


def bias_noise(ctx, lock, devices):
    """Phase noise of the ring's bias and starving path and of the bias cell, referred to vctrl.

    Each device's noise reaches the ring's frequency through the gate lines, with the running ring's
    gain to each line, and is referred to vctrl through the measured oscillator gain.
    """
    fresh(ctx, "bias.raw", "bias_rest.txt")
    spice.run(ctx.workdir, "bias", bias_deck(ctx, lock.band, lock.volts, devices.stages, devices.gates,
                                             lock.gate_gains))
    try:
        rest = [float(word) for word in (ctx.workdir / "bias_rest.txt").read_text().split()]
    except (OSError, ValueError) as error:
        raise SimulationError("the ring's resting stage voltages are not readable") from error
    if len(rest) != 3 or not all(0 < value < ctx.vdd for value in rest):
        raise SimulationError(f"the ring rests at {rest} V, not inside the supply")
    paths = devices.paths("bias") + devices.bias
    spectra = device_noise(*read_raw(ctx.workdir / "bias.raw"), paths)
    keep = spectra.freqs <= 1e8
    offsets = spectra.freqs[keep]
    held_gain = float(np.sqrt(spectra.gain[0])) / FREQ_SCALE
    pn, total = {}, np.zeros_like(offsets)
    for path in paths:
        freq_psd = (spectra.white[path] + spectra.flicker[path])[keep] / FREQ_SCALE ** 2
        try:
            volts_psd = referred_to_vctrl(freq_psd, lock.kvco, held_gain)
        except ValueError as error:
            raise SimulationError(str(error)) from error
        total += volts_psd
        pn[path] = modulation_phase_noise(offsets, lock.kvco, volts_psd)
    return BiasNoise(offsets, pn, total, rest, held_gain)


def reset_pulse(ctx, volts):
    """Time for which the up and down switches are on when reference and feedback edges come together.

    The two pulses start apart by the detector's input skew and end together. In lock the loop
    moves the feedback edge until their charges match, so each lasts about their mean.
    """
    fresh(ctx, "pulse.txt")
    spice.run(ctx.workdir, "pulse", pulse_deck(ctx, volts))
    wave = measure.read_wrdata(ctx.workdir / "pulse.txt", ["up", "dn"])
    widths = [blocks.pulse_widths(wave["time"], wave[node], ctx.vdd / 2, PULSE_EDGE, PULSE_EDGE + PULSE_AFTER / 2)
              for node in ("up", "dn")]
    if any(len(found) != 1 for found in widths):
        raise SimulationError(f"{len(widths[0])} up and {len(widths[1])} down pulses after the edge, one each expected")
    return float(np.mean([found[0] for found in widths]))


@dataclass
class LoopNoise:
    offsets: np.ndarray
    pump_on_white: np.ndarray
    pump_on_flicker: np.ndarray
    pump_off: np.ndarray
    filter: np.ndarray
    code: int
    range: int
    in_range: bool


def loop_parts_noise(ctx, lock, icp, devices):
    """The pump's current noise with both switches on and with both off, and the filter's voltage noise."""
    pump_range, code, in_range = pump_setting(icp)
    names = ("pump_on.raw", "pump_off.raw", "filter.raw")
    fresh(ctx, *names)
    spice.run(ctx.workdir, "loop_parts", loop_parts_deck(ctx, lock.volts, code, pump_range))
    pump_paths = devices.pump + devices.bias
    on = device_noise(*read_raw(ctx.workdir / names[0]), pump_paths)
    off = device_noise(*read_raw(ctx.workdir / names[1]), pump_paths)
    lpf = device_noise(*read_raw(ctx.workdir / names[2]), devices.filter)
    keep = on.freqs <= 1e8
    scale = HOLD_OHMS ** 2
    return LoopNoise(
        on.freqs[keep],
        sum(on.white[path] for path in pump_paths)[keep] / scale,
        sum(on.flicker[path] for path in pump_paths)[keep] / scale,
        sum(off.white[path] + off.flicker[path] for path in pump_paths)[keep] / scale,
        sum(lpf.white[path] + lpf.flicker[path] for path in devices.filter)[keep],
        code, pump_range, in_range)


# figures

RING_SOURCES = ("ring_stage", "ring_bank", "ring_bias", "bias_cell")
SOURCES = RING_SOURCES + ("pump", "filter", "reference")


def ring_parts(stage, bias, devices):
    """Free-running L(f) of every ring device, and their sums by source."""
    if not np.allclose(stage.offsets, bias.offsets):
        raise ValueError("the stage and bias spectra differ in their frequencies")
    classes = {"stage": "ring_stage", "bank": "ring_bank", "bias": "ring_bias"}
    per_device = {path: stage.white[path] + stage.flicker[path] for path in stage.white}
    per_device.update(bias.pn)
    sources = {name: np.zeros_like(stage.offsets) for name in RING_SOURCES}
    for path, pn in per_device.items():
        sources[classes[devices.ring[path]] if path in devices.ring else "bias_cell"] += pn
    return per_device, sources


def pll_phase_noise(grid, offsets, ring_pn, pump_psd, filter_psd, loop):
    """L(f) at the output on grid from each ring source in ring_pn, the pump, the filter and the reference."""
    kvco, icp, n, r, c1, c2 = loop
    transfer = closed_loop(grid, kvco, icp, n, r, c1, c2)
    error = np.abs(1 - transfer) ** 2
    through = np.abs(transfer) ** 2
    out = {name: loglog(grid, offsets, pn) * error for name, pn in ring_pn.items()}
    out["pump"] = loglog(grid, offsets, pump_psd) * (2 * np.pi * n / icp) ** 2 * through / 2
    out["filter"] = kvco ** 2 * loglog(grid, offsets, filter_psd) / grid ** 2 * error / 2
    out["reference"] = reference_phase_noise(grid) * n ** 2 * through
    return out


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return result.stdout.strip() + (" with local changes" if dirty else "")


def plot(path, ctx, grid, output, free, offsets):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for name in SOURCES:
        axes.semilogx(grid, 10 * np.log10(np.maximum(output[name], 1e-30)), linewidth=1, label=name.replace("_", " "))
    axes.semilogx(grid, 10 * np.log10(sum(output.values())), color="black", linewidth=1.5, label="total in lock")
    inside = (offsets >= grid[0]) & (offsets <= grid[-1])
    axes.semilogx(offsets[inside], 10 * np.log10(free[inside]), color="black", linestyle="--", linewidth=1,
                  label="ring free-running")
    axes.set_xlim(grid[0], grid[-1])
    axes.set_ylim(-170, -40)
    axes.set_xlabel("offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, frameon=False, ncol=2, loc="lower left")
    axes.set_title(f"lethe-clock phase noise by source, {ctx.corner}\n"
                   f"python3 -m lethe noise, {commit()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


NOTES = (
    "ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure "
    "here is an estimate from simulated sensitivities and device noise (model).",
    "Included: the ring's stage and starver devices and its bank switches (ISF from charge kicks and .noise at "
    "held instants), the ring's bias and starving path and the bias cell (.noise of the frequency through the starvers' "
    "gate lines, with the running ring's gain to each line), the pump with its bias, the filter's devices, and the reference as the plan assumes it "
    "(-140 dBc/Hz at 10 kHz falling 10 dB a decade to a -155 dBc/Hz floor).",
    "Left out: the detector, the divider, the phase buffers and the supply; the ring's supply sensitivity is "
    "printed on its own.",
)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe noise")
    parser.add_argument("--plot", type=Path, help="draw the phase noise by source into this PNG")
    parser.add_argument("--cross-check", action="store_true",
                        help="compare the estimate for one bias-path device with a transient that injects its noise")
    parser.add_argument("--device", help="the device for --cross-check, by default the one with most phase noise")
    parser.add_argument("--record-us", type=float, default=1.0,
                        help="the length of the --cross-check transients; 0 gives the steady gains alone")
    args = parser.parse_args()

    ctx = context()
    if args.cross_check:
        from lethe import noise_check
        if args.record_us != 0 and args.record_us < 2 * noise_check.SEGMENT * 1e6:
            parser.error(f"the record must hold two segments of {noise_check.SEGMENT * 1e6:g} us")
        return noise_check.main(ctx, args.device, args.record_us * 1e-6)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        devices = find_devices(ctx)
        with ThreadPoolExecutor(WORKERS) as pool:
            filter_run = pool.submit(blocks.fit_filter, ctx)
            lock = lock_point(ctx, devices.inner, devices.gates)
            lpf, _ = filter_run.result()
        icp = pump_current_for(BANDWIDTH, lock.kvco, N_DIV, lpf.r, lpf.c1, lpf.c2)
        isf = isf_runs(ctx, lock, devices.stages, devices.inner)
        if abs(isf.freq / F_TARGET - 1) > LOCK_TOLERANCE:
            raise SimulationError(f"the ISF runs oscillate at {isf.freq / 1e6:.1f} MHz, not at the lock point")
        if abs(isf.drift) > SETTLE_TOLERANCE:
            raise SimulationError(f"the ISF runs' frequency still moves by {100 * isf.drift:+.3f} % in their last "
                                  f"{SETTLE_WINDOW * 1e9:.0f} ns")
        stage = stage_noise(ctx, lock, isf, devices)
        with ThreadPoolExecutor(WORKERS) as pool:
            bias_run = pool.submit(bias_noise, ctx, lock, devices)
            pulse_run = pool.submit(reset_pulse, ctx, lock.volts)
            loop_run = pool.submit(loop_parts_noise, ctx, lock, icp, devices)
            bias, pulse, loop = bias_run.result(), pulse_run.result(), loop_run.result()
    except (SimulationError, ValueError, OSError) as error:
        print(f"noise bench failed at {ctx.corner}: {error}")
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    try:
        figures, output, grid, free, largest = evaluate(ctx, lock, lpf, icp, isf, stage, bias, loop, pulse, devices)
    except ValueError as error:
        print(f"noise bench failed at {ctx.corner}: {error}")
        return 1
    for note in NOTES:
        print(note)
    report(figures)
    print("largest ring devices, by their share of the square of jitter_ps:")
    print("\n".join(largest))
    if args.plot:
        plot(args.plot, ctx, grid, output, free, stage.offsets)
    report({"noise_cpu_s": cpu})
    return 0


def evaluate(ctx, lock, lpf, icp, isf, stage, bias, loop, pulse, devices):
    f0 = F_TARGET
    loop_values = (lock.kvco, icp, N_DIV, lpf.r, lpf.c1, lpf.c2)
    duty = pulse * F_REF
    pump_psd = pump_noise(loop.pump_on_white, loop.pump_on_flicker, loop.pump_off, duty)
    per_device, ring_pn = ring_parts(stage, bias, devices)
    free = sum(ring_pn.values())

    grid = jitter_grid(JITTER_POINTS)
    output = pll_phase_noise(grid, stage.offsets, ring_pn, pump_psd, loop.filter, loop_values)
    total = sum(output.values())
    jitter = jitter_seconds(grid, total, f0)
    fine = jitter_grid(2 * JITTER_POINTS)
    finer = jitter_seconds(fine, sum(pll_phase_noise(fine, stage.offsets, ring_pn, pump_psd, loop.filter,
                                                     loop_values).values()), f0)

    figures = {"band": lock.band, "vctrl_lock_v": lock.volts, "kvco_mhz_per_v": lock.kvco / 1e6,
               "lpf_r_kohm": lpf.r / 1e3, "lpf_c1_pf": lpf.c1 * 1e12, "lpf_c2_pf": lpf.c2 * 1e12,
               "icp_ua": icp * 1e6, "pump_code": loop.code, "pump_range": loop.range,
               "bandwidth_mhz": bandwidth(*loop_values) / 1e6,
               "peaking_db": 20 * np.log10(np.max(np.abs(closed_loop(grid, *loop_values)))),
               "reset_pulse_ps": pulse * 1e12,
               "lock_freq_mhz": lock.freq / 1e6, "settle_ns": lock.settle * 1e9,
               "gate_gain_pb_mhz_per_v": lock.gate_gains[0] / 1e6, "gate_gain_nb_mhz_per_v": lock.gate_gains[1] / 1e6,
               "gate_pb_run_khz": lock.gate_shifts["pb"][0] / 1e3, "gate_nb_run_khz": lock.gate_shifts["nb"][0] / 1e3,
               "bias_held_gain_mhz_per_v": bias.kvco / 1e6,
               "settle_drift_pct": 100 * lock.drift, "isf_drift_pct": 100 * isf.drift,
               "isf_freq_mhz": isf.freq / 1e6, "isf_kicks": isf.isf.phases.size,
               "isf_gamma_rms": isf.isf.rms * stage.q_max, "isf_gamma_dc": isf.isf.dc * stage.q_max,
               "isf_qmax_fc": stage.q_max * 1e15, "isf_linearity_pct": 100 * isf_deviation(isf.isf, isf.half),
               "isf_unsettled_ps": isf.unsettled * 1e12,
               "stage_delay_s1": isf.delays[0], "stage_delay_s2": isf.delays[1]}
    for offset in PN_OFFSETS:
        label = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
        figures[f"pn_{label}_dbc"] = 10 * np.log10(loglog([offset], stage.offsets, free)[0])
    figures["vctrl_noise_1mhz_uv"] = np.sqrt(loglog([1e6], bias.offsets, bias.volts_psd)[0]) * 1e6
    figures["jitter_ps"] = jitter * 1e12
    for name in SOURCES:
        part = jitter_seconds(grid, output[name], f0)
        figures[f"jitter_{name}_ps"] = part * 1e12
        figures[f"share_{name}_pct"] = 100 * (part / jitter) ** 2
    figures["jitter_grid_change_pct"] = 100 * (finer / jitter - 1)

    def error(tone):
        return float(np.abs(1 - closed_loop([tone], *loop_values))[0])

    figures["supply_mhz_per_v"] = lock.supply_gain / 1e6
    figures["supply_ps_per_mv"] = tone_jitter(lock.supply_gain, SUPPLY_TONE[1], SUPPLY_TONE[0], f0,
                                              error(SUPPLY_TONE[0])) * 1e12
    figures["supply_spur_dbc_per_mv"] = tone_spur_dbc(lock.supply_gain, SUPPLY_RIPPLE[1], SUPPLY_RIPPLE[0],
                                                      error(SUPPLY_RIPPLE[0]))
    error = np.abs(1 - closed_loop(grid, *loop_values)) ** 2
    shares = {path: 100 * (jitter_seconds(grid, loglog(grid, stage.offsets, pn) * error, f0) / jitter) ** 2
              for path, pn in per_device.items()}
    largest = [f"  {path} ({devices.described.get(path, 'unknown')}): {shares[path]:.1f} %"
               for path in sorted(shares, key=shares.get, reverse=True)[:LARGEST]]
    return figures, output, grid, free, largest
