# ----------------------------------------------------------------------------
# ampmodel.py : slew-limited two-pole follower and its fit
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .ngspice import SimulationError


class FollowerError(SimulationError):
    pass


# The integration is explicit, so the integrator may move only a small part
# of its error in one grid step.
MAX_UNITY_STEP = 0.5


# ==== Follower ==============================================================
# The first stage and Miller capacitor form an integrator z' = wu (x - y),
# limited to the slew rates, and the output stage follows it through one
# pole, y' = p2 (z - y). Small signals see wu p2 / (s^2 + p2 s + wu p2).

@dataclass(frozen=True)
class Follower:
    unity_rad_s: float
    pole_rad_s: float
    slew_up_v_s: float
    slew_down_v_s: float
    delay_s: float = 0.0

    def __post_init__(self):
        rates = (self.unity_rad_s, self.pole_rad_s, self.slew_up_v_s, self.slew_down_v_s)
        if not all(math.isfinite(r) and r > 0 for r in rates):
            raise FollowerError(f"follower rates must be positive and finite: {rates}")
        if not (math.isfinite(self.delay_s) and self.delay_s >= 0):
            raise FollowerError(f"follower delay {self.delay_s} s must not be negative")

    def respond(self, inputs, step, start=None):
        """Output at every point of a grid of pitch step, the input held over each step."""
        inputs = np.asarray(inputs, dtype=float)
        if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
            raise FollowerError("the follower needs a finite, one-dimensional input")
        if not step > 0:
            raise FollowerError(f"grid step {step} s is not positive")
        if self.unity_rad_s * step > MAX_UNITY_STEP:
            raise FollowerError(f"a {step:.3g} s grid is too coarse for {self.unity_rad_s:.3g} rad/s")
        unity, up, down = self.unity_rad_s, self.slew_up_v_s * step, -self.slew_down_v_s * step
        decay = math.exp(-self.pole_rad_s * step)
        z = y = float(inputs[0] if start is None else start)
        out = np.empty(inputs.size)
        for i, x in enumerate(inputs.tolist()):
            move = unity * (x - y) * step
            z += up if move > up else down if move < down else move
            y = z + (y - z) * decay
            out[i] = y
        return out

    def delayed(self, output, step):
        """output moved later by the follower's delay, on the same grid."""
        grid = np.arange(len(output)) * step
        return np.interp(grid - self.delay_s, grid, output)


# ==== Fit to a step run =====================================================

FIT_ITERATIONS = 200
FIT_START_UNITY = 2 * math.pi * 90e6
FIT_START_DELAY = 0.5e-9
MIN_STEP_V = 1e-3


def fit_follower(time, inputs, output, step, hold):
    """Follower whose response to the run's input best matches the run's output.

    The run holds each input level for hold and is read on a grid of pitch
    step. Each hold's error counts over the size of its step, so that one
    tap counts as much as full scale. A constant offset is fitted too, since
    a transistor follower sits a fraction of a millivolt off its input.
    """
    time = np.asarray(time, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != inputs.shape or time.shape != output.shape or time.size < 100:
        raise FollowerError("a step run needs time, input and output of one equal length")
    if np.any(np.diff(time) <= 0) or not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(output))):
        raise FollowerError("a step run needs rising time and finite values")
    grid = np.arange(time[0], time[-1], step)
    x = np.interp(grid, time, inputs)
    y = np.interp(grid, time, output)
    slope = np.diff(y) / step
    if slope.max() <= 0 or slope.min() >= 0:
        raise FollowerError("the step run's output neither rises nor falls")
    if not 0 < hold < grid[-1]:
        raise FollowerError(f"hold {hold} s does not fit the step run")
    ends = np.arange(hold, grid[-1] + hold / 2, hold) - step
    levels = np.interp(np.concatenate([[grid[0]], ends]), grid, x)
    sizes = np.abs(np.diff(levels))
    index = np.minimum((grid // hold).astype(int), sizes.size - 1)
    scale = 1e-3 / np.maximum(sizes[index], MIN_STEP_V)

    def follower(p):
        return Follower(*np.exp(p[:4]), delay_s=p[4])

    def residuals(p):
        model = follower(p)
        return (model.delayed(model.respond(x, step, start=y[0] - p[5]), step) + p[5] - y) * scale

    start = np.array([math.log(FIT_START_UNITY), math.log(1.5 * FIT_START_UNITY),
                      math.log(1.2 * slope.max()), math.log(-1.2 * slope.min()),
                      FIT_START_DELAY, y[0] - x[0]])
    lower = np.array([-np.inf] * 4 + [0.0, -np.inf])
    result = least_squares(residuals, start, bounds=(lower, np.inf), max_nfev=FIT_ITERATIONS,
                           x_scale=np.array([1, 1, 1, 1, 1e-9, 1e-3]))
    if result.status <= 0:
        raise FollowerError(f"the follower fit did not converge: {result.message}")
    return follower(result.x), float(np.sqrt(np.mean(result.fun ** 2)))
