#!/usr/bin/env python3
# ============================================================================
# model_comparator.py         comparator thresholds on held nets, for the model
# ============================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np

import conditions
import runner
from held_gates import row
from make_decision import DELAY, clocks, held_cell, ruled

CONDITIONS = conditions.read()
CELLS = range(1, 16)
PERIOD = CONDITIONS["period"]
FIRST_EDGE = CONDITIONS["first_edge"]
MOVE = 3.1e-9            # inputs move this long after their cycle's CLK edge
EDGE = 0.1e-9
BRACKET = 0.05           # assumed ends either side of the scaled ideal threshold
FIRST_STEP = 12.5e-3     # from the first probe towards the side not yet seen, then doubling
LATE_STEP = 3e-3         # the same after a probe that had not decided in time
WINDOW = 0.5e-3          # widest bracket of real decisions, half the front end's
SLACK = 1e-9
PROBES = 10              # probes of one comparator at most
CYCLES = 1 + 2 * PROBES
MARGIN = 50e-12          # decision read this long before CLKC falls
REACH = 30e-3            # overdrives that enter the regeneration fit
NEAREST = 0.3e-3         # closer probes are not trusted for timing
TAU = 0.13e-9            # regeneration time constant until three probes give one
TAUS = np.geomspace(0.05e-9, 0.4e-9, 22)
STEP_GRID = 0.05e-3


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def saves():
    return " ".join(f"v(outp{k}) v(outn{k}) v(sp{k}) v(sn{k})" for k in CELLS)


def centre(k, reference):
    """Threshold of comparator k at its gates with no error, for a held reference
    difference of the given size."""
    return (k - 8) / 7 * reference


def cell(k):
    """Signal sources, held nets, comparator and SR latch of cell k."""
    return held_cell(k, [
        row(f"VIN{k}", f"in{k}", "0", "dc 0 external"),
        row(f"ESP{k}", f"sp{k}s", "cmi", f"in{k} 0 0.5"),
        row(f"ESN{k}", f"sn{k}s", "cmi", f"in{k} 0 -0.5"),
    ])


def deck(header, netlist, hold):
    """The deck for the held levels of one track-and-hold run (model.py's hold)."""
    reference = hold["reference_gain"] * CONDITIONS["vref"]
    lines = [
        "* flash4 model: comparator thresholds on floating held nets",
        f".include {header}",
        f".include {netlist}",
        f".include {conditions.FILE}",
        ".csparam vdd={vdd}",
    ]
    lines += clocks()
    lines += ruled("Held reference and common-mode levels of the track-and-hold")
    lines += [
        row("VRP", "rps", "0", f"{hold['reference_common'] + reference / 2:.6f}"),
        row("VRN", "rns", "0", f"{hold['reference_common'] - reference / 2:.6f}"),
        row("VCM", "cms", "0", f"{hold['idle_common']:.6f}"),
        row("VCMI", "cmi", "0", f"{hold['signal_common']:.6f}"),
        row("RRP", "rps", "rpr", "50"),
        row("RRN", "rns", "rnr", "50"),
        row("RCM", "cms", "cmr", "50"),
    ]
    lines += ruled("Comparators on held gates")
    for k in CELLS:
        lines += cell(k)
    lines += [
        "",
        f".save v(clkc) v(rp1) v(rn1) {saves()}",
        f".tran 10p {FIRST_EDGE + DELAY + CYCLES * PERIOD:.4e} 0 50p",
        ".end",
        "",
    ]
    return "\n".join(lines)




# ----------------------------------------------------------------------------
# Reading the cells cycle by cycle
# ----------------------------------------------------------------------------
class Reader:
    """Held gates, decision and decision time of every cell, one cycle at a time.

    The held difference SP-SN and the reference RP-RN are taken at the last
    time point before CLKC rises. The decision is the sign of OUTN-OUTP just
    before CLKC falls, and its time runs from CLKC rising to the winning
    output falling through VDD/2 (None if it has not by then).
    """

    def __init__(self, vdd):
        self.half = vdd / 2
        self.rows = []
        self.rise = None
        self.held = None

    def add(self, time, values):
        try:
            row = [time, values["clkc"], values["rp1"] - values["rn1"]] \
                + [values[f"sp{k}"] - values[f"sn{k}"] for k in CELLS] \
                + [values[f"out{side}{k}"] for k in CELLS for side in "pn"]
        except KeyError as error:
            raise BenchError(f"no column {error}") from None
        previous = self.rows[-1] if self.rows else None
        self.rows.append(row)
        if previous is None:
            return None
        clock, last = row[1], previous[1]
        if last <= self.half < clock:
            self.rise = previous[0] + (self.half - last) / (clock - last) * (time - previous[0])
            self.held = previous[2:18]
            self.rows = self.rows[-2:]
            return None
        if self.rise is None or not last > self.half >= clock:
            self.rows = self.rows if self.rise is not None else self.rows[-2:]
            return None
        fall = previous[0] + (last - self.half) / (last - clock) * (time - previous[0])
        data = np.array(self.rows)
        reading = fall - MARGIN
        result = {"reference": self.held[0], "evaluation": reading - self.rise, "cells": {}}
        for index, k in enumerate(CELLS):
            positive, negative = data[:, 18 + 2 * index], data[:, 19 + 2 * index]
            decision = np.sign(np.interp(reading, data[:, 0], negative - positive))
            winning = positive if decision > 0 else negative
            result["cells"][k] = (self.held[1 + index], decision,
                                  falling_time(data[:, 0], winning, self.half, self.rise,
                                               reading))
        self.rise = None
        self.rows = self.rows[-1:]
        return result


