# ============================================================================
# test_layout_comparator.py   unit placement and programming of the layout
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import comparator  # noqa: E402


def schematic_programming():
    """GL1..GL7 and GR1..GR7 nets of each cell in cells/comparator_array.spice."""
    text = (ROOT / "cells" / "comparator_array.spice").read_text()
    found = {}
    for k, nets in re.findall(r"(?m)^XC(\d+)\s+CLKC SP SN((?:\s+\w+){14})\s", text):
        words = nets.split()
        found[int(k)] = {f"GL{i + 1}": words[i] for i in range(7)} | {f"GR{i + 1}": words[7 + i] for i in range(7)}
    return found


def test_programming_matches_the_schematic():
    expected = schematic_programming()
    assert sorted(expected) == list(range(1, 16))
    for k in range(1, 16):
        assert comparator.programming(k) == expected[k], k


def test_placement_is_common_centroid_for_every_m():
    residuals = comparator.centroid_residuals()
    assert len(residuals) == 8
    assert all(abs(value) < 1e-9 for residual in residuals for value in residual)


@pytest.mark.parametrize("swap", [(0, 0, 1), (3, 6, 5)])
def test_a_moved_unit_shows_in_the_residuals(monkeypatch, swap):
    rows = [text.split() for text in comparator.UNIT_ROWS]
    row, a, b = swap
    rows[row][a], rows[row][b] = rows[row][b], rows[row][a]
    monkeypatch.setattr(comparator, "UNIT_ROWS", [" ".join(codes) for codes in rows])
    residuals = comparator.centroid_residuals()
    assert any(abs(value) > 0.5 for residual in residuals for value in residual)


def test_units_and_sides_are_counted_once():
    codes = " ".join(comparator.UNIT_ROWS).split()
    assert codes.count("SL") == 7 and codes.count("SR") == 7
    assert sorted(code for code in codes if code[0] in "LR") == sorted(f"{side}{i}" for side in "LR" for i in range(1, 8))
