# ============================================================================
# frontend.py                 front-end deck and threshold search
# ============================================================================
import os
from pathlib import Path

import numpy as np

import conditions
import runner

ROOT = Path(__file__).resolve().parent.parent
CONDITIONS = conditions.read()
CELLS = range(1, 16)
LSB = 0.05
PERIOD = CONDITIONS["period"]
FIRST_EDGE = CONDITIONS["first_edge"]
MOVE = 3.1e-9              # input moves this long after its cycle's clock edge
EDGE = 0.1e-9              # input edge
VCMI = CONDITIONS["vcmi"]
CM_ERROR = CONDITIONS["cm_error"]
REFERENCE = CONDITIONS["vref"]
FINAL = 0.5e-3             # probes either side of an estimate
WINDOW = 2 * FINAL         # widest bracket of real decisions that is reported
SLACK = 1e-9               # rounding allowance on a bracket's width
WARM_UP = 2                # cycles before the first probe
HISTORY_SLACK = 10e-3      # a probe's previous sample lies this close to its mirror, 0.1 mV at 1 % memory
PROBES = 12                # decisions of one comparator after the mid-codes
REACH = 30e-3              # decisions this close to a bracket place its probes
BEYOND = 0.1               # assumed end beyond the outermost mid-code, never reported
TAU = 0.1e-9               # regeneration time constant until a closed comparator gives one
CYCLES = 160               # cycles of a whole search
READ_BEFORE_RESET = 0.05e-9
GRID = np.arange(0.1e-9, 1.5e-9, 10e-12)
LIMIT = 0.3


class SearchError(Exception):
    pass


def ideal(k):
    return (k - 8) * LSB


def mid_codes():
    return [(j - 7.5) * LSB for j in range(16)]


def opening_codes():
    """Mid-codes from the outside in, each pair as a mirror of the other.

    A filler at the mirror of each new magnitude gives its first code the
    history that the search asks of every probe.
    """
    codes = []
    for level in sorted(mid_codes(), reverse=True)[:8]:
        codes += ([] if not codes else [-level]) + [level, -level]
    return codes


def is_mirror_history(previous, level):
    """True where the previous sample is the mirror of the level within HISTORY_SLACK,
    as consecutive samples of a full-scale sine near Nyquist are."""
    return previous is not None and abs(previous + level) <= HISTORY_SLACK + SLACK


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def input_pwl(levels, sign, common=VCMI):
    """Differential probe levels, one a cycle, each set at the start of its track phase."""
    points = [(0.0, common + sign * levels[0] / 2)]
    for cycle in range(1, len(levels)):
        start = FIRST_EDGE + (cycle - 1) * PERIOD + MOVE
        points.append((start, common + sign * levels[cycle - 1] / 2))
        points.append((start + EDGE, common + sign * levels[cycle] / 2))
    return " ".join(f"{time:.4e} {value:.6f}" for time, value in points)


FRONT_END = f""".include {ROOT}/cells/comparator_array.spice
.include {ROOT}/cells/front_end.spice"""
CLOCK = """.include {file}
VCK   clks  0     pulse(0 {{vdd}} {{first_edge}} {{clock_edge}} {{clock_edge}} {{clock_high}} {{period}})
RCK   clks  clk   {{r_clk}}""".format(file=conditions.FILE)


def sources(positive, negative):
    """Input and reference sources behind the impedances of the conditions file, which
    CLOCK includes."""
    return f"""VINP  vinps 0     {positive}
VINN  vinns 0     {negative}
RINP  vinps vinp  {{r_in}}
RINN  vinns vinn  {{r_in}}
VCMI  vcmis 0     {{vcmi}}
VREP  refps 0     {{vref}}
VREN  refns 0     0
VCM   vcms  0     {{vcm}}
RCMI  vcmis vcmi  {{r_vcmi}}
RREP  refps refp  {{r_refp}}
RREN  refns refn  {{r_refn}}
RCM   vcms  vcm   {{r_vcm}}"""