def falling_time(times, wave, level, start, end):
    """Time after start at which wave first falls through level before end; None if never."""
    inside = (times > start) & (times <= end) & (wave < level)
    if not inside.any():
        return None
    index = int(np.nonzero(inside)[0][0])
    if index == 0 or times[index - 1] < start:
        return 0.0
    before, after = wave[index - 1], wave[index]
    share = (before - level) / (before - after)
    return times[index - 1] + share * (times[index] - times[index - 1]) - start


# ----------------------------------------------------------------------------
# Search of every cell at once
# ----------------------------------------------------------------------------
class CellSearch:
    """Threshold of one comparator from its own decisions, each probe after its mirror.

    The first probe sits at the scaled ideal threshold, and the next ones
    step out from it until both sides have decided. Each later probe is
    placed 0.4 WINDOW beyond the threshold that best explains the decision
    times so far, t = t0 - tau ln|v - T|, on the side of the farther end, and
    where such a probe decides against its estimate the next ones step out
    from the near end instead. Only decisions move the ends, so the reported
    threshold, the middle of a bracket no wider than WINDOW, is bounded by
    real decisions.
    """

    def __init__(self, centre):
        self.ends = {"low": centre - BRACKET, "high": centre + BRACKET}
        self.seen = {"low": False, "high": False}
        self.points = []
        self.probes = []
        self.next = centre
        self.expected = 0
        self.misses = 0
        self.available = np.inf

    def closed(self):
        return all(self.seen.values()) and \
            self.ends["high"] - self.ends["low"] <= WINDOW + SLACK

    def record(self, level, decision, time):
        self.probes.append(level)
        if decision > 0:
            if level <= self.ends["low"] and self.seen["low"]:
                raise BenchError(f"positive at {level * 1e3:.4f} mV, at or below a negative "
                                 f"decision at {self.ends['low'] * 1e3:.4f} mV")
            if level < self.ends["high"] or not self.seen["high"]:
                self.ends["high"], self.seen["high"] = level, True
        elif decision < 0:
            if level >= self.ends["high"] and self.seen["high"]:
                raise BenchError(f"negative at {level * 1e3:.4f} mV, at or above a positive "
                                 f"decision at {self.ends['high'] * 1e3:.4f} mV")
            if level > self.ends["low"] or not self.seen["low"]:
                self.ends["low"], self.seen["low"] = level, True
        if decision:
            self.points.append((level, decision, time))
        if self.expected and decision:
            self.misses = self.misses + 1 if decision != self.expected else 0

    def proposal(self, tau):
        low, high = self.ends["low"], self.ends["high"]
        if high <= low:
            raise BenchError("bracket ends crossed")
        if not all(self.seen.values()):
            # A probe that had not decided in time lies within a few mV of the threshold.
            first = FIRST_STEP if not self.points or self.points[-1][2] is not None else LATE_STEP
            step = first * 2 ** (len(self.probes) - 1) if self.probes else 0.0
            return (self.probes[-1] if self.probes else (low + high) / 2) \
                + (step if self.seen["low"] else -step)
        if high - low <= 2 * WINDOW + SLACK:
            return (low + high) / 2
        if self.misses:
            # An estimate that missed leaves one end near the threshold, so step
            # out from it, doubling each time, rather than trust it again.
            step = WINDOW * 2 ** self.misses
            middle = (low + high) / 2
            near = self.probes[-1]
            return min(near + step, middle) if near == low else max(near - step, middle)
        estimate = self.estimate(tau)
        if estimate - low < WINDOW:
            return low + WINDOW
        if high - estimate < WINDOW:
            return high - WINDOW
        # Probes 0.4 WINDOW either side of a good estimate close the bracket with
        # room to spare for rounding.
        return estimate - 0.4 * WINDOW if estimate - low > high - estimate \
            else estimate + 0.4 * WINDOW

    def estimate(self, tau):
        """Threshold that best explains the decision times, t = t0 - tau ln|v - T|.

        tau is the cell's own once three probes are timed, the shared one
        before. A probe whose winning output had not fallen when the decision
        was read only says that t exceeds the time available, which counts
        against any T that would have it fall sooner.
        """
        fitted = self.fit(tau)
        return fitted[0] if fitted is not None else (self.ends["low"] + self.ends["high"]) / 2

    def fit(self, tau=None):
        """(T, tau) of the decision times, or None without a timed probe (or, with no
        tau given, with fewer than three)."""
        low, high = self.ends["low"], self.ends["high"]
        near = [(level, time) for level, _, time in self.points
                if low - REACH <= level <= high + REACH]
        timed = [(level, time) for level, time in near if time is not None]
        late = np.array([level for level, time in near if time is None])
        if (len(timed) < (1 if tau else 3)) or high - low < 2 * STEP_GRID:
            return None
        levels = np.array([level for level, _ in timed])
        times = np.array([time for _, time in timed])
        candidates = np.arange(low + STEP_GRID, high, STEP_GRID)
        logs = np.log(np.maximum(np.abs(levels[None, :] - candidates[:, None]), 1e-6))
        late_logs = np.log(np.maximum(np.abs(late[None, :] - candidates[:, None]), 1e-6)) \
            if len(late) else np.zeros((len(candidates), 0))
        best = None
        for value in ([tau] if tau and len(timed) < 3 else TAUS):
            reduced = times[None, :] + value * logs
            start = reduced.mean(axis=1, keepdims=True)
            residual = ((reduced - start) ** 2).sum(axis=1)
            early = np.maximum(0.0, self.available - (start - value * late_logs))
            residual = residual + (early ** 2).sum(axis=1)
            index = int(np.argmin(residual))
            if best is None or residual[index] < best[0]:
                best = (residual[index], float(candidates[index]), value)
        return best[1], best[2]

    def plan(self, tau):
        """Next probe, never a level probed before, which can only have been undecided,
        and the decision expected of it (0: none)."""
        level = self.proposal(tau)
        if any(abs(level - probed) < SLACK for probed in self.probes):
            low, high = self.ends["low"], self.ends["high"]
            level = low + (high - low) / 3
        both = all(self.seen.values()) and self.ends["high"] - self.ends["low"] > 2 * WINDOW + SLACK
        self.expected = 0 if not both else (1 if level > self.estimate(tau) else -1)
        return level

    def threshold(self):
        return (self.ends["low"] + self.ends["high"]) / 2


