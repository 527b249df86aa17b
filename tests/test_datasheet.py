# ============================================================================
# test_datasheet.py           known answers of the datasheet generator
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

SPECS = [
    {"name": "offset_sigma", "figure": "offset.vos_mv", "max": 4.0, "unit": "mV",
     "samples": 24, "statistic": "sigma", "corners": ["tt", "ss", "ff"]},
    {"name": "threshold_01", "figure": "thresholds.error_01_mv", "min": -25.0, "max": 25.0,
     "unit": "mV", "samples": 24, "statistic": "3sigma", "corners": ["ss", "ff"]},
    {"name": "decision_time", "figure": "decision.time_ns", "max": 1.6, "unit": "ns",
     "corners": ["ss"]},
    {"name": "enob", "figure": "model.enob", "min": 3.6, "unit": "bit", "samples": 24,
     "corners": ["ss"]},
    {"name": "flow_setup_slow", "figure": "flow.setup_slack_slow_ns", "min": 0.0, "unit": "ns",
     "corners": ["tt"]},
]


def table():
    rows = datasheet.results(datasheet.read_values(CASES / "datasheet_values.csv"), SPECS)
    return {row[0]: row for row in rows}


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
def test_values_known_answer():
    rows = table()
    assert rows["offset_sigma"][3:6] == ["5.50", "5.60", "6.20"]
    assert rows["offset_sigma"][1] == "at most 4"
    assert rows["offset_sigma"][6] == "sigma of 24"
    assert rows["decision_time"][3] == "1.32 (0 C), 1.53 (85 C)"
    assert rows["enob"][3] == "3.34 to 3.78, 3 samples"
    assert rows["enob"][7] == "model"
    assert rows["flow_setup_slow"][7] == datasheet.FLOW_SOURCE


def test_row_without_values_is_not_measured():
    row = table()["threshold_01"]
    assert row[3:6] == ["not measured", "", "not measured"]
    assert row[6] == "mean and 3 sigma of 24"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new", [
    ("5.6,mV", "5.6x,mV"),
    ("5.6,mV", "nan,mV"),
    ("1.32,ns,schematic", "1.32,ns"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
])
def test_garbled_values_fail(tmp_path, old, new):
    text = (CASES / "datasheet_values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


# ----------------------------------------------------------------------------
# Threshold samples
# ----------------------------------------------------------------------------
def write_sample(folder, errors, stop=None):
    folder.mkdir(parents=True)
    lines = [f"thresholds.py: {stop}"] if stop else []
    lines += [f"error_{k:02d}_mv = {error:.4f}" for k, error in zip(datasheet.CELLS, errors)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_three_sigma_known_answer(tmp_path):
    base = np.arange(15, dtype=float)
    write_sample(tmp_path / "thresholds" / "ss_sample_1", base + 1)
    write_sample(tmp_path / "thresholds" / "ss_sample_2", base - 1)
    write_sample(tmp_path / "thresholds" / "ss_sample_3", base + 50, stop="comparator 15: stop")
    errors, stopped = datasheet.threshold_samples(tmp_path, "ss")
    assert sorted(errors) == [1, 2] and list(stopped) == [3]
    mean, sigma, worst = datasheet.three_sigma(errors)
    assert np.allclose(mean, base)
    assert np.allclose(sigma, np.sqrt(2))
    assert abs(worst[0]) == pytest.approx(3 * np.sqrt(2))
    assert worst[14] == pytest.approx(14 + 3 * np.sqrt(2))


def test_three_sigma_picks_the_farther_side_either_way():
    low = {1: [-10.0] * 15, 2: [-12.0] * 15}
    high = {1: [10.0] * 15, 2: [12.0] * 15}
    assert datasheet.three_sigma(low)[2][0] < -11
    assert datasheet.three_sigma(high)[2][0] > 11


def test_sample_without_errors_or_stop_fails(tmp_path):
    folder = tmp_path / "thresholds" / "ff_sample_1"
    write_sample(folder, np.zeros(15))
    text = (folder / "command.log").read_text()
    (folder / "command.log").write_text(text.replace("error_07_mv", "error_7_mv"))
    with pytest.raises(DatasheetError):
        datasheet.threshold_samples(tmp_path, "ff")


def test_no_samples_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.threshold_samples(tmp_path, "ss")


# ----------------------------------------------------------------------------
# Records of the make targets
# ----------------------------------------------------------------------------
PIN_ENDS = """flash4 pin-range ends record
Commit 2019018, started 2026-12-25 22:47 UTC.

end_a: VCMI 1m ohm, REFP 3 ohm, REFN 1 ohm, exit status 1
thresholds ss: the command exited with 1: thresholds.py: comparator 1: negative at -354.6 mV; see log
thresholds ff: {errors}
"""


def test_pin_ends_known_answer():
    errors = ", ".join(f"error_{k:02d}_mv={k - 8}" for k in datasheet.CELLS)
    ends = datasheet.pin_ends(PIN_ENDS.format(errors=errors), "pin_ends.txt")
    assert ends[0]["impedances"] == "VCMI 1m ohm, REFP 3 ohm, REFN 1 ohm"
    assert ends[0]["corners"]["ss"] == "comparator 1: negative at -354.6 mV"
    assert ends[0]["corners"]["ff"][0] == -7 and ends[0]["corners"]["ff"][14] == 7


def test_pin_ends_garbled_fails():
    errors = ", ".join(f"error_{k:02d}_mv={k - 8}" for k in range(1, 15))
    with pytest.raises(DatasheetError):
        datasheet.pin_ends(PIN_ENDS.format(errors=errors), "pin_ends.txt")


def test_record_without_commit_fails():
    with pytest.raises(DatasheetError):
        datasheet.record_commit("flash4 record\nstarted today\n", "record.txt")


def test_bad_input_case_without_figures_fails():
    text = "Commit abc1234\n\ncase overrange\nexit status 0\nwrong_codes = 0\n"
    with pytest.raises(DatasheetError):
        datasheet.bad_input(text, "bad_input.txt")


def test_bad_input_failed_case_is_kept():
    text = "Commit abc1234\n\ncase cm_low\nexit status 1\nno command.log\n"
    assert datasheet.bad_input(text, "bad_input.txt") == {"cm_low": None}


def test_bad_input_known_answer():
    figures = "\n".join(f"{name} = {index}" for index, name in
                        enumerate(datasheet.BAD_INPUT_FIGURES))
    text = f"Commit abc1234\n\ncase overrange\nexit status 0\n{figures}\n"
    cases = datasheet.bad_input(text, "bad_input.txt")
    assert list(cases) == ["overrange"]
    assert cases["overrange"]["wrong_codes"] == datasheet.BAD_INPUT_FIGURES.index("wrong_codes")


def test_run_without_records_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "ci_abc1234" / "flash4")]) == 1
    assert "datasheet.py:" in capsys.readouterr().err


def test_run_with_unknown_commit_fails(tmp_path):
    run = tmp_path / "flash4"
    run.mkdir()
    (run / "commit").write_text("0000000\n")
    (run / "report.json").write_text('{"inputs": {"cells/comparator.spice": "' + "0" * 64 + '"}}')
    with pytest.raises(DatasheetError):
        datasheet.run_commit(run)
