# ============================================================================
# flash4_model.py             behavioural model of the quantizer
# ============================================================================
"""Transition levels, noise and metastability of flash4, then its encoder.

Comparator k trips where the held signal equals its held threshold. Referred to
the converter input, with g_s the gain of the signal nets and g_r that of the
reference nets,

    T_k = (g_r / g_s) * (k - 8) * LSB + (e_k + o_k + c_k) / g_s

where e_k + o_k + c_k is the comparator's own error at its gates: systematic
error, offset and the kick of cells that decided earlier, measured together on
the array with held inputs. Every decision sees Gaussian input noise of sigma
n / g_s. An input within w / 2 of a threshold at the gates does not resolve in
the evaluation window, and the SR latch keeps its previous decision.

The track-and-hold leaves a share m of the previous sample in the held signal,
so comparator k sees v[n] + m v[n-1] against T_k.
"""
from dataclasses import dataclass, field

import numpy as np

import encoder

LSB = 0.05
CELLS = range(1, 16)
FULL_SCALE = 0.8


@dataclass
class Parameters:
    signal_gain: float
    reference_gain: float
    gate_errors: dict = field(default_factory=dict)
    noise: float = 0.0
    window: float = 0.0
    memory: float = 0.0

    def transitions(self, mirror=False):
        """Transition level of every comparator at the converter input, in volts.

        After a mirror sample, v[n-1] = -v[n] as near Nyquist, the held signal
        is v (1 - m), so every level moves out by 1 / (1 - m).
        """
        ratio = self.reference_gain / self.signal_gain
        scale = 1 / (1 - self.memory) if mirror else 1.0
        return {k: scale * (ratio * (k - 8) * LSB + self.gate_errors.get(k, 0.0) / self.signal_gain)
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