class Search:
    """The fifteen cell searches in step, one mirror cycle and one probe cycle a step
    after a warm-up cycle at the centres, so every probe has two cycles before it."""

    def __init__(self, reference, tau=TAU):
        self.cells = {k: CellSearch(centre(k, reference)) for k in CELLS}
        self.tau = tau
        self.cycles = 0
        self.readings = []
        self.levels = {k: [] for k in CELLS}

    def open_cells(self):
        return [k for k in CELLS if not self.cells[k].closed()]

    def level(self, k, cycle):
        """Input of cell k in a cycle: the centre, then mirror and probe in turn."""
        probe = self.cells[k].next
        return -probe if cycle % 2 else probe

    def record(self, reading):
        """Take one cycle's reading; return False once every cell is closed."""
        cycle = self.cycles
        self.cycles += 1
        if cycle == 0 or cycle % 2:
            return True
        self.readings.append(reading)
        for k in CELLS:
            search = self.cells[k]
            if search.closed():
                continue
            gates, decision, time = reading["cells"][k]
            search.available = min(search.available, reading["evaluation"])
            self.levels[k].append((search.next, gates))
            try:
                search.record(search.next, decision, time)
            except BenchError as error:
                raise BenchError(f"comparator {k}: {error}") from None
        self.learn_tau()
        if not self.open_cells():
            return False
        for k in self.open_cells():
            if len(self.cells[k].probes) >= PROBES:
                raise BenchError(f"comparator {k}: bracket still wider than "
                                 f"{WINDOW * 1e3:g} mV after {PROBES} probes")
            self.cells[k].next = self.cells[k].plan(self.tau)
        return True

    def learn_tau(self):
        fits = [self.cells[k].fit() for k in CELLS]
        taus = [fit[1] for fit in fits if fit is not None]
        if taus:
            self.tau = float(np.median(taus))

    def result(self):
        """Thresholds at the gates, the held reference, evaluation time and decision
        points of every cell."""
        thresholds = {}
        for k in CELLS:
            steps = [gates - level for level, gates in self.levels[k]]
            thresholds[k] = self.cells[k].threshold() + float(np.mean(steps))
        return {
            "thresholds": thresholds,
            "sources": {k: self.cells[k].threshold() for k in CELLS},
            "reference": float(np.mean([reading["reference"] for reading in self.readings])),
            "evaluation": float(min(reading["evaluation"] for reading in self.readings)),
            "points": {k: self.cells[k].points for k in CELLS},
            "probes": {k: len(self.cells[k].probes) for k in CELLS},
            "cycles": self.cycles,
            "tau": self.tau,
        }


