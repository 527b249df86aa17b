#!/usr/bin/env python3
# ============================================================================
# datasheet.py                datasheet tables and plots from run records
# ============================================================================
import argparse
import csv
import glob
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The folders leave the path after the imports, because benches/model.py
# would otherwise hide the model package from every later import.
FOLDERS = [str(ROOT / "benches"), str(ROOT / "flow")]
sys.path[:0] = FOLDERS
import ramp  # noqa: E402
import run_flow  # noqa: E402
for folder in FOLDERS:
    sys.path.remove(folder)

DOC = ROOT / "doc"
GENERATED = DOC / "generated"
LIMITS = [ROOT / "signoff" / "flash4.limits.toml", ROOT / "signoff" / "flash4.toml"]
CORNERS = ("ss", "tt", "ff")
CELLS = range(1, 16)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RAMP_LEAD = 4
RAMP_FULL_SCALE = 0.42
# The code read before clock edge n + 3 is that of the sample taken at edge n
# (make bad-input), two reads after the one that ramp.sample_codes pairs with it.
PIPELINE = 2

# Rows whose figure is not the netlist that values.csv names
SOURCES = {
    "enob": "model",
    "model_agreement": "model against schematic",
    "encoder_failures": "RTL, Icarus",
    "encoder_reset_unknowns": "RTL, Icarus",
    "input_noise": "schematic, .noise estimate",
}
FLOW_SOURCE = "routed netlist, OpenROAD"


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_values(path):
    """Rows of a sign-off values.csv: row, where, value, unit, netlist."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for line, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path}:{line}: row or place is empty")
        values.append({"row": row, "where": where, "value": number(value, f"{path}:{line}"),
                       "unit": unit, "netlist": netlist})
    return values


def read_limits(paths=LIMITS):
    """Spec rows of the configuration, the locked rows first."""
    specs = []
    for path in paths:
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        specs += data.get("spec", [])
    if not specs:
        raise DatasheetError("no spec rows in the configuration")
    return specs


def figures(text, where=""):
    """Every `name = number` line of a log, the last one of a name winning."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def figure(text, name, where):
    found = figures(text)
    if name not in found:
        raise DatasheetError(f"{where}: no {name}")
    return found[name]


def run_commit(run):
    """Commit of a sign-off run folder, from a `commit` file in it or from a
    ci_COMMIT folder around it, checked against the input hashes of report.json."""
    run = Path(run)
    commit = None
    if (run / "commit").is_file():
        commit = (run / "commit").read_text().strip()
    else:
        for folder in [run] + list(run.resolve().parents)[:2]:
            match = re.fullmatch(r"ci_([0-9a-f]{7,40})", folder.name)
            if match:
                commit = match.group(1)
                break
    if not commit:
        raise DatasheetError(f"{run}: no commit file and no ci_COMMIT folder name")
    report = read_text(run / "report.json")
    inputs = re.search(r'"inputs"\s*:\s*(\{[^}]*\})', report)
    if not inputs:
        raise DatasheetError(f"{run}/report.json: no inputs")
    hashes = dict(re.findall(r'"([^"]+)"\s*:\s*"([0-9a-f]{64})"', inputs.group(1)))
    if not hashes:
        raise DatasheetError(f"{run}/report.json: no input hashes")
    # built files are never committed, so only the sources are compared
    sources = {path: digest for path, digest in hashes.items() if not path.startswith("build/")}
    if not sources:
        raise DatasheetError(f"{run}/report.json: no source among the inputs")
    for path, digest in sources.items():
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
        if shown.returncode != 0:
            raise DatasheetError(f"commit {commit} has no {path}")
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"{path} of commit {commit} differs from the one {run} ran")
    return commit


