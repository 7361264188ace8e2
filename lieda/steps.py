# ----------------------------------------------------------------------------
# steps.py : step delay, glitch area and settling of OUT
# ----------------------------------------------------------------------------

import numpy as np

LSB_V = 0.5 / 1024
END_GUARD_S = 1e-9     # final value is read this long before the next update


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("waveform needs equal one-dimensional time and value arrays")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def error_area(time, value, start, stop, final):
    """Integral of |value - final| from start to stop, in V s."""
    t, v = _window(time, value, start, stop)
    return float(np.trapezoid(np.abs(v - final), t))


def settle_time(time, value, start, stop, final, band=LSB_V):
    """Time from start until value stays within band of final up to stop."""
    t, v = _window(time, value, start, stop)
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("value is still outside the band at the end of the window")
    return float(t[last + 1] - start)


def crossings(time, value, level, rising=None):
    """Times at which value crosses level, interpolated; rising True, False or None for both."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    value = np.asarray(value, dtype=float)
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - v0) / (v1 - v0)


def step_delays(time, value, start, period, updates):
    """Effective delay of each update in a record: the step's error area over its size.

    Update n starts at start + n period. Its level is read just before the
    next update, so the first update needs the level of the one before it.
    Returns (size in V, delay in s) for updates 0 .. updates-1.
    """
    if not period > 0 or updates < 1:
        raise ValueError("need a positive period and at least one update")
    ends = start + (np.arange(-1, updates) + 1) * period - END_GUARD_S
    levels = np.interp(ends, np.asarray(time, dtype=float), np.asarray(value, dtype=float))
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise ValueError("record does not hold every update and the level before it")
    sizes, delays = [], []
    for n in range(updates):
        size = levels[n + 1] - levels[n]
        edge = start + n * period
        t, v = _window(time, value, edge, edge + period - END_GUARD_S)
        area = float(np.trapezoid(levels[n + 1] - v, t))
        sizes.append(size)
        delays.append(area / size if size != 0 else np.nan)
    return np.array(sizes), np.array(delays)
