import numpy as np


def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _times(values, name, minimum=1):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, values, name, minimum=2):
    time = _times(time, "time", minimum)
    values = _series(values, name, minimum)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} samples against {time.size} times")
    return time, values


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer")
    if value < 1:
        raise ValueError(f"{name} must be at least 1")
    return int(value)


def _window(time, t_start, t_stop):
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("t_stop must be later than t_start")
    if time is not None and (t_start < time[0] or t_stop > time[-1]):
        raise ValueError("window lies outside the record")
    return t_start, t_stop


def read_wrdata(path, names):
    """Read an ngspice wrdata file of (time, value) column pairs, one pair per name.

    Returns a dict with "time" and one array per name.
    """
    names = list(names)
    if not names or any(not isinstance(name, str) or not name for name in names):
        raise ValueError("names must be a non-empty list of strings")
    if "time" in names or len(set(names)) != len(names):
        raise ValueError("names must be unique and must not be 'time'")
    columns = 2 * len(names)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsable line") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    time = _times(table[:, 0], f"{path} time")
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree")
    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def crossings(time, volts, level, edge):
    """Interpolated times at which volts crosses level on the given edge ('rise' or 'fall')."""
    time, volts = _waveform(time, volts, "volts")
    level = _scalar(level, "level")
    if edge == "rise":
        index = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((volts[:-1] > level) & (volts[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def freq_error_ppm(vco_edges, f_target_hz, t_start, t_stop):
    """Signed error in ppm of the mean frequency of the rising edges inside the window."""
    edges = _times(vco_edges, "vco_edges")
    f_target_hz = _scalar(f_target_hz, "f_target_hz", positive=True)
    t_start, t_stop = _window(None, t_start, t_stop)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 2:
        raise ValueError("fewer than two vco edges inside the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return (frequency / f_target_hz - 1.0) * 1e6


def _nearest(ref_edges, fb_edges):
    ref = _times(ref_edges, "ref_edges", 2)
    fb = _times(fb_edges, "fb_edges")
    half_period = 0.5 * np.median(np.diff(ref))
    fb = fb[(fb >= ref[0] - half_period) & (fb <= ref[-1] + half_period)]
    if fb.size == 0:
        raise ValueError("no feedback edge lies near the reference edges")
    upper = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    lower = upper - 1
    return ref, fb, np.where(fb - ref[lower] <= ref[upper] - fb, lower, upper)


def _pairs(ref_edges, fb_edges):
    ref, fb, nearest = _nearest(ref_edges, fb_edges)
    steps = np.diff(nearest)
    if np.any(steps == 0):
        raise ValueError("two feedback edges pair with one reference edge (cycle slip)")
    return ref[nearest], fb


def phase_errors(ref_edges, fb_edges):
    """Each feedback edge paired with its nearest reference edge.

    Returns (reference edge times, fb - ref in seconds). Feedback edges more than
    half a reference period outside the reference record are dropped, and a
    reference edge claimed by two feedback edges raises ValueError. A reference
    edge that no feedback edge claims is skipped.
    """
    ref, fb = _pairs(ref_edges, fb_edges)
    return ref, fb - ref


def cycle_slips(ref_edges, fb_edges):
    """Reference cycles that the feedback gained (positive) or lost over the record.

    Each slip is a place where two feedback edges pair with one reference edge
    (a gain) or a reference edge has no feedback edge (a loss).
    """
    _, _, nearest = _nearest(ref_edges, fb_edges)
    steps = np.diff(nearest)
    return int(np.sum(steps == 0) - np.sum(steps[steps > 1] - 1))


def unwrapped_phase_errors(ref_edges, fb_edges):
    """fb - ref with the feedback edges taken in order against the reference edges.

    The first feedback edge pairs with its nearest reference edge and every later
    one with the reference edge after the previous one, so a cycle slip shows as
    an error that runs on past half a period instead of a jump. Feedback edges
    beyond the reference record are dropped. Returns (reference edge times, errors).
    """
    ref, fb, nearest = _nearest(ref_edges, fb_edges)
    index = nearest[0] + np.arange(fb.size)
    inside = index < ref.size
    return ref[index[inside]], fb[inside] - ref[index[inside]]


def tail_phase_errors(ref_edges, fb_edges, cycles):
    """Nearest-edge fb - ref of the last cycles feedback edges, which must hold no slip.

    A slip earlier in the record, during acquisition, is allowed.
    """
    cycles = _count(cycles, "cycles")
    ref, fb, nearest = _nearest(ref_edges, fb_edges)
    if fb.size < cycles:
        raise ValueError(f"only {fb.size} paired cycles, {cycles} requested")
    if np.any(np.diff(nearest[-cycles:]) != 1):
        raise ValueError(f"a cycle slip lies within the last {cycles} cycles")
    return ref[nearest[-cycles:]], fb[-cycles:] - ref[nearest[-cycles:]]


def phase_wander_ps(ref_edges, fb_edges, cycles):
    """Peak-to-peak of fb - ref over the last cycles paired feedback edges, in ps."""
    _, error = tail_phase_errors(ref_edges, fb_edges, cycles)
    return float(np.ptp(error) * 1e12)


def count_error(vco_edges, fb_edges, n, cycles):
    """Largest |VCO periods between successive feedback edges - n| over the last cycles intervals.

    The periods of an interval are the rising VCO edges in (fb_k, fb_k+1].
    """
    vco = _times(vco_edges, "vco_edges", 2)
    fb = _times(fb_edges, "fb_edges", 2)
    n = _count(n, "n")
    cycles = _count(cycles, "cycles")
    if fb.size < cycles + 1:
        raise ValueError(f"{cycles} intervals need {cycles + 1} feedback edges, got {fb.size}")
    fb = fb[-(cycles + 1):]
    if vco[0] > fb[0] or vco[-1] < fb[-1] - (fb[-1] - fb[-2]) / n:
        raise ValueError("vco edges do not cover the feedback window")
    counts = np.diff(np.searchsorted(vco, fb, side="right"))
    return int(np.max(np.abs(counts - n)))


def _integral_at(time, current, cumulative, instants):
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    step = instants - time[index]
    slope = (current[index + 1] - current[index]) / (time[index + 1] - time[index])
    return cumulative[index] + step * (current[index] + 0.5 * slope * step)


def _cumulative(time, current):
    segments = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(segments)))


def correction_sign(time, pump_current, ref_edges, fb_edges, threshold=1e-12):
    """Whether the pump's net charge in each reference cycle works against the phase error.

    The charge of a cycle is the integral of pump_current (positive raises vctrl)
    over half a reference period either side of its reference edge, and the error
    is e = t_fb - t_ref. Cycles with |e| <= threshold are ignored. Returns +1 when
    every remaining cycle has charge of the sign of e, -1 when every one has the
    opposite sign, and 0 when no cycle remains or the cycles disagree (a cycle with
    no net charge counts as a disagreement).
    """
    time, current = _waveform(time, pump_current, "pump_current")
    threshold = _scalar(threshold, "threshold")
    if threshold < 0:
        raise ValueError("threshold must not be negative")
    ref, error = phase_errors(ref_edges, fb_edges)
    half_period = 0.5 * np.median(np.diff(_times(ref_edges, "ref_edges", 2)))
    start = ref - half_period
    stop = ref + half_period
    keep = (start >= time[0]) & (stop <= time[-1]) & (np.abs(error) > threshold)
    if not np.any(keep):
        return 0
    cumulative = _cumulative(time, current)
    charge = (_integral_at(time, current, cumulative, stop[keep])
              - _integral_at(time, current, cumulative, start[keep]))
    votes = np.sign(error[keep]) * np.sign(charge)
    if np.all(votes > 0):
        return 1
    if np.all(votes < 0):
        return -1
    return 0


def mean_power_mw(time, current, vdd, t_start, t_stop):
    """Mean supply power over the window in mW, current positive out of the supply."""
    time, current = _waveform(time, current, "current")
    vdd = _scalar(vdd, "vdd", positive=True)
    t_start, t_stop = _window(time, t_start, t_stop)
    cumulative = _cumulative(time, current)
    charge = np.diff(_integral_at(time, current, cumulative, np.array([t_start, t_stop])))[0]
    return vdd * charge / (t_stop - t_start) * 1e3


def settle_time(time_series, values, tolerance):
    """Time after which |values| stays within tolerance.

    The instant is interpolated between the last sample outside and the first
    sample of the settled tail. Raises ValueError when the last sample is outside.
    """
    time, values = _waveform(time_series, values, "values")
    tolerance = _scalar(tolerance, "tolerance", positive=True)
    magnitude = np.abs(values)
    outside = np.flatnonzero(magnitude > tolerance)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("values do not settle within the record")
    fraction = (magnitude[last] - tolerance) / (magnitude[last] - magnitude[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def closed_loop_bandwidth(freqs, magnitude, in_band=None):
    """The -3 dB frequency of a closed-loop transfer from linear magnitude samples.

    The in-band gain is in_band, or the first sample when it is not given, and the
    first fall below it by 3 dB is interpolated in log frequency and dB.
    """
    freqs = _times(freqs, "freqs", 2)
    magnitude = _series(magnitude, "magnitude", 2)
    if magnitude.size != freqs.size:
        raise ValueError("freqs and magnitude differ in length")
    if freqs[0] <= 0 or np.any(magnitude <= 0):
        raise ValueError("freqs and magnitude must be positive")
    reference = magnitude[0] if in_band is None else _scalar(in_band, "in_band", positive=True)
    level = 20 * np.log10(magnitude / reference)
    below = np.flatnonzero(level < -10 * np.log10(2))
    if below.size == 0:
        raise ValueError("magnitude never falls 3 dB below its first sample")
    upper = below[0]
    lower = upper - 1
    target = -10 * np.log10(2)
    fraction = (level[lower] - target) / (level[lower] - level[upper])
    log_f = np.log10(freqs[lower]) + fraction * (np.log10(freqs[upper]) - np.log10(freqs[lower]))
    return float(10 ** log_f)


def tone_response(times, reference, output, freqs):
    """Complex gain from reference to output at each tone, from two records sampled at times.

    Each record is fitted by least squares with a cosine and a sine at every tone, plus an offset
    and a slope that take up drift. The gain is the ratio of the output's phasor to the reference's.
    """
    times = _times(times, "times", 4)
    reference = _series(reference, "reference", 4)
    output = _series(output, "output", 4)
    freqs = _times(freqs, "freqs")
    if reference.size != times.size or output.size != times.size:
        raise ValueError("times, reference and output differ in length")
    if freqs[0] <= 0:
        raise ValueError("tone frequencies must be positive")
    step = np.median(np.diff(times))
    if freqs[-1] >= 0.5 / step:
        raise ValueError("a tone lies above half the sample rate")
    spacing = np.min(np.diff(freqs)) if freqs.size > 1 else freqs[0]
    if (np.ptp(times) + step) * min(spacing, freqs[0]) < 1 - 1e-9:
        raise ValueError("the record is too short to separate the tones")
    centre = times - 0.5 * (times[0] + times[-1])
    omega = 2 * np.pi * freqs[None, :]
    basis = np.hstack([np.cos(omega * times[:, None]), np.sin(omega * times[:, None]),
                       np.ones((times.size, 1)), centre[:, None] / np.ptp(times)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the record is too short to separate the tones")
    coefficients, *_ = np.linalg.lstsq(basis, np.column_stack([reference, output]), rcond=None)
    count = freqs.size
    phasors = coefficients[:count] - 1j * coefficients[count:2 * count]
    if np.any(np.abs(phasors[:, 0]) < 1e-9 * np.max(np.abs(phasors[:, 0]))) or not np.any(phasors[:, 0]):
        raise ValueError("the reference holds no power at one of the tones")
    return phasors[:, 1] / phasors[:, 0]


def count_frequency(times, counts, modulus=None):
    """Frequency over each interval between successive counts of a rising counter.

    With a modulus the counts wrap, and each step is taken modulo it, so a step must stay below
    one modulus. Returns len(counts) - 1 frequencies.
    """
    times = _times(times, "times", 2)
    counts = _series(counts, "counts", 2)
    if counts.size != times.size:
        raise ValueError("times and counts differ in length")
    steps = np.diff(counts)
    if modulus is not None:
        modulus = _scalar(modulus, "modulus", positive=True)
        steps = np.mod(steps, modulus)
    elif np.any(steps < 0):
        raise ValueError("counts fall, and no modulus is given")
    return steps / np.diff(times)


def relock_time(times, freqs, target, tolerance_ppm, start):
    """Time from start until the frequency stays within tolerance_ppm of target.

    freqs[k] is the mean frequency of the interval that ends at times[k].
    """
    times, freqs = _waveform(times, freqs, "freqs")
    target = _scalar(target, "target", positive=True)
    tolerance_ppm = _scalar(tolerance_ppm, "tolerance_ppm", positive=True)
    start = _scalar(start, "start")
    after = times > start
    if np.count_nonzero(after) < 2:
        raise ValueError("fewer than two intervals after the start")
    error_ppm = (freqs[after] / target - 1) * 1e6
    return settle_time(times[after], error_ppm, tolerance_ppm) - start


def mean_frequency(edges, t_start, t_stop):
    """Mean frequency in Hz of the rising edges inside the window, from the first to the last of them."""
    edges = _times(edges, "edges")
    t_start, t_stop = _window(None, t_start, t_stop)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges inside the window, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def cycle_charges(time, v_ctrl, v_zero, c1, c2, instants):
    """Charge the pump delivers to the filter between successive instants, in coulombs.

    The filter holds C1 at v_zero (in series with R) and C2 at v_ctrl, so the charge on it is
    C1 v_zero + C2 v_ctrl whatever R does between the instants. The instants must fall where the
    pump is idle.
    """
    time, v_ctrl = _waveform(time, v_ctrl, "v_ctrl")
    _, v_zero = _waveform(time, v_zero, "v_zero")
    c1 = _scalar(c1, "c1", positive=True)
    c2 = _scalar(c2, "c2", positive=True)
    instants = _times(instants, "instants", 2)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("instants lie outside the record")
    charge = c1 * np.interp(instants, time, v_zero) + c2 * np.interp(instants, time, v_ctrl)
    return np.diff(charge)


def transfer_slopes(offsets, charges):
    """Least-squares slopes of charge per cycle against phase offset, one for each sign.

    Returns (slope over offsets >= 0, slope over offsets <= 0) in charge per unit offset. Each
    side needs two distinct offsets, one of them away from zero.
    """
    offsets = _series(offsets, "offsets", 3)
    charges = _series(charges, "charges", 3)
    if offsets.size != charges.size:
        raise ValueError("offsets and charges differ in length")
    slopes = []
    for side in (offsets >= 0, offsets <= 0):
        x = offsets[side]
        if x.size < 2 or np.ptp(x) == 0 or not np.any(x != 0):
            raise ValueError("each sign needs two distinct offsets, one of them away from zero")
        slopes.append(float(np.polyfit(x, charges[side], 1)[0]))
    return slopes[0], slopes[1]


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = _series(values, "values")
    return float(values[np.argmax(np.abs(values))])


def reference_spur_dbc(time, v_ctrl, f_ref, kvco, t_start, cycles):
    """Reference sideband in dBc from the control-line ripple, by narrowband FM.

    The ripple amplitude A is the component of v_ctrl at f_ref over a whole number of reference
    cycles from t_start, and below 1 nV it is refused as unresolved. A steady drift is taken out first: it is the mean change from one cycle
    to the next, so at least two cycles are needed. With the oscillator gain kvco in Hz/V the
    sidebands lie at 20 log10(kvco A / (2 f_ref)) dBc.
    """
    time, v_ctrl = _waveform(time, v_ctrl, "v_ctrl")
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    kvco = _scalar(kvco, "kvco", positive=True)
    cycles = _count(cycles, "cycles")
    if cycles < 2:
        raise ValueError("the drift needs at least two cycles")
    period = 1 / f_ref
    t_start, t_stop = _window(time, t_start, t_start + cycles * period)
    per_cycle = 512
    phase = np.arange(cycles * per_cycle) / per_cycle
    ripple = np.interp(t_start + phase * period, time, v_ctrl)
    drift = np.mean(ripple[per_cycle:] - ripple[:-per_cycle])
    ripple = ripple - drift * phase
    amplitude = 2 * abs(np.mean(ripple * np.exp(-2j * np.pi * phase)))
    if amplitude < 1e-9:
        raise ValueError("no ripple at f_ref above 1 nV")
    return float(20 * np.log10(kvco * amplitude / (2 * f_ref)))