def record_commit(text, path):
    match = re.search(r"^Commit ([0-9a-f]{7,40})", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no commit line")
    return match.group(1)


# ----------------------------------------------------------------------------
# Places and corners
# ----------------------------------------------------------------------------
def corner_of(where):
    corner = where.split(",")[0].split()[0]
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in '{where}'")
    return corner


def format_value(value, digits=3):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    return f"{value:.{digits - 1}f}" if magnitude >= 1 else f"{value:.{digits}f}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {format_value(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {format_value(spec['max'])}")
    return ", ".join(parts)


def cell_text(entries):
    """One corner's entries of a row: a value, values at two temperatures, or the
    range of a row judged sample by sample."""
    if not entries:
        return ""
    samples = [entry for entry in entries if " sample " in entry["where"]]
    if samples:
        values = [entry["value"] for entry in samples]
        return (f"{format_value(min(values))} to {format_value(max(values))}, "
                f"{len(values)} samples")
    if len(entries) == 1:
        return format_value(entries[0]["value"])
    labels = []
    for entry in entries:
        condition = entry["where"].split(" ", 1)[1] if " " in entry["where"] else ""
        condition = condition.replace("temp=", "").strip()
        labels.append(f"{format_value(entry['value'])} ({condition} C)"
                      if condition.lstrip("-").isdigit() else
                      f"{format_value(entry['value'])} ({condition})")
    return ", ".join(labels)


def statistic_text(spec):
    if "samples" not in spec:
        return "nominal"
    statistic = spec.get("statistic")
    if statistic == "sigma":
        return f"sigma of {spec['samples']}"
    if statistic == "3sigma":
        return f"mean and 3 sigma of {spec['samples']}"
    return f"each of {spec['samples']}"


def results(values, specs):
    """Table rows: figure, limit, unit, one column a corner, statistic, netlist, bench."""
    table = []
    for spec in specs:
        entries = [entry for entry in values if entry["row"] == spec["name"]]
        bench = spec["figure"].split(".")[0]
        corners = spec.get("corners", list(CORNERS))
        columns = []
        for corner in CORNERS:
            here = [entry for entry in entries if corner_of(entry["where"]) == corner]
            if here:
                columns.append(cell_text(here))
            elif corner in corners:
                columns.append("not measured")
            else:
                columns.append("")
        if spec["name"].startswith("flow_"):
            source = FLOW_SOURCE
        elif not entries:
            source = ""
        else:
            source = SOURCES.get(spec["name"], entries[0]["netlist"])
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        table.append([name, limit_text(spec), spec.get("unit", "")] + columns
                     + [statistic_text(spec), source, bench])
    return table