def input_common(seed):
    """Input common mode of a run: VCMI at the nominal point (no seed), and for a
    mismatch sample CM_ERROR above VCMI with an odd seed and below it with an even
    one, so that the samples hold both ends of the range alike."""
    if seed == "":
        return VCMI
    return VCMI + (CM_ERROR if int(seed) % 2 else -CM_ERROR)


def environment():
    """Header, netlist, run folder and supply of a sign-off command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SearchError(f"sign-off environment incomplete ({error})") from None


def probe_deck(header, netlist, cycles=CYCLES, title="flash4 front end, threshold probes"):
    """Clock buffer, track-and-hold, array and latches; the input comes from the search."""
    end = FIRST_EDGE + cycles * PERIOD
    outputs = " ".join(f"t{k}p t{k}n" for k in CELLS)
    saves = " ".join(f"v(t{k}p) v(t{k}n)" for k in CELLS)
    latches = "\n".join(f"XSR{k:<3}t{k}p t{k}n q{k} vdd 0 sr_latch\nXWQ{k:<3}q{k} 0 cparasitic c=5f"
                        for k in CELLS)
    return f"""* {title}
.include {header}
.include {netlist}
{FRONT_END}
.csparam vdd={{vdd}}

* supply and clock
VDD   vdd   0     {{vdd}}
{CLOCK}

* input from the search, references
{sources("dc 0 external", "dc 0 external")}

* front end
XFE   vinp vinn vcmi refp refn vcm clk sp sn rp rn cm clkc clkd {outputs} vdd vdd 0 front_end
{latches}

.save v(clkc) {saves}
.tran 10p {end:.4e} 0 50p
.end
"""


def probe_control(saves, end):
    """Transient of a batch probe run, written to probes.txt on a uniform time step."""
    return f""".control
save v(clkc) {saves}
tran 10p {end:.4e} 0 50p
linearize v(clkc) {saves}
set wr_singlescale
set wr_vecnames
wrdata probes.txt v(clkc) {saves}
.endc
.end
"""


def run_deck(text, folder, name):
    """A batch probe run, read back as waveforms."""
    try:
        runner.batch(text, folder, name)
    except runner.SpiceError as error:
        raise SearchError(str(error)) from None
    return read_probes(Path(folder) / "probes.txt")


def read_probes(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if len(lines) < 3:
        raise SearchError(f"{path} has no data")
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SearchError(f"{path}: unparsable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SearchError(f"{path}: rows do not match the {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Reading the comparators cycle by cycle
# ----------------------------------------------------------------------------
class CycleReader:
    """Decision and imbalance of every comparator, one cycle at a time, from time points.

    Node voltages come by node name, as the shared library sends them. The
    decision is the sign of v(TkN)-v(TkP) just before CLKC falls. The
    imbalance is kept as a waveform over the evaluation, sampled on a common
    grid from the rise of CLKC, so that two cycles can later be compared at
    the same instant.
    """

    def __init__(self, vdd):
        self.half = vdd / 2
        self.names = ["clkc"] + [f"t{k}{side}" for k in CELLS for side in "pn"]
        self.rows = []
        self.rise = None

    def add(self, time, values):
        """Take one time point; return (decisions, imbalances) when a cycle's CLKC falls."""
        try:
            row = [time] + [values[name] for name in self.names]
        except KeyError as error:
            raise SearchError(f"no column {error}") from None
        previous = self.rows[-1] if self.rows else None
        self.rows.append(row)
        if previous is None:
            return None
        clock, last = row[1], previous[1]
        if last <= self.half < clock:
            self.rise = previous[0] + (self.half - last) / (clock - last) * (time - previous[0])
            self.rows = self.rows[-2:]
            return None
        if self.rise is None or not last > self.half >= clock:
            return None
        fall = previous[0] + (last - self.half) / (last - clock) * (time - previous[0])
        if fall - self.rise < GRID[-1] + READ_BEFORE_RESET:
            raise SearchError(f"evaluation of {(fall - self.rise) * 1e9:.3f} ns is shorter "
                              "than the reading grid")
        data = np.array(self.rows)
        decisions = np.zeros(16)
        imbalances = np.zeros((16, len(GRID)))
        for k in CELLS:
            difference = data[:, 2 * k + 1] - data[:, 2 * k]
            decisions[k] = np.sign(np.interp(fall - READ_BEFORE_RESET, data[:, 0], difference))
            imbalances[k] = np.interp(self.rise + GRID, data[:, 0], difference)
        self.rise = None
        self.rows = self.rows[-1:]
        return decisions, imbalances


