import bisect
import math
import random
from dataclasses import asdict, dataclass, field, fields

import numpy as np

F_REF = 50e6
BANDS = 8
FINE_STATES = 6
JOHNSON_STATES = 16
GRAY_STATES = 32
COUNT_MODULUS = JOHNSON_STATES * GRAY_STATES

# {ph2, ph1, ph0} of fine states 0 to 5, state 0 starting at the rising edge of ph0
FINE_BITS = (0b011, 0b001, 0b101, 0b100, 0b110, 0b010)

# gauss-legendre nodes and weights on [0, 1]
_GAUSS = tuple((0.5 + 0.5 * x, 0.5 * w) for x, w in (
    (-0.906179845938664, 0.236926885056189), (-0.538469310105683, 0.478628670499366),
    (0.0, 0.568888888888889), (0.538469310105683, 0.478628670499366),
    (0.906179845938664, 0.236926885056189)))


def johnson_pattern(state):
    if state <= 8:
        return (1 << state) - 1
    return 0xFF & ~((1 << (state - 8)) - 1)


def gray_code(value):
    return value ^ (value >> 1)


# block parameters

@dataclass
class Tuning:
    """Frequency of one band against vctrl: a monotone cubic through measured points, straight beyond them."""
    volts: list
    freqs: list
    # starts of the six fine states in fractions of a period after the rising ph0, when measured
    thresholds: list = None

    def __post_init__(self):
        x = [float(v) for v in self.volts]
        y = [float(f) for f in self.freqs]
        if len(x) < 2 or len(x) != len(y):
            raise ValueError("a tuning curve needs at least two points of volts and freqs")
        if any(b <= a for a, b in zip(x, x[1:])):
            raise ValueError("tuning volts must be strictly increasing")
        if not all(math.isfinite(v) for v in x + y):
            raise ValueError("tuning curve holds a non-finite value")
        self.volts, self.freqs = x, y
        secants = [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]
        slopes = [secants[0]]
        for i in range(1, len(x) - 1):
            if secants[i - 1] * secants[i] <= 0:
                slopes.append(0.0)
            else:
                h0, h1 = x[i] - x[i - 1], x[i + 1] - x[i]
                w0, w1 = 2 * h1 + h0, h1 + 2 * h0
                slopes.append((w0 + w1) / (w0 / secants[i - 1] + w1 / secants[i]))
        slopes.append(secants[-1])
        self._slopes = slopes
        # a starved ring still runs on its fixed bias, so the curve never reaches zero
        self._floor = 0.05 * min(abs(f) for f in y)

    def raw(self, v):
        x, y, d = self.volts, self.freqs, self._slopes
        if v <= x[0]:
            return y[0] + d[0] * (v - x[0])
        if v >= x[-1]:
            return y[-1] + d[-1] * (v - x[-1])
        i = bisect.bisect_right(x, v) - 1
        h = x[i + 1] - x[i]
        t = (v - x[i]) / h
        t2 = t * t
        t3 = t2 * t
        return ((2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * d[i]
                + (-2 * t3 + 3 * t2) * y[i + 1] + (t3 - t2) * h * d[i + 1])

    def frequency(self, v):
        return max(self.raw(v), self._floor)

    def gain(self, v, dv=1e-4):
        return (self.raw(v + dv) - self.raw(v - dv)) / (2 * dv)

    def voltage(self, frequency):
        """Control voltage for a frequency, by bisection over a wide span."""
        low, high = self.volts[0] - 2.0, self.volts[-1] + 2.0
        rising = self.freqs[-1] > self.freqs[0]
        for _ in range(80):
            middle = 0.5 * (low + high)
            if (self.raw(middle) < frequency) == rising:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Pump:
    """Up and down currents per code step at range 1 and the preset voltage, with measured shapes.

    The per-step current at other codes follows codes and up_codes (ratios to up_per_code), range 0
    scales it by range_ratio, and the control voltage by volts and up_volts. The static charge at
    zero phase error, after the mismatch of the reset pulse, is offset_charge or offset_volts.
    """
    up_per_code: float
    down_per_code: float
    range_ratio: float = 0.5
    reset_delay: float = 0.0
    offset_charge: float = 0.0
    # the control voltage at which the up or down source runs out of headroom
    v_high: float = 1.6
    v_low: float = 0.15
    down_range_ratio: float = None
    codes: list = None
    up_codes: list = None
    down_codes: list = None
    volts: list = None
    up_volts: list = None
    down_volts: list = None
    offset_volts: list = None

    def __post_init__(self):
        for names in (("codes", "up_codes", "down_codes"), ("volts", "up_volts", "down_volts")):
            tables = [getattr(self, name) for name in names]
            if any(table is not None for table in tables):
                if any(table is None or len(table) != len(tables[0]) for table in tables):
                    raise ValueError(f"{', '.join(names)} must be given together, of one length")
                if any(b <= a for a, b in zip(tables[0], tables[0][1:])):
                    raise ValueError(f"{names[0]} must increase")
        if self.offset_volts is not None and (self.volts is None or len(self.offset_volts) != len(self.volts)):
            raise ValueError("offset_volts needs volts of the same length")

    def currents(self, code, range_bit, v=None):
        up, down = self.up_per_code * code, self.down_per_code * code
        if self.codes is not None:
            up *= np.interp(code, self.codes, self.up_codes)
            down *= np.interp(code, self.codes, self.down_codes)
        if not range_bit:
            up *= self.range_ratio
            down *= self.range_ratio if self.down_range_ratio is None else self.down_range_ratio
        if self.volts is not None and v is not None:
            up *= np.interp(v, self.volts, self.up_volts)
            down *= np.interp(v, self.volts, self.down_volts)
        return float(up), float(down)

    def static_charge(self, v=None):
        if self.offset_volts is not None and v is not None:
            return float(np.interp(v, self.volts, self.offset_volts))
        return self.offset_charge


@dataclass
class Filter:
    r: float
    c1: float
    c2: float
    v_preset: float = 0.83
    r_source: float = 5e3
    r_switch: float = 1e3


@dataclass
class Capture:
    strobe_delay: float = 0.5e-9
    dither_delays: list = field(default_factory=lambda: [25e-12 * code for code in range(16)])
    thresholds: list = field(default_factory=lambda: [state / FINE_STATES for state in range(FINE_STATES)])
    seam: float = 1 / 12
    # periods past the last rising ph0 edge before the strobe that the rising copy holds
    rising_lag: int = 2
    stale_gray_states: int = 1
    late_periods: int = 4
    leak_time: float = 200e-9

    def __post_init__(self):
        if len(self.dither_delays) != 16:
            raise ValueError("the capture needs 16 dither delays")
        if len(self.thresholds) != FINE_STATES or any(b <= a for a, b in zip(self.thresholds, self.thresholds[1:])):
            raise ValueError("the capture needs six increasing fine thresholds")
        if self.thresholds[-1] - self.thresholds[0] >= 1:
            raise ValueError("the fine thresholds must lie within one period")


@dataclass
class ModelParameters:
    bands: list
    divider_delay: float
    pump: Pump
    filter: Filter
    capture: Capture = field(default_factory=Capture)
    f_ref: float = F_REF
    bias_start: float = 1e-6
    wander_rms: float = 12e-12
    wander_corner: float = 2.5e6

    def __post_init__(self):
        self.bands = [band if isinstance(band, Tuning) else Tuning(**band) for band in self.bands]
        if len(self.bands) != BANDS:
            raise ValueError(f"the oscillator needs {BANDS} tuning curves, got {len(self.bands)}")
        for name, kind in (("pump", Pump), ("filter", Filter), ("capture", Capture)):
            value = getattr(self, name)
            if isinstance(value, dict):
                setattr(self, name, kind(**value))

    def to_dict(self):
        data = asdict(self)
        data["bands"] = [{"volts": band.volts, "freqs": band.freqs} for band in self.bands]
        return data

    @classmethod
    def from_dict(cls, data):
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown model parameters: {', '.join(sorted(unknown))}")
        return cls(**data)

    @classmethod
    def plan(cls):
        """The plan's loop: bands 10 % apart, +/- 26 % of tuning over the window, 2.5 MHz at code 32."""
        volts = [0.35, 0.6, 0.83, 1.05, 1.30]
        bands = []
        for band in range(BANDS):
            centre = 1150e6 * 0.9 ** band
            bands.append(Tuning(volts, [centre * (1 + 0.55 * (v - 0.83) - 0.05 * (v - 0.83) ** 2) for v in volts]))
        return cls(bands=bands, divider_delay=300e-12,
                   pump=Pump(up_per_code=1.5e-6, down_per_code=1.5e-6, reset_delay=300e-12),
                   filter=Filter(r=10e3, c1=31.7e-12, c2=3.3e-12))


# filter

class _FilterMode:
    """Exact solution of the filter for a constant pump current, with or without the preset switches.

    The state is (v1, v2): C1's voltage behind R and the control voltage on C2.
    """

    def __init__(self, filt, preset):
        g = 1 / filt.r
        if preset:
            gs, gt = 1 / filt.r_switch, 1 / filt.r_source
            share = gs / (gt + 2 * gs)
            a = np.array([[-g - gs + gs * share, g + gs * share],
                          [g + gs * share, -g - gs + gs * share]])
            c = np.full(2, gs * gt * filt.v_preset / (gt + 2 * gs))
        else:
            a = np.array([[-g, g], [g, -g]])
            c = np.zeros(2)
        capacitance = np.array([filt.c1, filt.c2])
        a = a / capacitance[:, None]
        c = c / capacitance
        values, vectors = np.linalg.eig(a)
        if np.any(np.abs(values.imag) > 0):
            raise ValueError("the filter has complex modes")
        self.rates = [float(v) if abs(v) > 1e-3 * abs(values).max() else 0.0 for v in values.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.offset = self.inverse @ c
        self.drive = self.inverse @ np.array([0.0, 1 / filt.c2])
        self.out = [[float(self.vectors[row, col]) for col in range(2)] for row in range(2)]

    def solution(self, v1, v2, current):
        z = self.inverse @ np.array([v1, v2])
        w = self.offset + self.drive * current
        return _Trajectory(self.rates, [float(z[0]), float(z[1])], [float(w[0]), float(w[1])], self.out)


class _Trajectory:
    __slots__ = ("rates", "z", "w", "out")

    def __init__(self, rates, z, w, out):
        self.rates, self.z, self.w, self.out = rates, z, w, out

    def modes(self, t):
        values = []
        for rate, z, w in zip(self.rates, self.z, self.w):
            if rate == 0.0:
                values.append(z + w * t)
            else:
                decay = math.exp(rate * t)
                values.append(z * decay + w * (decay - 1) / rate)
        return values

    def v2(self, t):
        m = self.modes(t)
        return self.out[1][0] * m[0] + self.out[1][1] * m[1]

    def voltages(self, t):
        m = self.modes(t)
        return (self.out[0][0] * m[0] + self.out[0][1] * m[1],
                self.out[1][0] * m[0] + self.out[1][1] * m[1])


# the loop

@dataclass
class Controls:
    """The logic's outputs as the analog blocks see them."""
    en: int = 1
    n: int = 20
    band: int = 4
    code: int = 32
    range: int = 1
    preset: int = 0
    count_en: int = 1
    count_rst: int = 0
    dither: int = 0


@dataclass
class Cycle:
    ref: float
    word: int
    take: int
    fb_edges: list
    strobe: float
    count: float
    v1: float
    v2: float
    phase: float


class Loop:
    """Charge-pump loop advanced event by event between reference edges.

    The oscillator phase is in VCO cycles, with the rising edges of ph0 at integers. Between events
    the filter follows its exact solution for the constant pump current, and the phase is the
    integral of the band's tuning curve over the control voltage.
    """

    def __init__(self, params, v1=None, v2=None, phase=0.0, time=0.0, controls=None, seed=1,
                 bias_ready=True, record=False):
        self.p = params
        self.modes = {False: _FilterMode(params.filter, False), True: _FilterMode(params.filter, True)}
        self.c = controls or Controls()
        self.t = time
        self.v1 = params.filter.v_preset if v1 is None else v1
        self.v2 = self.v1 if v2 is None else v2
        self.phase = phase
        self.bias_ready_at = time if bias_ready and self.c.en else math.inf
        self.fb_target = math.floor(phase) + self.c.n
        self.fb_pending = []
        self.up = self.dn = False
        self.reset_at = math.inf
        self.dither = self.c.dither
        self.period = 1 / params.f_ref
        self.origin = time
        self.ref_index = 0
        self.next_ref = time
        self.last_ref = -math.inf
        self.errors = []
        self.record = record
        self.ref_edges, self.fb_edges, self.cycle_fb = [], [], []
        self.prescaler_reset = bool(self.c.count_rst)
        self.count_base = math.floor(phase)
        self.frozen = 0
        self.gated_at = None if self.c.count_en else time
        self.count_valid = True
        self.rng = random.Random(seed)
        self.wander = 0.0
        self.wander_decay = math.exp(-2 * math.pi * params.wander_corner * self.period)

    # block states

    def running(self):
        return bool(self.c.en) and self.t >= self.bias_ready_at

    def tuning(self):
        return self.p.bands[self.c.band]

    def frequency(self):
        return self.tuning().frequency(self.v2) if self.running() else 0.0

    def current(self):
        if not self.running():
            return 0.0
        pump = self.p.pump
        i_up, i_dn = pump.currents(self.c.code, self.c.range, self.v2)
        up = self.up and self.v2 < pump.v_high
        down = self.dn and self.v2 > pump.v_low
        return (i_up if up else 0.0) - (i_dn if down else 0.0)

    def _clamp(self):
        pump = self.p.pump
        if self.v2 > pump.v_high and self.up:
            self.v2 = pump.v_high
        elif self.v2 < pump.v_low and self.dn:
            self.v2 = pump.v_low

    # evolution between events

    def _gain(self, path, tuning, start, length):
        total = 0.0
        for x, w in _GAUSS:
            total += w * tuning.frequency(path.v2(start + x * length))
        return total * length

    def _evolve(self, duration, stop_phase=math.inf):
        """Advance by duration, or until the phase reaches stop_phase; returns True when it did."""
        if duration <= 0:
            return False
        path = self.modes[bool(self.c.preset)].solution(self.v1, self.v2, self.current())
        if not self.running():
            self.v1, self.v2 = path.voltages(duration)
            self.t += duration
            return False
        tuning = self.tuning()
        swing = abs(path.v2(duration) - self.v2) + abs(path.v2(0.5 * duration) - self.v2)
        pieces = min(32, 1 + int(swing / 0.02))
        length = duration / pieces
        need = stop_phase - self.phase
        gained, start = 0.0, 0.0
        for _ in range(pieces):
            piece = self._gain(path, tuning, start, length)
            if gained + piece >= need:
                target = need - gained
                s = length * target / piece
                for _ in range(20):
                    error = self._gain(path, tuning, start, s) - target
                    step = error / tuning.frequency(path.v2(start + s))
                    s = min(max(s - step, 0.0), length)
                    if abs(step) < 1e-18:
                        break
                self.v1, self.v2 = path.voltages(start + s)
                self._clamp()
                self.phase = stop_phase
                self.t += start + s
                return True
            gained += piece
            start += length
        self.v1, self.v2 = path.voltages(duration)
        self._clamp()
        self.phase += gained
        self.t += duration
        return False

    def advance_to(self, t_end, strobe=None):
        """Process every detector, divider and strobe event up to t_end; returns the strobe's (time, phase)."""
        sampled = None
        while True:
            fb_next = self.fb_pending[0] if self.fb_pending else math.inf
            strobe_next = strobe if strobe is not None and sampled is None else math.inf
            t_next = min(t_end, self.reset_at, fb_next, strobe_next)
            if self.c.en and self.t < self.bias_ready_at < t_next:
                self._evolve(self.bias_ready_at - self.t)
                self.t = self.bias_ready_at
                continue
            if self._evolve(t_next - self.t, self.fb_target):
                self.fb_pending.append(self.t + self.p.divider_delay)
                self.fb_target += self.c.n
                continue
            self.t = t_next
            if fb_next <= t_next:
                self._fb_edge(self.fb_pending.pop(0))
            elif self.reset_at <= t_next:
                self._reset()
            elif strobe_next <= t_next:
                sampled = (self.t, self.phase)
            else:
                return sampled

    def _fb_edge(self, time):
        self.dn = True
        if self.up and self.reset_at == math.inf:
            self.reset_at = time + self.p.pump.reset_delay
        if self.record:
            self.fb_edges.append(time)
        self.cycle_fb.append(time)
        nearest = self.last_ref if time - self.last_ref <= self.next_ref - time else self.next_ref
        self.errors.append((nearest, time - nearest))

    def _reset(self):
        self.up = self.dn = False
        self.reset_at = math.inf
        if self.running():
            self.v2 += self.p.pump.static_charge(self.v2) / self.p.filter.c2

    def ref_edge(self):
        self.up = True
        if self.dn and self.reset_at == math.inf:
            self.reset_at = self.t + self.p.pump.reset_delay
        self.last_ref = self.t
        if self.record:
            self.ref_edges.append(self.t)

    # control changes at a reference edge

    def apply(self, controls):
        old, new = self.c, controls
        if new.en and not old.en:
            self.bias_ready_at = self.t + self.p.bias_start
        if not new.en:
            self.bias_ready_at = math.inf
        if new.count_rst:
            self.prescaler_reset = True
            self.frozen = 0
            self.count_valid = True
            self.gated_at = None if new.count_en else self.t
        elif self.prescaler_reset:
            self.prescaler_reset = False
            self.count_base = math.floor(self.phase)
            self.gated_at = None if new.count_en else self.t
        elif old.count_en and not new.count_en:
            self.frozen = math.floor(self.phase) - self.count_base
            self.gated_at = self.t
        elif new.count_en and not old.count_en:
            if self.t - self.gated_at > self.p.capture.leak_time:
                self.count_valid = False
            self.count_base = math.floor(self.phase) - self.frozen
            self.gated_at = None
        self.c = controls

    # one reference cycle

    def step(self, controls, ref_offset=0.0):
        """Apply the logic's outputs at this reference edge, and run to the next edge.

        The strobe of this edge uses the dither code that the logic held across the edge. ref_offset
        shifts the next reference edge from its nominal time, for a modulated reference.
        """
        self.cycle_fb = []
        if self.t < self.next_ref:
            self.advance_to(self.next_ref)
        self.apply(controls)
        self.ref_edge()
        ref_time = self.t
        strobe = ref_time + self.p.capture.strobe_delay + self.p.capture.dither_delays[self.dither]
        self.ref_index += 1
        self.next_ref = self.origin + self.ref_index * self.period + ref_offset
        strobe_time, strobe_phase = self.advance_to(self.next_ref, strobe)
        self.dither = controls.dither
        word, take, count = self.sample(strobe_time, strobe_phase)
        return Cycle(ref_time, word, take, self.cycle_fb, strobe_time, count, self.v1, self.v2, self.phase)

    # the capture

    def sample(self, time, phase):
        """The capture's word at a strobe: fine phase, rising and falling copies, late Gray copy.

        Returns (word, take, count), count being the prescaler's count at the strobe in VCO cycles,
        without the phase wander that the word carries.
        """
        cap = self.p.capture
        if not (self.c.en and time >= self.bias_ready_at):
            return 0, 0, 0.0
        exact = phase - self.count_base
        if self.p.wander_rms > 0:
            a = self.wander_decay
            self.wander = a * self.wander + math.sqrt(1 - a * a) * self.p.wander_rms * self.rng.gauss(0.0, 1.0)
            phase += self.wander * self.tuning().frequency(self.v2)

        # fine state from the thresholds
        b = self.tuning().thresholds or cap.thresholds
        shifted = phase - b[0]
        within = shifted - math.floor(shifted) + b[0]
        fine = FINE_BITS[bisect.bisect_right(b, within) - 1]

        # each copy may read either count within the seam about its own ph0 edge
        if self.prescaler_reset:
            return fine, 1, 0.0
        if self.gated_at is not None:
            rising = falling = self.frozen
            count = float(self.frozen)
            valid = self.count_valid and time - self.gated_at <= cap.leak_time
        else:
            count = exact
            seen = phase - self.count_base
            rising = math.ceil(seen + self.rng.uniform(-cap.seam, cap.seam)) + cap.rising_lag - 1
            falling = math.ceil(seen - b[3] + self.rng.uniform(-cap.seam, cap.seam)) + 1
            valid = self.count_valid
        if not valid:
            return fine | 0x5A << 3 | 0xA5 << 16, 1, count

        def copy(value):
            value %= COUNT_MODULUS
            johnson = value % JOHNSON_STATES
            block = value // JOHNSON_STATES
            # the gray count settles after the prescaler's wrap, so a copy taken at the wrap reads it stale
            if johnson < cap.stale_gray_states:
                block -= 1
            return johnson_pattern(johnson) | gray_code(block % GRAY_STATES) << 8

        late = gray_code(((rising + cap.late_periods) % COUNT_MODULUS) // JOHNSON_STATES)
        return fine | copy(rising) << 3 | copy(falling) << 16 | late << 29, 1, count


# the first model's interface, kept for the loop bench

@dataclass
class LoopParameters:
    f_ref: float
    n: int
    i_up: float
    i_dn: float
    r: float
    c1: float
    c2: float
    f0: float
    v0: float
    kvco: float
    reset_delay: float = 0.0
    divider_delay: float = 0.0
    v_preset: float = 0.83
    r_source: float = 5e3
    r_switch: float = 1e3

    def gain(self):
        icp = 0.5 * (self.i_up + self.i_dn)
        return icp * 2 * np.pi * self.kvco / (2 * np.pi * self.n * (self.c1 + self.c2))

    def natural_frequency_hz(self):
        return np.sqrt(self.gain()) / (2 * np.pi)

    def damping(self):
        wn = np.sqrt(self.gain())
        return 0.5 * wn * self.r * self.c1

    def model(self):
        volts = [self.v0 - 1.0, self.v0 + 1.0]
        tuning = Tuning(volts, [self.f0 + self.kvco * (v - self.v0) for v in volts])
        return ModelParameters(
            bands=[tuning] * BANDS, divider_delay=self.divider_delay,
            pump=Pump(self.i_up, self.i_dn, 1.0, self.reset_delay),
            filter=Filter(self.r, self.c1, self.c2, self.v_preset, self.r_source, self.r_switch),
            f_ref=self.f_ref, bias_start=0.0, wander_rms=0.0)


class SampledLoop:
    """The loop from a given state: both capacitor voltages, the phase of the feedback and the preset's release.

    params is either LoopParameters (one linear band, one pump current) or ModelParameters with the
    logic's setting in controls (n, band, code and range).
    """

    def __init__(self, params, controls=None):
        if isinstance(params, ModelParameters):
            if controls is None:
                raise ValueError("the measured model needs the logic's setting")
            self.model, self.setting = params, controls
        else:
            self.model = params.model()
            self.setting = Controls(n=params.n, band=0, code=1, range=1)

    def run(self, t_stop, first_ref, first_fb, v1, v2, release=None):
        """Edges of the reference and of the feedback from time 0 to t_stop.

        first_fb places the oscillator phase so that, with no pump current, the first feedback edge
        would fall there. With release given, the preset holds the filter until that time.
        """
        p, c = self.model, self.setting
        f_start = p.bands[c.band].frequency(v2)
        if p.bands[c.band].raw(v2) <= 0:
            raise ValueError("the preset control voltage stops the oscillator")
        held = release is not None and release > 0

        def controls(preset):
            return Controls(en=1, n=c.n, band=c.band, code=c.code, range=c.range, preset=preset, count_en=0)

        phase = c.n - f_start * (first_fb - p.divider_delay)
        loop = Loop(p, v1=v1, v2=v2, phase=phase, controls=controls(int(held)), record=True)
        loop.fb_target = float(c.n)
        loop.next_ref = first_ref
        period = 1 / p.f_ref
        while True:
            boundary = min(loop.next_ref, t_stop)
            if loop.c.preset and release < boundary:
                loop.advance_to(release)
                loop.c = controls(0)
                continue
            loop.advance_to(boundary)
            if boundary >= t_stop:
                break
            loop.ref_edge()
            loop.next_ref += period
        return np.array(loop.ref_edges), np.array(loop.fb_edges), np.array([loop.v1, loop.v2, loop.phase])
