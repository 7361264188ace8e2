# ----------------------------------------------------------------------------
# test_ampmodel.py : follower response, slew limits and fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from lieda.ampmodel import Follower, FollowerError, fit_follower

STEP = 62.5e-9 / 512
UNITY = 2 * math.pi * 100e6
POLE = 2 * math.pi * 300e6


def held(levels, hold):
    points = int(round(hold / STEP))
    return np.repeat(np.asarray(levels, dtype=float), points)


# ==== Known answers =========================================================

def test_small_step_follows_the_two_pole_response():
    follower = Follower(UNITY, POLE, 1e12, 1e12)
    inputs = held([0.5, 0.501], 60e-9)
    out = follower.respond(inputs, STEP)
    # each output point closes its grid step
    time = np.arange(inputs.size // 2 + 1) * STEP
    _, expected = signal.step(([UNITY * POLE], [1, POLE, UNITY * POLE]), T=time)
    error = out[inputs.size // 2:] - (0.5 + 0.001 * expected[1:])
    assert np.abs(error).max() < 0.04 * 0.001


@pytest.mark.parametrize("size, rate", [(0.5, 60e6), (-0.5, 100e6)])
def test_large_steps_ramp_at_their_own_slew_rate(size, rate):
    follower = Follower(UNITY, 20 * UNITY, 60e6, 100e6)
    inputs = held([0.5, 0.5 + size], 60e-9)
    out = follower.respond(inputs, STEP)
    start = inputs.size // 2
    middle = out[start:][np.abs(out[start:] - 0.5 - size / 2) < 0.1 * abs(size)]
    slope = np.abs(np.diff(middle)).mean() / STEP
    assert slope == pytest.approx(rate, rel=0.03)


def test_delay_moves_the_output_later():
    follower = Follower(UNITY, POLE, 1e12, 1e12, delay_s=10 * STEP)
    out = follower.respond(held([0.5, 0.6], 30e-9), STEP)
    later = follower.delayed(out, STEP)
    assert np.allclose(later[10:], out[:-10])


def test_fit_recovers_a_known_follower():
    truth = Follower(UNITY, POLE, 70e6, 110e6, 0.8e-9)
    hold = 40e-9
    levels = [0.5, 0.508, 0.5, 0.75, 0.25, 0.5, 0.44, 0.5]
    inputs = held(levels, hold)
    time = np.arange(inputs.size) * STEP
    output = truth.delayed(truth.respond(inputs, STEP), STEP) + 2e-4
    fitted, rms = fit_follower(time, inputs, output, STEP, hold)
    assert rms < 1e-3
    for name in ("unity_rad_s", "pole_rad_s", "slew_up_v_s", "slew_down_v_s", "delay_s"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.05)


# ==== Bad inputs ============================================================

def test_too_coarse_a_grid_fails():
    with pytest.raises(FollowerError, match="too coarse"):
        Follower(UNITY, POLE, 1e8, 1e8).respond(np.ones(10), 1e-8)


def test_garbled_input_fails():
    with pytest.raises(FollowerError, match="finite"):
        Follower(UNITY, POLE, 1e8, 1e8).respond(np.array([0.5, np.nan]), STEP)


def test_flat_step_run_fails():
    time = np.arange(1000) * STEP
    with pytest.raises(FollowerError, match="neither rises nor falls"):
        fit_follower(time, np.full(1000, 0.5), np.full(1000, 0.5), STEP, 40e-9)


def test_truncated_step_run_fails():
    time = np.arange(1000) * STEP
    with pytest.raises(FollowerError, match="one equal length"):
        fit_follower(time, np.ones(1000), np.ones(999), STEP, 40e-9)
