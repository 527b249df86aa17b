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


def test_offset_is_referred_by_the_signal_gain():
    parameters = model.Parameters(signal_gain=0.5, reference_gain=0.5, offsets={3: 0.004})
    assert parameters.transitions()[3] == pytest.approx(-0.25 + 0.008)
    assert parameters.transitions()[4] == pytest.approx(-0.2)


def test_signal_offset_moves_every_level_down():
    parameters = model.Parameters(signal_gain=0.5, reference_gain=0.5, signal_offset=0.001)
    assert parameters.transitions()[15] == pytest.approx(0.35 - 0.002)
    assert parameters.transitions()[1] == pytest.approx(-0.35 - 0.002)


def test_compression_is_odd_and_zero_at_the_ends():
    parameters = model.Parameters(signal_gain=1.0, reference_gain=1.0, compression=-0.004)
    levels = parameters.transitions()
    # M = 3 and 4 sit at 12/12.25 of the peak, M = 0 and 7 at none
    assert levels[11] == pytest.approx(0.15 - 0.004 * 12 / 12.25)
    assert levels[5] == pytest.approx(-0.15 + 0.004 * 12 / 12.25)
    assert levels[15] == pytest.approx(0.35)
    assert levels[8] == pytest.approx(0.0)


def test_common_mode_term_scales_the_reference():
    parameters = model.Parameters(signal_gain=1.0, reference_gain=1.0, common_mode=0.01)
    assert parameters.transitions()[15] == pytest.approx(0.35 * 1.01)
    assert parameters.transitions()[4] == pytest.approx(-0.2 * 1.01)


def test_split_recovers_common_mode_compression_and_offsets():
    rng = np.random.default_rng(3)
    offsets = {k: rng.normal(0.0, 0.0002) for k in model.CELLS}
    errors = {k: offsets[k] + 0.003 * model.compression_shape(k) + 0.008 * (k - 8) / 7 * 0.3
              for k in model.CELLS}
    common, amplitude, found = model.split_errors(errors, 0.3)
    assert common == pytest.approx(0.008, abs=0.002)
    assert amplitude == pytest.approx(0.003, abs=0.0005)
    for k in model.CELLS:
        assert found[k] + amplitude * model.compression_shape(k) \
            + common * (k - 8) / 7 * 0.3 == pytest.approx(errors[k])


@pytest.mark.parametrize("sign", [-1, 1])
def test_split_signs_follow_the_cells(sign):
    compressed = {k: sign * 0.002 * model.compression_shape(k) for k in model.CELLS}
    assert model.split_errors(compressed, 0.3)[:2] == pytest.approx((0.0, sign * 0.002))
    scaled = {k: sign * 0.01 * (k - 8) / 7 * 0.3 for k in model.CELLS}
    assert model.split_errors(scaled, 0.3)[:2] == pytest.approx((sign * 0.01, 0.0), abs=1e-12)


def test_split_needs_every_cell():
    with pytest.raises(ValueError):
        model.split_errors({k: 0.0 for k in range(1, 15)}, 0.3)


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
                               offsets={k: 0.8 * 0.02 * (-1) ** k for k in model.CELLS})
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


def test_linearity_of_an_ideal_ramp():
    levels = np.linspace(-0.4, 0.4, 16001)[:-1]
    codes = model.convert(levels, ideal())
    dnl, inl = model.linearity(codes, levels)
    assert np.abs(dnl).max() < 0.01
    assert np.abs(inl).max() < 0.01


def test_linearity_of_a_moved_transition():
    levels = np.linspace(-0.4, 0.4, 16001)[:-1]
    moved = model.Parameters(signal_gain=1.0, reference_gain=1.0, offsets={9: 0.01})
    dnl, inl = model.linearity(model.convert(levels, moved), levels)
    # transition 9 moves up by 0.2 LSB: code 8 widens, code 9 narrows
    assert dnl[7] == pytest.approx(0.2, abs=0.01)
    assert dnl[8] == pytest.approx(-0.2, abs=0.01)
    assert inl[8] == pytest.approx(0.2, abs=0.01)
    assert inl[9] == pytest.approx(0.0, abs=0.01)


def test_linearity_fails_on_a_missing_code():
    codes = np.repeat([c for c in range(16) if c != 9], 100)
    with pytest.raises(ValueError):
        model.linearity(codes, np.linspace(-0.4, 0.4, len(codes)))


def test_linearity_fails_on_a_falling_ramp():
    levels = np.linspace(0.4, -0.4, 1600)
    with pytest.raises(ValueError):
        model.linearity(model.convert(levels, ideal()), levels)