# ----------------------------------------------------------------------------
# Bench folders
# ----------------------------------------------------------------------------
def sample_folders(spec_folder, bench, corner):
    folders = sorted(Path(spec_folder, bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"{spec_folder}/{bench}: no {corner} samples")
    return folders


def threshold_samples(spec_folder, corner):
    """Printed transition errors of every sample, and the samples whose search stopped."""
    errors, stopped = {}, {}
    for folder in sample_folders(spec_folder, "thresholds", corner):
        sample = int(folder.name.rsplit("_", 1)[1])
        text = read_text(folder / "command.log")
        message = re.search(r"^thresholds\.py: (.*)$", text, re.M)
        if message:
            stopped[sample] = message.group(1)
            continue
        found = {int(k): number(v, f"{folder}/command.log")
                 for k, v in re.findall(r"^error_(\d\d)_mv = (\S+)", text, re.M)}
        if sorted(found) != list(CELLS):
            raise DatasheetError(f"{folder}/command.log: not every error_NN_mv, and no stop")
        errors[sample] = [found[k] for k in CELLS]
    return errors, stopped


def three_sigma(errors):
    """Mean, sigma and the farther of mean plus and minus 3 sigma, per transition."""
    data = np.array(list(errors.values()))
    if len(data) < 2:
        raise DatasheetError("fewer than two samples")
    mean, sigma = data.mean(axis=0), data.std(axis=0, ddof=1)
    worst = np.where(np.abs(mean + 3 * sigma) >= np.abs(mean - 3 * sigma),
                     mean + 3 * sigma, mean - 3 * sigma)
    return mean, sigma, worst


def offsets(spec_folder, corner):
    values = []
    for folder in sample_folders(spec_folder, "offset", corner):
        values.append(figure(read_text(folder / "run.log"), "vos_mv", folder))
    return np.array(values)


def decision_times(spec_folder, temperature):
    """Slowest decision of each cell over the timed cycles, in ns."""
    path = Path(spec_folder, "decision", f"ss_temp_{temperature}", "run.log")
    delays = [number(value, path) for value in
              re.findall(r"^delay\s*=\s*(\S+)", read_text(path), re.M)]
    if not delays or len(delays) % len(CELLS):
        raise DatasheetError(f"{path}: {len(delays)} decision times, not a multiple of 15")
    return np.array(delays).reshape(-1, len(CELLS)).max(axis=0) * 1e9


def ramp_codes(spec_folder, bench, corner):
    """Codes of the ramp's own samples, in order."""
    path = Path(spec_folder, bench, corner, "ramp.txt")
    samples = int(re.sub(r"\D", "", bench))
    try:
        waves = ramp.read_waveforms(path)
        vdd = float(np.max(waves["v(clk)"]))
        codes = ramp.sample_codes(waves, vdd)[RAMP_LEAD + PIPELINE:][:samples]
    except (ramp.RampError, KeyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(codes) != samples:
        raise DatasheetError(f"{path}: {len(codes)} codes for {samples} samples")
    return codes


def bench_figures(spec_folder, bench, corner, log="command.log"):
    return figures(read_text(Path(spec_folder, bench, corner, log)))


def flow_figures(spec_folder):
    folder = Path(spec_folder, "flow", "tt")
    found = figures(read_text(folder / "command.log"))
    metrics = glob.glob(str(folder / "logs" / "*" / "encoder" / "*" / "6_report.json"))
    reports = glob.glob(str(folder / "reports" / "*" / "encoder" / "*" / "6_finish.rpt"))
    if len(metrics) != 1 or len(reports) != 1:
        raise DatasheetError(f"{folder}: not one final metrics file and one final report")
    try:
        cell, core = run_flow.design_area(read_text(metrics[0]))
        power = run_flow.power_by_corner(read_text(reports[0]))
    except run_flow.FlowError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    found.update({"cell_area_um2": cell, "core_area_um2": core})
    found.update({f"power_{corner}_mw": value for corner, value in power.items()})
    return found


# ----------------------------------------------------------------------------
# Records of the make targets
# ----------------------------------------------------------------------------
def crossing_rows(text, path):
    """Row values of doc/crossings.txt by crossing."""
    rows = {}
    for name, status, value, unit, crossing in re.findall(
            r"^row (\w+), ([^:]+): (\S+) (\S+) \([^)]*\) at (\S+)$", text, re.M):
        rows.setdefault(crossing, {})[name] = (number(value, path), unit, status)
    if not rows:
        raise DatasheetError(f"{path}: no row lines")
    return rows


def pin_ends(text, path):
    """Ends of doc/pin_ends.txt: impedances and, per corner, errors or the stop."""
    ends = []
    for block in re.split(r"\n\s*\n", text):
        head = re.match(r"^(\w+): (VCMI [^,]+, REFP [^,]+, REFN [^,]+(?:, [^,]+)*?), "
                        r"exit status (\d+)",
                        block.strip())
        if not head:
            continue
        end = {"name": head.group(1), "impedances": head.group(2), "corners": {}}
        for corner, rest in re.findall(r"^thresholds (\w+): (.*)$", block, re.M):
            pairs = dict(re.findall(r"(error_\d\d_mv)=(\S+?)(?:,|$)", rest))
            if len(pairs) == len(CELLS):
                end["corners"][corner] = [number(pairs[f"error_{k:02d}_mv"], path)
                                          for k in CELLS]
            else:
                stop = re.search(r"thresholds\.py: ([^;]*)", rest)
                if not stop:
                    raise DatasheetError(f"{path}: {end['name']} {corner} has neither "
                                         "fifteen errors nor a stop")
                end["corners"][corner] = stop.group(1)
        ends.append(end)
    if not ends:
        raise DatasheetError(f"{path}: no ends")
    return ends


BOOTSTRAPS = {"tn": "track, SP", "tp": "track, SN", "hd": "hold, VCMI", "rh": "hold, REFP"}
BAD_INPUT_FIGURES = (["input_common_v", "swing_v", "samples", "over_range", "wrong_codes",
                      "wraps", "bubbles", "after_over_range", "recovered", "bulk_worst_v",
                      "phase_highest_v", "phase_lowest_v", "cycles", "wrong_codes_at_source",
                      "plate_lag_ps", "tracking_worst_mv", "tracking_after_over_range_mv"]
                     + [f"terminal_{group}_v" for group in BOOTSTRAPS]
                     + [f"over_vdd_{group}_ps" for group in BOOTSTRAPS])


def bad_input(text, path):
    """Cases of doc/bad_input.txt with their figures, or the reason a case has none."""
    cases = {}
    for name, body in re.findall(r"^case (\w+)\n(.*?)(?=^case |\Z)", text, re.M | re.S):
        found = figures(body)
        missing = [key for key in BAD_INPUT_FIGURES if key not in found]
        if missing:
            status = re.search(r"^exit status (\d+)", body, re.M)
            if not status or status.group(1) == "0":
                raise DatasheetError(f"{path}: case {name} lacks {', '.join(missing)}")
            cases[name] = None
        else:
            cases[name] = found
    if not cases:
        raise DatasheetError(f"{path}: no cases")
    return cases


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


def generated_file(name, sources, body):
    banner = (f".. Generated by doc/datasheet.py (make datasheet) from {sources}.\n"
              f"   Edit the generator or rerun the runs, never this file.\n\n")
    path = GENERATED / name
    path.write_text(banner + body)
    return path


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "savefig.dpi": 100})
    return plt


