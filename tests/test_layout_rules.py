# ============================================================================
# test_layout_rules.py        latch-up and wide-metal spacing measurements
# ============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402
from rules import LayoutError  # noqa: E402


def write(tmp_path, boxes, name="case.gds"):
    cell = gdstk.Cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def tie(x0, y0):
    return [(rules.ACTIV, (x0, y0, x0 + 1, y0 + 1)), (rules.PSD, (x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1))]


def nplus(x0, y0, x1, y1):
    return [(rules.ACTIV, (x0, y0, x1, y1))]


def rotated(boxes):
    return [(layer, (y0, x0, y1, x1)) for layer, (x0, y0, x1, y1) in boxes]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_latchup_known_answer(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(15, 0, 16, 1))
    assert rules.latchup(rules.read(path)) == pytest.approx(15.0, abs=0.06)
    assert rules.check(path)[2] == []


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("side", [1, -1])
def test_latchup_violation_in_both_orientations(tmp_path, turn, side):
    start = 25 if side > 0 else -25
    boxes = tie(0, 0) + nplus(start, 0, start + 1, 1)
    boxes = rotated(boxes) if turn else boxes
    distance, _, problems = rules.check(write(tmp_path, boxes))
    assert distance == pytest.approx(25.0, abs=0.06)
    assert problems and problems[0].startswith("LU.b")


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_takes_the_farthest_in_either_order(tmp_path, order):
    near, far = nplus(10, 0, 11, 1), nplus(-30, 0, -29, 1)
    boxes = tie(0, 0) + (near + far if order else far + near)
    assert rules.latchup(rules.read(write(tmp_path, boxes))) == pytest.approx(30.0, abs=0.06)


def test_latchup_ignores_n_activ_in_nwell(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0, 41, 1) + [(rules.NWELL, (39, -1, 42, 2))]
    assert rules.check(write(tmp_path, boxes))[2] == []


def test_latchup_without_any_tie_fails(tmp_path):
    distance, _, problems = rules.check(write(tmp_path, nplus(0, 0, 1, 1)))
    assert distance == float("inf") and problems


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
def lines(layer, width, space, run, other=0.2, length=None):
    """A wide line and a narrow one beside it, sharing `run` um."""
    length = length or run
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, run, width + space + other))]


CASES = [
    # layer,                     width, space, run, other, violated rule
    (rules.METALS["Metal1"],     0.40,  0.20,  5.0,  0.2,  "M1.e"),
    (rules.METALS["Metal2"],     0.50,  0.23,  5.0,  0.2,  "M2.e"),
    (rules.METALS["Metal5"],     0.50,  0.23,  5.0,  0.2,  "M5.e"),
    (rules.METALS["Metal3"],    12.00,  0.50, 15.0,  0.2,  "M3.f"),
    (rules.METALS["TopMetal2"],  6.00,  4.00, 55.0,  2.0,  "TM2.bR"),
]


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("layer, width, space, run, other, rule", CASES)
def test_wide_spacing_violation_in_both_orientations(tmp_path, turn, layer, width, space, run, other, rule):
    boxes = lines(layer, width, space, run, other)
    found = rules.wide_spacing(rules.read(write(tmp_path, rotated(boxes) if turn else boxes)))
    assert [(name, gap, overlap) for name, gap, overlap, _, _ in found] == [(rule, space, run)]


@pytest.mark.parametrize("layer, width, space, run, other, rule", CASES)
def test_wide_spacing_met_at_the_limit(tmp_path, layer, width, space, run, other, rule):
    needed = {name: value for name, _, _, _, value in rules.SPACING}[rule]
    boxes = lines(layer, width, needed, run, other)
    assert rules.wide_spacing(rules.read(write(tmp_path, boxes))) == []


@pytest.mark.parametrize("layer, width, space, run, other, rule", CASES)
def test_wide_spacing_short_run_passes(tmp_path, layer, width, space, run, other, rule):
    limit = {name: value for name, _, value, _, _ in rules.SPACING}[rule]
    boxes = lines(layer, width, space, limit * 0.8, other, length=run)
    assert all(name != rule for name, *_ in rules.wide_spacing(rules.read(write(tmp_path, boxes))))


def test_narrow_lines_keep_the_plain_space(tmp_path):
    boxes = lines(rules.METALS["Metal2"], 0.35, 0.22, 5.0)
    assert rules.wide_spacing(rules.read(write(tmp_path, boxes))) == []


@pytest.mark.parametrize("order", [0, 1])
def test_wide_spacing_lists_the_closest_first_in_either_order(tmp_path, order):
    metal = rules.METALS["Metal2"]
    close = [(metal, (0, 0, 5, 0.5)), (metal, (0, 0.65, 5, 0.85))]
    far = [(metal, (20, 0, 25, 0.5)), (metal, (20, 0.72, 25, 0.92))]
    found = rules.wide_spacing(rules.read(write(tmp_path, close + far if order else far + close)))
    assert [gap for _, gap, *_ in found] == [0.15, 0.22]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        rules.read(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 10)
    with pytest.raises(LayoutError):
        rules.read(path)
    assert rules.main([str(path)]) == 1
