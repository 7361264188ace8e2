# ----------------------------------------------------------------------------
# model.py : behavioural model of the LIEDA macro
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .ampmodel import Follower
from .kit import REF_SOURCE_OHM, REFN_V, REFP_V
from .modelruns import NoiseSpectrum
from .ngspice import SimulationError
from .rcnetwork import PAIRS, Network
from .spectrum import POINTS

PERIOD = 62.5e-9
UNITS = 64
SUBSTEPS = 16                     # integration steps a resampled point
GRID = POINTS * SUBSTEPS          # integration steps a period
STEP = PERIOD / GRID
LEAD_IN = 128                     # periods run ahead of the record


class ModelError(SimulationError):
    pass


# ==== Mismatch ==============================================================

@dataclass(frozen=True)
class MismatchFigures:
    """Relative one-sigma scatter of a string unit's resistance and of a pair's weight."""
    unit: float
    pair: float

    def __post_init__(self):
        if not (math.isfinite(self.unit) and math.isfinite(self.pair) and self.unit >= 0 and self.pair >= 0):
            raise ModelError(f"mismatch figures must be finite and not negative: {self}")


@dataclass(frozen=True)
class Mismatch:
    """Relative errors of the 64 unit resistances and the 16 pair weights."""
    units: np.ndarray
    pairs: np.ndarray

    @classmethod
    def none(cls):
        return cls(np.zeros(UNITS), np.zeros(PAIRS))

    @classmethod
    def draw(cls, figures, seed):
        if seed is None:
            return cls.none()
        generator = np.random.default_rng(seed)
        return cls(figures.unit * generator.standard_normal(UNITS),
                   figures.pair * generator.standard_normal(PAIRS))


def unit_scatter(segments, body_ohm, head_ohm, body_sigma_um, head_sigma_um):
    """Relative sigma of a unit of equal segments in parallel, each w x l um.

    A segment's body scatters by body_sigma_um / sqrt(w l) and each of its
    heads, body_ohm and head_ohm apart, by head_sigma_um / sqrt(w).
    """
    width, length = segments[0]
    if any((w, l) != (width, length) for w, l in segments):
        raise ModelError("a unit's segments differ in size")
    body = body_ohm * body_sigma_um / math.sqrt(width * length)
    head = head_ohm * head_sigma_um / math.sqrt(width)
    return math.hypot(body, head) / (body_ohm + head_ohm) / math.sqrt(len(segments))


# ==== Static transfer =======================================================

def string_levels(units, refn=REFN_V, refp=REFP_V, source_ohm=REF_SOURCE_OHM):
    """Tap voltages of a string of unit resistances between two sources of source_ohm."""
    units = np.asarray(units, dtype=float)
    if units.shape != (UNITS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
        raise ModelError(f"a string needs {UNITS} positive unit resistances")
    below = source_ohm + np.concatenate([[0.0], np.cumsum(units)])
    return refn + (refp - refn) * below / (below[-1] + source_ohm)


def pair_weights(errors):
    """Each pair's share of the input transconductance."""
    gains = 1 + np.asarray(errors, dtype=float)
    if gains.shape != (PAIRS,) or np.any(gains <= 0):
        raise ModelError(f"pair weights need {PAIRS} errors above -1")
    return gains / gains.sum()


def buso_share(k, m, weights):
    """Weight of the pairs on BUSO, with SEL[i] = (i < m) xor k[0]."""
    on_buso = (np.arange(PAIRS) < m) != bool(k % 2)
    return float(weights[on_buso].sum())


def bus_taps(k):
    even, odd = (k, k + 1) if k % 2 == 0 else (k + 1, k)
    return even, odd


# ==== Macro =================================================================

@dataclass
class Macro:
    """The macro at one corner, every part from block runs at that corner."""
    network: Network
    follower: Follower | None       # None for an ideal follower
    noise: NoiseSpectrum
    unit_ohm: float
    scatter: MismatchFigures

    def __post_init__(self):
        if not (math.isfinite(self.unit_ohm) and self.unit_ohm > 0):
            raise ModelError(f"unit resistance {self.unit_ohm} ohm is not positive")


@dataclass
class Record:
    codes: np.ndarray
    samples: np.ndarray          # v(OUT) at POINTS a period
    inputs: np.ndarray           # amplifier input at the same points


def check_codes(codes, periods):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != periods:
        raise ModelError(f"the record needs {periods} codes, got {codes.size}")
    if codes.dtype.kind not in "iu" or codes.min() < 0 or codes.max() > 1023:
        raise ModelError("codes must be integers from 0 to 1023")
    return codes.astype(int)


def run(macro, codes, mismatch=None, settling=True, noise_seed=None):
    """v(OUT) of the macro over one period of a repeating code sequence.

    The sequence runs once ahead of the record (at most LEAD_IN periods of
    it), so that the row lines and the amplifier start where the record
    leaves them. Without settling the output is the staircase of the
    interpolated levels.
    """
    codes = check_codes(codes, len(codes))
    mismatch = Mismatch.none() if mismatch is None else mismatch
    levels = string_levels(macro.unit_ohm * (1 + mismatch.units))
    weights = pair_weights(mismatch.pairs)
    lead = min(len(codes), LEAD_IN)
    sequence = np.concatenate([codes[-lead:], codes])

    inputs = np.empty(len(sequence) * GRID)
    network = macro.network
    volts = start_voltages(network, sequence[0]) if settling else None
    times = np.arange(GRID) * STEP
    for n, code in enumerate(sequence):
        k, m = divmod(int(code), PAIRS)
        taps = bus_taps(k)
        buses = np.repeat(levels[list(taps)][:, None], GRID, axis=1)
        if settling:
            response, volts = network.respond(k, m, volts, times, PERIOD)
            buses = buses + (response - network.tap_volts[list(taps)][:, None])
        share = buso_share(k, m, weights)
        inputs[n * GRID:(n + 1) * GRID] = (1 - share) * buses[0] + share * buses[1]

    follower = macro.follower
    output = follower.delayed(follower.respond(inputs, STEP), STEP) if settling and follower else inputs
    points = lead * GRID + np.arange(len(codes) * POINTS) * SUBSTEPS + SUBSTEPS // 2
    samples = output[points]
    if noise_seed is not None:
        samples = samples + noise_samples(macro.noise, samples.size, POINTS / PERIOD, noise_seed)
    return Record(codes, samples, inputs[points])


def start_voltages(network, code):
    """Every row line at its row's mean tap, then settled at the first code."""
    volts = np.zeros(len(network.names))
    for row in range(8):
        mean = network.tap_volts[8 * row:8 * row + 8].mean()
        for parity in "eo":
            volts[network.index[f"tapsel.line_{parity}{row}"]] = mean
    k, m = divmod(int(code), PAIRS)
    _, volts = network.respond(k, m, volts, [0.0], 10 * PERIOD)
    return volts


# ==== Noise =================================================================

def noise_samples(spectrum, count, rate, seed):
    """count samples at rate of Gaussian noise with the spectrum's density, zero outside its band."""
    if count < 2 or not rate > 0:
        raise ModelError("noise needs two or more samples at a positive rate")
    frequency = np.fft.rfftfreq(count, 1 / rate)
    inside = (frequency >= spectrum.frequency[0]) & (frequency <= spectrum.frequency[-1])
    density = np.zeros(frequency.size)
    density[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(spectrum.frequency),
                                       np.log(np.maximum(spectrum.density, 1e-30))))
    generator = np.random.default_rng(seed)
    scale = np.sqrt(count * rate / 4) * density
    bins = scale * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    return np.fft.irfft(bins, n=count)