def save(plt, figure_, name):
    figure_.tight_layout()
    figure_.savefig(DOC / name, metadata={"Software": None})
    plt.close(figure_)


def plot_thresholds(plt, statistics, run_label, limit):
    figure_, axes = plt.subplots(figsize=(6, 3))
    for shift, (corner, (mean, sigma, count)) in zip((-0.15, 0.15), statistics.items()):
        cells = np.array(list(CELLS)) + shift
        axes.errorbar(cells, mean, yerr=3 * sigma, fmt="o", markersize=3, capsize=2,
                      label=f"{corner}, mean and 3 sigma of {count} samples")
    for level in (-limit, limit):
        axes.axhline(level, color="tab:red", linewidth=0.8)
    axes.set_xticks(list(CELLS))
    axes.set_xlabel("transition")
    axes.set_ylabel("error from ideal (mV)")
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Transition errors with mismatch, thresholds bench, schematic,\n{run_label}")
    save(plt, figure_, "thresholds_mismatch.png")


def plot_ramp(plt, transfers, run_label):
    figure_, axes = plt.subplots(figsize=(6, 3))
    for label, codes in transfers.items():
        inputs = np.linspace(-RAMP_FULL_SCALE, RAMP_FULL_SCALE, len(codes)) * 1e3
        axes.step(inputs, codes, where="post", label=label)
    ideal = np.linspace(-RAMP_FULL_SCALE, RAMP_FULL_SCALE, 400)
    axes.plot(ideal * 1e3, [sum(level > (k - 8) * 0.05 for k in CELLS) for level in ideal],
              color="grey", linewidth=0.6, label="ideal")
    axes.set_xlabel("differential input at the sampling instant (mV)")
    axes.set_ylabel("output code")
    axes.legend(fontsize=7)
    axes.set_title(f"Ramp transfer, whole converter, schematic,\n{run_label}")
    save(plt, figure_, "ramp_transfer.png")