def cycle_readings(waves, vdd, cycles):
    """Decisions and imbalances of the first cycles of a batch run, through CycleReader."""
    reader = CycleReader(vdd)
    if "time" not in waves:
        raise SearchError("no column time")
    readings = []
    for index, time in enumerate(waves["time"]):
        reading = reader.add(time, {name: wave[index] for name, wave in waves.items()})
        if reading is not None:
            readings.append(reading)
    if len(readings) < cycles:
        raise SearchError(f"{len(readings)} comparator clock edges for {cycles} cycles")
    decisions = np.array([reading[0] for reading in readings[:cycles]])
    imbalances = np.array([reading[1] for reading in readings[:cycles]])
    return decisions, imbalances


def common_reading(low, high, limit):
    """Imbalances of two cycles at the latest instant where both still have the sign
    of their decisions (low negative, high positive) and neither exceeds the limit."""
    good = (low < 0) & (high > 0) & (np.abs(low) < limit) & (np.abs(high) < limit)
    if not good.any():
        return np.nan, np.nan
    index = np.nonzero(good)[0][-1]
    return low[index], high[index]


# ----------------------------------------------------------------------------
# Estimation
# ----------------------------------------------------------------------------
def bracket(levels, decisions, open_ends=False):
    """Index pair (low, high) of adjacent levels where one comparator turns positive.

    With open_ends, a comparator that decides alike at every level gets None on
    the side where no decision bounds it.
    """
    order = np.argsort(levels)
    signs = np.asarray(decisions)[order]
    changes = [i for i in range(len(signs) - 1) if signs[i] < 0 < signs[i + 1]]
    falls = [i for i in range(len(signs) - 1) if signs[i] > 0 > signs[i + 1]]
    if open_ends and not falls and (signs < 0).all():
        return order[-1], None
    if open_ends and not falls and (signs > 0).all():
        return None, order[0]
    if len(changes) != 1 or falls:
        raise SearchError("threshold not bracketed by the probes: decisions "
                          + " ".join(f"{level * 1e3:+.0f}:{sign:+.0f}"
                                     for level, sign in zip(np.asarray(levels)[order], signs)))
    return order[changes[0]], order[changes[0] + 1]


def interpolate_waves(low_level, high_level, low_wave, high_wave):
    """Zero between two levels from their imbalance waveforms read at one instant."""
    return interpolate(low_level, high_level, *common_reading(low_wave, high_wave, LIMIT))


def interpolate(low_level, high_level, low_imbalance, high_imbalance):
    """Zero of the imbalance between two levels; the midpoint where it can't be used."""
    if not (np.isfinite(low_imbalance) and np.isfinite(high_imbalance)) \
            or not low_imbalance < 0 < high_imbalance:
        return (low_level + high_level) / 2
    share = -low_imbalance / (high_imbalance - low_imbalance)
    return low_level + share * (high_level - low_level)


def coarse(run, vdd):
    """Every threshold from the sixteen mid-codes and one code beyond each end, in one
    batch run after a warm-up cycle, interpolated in its bracket; run(levels, name)
    returns waveforms."""
    codes = [mid_codes()[0] - LSB] + mid_codes() + [mid_codes()[-1] + LSB]
    waves = run([codes[0]] + codes, "probes")
    decisions, imbalances = cycle_readings(waves, vdd, len(codes) + 1)
    decisions, imbalances = decisions[1:], imbalances[1:]
    thresholds = {}
    for k in CELLS:
        try:
            low, high = bracket(codes, decisions[:, k])
        except SearchError as error:
            raise SearchError(f"comparator {k}: {error}") from None
        thresholds[k] = interpolate_waves(codes[low], codes[high], imbalances[low, k],
                                          imbalances[high, k])
    return thresholds, len(codes) + 1


