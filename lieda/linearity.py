# ----------------------------------------------------------------------------
# linearity.py : endpoint-fit INL and DNL
# ----------------------------------------------------------------------------

import numpy as np


def endpoint_fit(levels):
    """INL and DNL in LSBs of the line through the first and last level."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three output levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("output levels hold a non-finite number")

    codes = np.arange(levels.size)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise ValueError("output levels do not rise from the first code to the last")
    inl = (levels - (levels[0] + codes * lsb)) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return values[np.argmax(np.abs(values))]


def string_levels(units, fine_steps=16, codes=1024):
    """Output levels of a string of unit resistances with linear interpolation between taps."""
    units = np.asarray(units, dtype=float)
    taps = np.concatenate(([0.0], np.cumsum(units))) / units.sum()
    code = np.arange(codes)
    coarse, fine = code // fine_steps, code % fine_steps
    if coarse.max() + 1 >= taps.size:
        raise ValueError(f"{units.size} units cannot serve {codes} codes")
    return taps[coarse] + (taps[coarse + 1] - taps[coarse]) * fine / fine_steps