def plot_decision(plt, times, run_label, limit):
    figure_, axes = plt.subplots(figsize=(6, 3))
    for temperature, values in times.items():
        axes.plot(list(CELLS), values, "o-", markersize=3, label=f"ss, 1.08 V, {temperature} C")
    axes.axhline(limit, color="tab:red", linewidth=0.8)
    axes.set_xticks(list(CELLS))
    axes.set_xlabel("comparator")
    axes.set_ylabel("CLKC to decision (ns)")
    axes.legend(fontsize=7)
    axes.set_title(f"Decision time at 5 mV overdrive, decision bench, schematic,\n{run_label}")
    save(plt, figure_, "decision_time.png")


def plot_offsets(plt, samples, run_label, limit):
    figure_, axes = plt.subplots(figsize=(6, 3))
    edges = np.arange(-20, 20.1, 2.0)
    for corner, values in samples.items():
        axes.hist(values, bins=edges, histtype="step",
                  label=f"{corner}, sigma {values.std(ddof=1):.2f} mV, {len(values)} samples")
    axes.set_xlabel(f"offset of comparator 15 (mV), sigma at most {format_value(limit)} mV")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.set_title(f"Comparator offset, offset bench, schematic,\n{run_label}")
    save(plt, figure_, "offset_histogram.png")


def plot_agreement(plt, gaps, run_label, limit):
    figure_, axes = plt.subplots(figsize=(6, 2.6))
    axes.bar(list(gaps), list(gaps.values()), color="tab:blue", width=0.5)
    axes.axhline(limit, color="tab:red", linewidth=0.8)
    axes.set_ylabel("largest level gap (LSB)")
    axes.set_title(f"Model against transistors, model bench nominal points,\n{run_label}")
    save(plt, figure_, "model_agreement.png")


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
def spec_named(specs, name):
    for spec in specs:
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"no spec row {name}")


def write_results(values, specs, run_label, sources):
    header = ["row", "limit", "unit", "ss", "tt", "ff", "statistic", "netlist", "bench"]
    body = (f"Every figure comes from the {run_label}. A row that sign-off could not judge "
            "at a corner it requires is marked not measured.\n\n"
            + list_table(header, results(values, specs)))
    generated_file("results.rst", sources, body)


def write_thresholds(spec_folder, run_label, sources, limit, plt):
    rows, statistics, stops = [], {}, []
    for corner in ("ss", "ff"):
        errors, stopped = threshold_samples(spec_folder, corner)
        mean, sigma, worst = three_sigma(errors)
        statistics[corner] = (mean, sigma, len(errors))
        for sample, message in stopped.items():
            stops.append(f"{corner} sample {sample}: {message}")
        for index, k in enumerate(CELLS):
            if len(rows) < len(CELLS):
                rows.append([str(k)])
            rows[index] += [f"{mean[index]:+.1f}", f"{sigma[index]:.2f}",
                            f"{worst[index]:+.1f}"]
    counts = ", ".join(f"{statistics[corner][2]} samples at {corner}" for corner in statistics)
    text = (f"The table below is computed by doc/datasheet.py from the errors that each "
            f"sample of the thresholds bench printed in the {run_label} ({counts}). "
            "It is not a sign-off figure. "
            "The worst column gives the farther of mean plus and minus 3 sigma.\n\n")
    text += list_table(["transition", "ss mean", "ss sigma", "ss worst", "ff mean",
                        "ff sigma", "ff worst"], rows)
    if stops:
        text += ("\nThese samples stopped and printed no threshold, so they are left out:\n\n"
                 + "\n".join(f"- {stop}" for stop in stops) + "\n")
    generated_file("thresholds.rst", sources, text)
    plot_thresholds(plt, statistics, run_label, limit)