def crossing_time(wave, decision):
    """Grid time at which the imbalance first reaches LIMIT on the side of the decision,
    interpolated; None if never."""
    signed = np.sign(decision) * np.asarray(wave)
    index = np.nonzero(signed >= LIMIT)[0]
    if not decision or not len(index) or index[0] == 0:
        return None
    i = index[0]
    before, after = signed[i - 1], signed[i]
    return GRID[i - 1] + (LIMIT - before) / (after - before) * (GRID[i] - GRID[i - 1])


def regeneration_estimate(points, low, high, tau):
    """Threshold inside (low, high) that best explains the crossing times of the points
    by regeneration, t = t0 - tau ln|v - T|; the midpoint where too few points crossed.

    points are (level, decision, crossing time), and only those within REACH of the
    bracket count, because far inputs saturate the first stage. Both sides share
    t0, although the latch splits a little sooner after a decision of the same
    sign, which only costs probes.
    """
    usable = [(level, time) for level, _, time in points
              if time is not None and low - REACH <= level <= high + REACH]
    if len(usable) < 2:
        return (low + high) / 2
    levels = np.array([level for level, _ in usable])
    times = np.array([time for _, time in usable])
    candidates = np.linspace(low, high, int(np.ceil((high - low) / 0.05e-3)) + 1)[1:-1]
    if not len(candidates):
        return (low + high) / 2
    logs = np.log(np.maximum(np.abs(levels[None, :] - candidates[:, None]), 1e-6))
    reduced = times[None, :] + tau * logs
    residual = ((reduced - reduced.mean(axis=1, keepdims=True)) ** 2).sum(axis=1)
    return float(candidates[np.argmin(residual)])


def fit_tau(points, threshold):
    """Slope of crossing time against -ln|v - T| over the points near a known threshold,
    each side of it with its own intercept."""
    centred_logs, centred_times = [], []
    for positive in (False, True):
        side = [(np.log(abs(level - threshold)), time) for level, decision, time in points
                if time is not None and (decision > 0) == positive
                and 0.3e-3 < abs(level - threshold) < REACH]
        if len(side) >= 2:
            logs = np.array([log for log, _ in side])
            times = np.array([time for _, time in side])
            centred_logs += list(logs - logs.mean())
            centred_times += list(times - times.mean())
    spread = float(np.sum(np.square(centred_logs))) if centred_logs else 0.0
    if len(centred_logs) < 3 or spread < 0.5:
        return None
    slope = float(np.dot(centred_logs, centred_times)) / spread
    return -slope if 0.01e-9 < -slope < 1e-9 else None


def narrow(ends, cell, level, decision, imbalance):
    """Move the bracket end on the side of a probe's decision to the probe, and
    return True where the decision contradicts the other end.

    ends["low"] holds the highest level that decided negative, ends["high"] the
    lowest that decided positive, each with the imbalance waveform of its cycle.
    A decision up to WINDOW beyond the other end moves no end: its level joins
    ends["band"], the levels at which the decision depended on the samples
    before, and the report spans the bracket and that band. A contradiction by
    more than WINDOW fails the search; an undecided probe (a difference of
    exactly zero) moves nothing.
    """
    if decision < 0:
        beyond = level - ends["high"][0]
        if beyond > WINDOW + SLACK:
            raise SearchError(f"comparator {cell}: negative at {level * 1e3:.4f} mV, "
                              f"above a positive decision at {ends['high'][0] * 1e3:.4f} mV")
        if beyond < 0 and level > ends["low"][0]:
            ends["low"] = [level, imbalance]
    elif decision > 0:
        beyond = ends["low"][0] - level
        if beyond > WINDOW + SLACK:
            raise SearchError(f"comparator {cell}: positive at {level * 1e3:.4f} mV, "
                              f"below a negative decision at {ends['low'][0] * 1e3:.4f} mV")
        if beyond < 0 and level < ends["high"][0]:
            ends["high"] = [level, imbalance]
    else:
        return False
    if beyond >= 0:
        ends.setdefault("band", []).append(level)
    return beyond >= 0


