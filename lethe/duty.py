import numpy as np

from lethe import measure

# a glitch or a missed edge shows as one period far from the rest
PERIOD_SPREAD = 0.2


def duty_pct(time, volts, level, cycles):
    """Share of the last `cycles` whole periods that volts spends above level, in percent.

    Every period runs from one interpolated rising crossing to the next, and its high time ends at
    the falling crossing between them.
    """
    time, volts = measure._waveform(time, volts, "volts")
    level = measure._scalar(level, "level")
    cycles = measure._count(cycles, "cycles")
    rises = measure.crossings(time, volts, level, "rise")
    falls = measure.crossings(time, volts, level, "fall")
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges, {cycles + 1} needed")
    rises = rises[-(cycles + 1):]
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.mean(periods) - 1) > PERIOD_SPREAD):
        raise ValueError(f"a period differs from the mean by more than {PERIOD_SPREAD:.0%}")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inside.size != cycles or np.any(np.searchsorted(rises, inside) != np.arange(1, cycles + 1)):
        raise ValueError("rising and falling edges do not alternate")
    return float(100 * np.sum(inside - rises[:-1]) / (rises[-1] - rises[0]))


def worst_duty(values):
    """The duty furthest from 50 %."""
    values = measure._series(values, "duty values")
    return float(values[np.argmax(np.abs(values - 50))])


def settle_time(time, volts, level, cycles, band):
    """End of the last sliding window of `cycles` whole periods whose duty lies more than band from
    the final window's, or the end of the first window when none does."""
    time, volts = measure._waveform(time, volts, "volts")
    band = measure._scalar(band, "band", positive=True)
    cycles = measure._count(cycles, "cycles")
    rises = measure.crossings(time, volts, measure._scalar(level, "level"), "rise")
    falls = measure.crossings(time, volts, level, "fall")
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges, {cycles + 1} needed")
    following = np.searchsorted(falls, rises[:-1])
    if np.any(following >= falls.size) or np.any(falls[following] >= rises[1:]):
        raise ValueError("rising and falling edges do not alternate")
    high = np.concatenate([[0.0], np.cumsum(falls[following] - rises[:-1])])
    duty = 100 * (high[cycles:] - high[:-cycles]) / (rises[cycles:] - rises[:-cycles])
    outside = np.flatnonzero(np.abs(duty - duty[-1]) > band)
    return float(rises[cycles + outside[-1]] if outside.size else rises[cycles])