def write_power(spec_folder, flow, run_label, sources):
    found = bench_figures(spec_folder, "ramp128", "tt")
    needed = ["power_mw", "power_clock_mw", "power_array_mw", "power_latch_mw",
              "power_pin_vcmi_mw", "power_pin_refp_mw", "power_pin_refn_mw",
              "power_pin_vcm_mw", "power_pin_clk_mw"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise DatasheetError(f"ramp128 tt: no {', '.join(missing)}")
    parts = [("clock buffer with every track-and-hold switch gate and bootstrap", "VDDCK",
              found["power_clock_mw"]),
             ("comparator array", "VDDA", found["power_array_mw"]),
             ("SR latches", "VDDL", found["power_latch_mw"]),
             ("VCMI buffer", "VCMI", found["power_pin_vcmi_mw"]),
             ("REFP buffer", "REFP", found["power_pin_refp_mw"]),
             ("REFN buffer", "REFN", found["power_pin_refn_mw"]),
             ("VCM buffer", "VCM", found["power_pin_vcm_mw"]),
             ("clock driver", "CLK", found["power_pin_clk_mw"])]
    rows = [[part, pin, f"{value:.2f}", "ramp128, tt, schematic"] for part, pin, value in parts]
    rows.append(["total in ngspice (the power row)", "", f"{found['power_mw']:.2f}",
                 "ramp128, tt, schematic"])
    rows.append(["encoder, flow estimate at the slow and fast Liberty corners", "",
                 f"{flow['power_slow_mw']:.3f}, {flow['power_fast_mw']:.3f}",
                 "flow, routed netlist"])
    text = (f"Power is measured during the 128-sample ramp at tt in the {run_label}. A pin "
            "counts the current that its buffer sources, which it draws from VDD. The "
            "encoder runs in d_cosim and draws nothing in ngspice, so its power is the "
            "flow's estimate at 200 MHz with the flow's default switching activity, and it "
            "is not part of the power row.\n\n")
    text += list_table(["part", "pin", "power (mW)", "bench, corner, netlist"], rows)
    generated_file("power.rst", sources, text)


def write_logic(flow, run_label, sources):
    rows = [["standard-cell area", f"{flow['cell_area_um2']:.0f} um²"],
            ["core area", f"{flow['core_area_um2']:.0f} um²"],
            ["power at 200 MHz, slow Liberty corner", f"{flow['power_slow_mw']:.3f} mW"],
            ["power at 200 MHz, fast Liberty corner", f"{flow['power_fast_mw']:.3f} mW"],
            ["setup and hold slack, slow corner",
             f"{flow['setup_slack_slow_ns']:.3f} ns, {flow['hold_slack_slow_ns']:.3f} ns"],
            ["setup and hold slack, fast corner",
             f"{flow['setup_slack_fast_ns']:.3f} ns, {flow['hold_slack_fast_ns']:.3f} ns"],
            ["derate", f"{flow['derate_pct']:.0f} %"],
            ["routing violations and unrouted nets", f"{flow['violations']:.0f}"]]
    text = (f"The encoder goes through the kit's stock OpenROAD flow (flow bench, {run_label}). "
            "Area and power are read from the flow's final report, and power uses the "
            "flow's default switching activity.\n\n")
    text += list_table(["figure", "value"], rows)
    generated_file("logic.rst", sources, text)


def write_crossings(path):
    text = read_text(path)
    commit = record_commit(text, path)
    rows = crossing_rows(text, path)
    names = list(next(iter(rows.values())))
    header = ["row"] + list(rows)
    table = []
    for name in names:
        cells = [name]
        for crossing in rows:
            value, unit, status = rows[crossing].get(name, (None, "", "not run"))
            cells.append("not run" if value is None else
                         f"{format_value(value)} {unit}" + ("" if status.startswith("met")
                                                           else f", {status}"))
        table.append(cells)
    body = (f"make crossings ran at commit {commit}, schematic, nominal point, no mismatch. "
            "Every value is printed with its row's status where the row was not met.\n\n"
            + list_table(header, table))
    generated_file("crossings.rst", "doc/crossings.txt", body)


def write_pin_ends(path):
    text = read_text(path)
    commit = record_commit(text, path)
    rows = []
    for end in pin_ends(text, path):
        cells = [end["impedances"]]
        for corner in ("ss", "ff"):
            result = end["corners"].get(corner)
            if result is None:
                cells.append("not run")
            elif isinstance(result, str):
                cells.append(f"the search stopped: {result}")
            else:
                worst = max(result, key=abs)
                cells.append(f"{result[0]:+.1f}, {result[-1]:+.1f} mV, worst {worst:+.1f} mV")
        rows.append(cells)
    body = (f"make pin-ends ran at commit {commit}, schematic, nominal point, no mismatch, "
            "VCM at 50 ohm and each input leg at 25 ohm. Zero is 1 mohm. Each cell gives "
            "transitions 1 and 15 and the largest error of the fifteen.\n\n"
            + list_table(["VCMI, REFP, REFN", "ss", "ff"], rows))
    generated_file("pin_ends.rst", "doc/pin_ends.txt", body)


def write_bad_input(path):
    text = read_text(path)
    commit = record_commit(text, path)
    cases = bad_input(text, path)
    codes, stress = [], []
    for name, found in cases.items():
        if found is None:
            codes.append([name, "the run failed, see doc/bad_input.txt", "", "", "", "", ""])
            continue
        codes.append([name, f"{found['swing_v']:.2f} V", f"{found['input_common_v']:.3f} V",
                      f"{found['wrong_codes']:.0f} of {found['samples']:.0f} "
                      f"({found['over_range']:.0f} over range)",
                      f"{found['wraps']:.0f}, {found['bubbles']:.0f}",
                      f"{found['recovered']:.0f} of {found['after_over_range']:.0f}"
                      if found["after_over_range"] else "none",
                      f"{found['plate_lag_ps']:.0f} ps, {found['tracking_worst_mv']:.1f} mV, "
                      + (f"{found['tracking_after_over_range_mv']:.1f} mV"
                         if found["after_over_range"] else "none")])
        stress.append([name] + [f"{found[f'terminal_{group}_v']:.3f} V, "
                                f"{found[f'over_vdd_{group}_ps']:.0f} ps"
                                for group in BOOTSTRAPS]
                      + [f"{found['phase_lowest_v']:+.3f} to {found['phase_highest_v']:.3f} V"])
    cycles = {found["cycles"] for found in cases.values() if found}
    body = (f"make bad-input ran at commit {commit}, tt, 1.2 V, schematic, no mismatch, "
            f"{', '.join(f'{count:.0f}' for count in sorted(cycles))} cycles a case. "
            "Each sample's level is the difference of the signal bottom plates when the "
            "top plates open. A code counts as wrong unless a level within 0.5 LSB of it "
            "gives that code, and a wrap is a code 8 or more from the ideal one. The plates "
            "lag the source by the time that the last column gives, fitted over all "
            "samples, and the largest residual of any sample and of the in-range samples "
            "that follow an over-range one show how closely they track it.\n\n"
            + list_table(["case", "sine, peak to peak", "input common mode", "wrong codes",
                          "wraps, bubbles", "in-range samples right after an over-range one "
                          "that are right", "lag, largest residual, after over range"],
                         codes)
            + "\nThe largest voltage between any two terminals of a bootstrap's devices other "
            "than the bulk is given below with the time, summed over the run, that it spends "
            "more than 10 mV above VDD. The two warm-up cycles from the operating point are "
            "left out.\n\n"
            + list_table(["case"] + [f"bootstrap, {label}" for label in BOOTSTRAPS.values()]
                         + ["clock phases"], stress))
    generated_file("bad_input.rst", "doc/bad_input.txt", body)


def write_layout(folder):
    import gdstk
    rows = []
    for cell in ("comparator", "comparator_array"):
        path = Path(folder) / f"{cell}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing (make layout)")
        library = gdstk.read_gds(str(path))
        tops = [top for top in library.top_level() if top.name == cell]
        if len(tops) != 1:
            raise DatasheetError(f"{path}: no top cell {cell}")
        (left, bottom), (right, top) = tops[0].bounding_box()
        width, height = right - left, top - bottom
        rows.append([cell, f"{width:.2f} x {height:.2f} um", f"{width * height:,.0f} um²"])
    body = ("The sizes are the bounding boxes of the cells that make layout draws.\n\n"
            + list_table(["cell", "size", "area"], rows))
    generated_file("layout.rst", "build/layout/*.gds (make layout)", body)