def width(ends):
    return ends["high"][0] - ends["low"][0]


def is_closed(ends):
    """True once real decisions bound the threshold to WINDOW, up to rounding."""
    return width(ends) <= WINDOW + SLACK and ends["low"][1] is not None \
        and ends["high"][1] is not None


def span(ends):
    """Lowest and highest level of the bracket and of any contradicting decisions."""
    levels = [ends["low"][0], ends["high"][0]] + ends.get("band", [])
    return min(levels), max(levels)


def farther_edge(low, high, target):
    """The end of the window (low, high) farther from target; the high end on a tie."""
    return low if abs(low - target) > abs(high - target) else high


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
class Search:
    """Every threshold of the front end from one cycle of decisions after another.

    next_level() gives the input of the next cycle, or None once every
    threshold is bounded, and record() takes that cycle's decisions and
    imbalances. Two warm-up cycles start the circuit in its periodic state.
    The sixteen mid-codes then bracket each threshold, from the outside in,
    with a filler before each new magnitude. Each later probe is placed from
    the time at which the comparator's outputs split in the cycles so far
    (see plan), with a step out from the nearer end wherever two probes have
    not halved the bracket. The crossing times only place probes, decisions
    alone move the ends, and a threshold is reported as the edge of its 1 mV
    window farther from ideal. Where two decisions contradict each other by
    up to 1 mV (the comparator's decision then depends on the samples before),
    the edge farther from ideal of the window widened by them is reported.

    Every probe follows its mirror sample (within HISTORY_SLACK), as each
    sample of a full-scale sine near Nyquist does, so the thresholds carry the
    track-and-hold memory of that input. Where no planned probe has such a
    predecessor, a filler cycle at the mirror of the outermost planned probe
    is inserted. Decisions of a cycle without such a predecessor move no
    bracket.
    """

    def __init__(self):
        self.opening = [-opening_codes()[0]] * WARM_UP + opening_codes()
        self.levels = []
        self.kinds = []
        self.kind = None
        self.readings = []
        self.ends = {}
        self.surprises = {k: 0 for k in CELLS}
        self.target = None
        self.points = {k: [] for k in CELLS}
        self.tau = TAU
        self.taus = []
        self.probed = {k: [] for k in CELLS}
        self.widths = {k: [] for k in CELLS}
        self.steps = {k: 0 for k in CELLS}
        self.contradictions = {k: 0 for k in CELLS}
        self.outcomes = []

    @property
    def cycles(self):
        return len(self.levels)

    @property
    def fillers(self):
        return self.kinds.count("filler")

    def plan(self, k):
        """Next probe of comparator k, never a level it was probed at before, which
        can only have been undecided there."""
        level, expected = self.proposal(k)
        if any(abs(level - probed) < SLACK for probed in self.probed[k]):
            low, high = self.ends[k]["low"][0], self.ends[k]["high"][0]
            level, expected = low + (high - low) / 3, 0
        return level, expected

    def proposal(self, k):
        """Probe of comparator k and the decision it is expected to give (0: none).

        The estimate is the threshold that best explains the crossing times of
        the comparator's decisions so far by regeneration. Within WINDOW of a
        bracket end the probe closes the window on that end; elsewhere it lies
        FINAL beyond the estimate, on the side nearer its end. Where two probes
        have not halved the bracket, the next one steps from the end nearer the
        estimate by WINDOW, doubling each time, and at most to the middle.
        """
        ends = self.ends[k]
        low, high = ends["low"][0], ends["high"][0]
        widths = self.widths[k]
        if high - low <= 2 * WINDOW + SLACK:
            return (low + high) / 2, 0
        estimate = regeneration_estimate(self.points[k], low, high, self.tau)
        if len(widths) >= 2 and high - low > widths[-2] / 2:
            # A probe that just missed leaves one end near the threshold and the
            # other far, so step out from the near end rather than bisect.
            self.steps[k] += 1
            step = WINDOW * 2 ** (self.steps[k] - 1)
            middle = (low + high) / 2
            if estimate < middle:
                return min(low + step, middle), 0
            return max(high - step, middle), 0
        if estimate - low < WINDOW:
            return low + WINDOW, 1
        if high - estimate < WINDOW:
            return high - WINDOW, -1
        if estimate - low > high - estimate:
            return estimate - FINAL, -1
        return estimate + FINAL, 1

    def learn_tau(self, k):
        """Regeneration time constant of a closed comparator, from its crossing times."""
        ends = self.ends[k]
        centre = (ends["low"][0] + ends["high"][0]) / 2
        fitted = fit_tau(self.points[k], centre)
        if fitted is not None:
            self.taus.append(fitted)
            self.tau = float(np.median(self.taus))

    def next_level(self):
        cycle = len(self.levels)
        self.target = None
        if cycle < len(self.opening):
            self.kind = "warm-up" if cycle < WARM_UP else "mid-code"
            return self.opening[cycle]
        if cycle >= CYCLES:
            raise SearchError(f"thresholds still open after {CYCLES} cycles: "
                              + ", ".join(str(k) for k in self.open_cells()))
        plans = {k: self.plan(k) for k in self.open_cells()}
        if not plans:
            return None
        previous = self.levels[-1]
        ready = [k for k in plans if is_mirror_history(previous, plans[k][0])]
        if not ready:
            outermost = max(plans, key=lambda k: (abs(plans[k][0]), -k))
            self.kind = "filler"
            return -plans[outermost][0]
        k = max(ready, key=lambda k: (abs(plans[k][0]), -k))
        if len(self.probed[k]) >= PROBES:
            raise SearchError(f"comparator {k}: bracket still wider than 1 mV after {PROBES} "
                              f"probes, {self.ends[k]['low'][0] * 1e3:.4f} to "
                              f"{self.ends[k]['high'][0] * 1e3:.4f} mV")
        self.target = (k, plans[k][1])
        self.kind = "probe"
        return plans[k][0]

    def open_cells(self):
        return [k for k in CELLS if not is_closed(self.ends[k])]

    def record(self, level, decisions, imbalances):
        previous = self.levels[-1] if self.levels else None
        self.levels.append(level)
        self.kinds.append(self.kind)
        target, expected = self.target if self.target is not None else (0, 0)
        self.outcomes.append((target, expected, int(np.sign(decisions[target])) if target else 0))
        cycle = len(self.levels) - 1
        if cycle < WARM_UP:
            return
        if cycle < len(self.opening):
            if is_mirror_history(previous, level):
                self.readings.append((level, decisions, imbalances))
            if cycle == len(self.opening) - 1:
                self.bracket_all()
            return
        if self.target is not None:
            k, expected = self.target
            self.probed[k].append(level)
            self.widths[k].append(width(self.ends[k]))
            if decisions[k] == 0 or (expected and np.sign(decisions[k]) != expected):
                self.surprises[k] += 1
        if is_mirror_history(previous, level):
            for k in CELLS:
                was_open = not is_closed(self.ends[k])
                if narrow(self.ends[k], k, level, decisions[k], imbalances[k]):
                    self.contradictions[k] += 1
                if decisions[k]:
                    self.points[k].append((level, decisions[k],
                                           crossing_time(imbalances[k], decisions[k])))
                if was_open and is_closed(self.ends[k]):
                    self.learn_tau(k)

    def bracket_all(self):
        """Bracket every threshold by the mid-codes; one beyond the outermost code gets
        an assumed end BEYOND further out, which only a real decision may close."""
        levels = [level for level, _, _ in self.readings]
        for k in CELLS:
            try:
                low, high = bracket(levels, [decisions[k] for _, decisions, _ in self.readings],
                                    open_ends=True)
            except SearchError as error:
                raise SearchError(f"comparator {k}: {error}") from None
            self.ends[k] = {
                "low": [levels[low], self.readings[low][2][k]] if low is not None
                else [min(levels) - BEYOND, None],
                "high": [levels[high], self.readings[high][2][k]] if high is not None
                else [max(levels) + BEYOND, None]}
            self.points[k] = [(level, decisions[k], crossing_time(imbalances[k], decisions[k]))
                              for level, decisions, imbalances in self.readings if decisions[k]]

    def thresholds(self):
        return {k: farther_edge(*span(self.ends[k]), ideal(k)) for k in CELLS}


