# ============================================================================
# test_model_bench.py         parameter fit of the model bench
# ============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import flash4_model as model  # noqa: E402

# benches/model.py shares its name with the model folder, so it is loaded by path
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HOLD = {"signal_gain": 0.86, "reference_gain": 0.85, "signal_offset": 0.0, "memory": 0.005}
TAU = 0.15e-9
START = 0.4e-9             # decision time at 1 V beyond threshold, by the fit's convention


def comparators(thresholds, reference=0.3):
    """Bench result of cells with the given gate thresholds, each timed at 2 and 8 mV."""
    points = {k: [(thresholds[k] + sign * drive, sign, START - TAU * math.log(drive))
                  for sign in (-1, 1) for drive in (2e-3, 8e-3)] for k in model.CELLS}
    return {"thresholds": thresholds, "sources": thresholds, "reference": reference,
            "evaluation": 1.5e-9, "points": points}


def test_sampled_noise_known_answer():
    energy = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * energy / 7.875e-12 + 2 * energy / 4.2e-12)
    assert bench.sampled_noise(27) == pytest.approx(expected, rel=1e-6)
    assert bench.sampled_noise(85) > bench.sampled_noise(0)


def test_fit_reproduces_the_gate_thresholds():
    offsets = {k: 1e-4 * ((3 * k) % 7 - 3) for k in model.CELLS}
    thresholds = {k: (k - 8) / 7 * 0.3 * 1.01 + 0.002 * model.compression_shape(k) + offsets[k]
                  for k in model.CELLS}
    parameters, fits = bench.fit(HOLD, comparators(thresholds), 1e-3)
    assert parameters.common_mode == pytest.approx(0.01, abs=0.002)
    assert parameters.compression == pytest.approx(0.002, abs=0.0005)
    # the bench held 0.3 V of reference, the converter holds 0.85 x 0.35 V
    for k in model.CELLS:
        bench_error = thresholds[k] - (k - 8) / 7 * 0.3
        expected = (k - 8) / 7 * 0.85 * 0.35 + bench_error \
            + parameters.common_mode * (k - 8) / 7 * (0.85 * 0.35 - 0.3)
        assert parameters.gate_threshold(k) == pytest.approx(expected, abs=1e-9)
    assert fits[0] == pytest.approx(TAU, rel=1e-6)
    assert parameters.window == pytest.approx(2 * math.exp((START - 1.5e-9) / TAU), rel=1e-6)


def test_fit_fails_without_timed_decisions():
    result = comparators({k: (k - 8) / 7 * 0.3 for k in model.CELLS})
    result["points"] = {k: [(level, sign, None) for level, sign, _ in points]
                        for k, points in result["points"].items()}
    with pytest.raises(ValueError):
        bench.fit(HOLD, result, 1e-3)


@pytest.mark.parametrize("common", [0.697, 0.703])
def test_gain_deck_follows_the_input_common_mode(common):
    deck = bench.gain_deck("header.spice", "cells.spice", common)
    # +0.3 V differential puts each leg 0.15 V from the common mode
    assert f"{common + 0.15:.6f}" in deck
    assert f"{common - 0.15:.6f}" in deck
    assert f"{0.7 + 0.15:.6f}" not in deck
