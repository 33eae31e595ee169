from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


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

    def gain(self):
        icp = 0.5 * (self.i_up + self.i_dn)
        return icp * 2 * np.pi * self.kvco / (2 * np.pi * self.n * (self.c1 + self.c2))

    def natural_frequency_hz(self):
        return np.sqrt(self.gain()) / (2 * np.pi)

    def damping(self):
        wn = np.sqrt(self.gain())
        return 0.5 * wn * self.r * self.c1


class SampledLoop:
    """Charge-pump loop advanced event by event with the exact filter update.

    The state is [v1, v2, phase, 1]: C1's voltage behind R, the control voltage
    on C2, the oscillator phase in cycles, and a constant for the affine terms.
    """

    def __init__(self, params):
        self.p = params
        p = params
        self.system = np.array([
            [-1 / (p.r * p.c1), 1 / (p.r * p.c1), 0, 0],
            [1 / (p.r * p.c2), -1 / (p.r * p.c2), 0, 0],
            [0, p.kvco, 0, p.f0 - p.kvco * p.v0],
            [0, 0, 0, 0],
        ])
        self.drive = np.array([0, 1 / p.c2, 0, 0])
        self._cache = {}

    def _transition(self, dt, current):
        key = (dt, current)
        if key not in self._cache:
            if len(self._cache) > 4096:
                self._cache.clear()
            aug = np.zeros((5, 5))
            aug[:4, :4] = self.system
            aug[:4, 4] = self.drive * current
            self._cache[key] = expm(aug * dt)
        return self._cache[key]

    def advance(self, state, dt, current):
        if dt <= 0:
            return state
        step = self._transition(dt, current)
        return step[:4, :4] @ state + step[:4, 4]

    def _crossing(self, state, current, target, horizon):
        end = self.advance(state, horizon, current)
        if end[2] < target:
            return None
        low, high = 0.0, horizon
        for _ in range(60):
            mid = 0.5 * (low + high)
            if self.advance(state, mid, current)[2] < target:
                low = mid
            else:
                high = mid
        return high

    def run(self, t_stop, first_ref, first_fb, v1, v2):
        """Edges of the reference and of the feedback from a preset state.

        first_fb places the oscillator phase so that, with no pump current,
        the first feedback edge would fall there.
        """
        p = self.p
        period = 1 / p.f_ref
        f_start = p.f0 + p.kvco * (v2 - p.v0)
        if f_start <= 0:
            raise ValueError("the preset control voltage stops the oscillator")
        state = np.array([v1, v2, p.n - f_start * first_fb, 1.0])
        t = 0.0
        next_ref = first_ref
        next_fb_phase = float(p.n)
        up = dn = False
        reset_at = None
        ref_edges, fb_edges = [], []

        while t < t_stop:
            current = (p.i_up if up else 0.0) - (p.i_dn if dn else 0.0)
            horizon = min(next_ref, t_stop) - t
            if reset_at is not None:
                horizon = min(horizon, reset_at - t)
            cross = self._crossing(state, current, next_fb_phase, horizon)
            if cross is not None and cross < horizon:
                state = self.advance(state, cross, current)
                t += cross
                fb_edges.append(t)
                next_fb_phase += p.n
                dn = True
            else:
                state = self.advance(state, horizon, current)
                t += horizon
                if reset_at is not None and t >= reset_at:
                    up = dn = False
                    reset_at = None
                if t >= next_ref and next_ref <= t_stop:
                    ref_edges.append(next_ref)
                    next_ref += period
                    up = True
            if up and dn and reset_at is None:
                reset_at = t + p.reset_delay
                if p.reset_delay == 0:
                    up = dn = False
                    reset_at = None
        return np.array(ref_edges), np.array(fb_edges), state
