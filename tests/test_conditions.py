# ============================================================================
# test_conditions.py          reading the benches' conditions file
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

# loaded by path, so that benches/ does not shadow the model package
SPEC = importlib.util.spec_from_file_location(
    "conditions", Path(__file__).resolve().parent.parent / "benches" / "conditions.py")
conditions = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(conditions)


def test_known_values_with_suffixes(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text("* clock\n.param period = 5n   $ 200 MS/s\n.param r_in=25\n"
                    ".param cm_error = 3m\n.param big = 2meg\n")
    assert conditions.read(path) == pytest.approx(
        {"period": 5e-9, "r_in": 25.0, "cm_error": 3e-3, "big": 2e6}, rel=1e-12)


def test_project_file_holds_the_clock_and_pins():
    values = conditions.read()
    assert values["period"] == pytest.approx(5e-9)
    assert values["vcmi"] == pytest.approx(0.7)
    for name in ("first_edge", "clock_edge", "clock_high", "vcm", "vref", "r_in", "r_vcmi",
                 "r_refp", "r_refn", "r_vcm", "r_clk"):
        assert name in values, name


@pytest.mark.parametrize("text", [".param period = five\n", ".param = 5n\n",
                                  ".param period 5n\n", ".param a = 1\n.param a = 2\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "conditions.spice"
    path.write_text(text)
    with pytest.raises(conditions.ConditionsError):
        conditions.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(conditions.ConditionsError, match="missing"):
        conditions.read(tmp_path / "none.spice")


def test_another_file_by_environment(monkeypatch, tmp_path):
    path = tmp_path / "ends.spice"
    path.write_text(".param r_vcmi = 1m\n")
    monkeypatch.setenv("FLASH4_CONDITIONS", str(path))
    other = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(other)
    assert other.FILE == path.resolve()
    assert other.read() == {"r_vcmi": pytest.approx(1e-3)}