def write_drawn(run, sources):
    values = read_values(Path(run) / "spec" / "values.csv")
    rows = [[entry["row"], entry["where"], f"{entry['value']:.2f} {entry['unit']}",
             "extracted layout" if entry["netlist"] == "layout" else entry["netlist"]]
            for entry in values]
    body = list_table(["row", "corner", "value", "netlist"], rows)
    generated_file("drawn.rst", sources, body)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "flash4"),
                        help="folder of a whole sign-off run of signoff/flash4.toml")
    parser.add_argument("--drawn", default=None,
                        help="folder of the run of signoff/comparator.toml "
                             "(default: comparator beside --run)")
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args(argv)
    run = Path(args.run)
    drawn = Path(args.drawn) if args.drawn else run.parent / "comparator"
    spec_folder = run / "spec"
    try:
        commit = run_commit(run)
        drawn_commit = run_commit(drawn)
        label = f"sign-off run of {commit}"
        sources = f"spec/values.csv and the bench folders of the {label}"
        values = read_values(spec_folder / "values.csv")
        specs = read_limits()
        GENERATED.mkdir(exist_ok=True)
        plt = plot_setup()

        generated_file("run.rst", "the commit of the sign-off run folder",
                       f".. |signoff_run| replace:: {label}\n")
        write_results(values, specs, label, sources)
        write_drawn(drawn, f"spec/values.csv of the sign-off run of {drawn_commit} "
                           "of signoff/comparator.toml")
        write_thresholds(spec_folder, label, sources, spec_named(specs, "threshold_01")["max"],
                         plt)
        flow = flow_figures(spec_folder)
        write_power(spec_folder, flow, label, sources)
        write_logic(flow, label, sources)
        write_crossings(DOC / "crossings.txt")
        write_pin_ends(DOC / "pin_ends.txt")
        write_bad_input(DOC / "bad_input.txt")
        write_layout(args.layout)

        transfers = {"ramp128, tt": ramp_codes(spec_folder, "ramp128", "tt")}
        for corner in ("ss", "ff"):
            transfers[f"ramp64, {corner}"] = ramp_codes(spec_folder, "ramp64", corner)
        plot_ramp(plt, transfers, label)
        plot_decision(plt, {temperature: decision_times(spec_folder, temperature)
                            for temperature in (0, 85)},
                      label, spec_named(specs, "decision_time")["max"])
        plot_offsets(plt, {corner: offsets(spec_folder, corner) for corner in CORNERS}, label,
                     spec_named(specs, "offset_sigma")["max"])
        plot_agreement(plt, {corner: figure(read_text(spec_folder / "model" / corner /
                                                      "command.log"), "agreement_lsb",
                                            f"model {corner}")
                             for corner in ("tt", "ss", "ff")},
                       label, spec_named(specs, "model_agreement")["max"])
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: tables in {GENERATED.relative_to(ROOT)}, plots in doc/, from the {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
