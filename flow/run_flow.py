#!/usr/bin/env python3
# ============================================================================
# run_flow.py                 encoder through OpenROAD, slack and violations
# ============================================================================
# The flow takes about 65 s here (80 s of CPU time on two threads), most of
# it in detailed routing.
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
# signoff gives each run its own folder
BUILD = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
CONFIG = FLOW_DIR / "config.mk"
TIMING_TCL = FLOW_DIR / "timing.tcl"

CORNERS = ("slow", "fast")
DERATE_PCT = 5
NUM_CORES = 2
FLOW_TIMEOUT = 1800
TIMING_TIMEOUT = 600

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def section(text, name, following):
    start = f"section {name}"
    lines = text.splitlines()
    if lines.count(start) != 1 or lines.count(following) != 1:
        raise FlowError(f"timing report: section {name} missing or repeated")
    first, last = lines.index(start), lines.index(following)
    if last < first:
        raise FlowError(f"timing report: section {name} out of order")
    return lines[first + 1:last]


def worst_slack(lines, name):
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"timing report: unparsable {name} slack line: {line.strip()!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"timing report: no {name} slack found")
    return min(slacks)


def single_value(text, key, kind=int):
    values = re.findall(rf"^{key} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"timing report: expected one '{key}' line, found {len(values)}")
    try:
        return kind(values[0])
    except ValueError as error:
        raise FlowError(f"timing report: unparsable '{key}' value {values[0]!r}") from error


def parse_timing(text, derate_pct=DERATE_PCT):
    """Worst setup and hold slack in ns and unrouted nets of one corner."""
    if single_value(text, "derate_pct") != derate_pct:
        raise FlowError("timing report: derate differs from the one requested")
    findings = [line for line in section(text, "checks", "section setup") if line.strip()]
    if findings:
        raise FlowError(f"timing report: check_setup found {findings[0].strip()!r}")
    setup = worst_slack(section(text, "setup", "section hold"), "setup")
    hold = worst_slack(section(text, "hold", "section end"), "hold")
    return setup, hold, single_value(text, "unrouted_nets")


def parse_drc_report(text):
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def parse_route_log(text):
    """Violations left after the last detailed-routing iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("route log: no violation count")
    return int(counts[-1])


def design_area(metrics_text):
    """Standard-cell and core area in um^2 from the flow's final metrics."""
    try:
        metrics = json.loads(metrics_text)
        return (float(metrics["finish__design__instance__area__stdcell"]),
                float(metrics["finish__design__core__area"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics: no area ({error})") from None


def power_by_corner(report_text):
    """Total power in mW of each corner of the final report_power, which the
    flow computes at the constrained clock with its default activity."""
    lines = report_text.splitlines()
    if lines.count("finish report_power") != 1:
        raise FlowError("final report: report_power missing or repeated")
    power, corner = {}, None
    for line in lines[lines.index("finish report_power") + 1:]:
        if line.startswith("=" * 10):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.startswith("Total"):
            fields = line.split()
            try:
                power[corner] = float(fields[4]) * 1e3
            except (IndexError, ValueError):
                raise FlowError(f"final report: unparsable power line {line.strip()!r}") from None
    if sorted(power) != sorted(CORNERS) or None in power:
        raise FlowError(f"final report: power for {sorted(k for k in power if k)} "
                        f"against {list(CORNERS)}")
    return power


def routing_violations(report_text, log_text):
    reported, logged = parse_drc_report(report_text), parse_route_log(log_text)
    if reported != logged:
        raise FlowError(f"route DRC report lists {reported} violations, the log {logged}")
    return reported


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, env=None, timeout=FLOW_TIMEOUT):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=log.parent, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise FlowError(f"cannot start {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def make_command(flow_home, build, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={build}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(flow_home, build, names):
    command = make_command(flow_home, build, *[f"print-{name}" for name in names])
    try:
        output = subprocess.run(command, cwd=build, capture_output=True, text=True,
                                timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"cannot read the flow variables: {error}") from error
    values = dict(re.findall(r"^(\w+): (.*)$", output.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if output.returncode != 0 or missing:
        raise FlowError(f"flow variables not found: {', '.join(missing) or output.stderr}")
    return {name: values[name].strip() for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the encoder through OpenROAD")
    parser.add_argument("--build", type=Path, default=BUILD, help="run folder")
    parser.add_argument("--keep", action="store_true",
                        help="keep the extracted SPEF of the flow")
    args = parser.parse_args(argv)
    build = args.build.resolve()
    started = time.monotonic()

    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        if not (flow_home / "Makefile").exists():
            raise FlowError(f"no flow Makefile in {flow_home}")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        # fresh run folder
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(build / folder, ignore_errors=True)
        build.mkdir(parents=True, exist_ok=True)

        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES"] + \
                [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(flow_home, build, names)
        results = Path(variables["RESULTS_DIR"])
        reports = Path(variables["REPORTS_DIR"])
        logs = Path(variables["LOG_DIR"])

        # stock flow up to the final report, without GDS
        run(make_command(flow_home, build, str(logs / "6_report.log"),
                         str(results / "6_final.sdc")), build / "flow.log")
        drc_report, route_log = reports / "5_route_drc.rpt", logs / "5_2_route.log"
        for path in (drc_report, route_log, results / "6_final.odb"):
            if not path.exists():
                raise FlowError(f"flow left no {path}")
        drc = routing_violations(drc_report.read_text(), route_log.read_text())
        for path in (logs / "6_report.json", reports / "6_finish.rpt"):
            if not path.exists():
                raise FlowError(f"flow left no {path}")
        area, core = design_area((logs / "6_report.json").read_text())
        power = power_by_corner((reports / "6_finish.rpt").read_text())

        # derated timing, one corner at a time
        figures = {}
        unrouted = []
        for corner in CORNERS:
            env = dict(os.environ,
                       TIMING_LIB=variables[f"{corner.upper()}_LIB_FILES"],
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SDC=str(results / "6_final.sdc"),
                       TIMING_RCX=variables["RCX_RULES"],
                       TIMING_DERATE=str(DERATE_PCT))
            text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                        str(TIMING_TCL)], build / f"timing_{corner}.log", env, TIMING_TIMEOUT)
            setup, hold, nets = parse_timing(text)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            unrouted.append(nets)
        if len(set(unrouted)) != 1:
            raise FlowError("the corners disagree on unrouted nets")

        if not args.keep:
            (results / "6_final.spef").unlink(missing_ok=True)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"derate_pct = {DERATE_PCT}")
    print(f"violations = {drc + unrouted[0]}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"core_area_um2 = {core:.1f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {power[corner]:.4f}")
    print(f"flow run time {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
