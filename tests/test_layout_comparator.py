# ============================================================================
# test_layout_comparator.py   units, programming, devices and wells of the layout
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


# ----------------------------------------------------------------------------
# Devices outside the units, and the reset wells
# ----------------------------------------------------------------------------
def drawn_names():
    names = set()
    for row in comparator.all_rows():
        if not row.name.startswith("units"):
            names |= {item[0] for item in row.devices()}
    return names


def schematic_names():
    text = (ROOT / "cells" / "comparator.spice").read_text()
    names = set(re.findall(r"(?m)^(X\w+)\s.*\bsg13_lv_[np]mos\b", text))
    return {name for name in names if not re.fullmatch(r"X(SL|SR|RL|RR)\d", name)}


def test_every_device_outside_the_units_is_drawn():
    assert "XPTL" in schematic_names() and "XPTR" in schematic_names()
    assert drawn_names() == schematic_names()


def test_a_missing_device_shows(monkeypatch):
    devices = {name: dict(row) for name, row in comparator.DEVICES.items()}
    devices["reset"]["left"] = [item for item in devices["reset"]["left"] if item[0] != "XPTL"]
    monkeypatch.setattr(comparator, "DEVICES", devices)
    assert schematic_names() - drawn_names() == {"XPTL", "XPTR"}


@pytest.fixture(scope="module")
def drawn():
    return comparator.Comparator()


def wells(cell):
    return sorted(polygon.bounding_box() for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == comparator.NWELL)


def test_reset_wells_are_mirror_images_and_apart(drawn):
    inner = [well for well in wells(drawn.cell) if well[0][0] > 0]
    assert len(inner) == 2
    (left_low, left_high), (right_low, right_high) = inner
    assert right_low[0] == pytest.approx(drawn.width - left_high[0])
    assert right_high[0] == pytest.approx(drawn.width - left_low[0])
    assert (left_low[1], left_high[1]) == (right_low[1], right_high[1])
    assert right_low[0] - left_high[0] >= comparator.WELL_SPACE - 1e-6


def test_each_reset_well_holds_only_its_own_drain(drawn):
    (left, right) = [(well[0][0], well[1][0]) for well in wells(drawn.cell) if well[0][0] > 0]
    pins = [pin for row, pin in drawn.pins if row.name == "reset"]
    assert "VDD" not in {pin.net for pin in pins}
    for net, (low, high) in (("DL", left), ("DR", right)):
        xs = [pin.x for pin in pins if pin.net == net]
        assert len(xs) == 2 and all(low < x < high for x in xs), net
        assert not any(low < pin.x < high for pin in pins if pin.net == comparator.twin(net))


# ----------------------------------------------------------------------------
# Lanes and the clock track
# ----------------------------------------------------------------------------
def test_each_left_net_has_its_lane_on_the_left_and_its_twin_mirrored(drawn):
    for net in comparator.LEFT & set(drawn.lanes):
        (left,), (right,) = drawn.lanes[net], drawn.lanes[comparator.twin(net)]
        assert left < drawn.width / 2 < right, net
        assert right == pytest.approx(drawn.width - left), net


def test_latch_nodes_and_outputs_run_in_the_centre_gap(drawn):
    centre = drawn.width / 2
    reach = comparator.CENTRE_GAP / 2 + comparator.DEVICE_GAP
    for net in ("XL", "XR", "OUTP", "OUTN"):
        assert abs(drawn.lanes[net][0] - centre) < reach, net
    latch = [pin.x for row, pin in drawn.pins if row.name in ("latch", "pmos")]
    lanes = [drawn.lanes[net][0] for net in ("XL", "XR", "OUTP", "OUTN")]
    gap = min(abs(x - lane) for x in latch for lane in lanes)
    assert gap >= comparator.WIRE + 0.21 - 1e-6


def full_width_tracks(drawn, net):
    ys = {y for (name, side, track), y in drawn.tracks.items() if comparator.base(track) == net}
    found = set()
    for polygon in drawn.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == comparator.METAL3 and x0 <= 0 and x1 >= drawn.width:
            found |= {y for y in ys if y0 < y < y1}
    return found


def test_clock_crosses_the_cell_once(drawn):
    assert len(full_width_tracks(drawn, "CLK")) == 1
    assert len(full_width_tracks(drawn, "VSS")) >= 2


def test_clock_crosses_in_every_channel_when_no_row_is_named(monkeypatch):
    monkeypatch.setattr(comparator, "CLOCK_ROW", "nowhere")
    monkeypatch.setattr(comparator.Comparator, "local_clock", lambda self, name, side, net: False)
    assert len(full_width_tracks(comparator.Comparator(), "CLK")) == 4
