# ----------------------------------------------------------------------------
# linearity.py : 1024-code transfer model, endpoint-fit INL and DNL
# ----------------------------------------------------------------------------

import numpy as np

CODES = 1024
FINE = 16
TAPS = 65


# ==== Endpoint fit ===========================================================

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
    return np.asarray(values, dtype=float)[worst_index(values)]


def worst_index(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return int(np.argmax(np.abs(values)))


def string_levels(units, fine_steps=16, codes=1024):
    """Output levels of a string of unit resistances with linear interpolation between taps."""
    units = np.asarray(units, dtype=float)
    taps = np.concatenate(([0.0], np.cumsum(units))) / units.sum()
    code = np.arange(codes)
    coarse, fine = code // fine_steps, code % fine_steps
    if coarse.max() + 1 >= taps.size:
        raise ValueError(f"{units.size} units cannot serve {codes} codes")
    return taps[coarse] + (taps[coarse + 1] - taps[coarse]) * fine / fine_steps


# ==== Transfer model =========================================================
# Vout(16 k + m) = T(k) + a_p(m) (T(k+1) - T(k)) + e(Vin), with p = k mod 2,
# Vin the ideally interpolated input and e the amplifier's error (offset and
# gain error) against its common mode.

def _taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"need {TAPS} finite tap voltages")
    if np.any(np.diff(taps) <= 0):
        raise ValueError("tap voltages do not rise from tap 0 to tap 64")
    return taps


def nominal_input(taps, code):
    """Amplifier input with ideal weights m/16."""
    k, m = np.divmod(np.asarray(code), FINE)
    return taps[k] + (taps[k + 1] - taps[k]) * m / FINE


def amplifier_error(taps, points):
    """Common-mode inputs and errors Vout - T(k) of the coarse points (m = 0)."""
    coarse = sorted(code for code in points if code % FINE == 0)
    if len(coarse) < 2:
        raise ValueError("need at least two coarse points for the amplifier error")
    inputs = np.array([taps[code // FINE] for code in coarse])
    errors = np.array([points[code] for code in coarse]) - inputs
    return inputs, errors


def interpolation_weights(taps, points, error, parity):
    """a_p(m) for m = 0 to 15 from the fine points at one coarse code of the given parity."""
    candidates = sorted({code // FINE for code in points
                         if (code // FINE) % 2 == parity
                         and all(FINE * (code // FINE) + m in points for m in range(FINE))})
    if not candidates:
        raise ValueError(f"no coarse code of parity {parity} has all {FINE} fine points")
    k = candidates[0]
    codes = FINE * k + np.arange(FINE)
    vout = np.array([points[code] for code in codes])
    return (vout - error(nominal_input(taps, codes)) - taps[k]) / (taps[k + 1] - taps[k])


def transfer(taps, points):
    """Output of every code from the tap voltages and the operating points {code: Vout}."""
    taps = _taps(taps)
    if not points or not all(np.isfinite(value) for value in points.values()):
        raise ValueError("operating points hold a non-finite output")
    inputs, errors = amplifier_error(taps, points)

    # Codes above the last coarse point extend its segment's slope.
    def error(vin):
        above = np.maximum(vin - inputs[-1], 0.0)
        slope = (errors[-1] - errors[-2]) / (inputs[-1] - inputs[-2])
        return np.interp(vin, inputs, errors) + slope * above

    weights = [interpolation_weights(taps, points, error, parity) for parity in (0, 1)]
    code = np.arange(CODES)
    k, m = np.divmod(code, FINE)
    a = np.where(k % 2 == 0, weights[0][m], weights[1][m])
    return taps[k] + a * (taps[k + 1] - taps[k]) + error(nominal_input(taps, code))
