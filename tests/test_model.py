# ============================================================================
# test_model.py               known answers of the behavioural model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import flash4_model as model  # noqa: E402


def ideal():
    return model.Parameters(signal_gain=0.8, reference_gain=0.8)


def test_ideal_transitions():
    levels = ideal().transitions()
    assert levels[1] == pytest.approx(-0.35)
    assert levels[15] == pytest.approx(0.35)
    assert levels[8] == pytest.approx(0.0)


def test_gain_ratio_scales_outer_levels():
    parameters = model.Parameters(signal_gain=0.8, reference_gain=0.808)
    assert parameters.transitions()[15] == pytest.approx(0.35 * 1.01)
    assert parameters.transitions()[1] == pytest.approx(-0.35 * 1.01)


def test_gate_error_is_referred_by_the_signal_gain():
    parameters = model.Parameters(signal_gain=0.5, reference_gain=0.5, gate_errors={3: 0.004})
    assert parameters.transitions()[3] == pytest.approx(-0.25 + 0.008)


def test_enob_of_a_known_error():
    count, cycles = 4096, 2039
    index = np.arange(count)
    values = 0.3 * np.sin(2 * np.pi * cycles * index / count) \
        + 0.003 * np.sin(2 * np.pi * 517 * index / count)
    # SINAD is exactly 40 dB
    assert model.enob_of_values(values, cycles) == pytest.approx((40 - 1.76) / 6.02, abs=1e-6)


def test_ideal_quantizer_enob():
    sine, cycles = model.coherent_sine()
    codes = model.convert(sine, ideal())
    # uniform quantization noise would give 3.92 bits at -0.5 dBFS
    assert 3.85 < model.enob(codes, cycles) < 4.05


def test_shifted_threshold_lowers_enob():
    sine, cycles = model.coherent_sine()
    shifted = model.Parameters(signal_gain=0.8, reference_gain=0.8,
                               gate_errors={k: 0.8 * 0.02 * (-1) ** k for k in model.CELLS})
    assert model.enob(model.convert(sine, shifted), cycles) < \
        model.enob(model.convert(sine, ideal()), cycles) - 0.2


def test_codes_follow_the_input():
    codes = model.convert(np.array([-0.375, -0.325, 0.01, 0.026, 0.375]), ideal())
    assert codes.tolist() == [0, 1, 8, 8, 15]


def test_metastable_window_keeps_the_previous_decision():
    samples = np.array([-0.12, 0.001, 0.12, 0.001])
    held = model.Parameters(signal_gain=1.0, reference_gain=1.0, window=0.004)
    assert model.convert(samples, held).tolist() == [5, 7, 10, 8]
    assert model.convert(samples, ideal()).tolist() == [5, 8, 10, 8]


def test_flat_record_fails():
    with pytest.raises(ValueError):
        model.enob(np.full(64, 8), 3)


def test_memory_adds_the_previous_sample():
    samples = np.array([-0.22, 0.02, 0.02])
    # 0.02 - 0.2*0.22 reads -0.024 after -0.22, and 0.024 after 0.02
    leaky = model.Parameters(signal_gain=0.8, reference_gain=0.8, memory=0.2)
    assert model.convert(samples, leaky).tolist() == [3, 7, 8]
    assert model.convert(samples, ideal()).tolist() == [3, 8, 8]
    # the opposite sign reads 0.064, above the +50 mV transition
    swapped = model.Parameters(signal_gain=0.8, reference_gain=0.8, memory=-0.2)
    assert model.convert(samples, swapped).tolist() == [3, 9, 8]


def test_mirror_transitions_carry_the_memory():
    parameters = model.Parameters(signal_gain=0.8, reference_gain=0.8, memory=0.02)
    assert parameters.transitions()[15] == pytest.approx(0.35)
    assert parameters.transitions(mirror=True)[15] == pytest.approx(0.35 / 0.98)
    assert parameters.transitions(mirror=True)[1] == pytest.approx(-0.35 / 0.98)
    # an alternating input converts as the mirror levels say
    below, above = 0.35 / 0.98 - 0.5e-3, 0.35 / 0.98 + 0.5e-3
    assert list(model.convert([-below, below], parameters))[1] == 14
    assert list(model.convert([-above, above], parameters))[1] == 15
