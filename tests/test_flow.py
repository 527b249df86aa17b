# ============================================================================
# test_flow.py                figure extraction of the OpenROAD flow script
# ============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError, parse_drc_report, parse_route_log, parse_timing  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_timing_known_answer():
    assert parse_timing(case("flow_timing_slow.rpt")) == (1.1270, 0.2770, 0)


def test_worst_slack_when_it_comes_last():
    setup, hold, _ = parse_timing(case("flow_timing_slow.rpt"))
    assert setup == 1.1270 and hold == 0.2770


def test_worst_slack_when_it_comes_first():
    setup, hold, unrouted = parse_timing(case("flow_timing_reversed.rpt"))
    assert setup == -0.0470
    assert hold == 0.0150
    assert unrouted == 2


@pytest.mark.parametrize("old, new", [
    ("                                 1.1270   slack (MET)", "                                 1.1270   slack"),
    ("0.2770   slack (MET)", "0.27x0   slack (MET)"),
    ("unrouted_nets 0", "unrouted_nets none"),
    ("derate_pct 5", "derate_pct 0"),
])
def test_garbled_line_fails(old, new):
    text = case("flow_timing_slow.rpt")
    assert old in text
    with pytest.raises(FlowError):
        parse_timing(text.replace(old, new))


def test_setup_check_finding_fails():
    text = case("flow_timing_slow.rpt").replace(
        "section checks\n", "section checks\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(FlowError):
        parse_timing(text)


@pytest.mark.parametrize("line", ["section checks", "section hold", "section end",
                                  "unrouted_nets 0", "derate_pct 5"])
def test_missing_line_fails(line):
    text = case("flow_timing_slow.rpt")
    assert line in text.splitlines()
    with pytest.raises(FlowError):
        parse_timing(text.replace(line + "\n", ""))


def test_section_without_slack_fails():
    text = case("flow_timing_slow.rpt")
    setup = text[text.index("section setup") + len("section setup\n"):text.index("section hold")]
    with pytest.raises(FlowError):
        parse_timing(text.replace(setup, "No paths found.\n"))


def test_routing_violations_known_answer():
    assert parse_drc_report(case("flow_route_drc.rpt")) == 3
    assert parse_route_log(case("flow_route.log")) == 3
    assert run_flow.routing_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_empty_drc_report_counts_zero():
    assert parse_drc_report("") == 0


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        parse_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_report_and_log_disagreeing_fails():
    with pytest.raises(FlowError):
        run_flow.routing_violations("", case("flow_route.log"))


def test_flow_without_flow_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["--build", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_flow_without_makefile_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert run_flow.main(["--build", str(tmp_path / "build")]) != 0
    assert "=" not in capsys.readouterr().out


def test_failing_flow_exits_nonzero(monkeypatch, tmp_path, capsys):
    if "FLOW_HOME" not in os.environ:
        pytest.fail("FLOW_HOME is not set")
    config = tmp_path / "flow" / "config.mk"
    config.parent.mkdir()
    for name in ("encoder.sdc", "make_tracks.tcl", "fastroute.tcl"):
        (config.parent / name).write_text((ROOT / "flow" / name).read_text())
    config.write_text((ROOT / "flow" / "config.mk").read_text()
                      + "\nexport VERILOG_FILES = $(FLOW_DIR)/missing.sv\n")
    monkeypatch.setattr(run_flow, "CONFIG", config)
    assert run_flow.main(["--build", str(tmp_path / "build")]) != 0
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Area and power
# ----------------------------------------------------------------------------
def test_power_known_answer():
    power = run_flow.power_by_corner(case("flow_power.rpt"))
    assert power == pytest.approx({"slow": 0.335, "fast": 0.511})


def test_power_corners_in_either_order():
    text = case("flow_power.rpt")
    slow, fast = text.index("Corner: slow"), text.index("Corner: fast")
    end = text.index("=" * 10, fast)
    swapped = text[:slow] + text[fast:end] + text[slow:fast] + text[end:]
    assert run_flow.power_by_corner(swapped) == pytest.approx({"slow": 0.335, "fast": 0.511})


@pytest.mark.parametrize("old, new", [
    ("Total                  2.58e-04   7.74e-05   1.66e-07   3.35e-04",
     "Total                  2.58e-04   7.74e-05   1.66e-07   3.3x-04"),
    ("Corner: fast", "Corner: typical"),
    ("finish report_power", "finish report_area"),
])
def test_power_garbled_fails(old, new):
    text = case("flow_power.rpt")
    assert old in text
    with pytest.raises(FlowError):
        run_flow.power_by_corner(text.replace(old, new))


def test_area_known_answer():
    assert run_flow.design_area(case("flow_metrics.json")) == (2982.87, 9253.44)


@pytest.mark.parametrize("text", ["", "{\"finish__design__core__area\": 9253.44}", "{not json"])
def test_area_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        run_flow.design_area(text)
