# ----------------------------------------------------------------------------
# stepdelay.py : first-moment delay of each step of a record
# ----------------------------------------------------------------------------

import numpy as np

# The final value is the mean over the last part of each period.
FINAL_SPAN = 0.05


def _integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def finals(time, value, edges, period):
    """Value at the end of the period that starts at each edge, as a mean over its last 5 %."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("a waveform needs rising time points and one value for each")
    if not np.all(np.isfinite(value)):
        raise ValueError("the waveform holds values that are not finite")
    if not period > 0:
        raise ValueError("the period must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.min() < time[0] or edges.max() + period > time[-1] + 1e-15:
        raise ValueError("a step's period lies outside the waveform")
    span = FINAL_SPAN * period
    return np.array([_integral(time, value, e + period - span, e + period) / span for e in edges])


def error_areas(time, value, edges, period):
    """Integral of final value less value over each period, from its edge to its end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    ends = finals(time, value, edges, period)
    areas = np.array([final * period - _integral(time, value, e, e + period)
                      for e, final in zip(edges, ends)])
    return areas, ends


def step_delays(time, value, edges, period, before, threshold):
    """Delay of each step: its error area over its size, None where it moves less than threshold.

    before is the settled value ahead of the first edge.
    """
    areas, ends = error_areas(time, value, edges, period)
    moves = np.diff(np.concatenate([[before], ends]))
    delays = [area / move if abs(move) >= threshold else None for area, move in zip(areas, moves)]
    return delays, moves, areas


def spread(delays):
    """Greatest less least delay, over the steps that have one."""
    values = [d for d in delays if d is not None]
    if not values:
        raise ValueError("no step has a delay")
    return max(values) - min(values)


# ==== Size-weighted spread ==================================================

def common_delay(areas, moves):
    """The one delay that fits every step's area best, each step weighted by its size."""
    areas = np.asarray(areas, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if areas.shape != moves.shape or areas.size == 0:
        raise ValueError("areas and moves must be two equal, non-empty lists")
    if not np.all(np.isfinite(areas)) or not np.all(np.isfinite(moves)):
        raise ValueError("areas and moves must be finite")
    scale = moves @ moves
    if scale <= 0:
        raise ValueError("no step moves")
    return float(areas @ moves / scale)


def weighted_deviations(areas, moves, delay=None):
    """Each step's delay less the common one, times its size over the largest step's.

    A one-LSB step whose delay is far off makes little harmonic, and the
    largest step counts in full, so the figure compares with a delay budget.
    """
    areas = np.asarray(areas, dtype=float)
    moves = np.asarray(moves, dtype=float)
    delay = common_delay(areas, moves) if delay is None else delay
    return (areas - delay * moves) * np.sign(moves) / np.abs(moves).max()


def weighted_spread(areas, moves):
    deviations = weighted_deviations(areas, moves)
    return float(deviations.max() - deviations.min())
