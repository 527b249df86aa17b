# ============================================================================
# test_bad_input.py           known answers of the bad-input measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# benches/ leaves the path after the import, so that benches/model.py never
# hides the model package from later test modules
sys.path.insert(0, str(ROOT / "benches"))
import bad_input  # noqa: E402
from bad_input import BadInputError  # noqa: E402
sys.path.remove(str(ROOT / "benches"))


def clean(code):
    return [k <= code for k in bad_input.CELLS]


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level, code", [(-0.6, 0), (-0.351, 0), (-0.349, 1), (-0.01, 7),
                                         (0.01, 8), (0.349, 14), (0.351, 15), (0.6, 15)])
def test_ideal_code(level, code):
    assert bad_input.ideal_code(level) == code


def test_allowed_codes_span_half_an_lsb():
    assert bad_input.allowed_codes(0.6) == {15}
    assert bad_input.allowed_codes(0.11) == {9, 10}
    assert bad_input.allowed_codes(-0.11) == {5, 6}


def test_bubbles():
    assert bad_input.bubbles(clean(9)) == 0
    broken = clean(9)
    broken[4] = False
    assert bad_input.bubbles(broken) == 2
    assert bad_input.bubbles([True] * 15) == 0


def test_judge_known_answer():
    levels = [0.6, 0.12, -0.6, -0.12, 0.2]
    codes = [15, 10, 0, 5, 12]
    result = bad_input.judge(levels, codes, [clean(code) for code in codes])
    assert result == {"samples": 5, "over_range": 2, "wrong_codes": 0, "wraps": 0,
                      "bubbles": 0, "after_over_range": 2, "recovered": 2}


def test_judge_finds_wraps_and_missed_recovery():
    levels = [0.6, 0.12, -0.6, -0.12]
    codes = [0, 8, 15, 5]
    result = bad_input.judge(levels, codes, [clean(code) for code in codes])
    assert result["wrong_codes"] == 3
    assert result["wraps"] == 2
    assert result["recovered"] == 1


def test_judge_unequal_lengths_fail():
    with pytest.raises(BadInputError):
        bad_input.judge([0.1, 0.2], [10], [clean(10)])


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def test_tracking_finds_the_lag():
    time = np.linspace(0, 100e-9, 100001)
    frequency = 37.5e6
    waves = {"time": time,
             "v(vinps)": 0.7 + 0.3 * np.sin(2 * np.pi * frequency * time),
             "v(vinns)": 0.7 - 0.3 * np.sin(2 * np.pi * frequency * time)}
    instants = np.arange(10e-9, 90e-9, 5e-9) + 0.3e-9
    levels = 0.6 * np.sin(2 * np.pi * frequency * (instants - 200e-12))
    lag, residuals = bad_input.tracking(waves, instants, levels)
    assert lag == pytest.approx(200e-12, abs=2e-12)
    assert np.max(np.abs(residuals)) < 1e-3


def test_worst_pair_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    waves = {"time": time, "v(a)": np.array([0.0, 1.5, 0.0, 0.0]),
             "v(b)": np.array([0.0, 0.0, 0.0, -1.3])}
    entries = [("X1", "ds", "a", "0"), ("X2", "gs", "0", "b")]
    (worst, name, pair, at), _ = bad_input.worst_pair(waves, entries, 1.2)
    assert (worst, name, at) == (1.5, "X1", 1.0)
    (worst, name, _, _), _ = bad_input.worst_pair(waves, entries[::-1], 1.2, start=2.0)
    assert (worst, name) == (1.3, "X2")


def test_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([1.2, 0.0, 1.2, 0.0])
    assert bad_input.falling_edges(time, wave, 0.6).tolist() == [0.5, 2.5]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_stressed_devices_of_the_track_hold():
    devices = dict(bad_input.stressed_devices())
    assert devices["XSTN"] == {"d": "BSP", "g": "GTN", "s": "VINN", "b": "VSS"}
    assert "XCBHD" in devices and "XRSPP" not in devices
    assert bad_input.group_of(devices["XFRPH"]) == "rh"


def test_node_names_inside_the_converter():
    assert bad_input.top_node("VSS") == "0"
    assert bad_input.top_node("VDD") == "vddck"
    assert bad_input.top_node("PH2") == "xadc.xfe.ph2"
    assert bad_input.top_node("PHD") == "xadc.xfe.xth.phd"
    assert bad_input.top_node("SP") == "xadc.sp"


def test_netlist_without_bootstraps_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("XM1 d g s b sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(BadInputError):
        bad_input.stressed_devices(path)
