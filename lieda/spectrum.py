# ----------------------------------------------------------------------------
# spectrum.py : coherent-record resampling and SFDR
# ----------------------------------------------------------------------------

import numpy as np

PERIODS = 128          # update periods in one record
POINTS = 32            # resampled points per update period
CYCLES = 7             # carrier bin of the test sine
SPUR_BINS = 64         # highest bin searched for a spur


def test_codes(periods=PERIODS, cycles=CYCLES):
    """The test sine c[n] = round(511.5 + 511.5 sin(2 pi cycles n / periods))."""
    n = np.arange(periods)
    return np.round(511.5 + 511.5 * np.sin(2 * np.pi * cycles * n / periods)).astype(int)


def resample(time, value, start, period, periods=PERIODS, points=POINTS):
    """Values at start + (j + 1/2) period / points, j = 0 .. periods*points - 1.

    The half-point offset keeps every sample off the update edge itself.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("waveform needs equal one-dimensional time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite number")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time is not monotonic")
    if not period > 0:
        raise ValueError(f"update period {period} is not positive")

    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"record {start:.4g} s to {stop:.4g} s is not inside the waveform "
                         f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    at = start + (np.arange(periods * points) + 0.5) * period / points
    return np.interp(at, time, value)


def sfdr_dbc(samples, cycles=CYCLES, spur_bins=SPUR_BINS):
    """Carrier bin over the largest other bin of 1..spur_bins, no window, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * spur_bins + 2:
        raise ValueError(f"record of {samples.size} samples is too short for {spur_bins} bins")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite number")

    magnitude = np.abs(np.fft.rfft(samples))
    carrier = magnitude[cycles]
    spurs = np.delete(magnitude[1:spur_bins + 1], cycles - 1)
    if carrier == 0 or spurs.max() == 0:
        raise ValueError("record has no carrier or no spur to compare")
    return 20 * np.log10(carrier / spurs.max())


def largest_spur(samples, cycles=CYCLES, spur_bins=SPUR_BINS):
    """Bin of the largest spur and its level against the carrier, in dBc."""
    samples = np.asarray(samples, dtype=float)
    sfdr = sfdr_dbc(samples, cycles, spur_bins)
    magnitude = np.abs(np.fft.rfft(samples))[1:spur_bins + 1]
    magnitude[cycles - 1] = 0
    return int(np.argmax(magnitude)) + 1, -sfdr


def staircase(codes, points=POINTS):
    """Ideal zero-order-hold output of a code sequence, resampled like a bench record."""
    return np.repeat(np.asarray(codes, dtype=float), points)


def record_sfdr(samples, periods, cycles, points=POINTS):
    """SFDR of a record of periods updates at points a period: the carrier bin against bins 1..periods/2.

    The test sine's measure is the case of 128 periods and 7 cycles.
    """
    samples = np.asarray(samples, dtype=float)
    if periods < 4 or periods % 2:
        raise ValueError(f"a record needs an even number of periods, not {periods}")
    if samples.shape != (periods * points,):
        raise ValueError(f"record of {samples.size} samples, expected {periods} periods of {points} points")
    if not 0 < cycles < periods // 2 or np.gcd(cycles, periods) != 1:
        raise ValueError(f"{cycles} cycles in {periods} periods is not a coherent record")
    return sfdr_dbc(samples, cycles, periods // 2)
