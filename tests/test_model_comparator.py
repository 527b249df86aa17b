# ============================================================================
# test_model_comparator.py    comparator search of the model on stand-in cells
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_comparator as bench  # noqa: E402

REFERENCE = 0.3
TAU = 0.15e-9
START = 0.45e-9            # decision time at 1 mV beyond threshold
AVAILABLE = 1.6e-9
STEP = 0.8e-3              # hold-edge step added to every source level


def stand_in(thresholds, step=STEP, dead=0.0):
    """Run a Search against cells that decide on the sign of their input beyond
    thresholds[k] and fall t = START - TAU ln(|v - T| / 1 mV) after CLKC."""
    search = bench.Search(REFERENCE)
    previous = {k: None for k in bench.CELLS}
    while True:
        cycle = search.cycles
        cells = {}
        for k in bench.CELLS:
            level = search.level(k, cycle)
            overdrive = level - thresholds[k]
            if cycle % 2 == 0 and cycle > 0:
                assert previous[k] == pytest.approx(-level)
            previous[k] = level
            decision = float(np.sign(overdrive)) if abs(overdrive) > dead else 0.0
            time = START - TAU * math.log(max(abs(overdrive), 1e-9) / 1e-3)
            cells[k] = (level + step, decision, time if time < AVAILABLE else None)
        reading = {"reference": REFERENCE + 0.001, "evaluation": AVAILABLE, "cells": cells}
        if not search.record(reading):
            return search.result()


def offsets(scale):
    return {k: bench.centre(k, REFERENCE) + scale * ((k * 7) % 11 - 5) for k in bench.CELLS}


def test_search_brackets_known_thresholds():
    thresholds = offsets(3e-3)
    result = stand_in(thresholds)
    for k in bench.CELLS:
        assert result["sources"][k] == pytest.approx(thresholds[k], abs=bench.WINDOW / 2)
        assert result["thresholds"][k] == pytest.approx(thresholds[k] + STEP,
                                                        abs=bench.WINDOW / 2)
    assert result["reference"] == pytest.approx(REFERENCE + 0.001)
    assert result["cycles"] <= bench.CYCLES


def test_search_reaches_beyond_the_assumed_ends():
    thresholds = offsets(0)
    thresholds[3] += 0.062
    thresholds[12] -= 0.062
    result = stand_in(thresholds)
    assert result["sources"][3] == pytest.approx(thresholds[3], abs=bench.WINDOW / 2)
    assert result["sources"][12] == pytest.approx(thresholds[12], abs=bench.WINDOW / 2)


@pytest.mark.parametrize("probes", [[(0.010, 1), (0.0, -1), (0.012, -1)],
                                    [(0.010, -1), (0.02, 1), (0.008, 1)]])
def test_contradicting_decisions_fail_in_either_direction(probes):
    search = bench.CellSearch(0.0)
    for level, decision in probes[:-1]:
        search.record(level, decision, 0.5e-9)
    with pytest.raises(bench.BenchError):
        search.record(*probes[-1], 0.5e-9)


def test_search_fails_where_a_cell_never_decides():
    with pytest.raises(bench.BenchError):
        stand_in(offsets(2e-3), dead=2e-3)


def test_search_cost_on_typical_offsets():
    # four probes a cell give nine cycles
    assert stand_in(offsets(1e-3))["cycles"] <= 11


def test_regeneration_known_answer():
    cells = {}
    for k, shift in [(3, 0.1e-9), (9, -0.05e-9)]:
        threshold = 0.01 * k
        cells[k] = ([(threshold + sign * drive, sign,
                      START + shift - TAU * math.log(drive / 1e-3))
                     for sign in (-1, 1) for drive in (0.5e-3, 2e-3, 8e-3)], threshold)
    tau, windows = bench.regeneration(cells, AVAILABLE)
    assert tau == pytest.approx(TAU, rel=1e-6)
    # the output reaches VDD/2 exactly at AVAILABLE for this overdrive
    assert windows[3] / 2 == pytest.approx(1e-3 * math.exp((START + 0.1e-9 - AVAILABLE) / TAU),
                                           rel=1e-6)
    assert windows[9] < windows[3]


def test_regeneration_needs_spread_points():
    cells = {3: ([(0.002, 1, 0.5e-9), (0.0021, 1, 0.49e-9), (-0.002, -1, 0.5e-9)], 0.0)}
    assert bench.regeneration(cells, AVAILABLE) is None


def test_falling_time_is_interpolated_and_none_when_never():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert bench.falling_time(times, np.array([1.0, 1.0, 0.5, 0.0]), 0.6, 0.5, 3.0) \
        == pytest.approx(1.3)
    assert bench.falling_time(times, np.array([1.0, 1.0, 0.9, 0.8]), 0.6, 0.5, 3.0) is None


def test_reader_takes_held_gates_before_the_rise_and_the_decision_before_the_fall():
    reader = bench.Reader(1.2)
    names = ["clkc", "rp1", "rn1"] + [f"{net}{k}" for k in bench.CELLS
                                      for net in ("sp", "sn", "outp", "outn")]
    result = None
    for time, clock, held, out in [(0.0, 0, 0.010, 1.2), (1.0, 0, 0.012, 1.2),
                                   (1.1, 1.2, 0.020, 1.2), (2.0, 1.2, 0.020, 0.0),
                                   (3.0, 1.2, 0.020, 0.0), (3.1, 0, 0.020, 1.2)]:
        values = dict.fromkeys(names, 1.2)
        values.update(clkc=clock, rp1=0.95, rn1=0.65)
        for k in bench.CELLS:
            values[f"sp{k}"], values[f"sn{k}"] = 0.9 + held, 0.9
            values[f"outp{k}"] = out
        result = reader.add(time, values) or result
    assert result["reference"] == pytest.approx(0.3)
    gates, decision, delay = result["cells"][7]
    assert gates == pytest.approx(0.012)
    assert decision == 1
    assert delay == pytest.approx(2.0 - 1.05 - (1.2 - 0.6) / 1.2 * 0.9)


def test_reader_rejects_a_missing_column():
    with pytest.raises(bench.BenchError):
        bench.Reader(1.2).add(0.0, {"clkc": 0.0})
