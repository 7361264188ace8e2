# ----------------------------------------------------------------------------
# test_stepdelay.py : step delays and the size-weighted spread
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lieda import stepdelay

PERIOD = 62.5e-9


def staircase(levels, taus, points=40000):
    """Exponential settling to each level with its own time constant, one level a period."""
    time = np.linspace(0.0, PERIOD * (len(levels) + 1), points)
    value = np.full_like(time, levels[0])
    previous = levels[0]
    for i, (level, tau) in enumerate(zip(levels[1:], taus), start=1):
        edge = i * PERIOD
        after = time >= edge
        value[after] = level + (previous - level) * np.exp(-(time[after] - edge) / tau)
        previous = level
    return time, value


# ==== Known answers =========================================================

def test_exponential_delay_is_its_time_constant():
    levels = [0.5, 0.6, 0.45, 0.45, 0.7]
    taus = [0.4e-9, 1.1e-9, 0.7e-9, 0.3e-9]
    time, value = staircase(levels, taus)
    edges = PERIOD * np.arange(1, len(levels))
    delays, moves, _ = stepdelay.step_delays(time, value, edges, PERIOD, levels[0], 1e-3)
    assert moves == pytest.approx(np.diff(levels), abs=1e-9)
    assert delays[0] == pytest.approx(0.4e-9, rel=1e-2)
    assert delays[1] == pytest.approx(1.1e-9, rel=1e-2)
    assert delays[2] is None
    assert delays[3] == pytest.approx(0.3e-9, rel=1e-2)
    assert stepdelay.spread(delays) == pytest.approx(0.8e-9, rel=2e-2)


def test_weighted_spread_scales_by_step_size():
    # two large steps at 1 ns, a small one at 3 ns: the small one counts by its size
    moves = np.array([0.1, -0.1, 0.01])
    areas = np.array([1e-9, 1e-9, 3e-9]) * moves
    delay = stepdelay.common_delay(areas, moves)
    assert delay == pytest.approx((0.1e-9 * 2 * 0.1 + 0.03e-9 * 0.01) / (0.02 + 1e-4))
    deviations = stepdelay.weighted_deviations(areas, moves, 1e-9)
    assert deviations == pytest.approx([0.0, 0.0, 0.2e-9])
    assert stepdelay.weighted_spread(areas, moves) == pytest.approx(
        stepdelay.weighted_spread(areas[::-1], moves[::-1]))


def test_slow_falling_step_counts_as_slow():
    moves = np.array([0.1, -0.1])
    areas = np.array([1e-9, 2e-9]) * moves
    deviations = stepdelay.weighted_deviations(areas, moves, 1.5e-9)
    assert deviations == pytest.approx([-0.5e-9, 0.5e-9])


# ==== Garbled input =========================================================

def test_window_outside_the_record_raises():
    time, value = staircase([0.5, 0.6], [1e-9])
    with pytest.raises(ValueError, match="outside"):
        stepdelay.step_delays(time, value, [PERIOD, 3 * PERIOD], PERIOD, 0.5, 1e-3)


def test_unfinished_values_raise():
    time, value = staircase([0.5, 0.6], [1e-9])
    value[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        stepdelay.step_delays(time, value, [PERIOD], PERIOD, 0.5, 1e-3)


def test_time_going_back_raises():
    time, value = staircase([0.5, 0.6], [1e-9])
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ValueError, match="rising"):
        stepdelay.step_delays(time, value, [PERIOD], PERIOD, 0.5, 1e-3)


def test_no_moving_step_raises():
    with pytest.raises(ValueError, match="no step"):
        stepdelay.common_delay([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError, match="no step"):
        stepdelay.spread([None, None])