def regeneration(cells, available):
    """Decision time t0_k - tau ln|v - T_k| fitted to the timed probes of every cell,
    one tau for all and an intercept a cell; cells maps k to (points, T_k).

    Returns tau and, for every cell with a timed probe, the overdrive window
    within which its winning output has not yet fallen through VDD/2 when the
    decision is read; None where fewer than two cells give two spread probes.
    """
    usable = {}
    for k, (points, threshold) in cells.items():
        usable[k] = [(math.log(abs(level - threshold)), time) for level, _, time in points
                     if time is not None and NEAREST < abs(level - threshold) < REACH]
    centred_logs, centred_times = [], []
    for values in usable.values():
        if len(values) >= 2 and np.ptp([log for log, _ in values]) >= 0.5:
            logs = np.array([log for log, _ in values])
            times = np.array([time for _, time in values])
            centred_logs += list(logs - logs.mean())
            centred_times += list(times - times.mean())
    if len(centred_logs) < 4:
        return None
    tau = -float(np.dot(centred_logs, centred_times) / np.dot(centred_logs, centred_logs))
    if not 0.01e-9 < tau < 1e-9:
        return None
    windows = {}
    for k, values in usable.items():
        if values:
            start = float(np.mean([time + tau * log for log, time in values]))
            windows[k] = 2 * math.exp((start - available) / tau)
    return tau, windows


# ----------------------------------------------------------------------------
# One transient in ngspice's shared library
# ----------------------------------------------------------------------------
class Stimulus:
    """Differential input of every cell, each level moving in at MOVE after its CLK edge."""

    def __init__(self, search):
        self.search = search
        self.starts = [0.0]
        self.levels = [{k: search.level(k, 0) for k in CELLS}]

    def add(self, now):
        cycle = len(self.levels)
        nominal = FIRST_EDGE + DELAY + (cycle - 1) * PERIOD + MOVE
        self.starts.append(max(nominal, now))
        self.levels.append({k: self.search.level(k, cycle) for k in CELLS})

    def value(self, node, time):
        if not node.startswith("vin"):
            raise BenchError(f"no external source {node}")
        k = int(node[3:])
        index = len(self.starts) - 1
        while index > 0 and time < self.starts[index]:
            index -= 1
        level = self.levels[index][k]
        if index > 0 and time < self.starts[index] + EDGE:
            share = (time - self.starts[index]) / EDGE
            level = self.levels[index - 1][k] + share * (level - self.levels[index - 1][k])
        return level


def run(header, netlist, hold, folder, vdd, name="comparators"):
    """The search on the transistors; the result of Search.result()."""
    search = Search(hold["reference_gain"] * CONDITIONS["vref"])
    reader = Reader(vdd)
    stimulus = Stimulus(search)
    done = []

    def point(time, values):
        reading = reader.add(time, values)
        if reading is None:
            return True
        if not search.record(reading):
            done.append(time)
            return False
        stimulus.add(time)
        return True

    transient = runner.Transient(deck(header, netlist, hold), folder, name, stimulus.value, point)
    try:
        transient.run()
    except runner.SpiceError as error:
        raise BenchError(str(error)) from None
    if not done:
        raise BenchError("the transient ended before every threshold was bounded")
    return search.result()


def main():
    """Run the search in a process of its own, since the shared library allows one
    transient a process: model_comparator.py HEADER NETLIST FOLDER VDD HOLD.json."""
    header, netlist, folder, vdd, hold = sys.argv[1:6]
    try:
        result = run(header, netlist, json.loads(Path(hold).read_text()), Path(folder),
                     float(vdd))
    except BenchError as error:
        print(f"model_comparator.py: {error}", file=sys.stderr)
        return 1
    result["points"] = {k: [list(point) for point in points]
                        for k, points in result["points"].items()}
    (Path(folder) / "comparators.json").write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
