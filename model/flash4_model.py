# ============================================================================
# flash4_model.py             behavioural model of the quantizer
# ============================================================================
"""Transition levels, noise and metastability of flash4, then its encoder.

The track-and-hold gives the comparators a held signal difference
S = g_s (v[n] + m v[n-1]) + s_0 and a held reference difference R = g_r Vref.
Comparator k, with M = |k - 8| reference units a side, decides positive where

    S > (1 + b) (k - 8) / 7 * R + sign(k - 8) p(M) + o_k + c_k

with b = s (V_r - V_s) the common-mode term, s the relative change of the
reference units' weight per volt of held reference common mode V_r above the
signal's V_s, p(M) = a M (7 - M) / 12.25 the pair compression, which is zero
at M = 0 and, by symmetry, at M = 7, o_k the comparator's own offset on its
held nets (its own kick included) and c_k the kick of the cells that decide
earlier. Since (k - 8) Vref / 7 is (k - 8) LSB, the transition at the
converter input is

    T_k = [(1 + b) (g_r / g_s) (k - 8) LSB + (sign(k - 8) p(M) + o_k + c_k - s_0) / g_s]
          / (1 + m r)

where r is the previous sample over the present one (r = -1 after a mirror
sample, as near Nyquist). Every decision sees Gaussian noise of sigma n / g_s
at the input, and an input within w / 2 of a threshold at the gates does not
resolve before reset, so the SR latch keeps its previous decision.
"""
from dataclasses import dataclass, field

import numpy as np

import encoder

LSB = 0.05
CELLS = range(1, 16)
FULL_SCALE = 0.8
REFERENCE = 0.35
PEAK = 3.5 * 3.5             # M (7 - M) at its peak


def units(k):
    return abs(k - 8)


def compression_shape(k):
    """sign(k - 8) M (7 - M) / 12.25, one at the peak."""
    return np.sign(k - 8) * units(k) * (7 - units(k)) / PEAK


def split_errors(errors, reference):
    """Common-mode term b, compression amplitude a and offsets o_k from the errors of
    the fifteen cells at their gates, each error less (k - 8) / 7 of the held
    reference difference.

    b and a are the least-squares fit of the two odd shapes; every cell keeps
    its residue as offset, so that the sum of the parts is the measured error.
    """
    if sorted(errors) != list(CELLS):
        raise ValueError("an error is needed for every one of the fifteen cells")
    shapes = np.array([[(k - 8) / 7 * reference for k in CELLS],
                       [compression_shape(k) for k in CELLS]]).T
    values = np.array([errors[k] for k in CELLS])
    (common, amplitude), *_ = np.linalg.lstsq(shapes, values, rcond=None)
    offsets = {k: errors[k] - common * (k - 8) / 7 * reference
               - amplitude * compression_shape(k) for k in CELLS}
    return float(common), float(amplitude), offsets


@dataclass
class Parameters:
    signal_gain: float
    reference_gain: float
    signal_offset: float = 0.0
    memory: float = 0.0
    common_mode: float = 0.0
    compression: float = 0.0
    offsets: dict = field(default_factory=dict)
    kicks: dict = field(default_factory=dict)
    noise: float = 0.0
    window: float = 0.0

    def gate_threshold(self, k):
        """Held signal difference at which comparator k changes its decision."""
        held_reference = self.reference_gain * REFERENCE
        return (1 + self.common_mode) * (k - 8) / 7 * held_reference \
            + self.compression * compression_shape(k) \
            + self.offsets.get(k, 0.0) + self.kicks.get(k, 0.0)

    def transitions(self, mirror=False):
        """Transition level of every comparator at the converter input, in volts.

        After a mirror sample, v[n-1] = -v[n] as near Nyquist, the held signal
        is g_s v (1 - m), so every level moves out by 1 / (1 - m).
        """
        scale = 1 / (1 - self.memory) if mirror else 1.0
        return {k: scale * (self.gate_threshold(k) - self.signal_offset) / self.signal_gain
                for k in CELLS}


def convert(samples, parameters, seed=1):
    """Codes of a sequence of differential input samples, in volts."""
    rng = np.random.default_rng(seed)
    levels = parameters.transitions()
    noise = parameters.noise / parameters.signal_gain
    window = parameters.window / parameters.signal_gain
    previous = np.zeros(15, dtype=int)
    codes = np.empty(len(samples), dtype=int)
    last = 0.0
    for index, value in enumerate(samples):
        sample = value + parameters.memory * last
        last = value
        bits = np.empty(15, dtype=int)
        for k in CELLS:
            overdrive = sample + rng.normal(0.0, noise) - levels[k] if noise > 0 else \
                sample - levels[k]
            if abs(overdrive) < window / 2:
                bits[k - 1] = previous[k - 1]
            else:
                bits[k - 1] = 1 if overdrive > 0 else 0
        previous = bits
        codes[index] = encoder.encode(bits.tolist())
    return codes


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def coherent_sine(count=4096, cycles=2039, dbfs=-0.5):
    """Coherent sine of the given level, an odd number of cycles near Nyquist."""
    amplitude = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count), cycles


def enob(codes, cycles):
    """ENOB of a coherent record of output codes."""
    return enob_of_values((np.asarray(codes, dtype=float) - 7.5) * LSB, cycles)


def enob_of_values(values, cycles):
    """ENOB from the SINAD of a coherent record; every bin but DC and the signal is error."""
    values = np.asarray(values, dtype=float)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[cycles]
    error = spectrum[1:].sum() - signal
    if error <= 0:
        raise ValueError("no error power in the record")
    sinad = 10 * np.log10(signal / error)
    return (sinad - 1.76) / 6.02


def linearity(codes, levels):
    """DNL and INL in LSB of codes 1 to 14 from a slow ramp over the given input levels.

    Each code's width is its count of samples times the ramp step, and the
    transitions follow from the cumulative counts.
    """
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if len(codes) != len(levels) or len(codes) < 2:
        raise ValueError("codes and levels must be two records of one length")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the ramp must rise")
    step = float(np.mean(np.diff(levels)))
    counts = np.bincount(codes, minlength=16)[:16]
    if (counts[1:15] == 0).any():
        raise ValueError("missing codes " + " ".join(str(c) for c in range(1, 15)
                                                      if counts[c] == 0))
    dnl = counts[1:15] * step / LSB - 1
    edges = levels[0] + np.cumsum(counts)[:15] * step - step / 2
    ideal = (np.arange(1, 16) - 8) * LSB
    inl = (edges - ideal) / LSB
    return dnl, inl
