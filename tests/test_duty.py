import numpy as np
import pytest

from lethe import corrector, duty

VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12


def clock(duties, period=PERIOD, step=2e-12):
    """A trapezoid clock with linear 20 ps edges, one duty (fraction) a period."""
    time = np.arange(0, len(duties) * period, step)
    volts = np.zeros_like(time)
    for index, fraction in enumerate(duties):
        start = index * period + 0.1 * period
        high = fraction * period
        ramp_up = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
        ramp_down = np.clip((time - start - high + EDGE / 2) / EDGE, 0, 1)
        inside = (time > start - period * 0.05) & (time < start + period * 0.95)
        volts = np.where(inside, VDD * (ramp_up - ramp_down), volts)
    return time, volts


def test_known_duty():
    time, volts = clock([0.3] * 30)
    assert duty.duty_pct(time, volts, VDD / 2, 20) == pytest.approx(30, abs=0.05)


def test_inverted_clock_reads_the_low_phase():
    time, volts = clock([0.3] * 30)
    assert duty.duty_pct(time, VDD - volts, VDD / 2, 20) == pytest.approx(70, abs=0.05)


def test_only_the_last_cycles_count():
    time, volts = clock([0.4] * 30 + [0.55] * 25)
    assert duty.duty_pct(time, volts, VDD / 2, 20) == pytest.approx(55, abs=0.05)


def test_period_does_not_scale_the_duty():
    time, volts = clock([0.45] * 30, period=2e-9)
    assert duty.duty_pct(time, volts, VDD / 2, 20) == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "flat", "lengths", "backwards", "cycles"])
def test_bad_input_fails(case):
    time, volts = clock([0.5] * 30)
    cycles = 20
    if case == "empty":
        time, volts = [], []
    elif case == "nan":
        volts = volts.copy()
        volts[500] = np.nan
    elif case == "short":
        time, volts = clock([0.5] * 10)
    elif case == "flat":
        volts = np.full_like(time, VDD)
    elif case == "lengths":
        volts = volts[:-1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "cycles":
        cycles = 0
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, VDD / 2, cycles)


def test_glitch_between_edges_fails():
    time, volts = clock([0.5] * 30)
    volts = volts.copy()
    glitch = (time > 25.2e-9) & (time < 25.3e-9)
    volts[glitch] = 0
    with pytest.raises(ValueError):
        duty.duty_pct(time, volts, VDD / 2, 20)


@pytest.mark.parametrize("values, worst", [([49.0, 52.5], 52.5), ([52.5, 49.0], 52.5),
                                           ([51.0, 48.5], 48.5), ([48.5, 51.0], 48.5)])
def test_worst_duty_in_both_orders(values, worst):
    assert duty.worst_duty(values) == worst


@pytest.mark.parametrize("values", [[], [50.0, np.nan], "fifty"])
def test_worst_duty_refuses_bad_input(values):
    with pytest.raises(ValueError):
        duty.worst_duty(values)


def test_settle_time():
    time, volts = clock([0.7] * 100 + [0.5] * 60)
    # the last window that still holds a 70 % cycle reads 51 %, and it ends at the 119th rising edge
    assert duty.settle_time(time, volts, VDD / 2, 20, 0.5) == pytest.approx(119.1 * PERIOD, abs=5e-12)


def test_settle_time_of_a_settled_clock_is_its_first_window():
    time, volts = clock([0.5] * 40)
    assert duty.settle_time(time, volts, VDD / 2, 20, 0.5) == pytest.approx(20.1 * PERIOD, abs=5e-12)


def test_nearest_band():
    presets = [1.30e9, 1.10e9, 0.95e9, 0.80e9, 0.70e9, 0.62e9, 0.55e9, 0.48e9]
    assert corrector.nearest_band(presets, 1e9) == 2
    assert corrector.nearest_band(presets, 500e6) == 7
    assert corrector.nearest_band(presets[::-1], 500e6) == 0
    with pytest.raises(ValueError):
        corrector.nearest_band([1e9, -1e9], 1e9)


def test_control_for():
    volts = [0.59, 0.83, 1.065]
    freqs = [0.9e9 + 0.5e9 * (v - 0.83) for v in volts]
    assert corrector.control_for(volts, freqs, 1e9) == pytest.approx(1.03, abs=1e-6)
    assert corrector.control_for(volts, freqs, 0.85e9) == pytest.approx(0.73, abs=1e-6)
    with pytest.raises(ValueError):
        corrector.control_for(volts, freqs, 1.2e9)
    with pytest.raises(ValueError):
        corrector.control_for(volts, freqs[::-1], 0.9e9)
    with pytest.raises(ValueError):
        corrector.control_for(volts[:2], freqs[:2], 0.9e9)


def test_balance():
    volts = np.linspace(0.84, 0.96, 121)
    assert corrector.balance(volts, 2e-6 * (volts - 0.9034)) == pytest.approx(0.9034, abs=1e-6)
    assert corrector.balance(volts, -2e-6 * (volts - 0.8871)) == pytest.approx(0.8871, abs=1e-6)
    with pytest.raises(ValueError):
        corrector.balance(volts, 1e-6 * (volts - 0.5))
    with pytest.raises(ValueError):
        corrector.balance(volts, 1e-6 * np.sin(200 * volts))
    with pytest.raises(ValueError):
        corrector.balance(volts[:-1], volts)