def write_log(state, path):
    """One line a cycle: level, kind, the comparator probed with the decision
    expected and the one it gave (0 for none)."""
    lines = ["# cycle  level_mv  kind      comparator  expected  decision"]
    for cycle, (level, kind, (target, expected, decision)) in enumerate(
            zip(state.levels, state.kinds, state.outcomes)):
        lines.append(f"{cycle:7d}  {level * 1e3:9.4f}  {kind:<8}  {target:10d}  {expected:8d}  "
                     f"{decision:8d}")
    lines.append("# comparator  level_mv  decision  crossing_ns, every point of the estimates")
    for k in CELLS:
        for level, decision, time in state.points.get(k, []):
            crossing = "none" if time is None else f"{time * 1e9:.5f}"
            lines.append(f"# {k:10d}  {level * 1e3:9.4f}  {int(decision):8d}  {crossing}")
    Path(path).write_text("\n".join(lines) + "\n")


def search(cycle):
    """Run a Search against cycle(level) -> (decisions, imbalances), one call a cycle."""
    state = Search()
    while (level := state.next_level()) is not None:
        state.record(level, *cycle(level))
    return state


# ----------------------------------------------------------------------------
# The search on the transistors, one transient
# ----------------------------------------------------------------------------
class Stimulus:
    """Differential input levels, each moving in at MOVE after its cycle's edge."""

    def __init__(self, first, common=VCMI):
        self.common = common
        self.starts = [0.0]
        self.levels = [first]

    def add(self, level, now):
        nominal = FIRST_EDGE + (len(self.levels) - 1) * PERIOD + MOVE
        self.starts.append(max(nominal, now))
        self.levels.append(level)

    def late(self):
        return sum(1 for index, start in enumerate(self.starts[1:])
                   if start > FIRST_EDGE + index * PERIOD + MOVE)

    def differential(self, time):
        index = np.searchsorted(self.starts, time, side="right") - 1
        if index <= 0:
            return self.levels[0]
        share = min((time - self.starts[index]) / EDGE, 1.0)
        return self.levels[index - 1] + share * (self.levels[index] - self.levels[index - 1])

    def value(self, node, time):
        sign = {"vinp": 1, "vinn": -1}.get(node)
        if sign is None:
            raise SearchError(f"no external source {node}")
        return self.common + sign * self.differential(time) / 2


def run_search(header, netlist, folder, vdd, name="probes", common=VCMI):
    """The Search on the front end in one transient of ngspice's shared library, the
    input at the common mode given."""
    state = Search()
    reader = CycleReader(vdd)
    stimulus = Stimulus(state.next_level(), common)
    done = []

    def point(time, values):
        reading = reader.add(time, values)
        if reading is None:
            return True
        state.record(stimulus.levels[len(state.levels)], *reading)
        level = state.next_level()
        if level is None:
            done.append(time)
            return False
        stimulus.add(level, time)
        return True

    transient = runner.Transient(probe_deck(header, netlist), folder, name, stimulus.value, point)
    try:
        transient.run()
    except runner.SpiceError as error:
        raise SearchError(str(error)) from None
    finally:
        write_log(state, Path(folder) / f"{name}_search.txt")
    if not done:
        raise SearchError("the transient ended before every threshold was bounded")
    return state, stimulus.late()
