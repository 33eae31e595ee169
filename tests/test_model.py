import numpy as np
import pytest

from lethe import measure
from lethe.model import LoopParameters, SampledLoop


def plan_loop(**changes):
    values = dict(f_ref=50e6, n=20, i_up=48e-6, i_dn=48e-6, r=10e3, c1=32e-12, c2=3.2e-12,
                  f0=1e9, v0=0.9, kvco=500e6)
    values.update(changes)
    return LoopParameters(**values)


def step_response(params, error=1e-9, t_stop=3e-6):
    ref, fb, _ = SampledLoop(params).run(t_stop, 10e-9, 10e-9 + error, params.v0, params.v0)
    return measure.phase_errors(ref, fb)[1]


def test_natural_frequency_and_damping_of_the_plan():
    params = plan_loop()
    # K = Icp Kvco / (2 pi N (C1 + C2)) with Kvco in rad/s/V
    gain = 48e-6 * 2 * np.pi * 500e6 / (2 * np.pi * 20 * 35.2e-12)
    assert params.natural_frequency_hz() == pytest.approx(np.sqrt(gain) / (2 * np.pi), rel=1e-9)
    assert params.natural_frequency_hz() == pytest.approx(0.929e6, rel=2e-3)
    assert params.damping() == pytest.approx(0.934, rel=2e-3)


def test_locked_start_stays_locked():
    errors = step_response(plan_loop(), error=0.0, t_stop=1e-6)
    assert np.max(np.abs(errors)) < 1e-13


def test_phase_step_settles_with_the_right_sign():
    errors = step_response(plan_loop(), error=1e-9)
    # the up pulse speeds the oscillator up before the first feedback edge, by under 1 %
    assert errors[0] == pytest.approx(1e-9, rel=0.01)
    # a lagging feedback is pulled forward, through zero, and settles
    assert errors[3] < errors[0]
    assert np.min(errors) < 0
    assert np.max(np.abs(errors[-16:])) < 1e-12


def test_pump_current_sets_the_overshoot():
    weak = step_response(plan_loop(i_up=24e-6, i_dn=24e-6))
    strong = step_response(plan_loop(i_up=96e-6, i_dn=96e-6))
    # lower gain means lower damping: the undershoot of the weak loop is the deeper one
    assert np.min(weak) < np.min(strong)


def test_reversed_gain_does_not_settle():
    errors = step_response(plan_loop(kvco=-500e6, f0=1e9), error=1e-9, t_stop=0.5e-6)
    assert np.max(np.abs(errors[-5:])) > 1e-9


def test_stopped_oscillator_is_refused():
    params = plan_loop()
    with pytest.raises(ValueError):
        SampledLoop(params).run(1e-6, 10e-9, 10e-9, 0.9, -2.0)
