#!/usr/bin/env python3
# ============================================================================
# make_decision.py            writes the decision-time deck
# ============================================================================
import argparse
import math
from pathlib import Path

import conditions
from held_gates import held_net, row

CONDITIONS = conditions.read()
CELLS = range(1, 16)
VCM = CONDITIONS["vcm"]
LSB = 0.05
BRACKET = 0.05           # search either side of the ideal threshold
RESOLUTION = 0.1e-3      # widest final bracket
STEPS = math.ceil(math.log2(2 * BRACKET / RESOLUTION))
OVERDRIVE = 0.005
TIMED_CYCLES = 8
DELAY = 1.5e-9           # a full track phase from the operating point
PERIOD = CONDITIONS["period"]
FIRST_WARM_UP = 2        # from the operating point to the first measured cycle
STEP_WARM_UP = 2         # at each new bisection input ahead of its measured cycle
WARM_UP = 2              # at each timed input ahead of its first measured cycle
PAUSE = 3.1e-9           # after the measured CLK edge; CLKC falls near 2.9 ns at ss
MARGIN = 50e-12          # decision read this long before CLKC falls
CPU_NOTE = "About 10.5 min of CPU at ss, at 0 C and at 85 C alike."


def programming(k):
    """Nets of the left and right reference gates of comparator k."""
    m = abs(k - 8)
    far, near = ("rn", "rp") if k > 8 else ("rp", "rn")
    left = [far] * m + ["cm"] * (7 - m)
    right = [near] * m + ["cm"] * (7 - m)
    return left, right


def ruled(title):
    return ["", "* " + "-" * 76, f"* {title}", "* " + "-" * 76]


def cell(k):
    """Level sources, held nets, comparator and SR latch of cell k."""
    ideal = (k - 8) * LSB
    return held_cell(k, [
        row(f"VSP{k}", f"sp{k}s", "0", f"{{vcm{ideal / 2:+.3f}}}"),
        row(f"VSN{k}", f"sn{k}s", "0", f"{{vcm{-ideal / 2:+.3f}}}"),
    ])


def held_cell(k, sources):
    """Cell k behind the signal sources given (nodes spKs and snKs): held nets,
    comparator and SR latch."""
    left, right = programming(k)
    gates = {"sp": 7, "sn": 7}
    for net in left + right:
        gates[net] = gates.get(net, 0) + 1
    lines = ["", f"* comparator {k}"] + sources + [
        row(f"RSP{k}", f"sp{k}s", f"sp{k}r", "50"),
        row(f"RSN{k}", f"sn{k}s", f"sn{k}r", "50"),
    ]
    for net, count in gates.items():
        level = f"{net}{k}r" if net in ("sp", "sn") else f"{net}r"
        lines += held_net(f"{net}{k}", count, level)
    lines += [
        f"{'XC' + str(k):<9}clka sp{k} sn{k} " + " ".join(f"{net}{k}" for net in left + right),
        f"{'+':<9}outp{k} outn{k} vdd 0 comparator",
        f"{'XSR' + str(k):<9}outp{k} outn{k} q{k} vdd 0 sr_latch",
    ]
    return lines


def edges():
    """Rising CLK edges of the measured cycles, bisection steps first.

    The timed cycles come in two runs of TIMED_CYCLES/2 at one sign each, so
    only the first of a run follows a change of input.
    """
    edge = CONDITIONS["first_edge"] + DELAY + FIRST_WARM_UP * PERIOD
    measured = [edge]
    for _ in range(STEPS - 1):
        edge += (STEP_WARM_UP + 1) * PERIOD
        measured.append(edge)
    for cycle in range(TIMED_CYCLES):
        edge += ((WARM_UP + 1) if cycle % (TIMED_CYCLES // 2) == 0 else 1) * PERIOD
        measured.append(edge)
    return measured


def cycles():
    """Clock cycles of the whole run, warm-up included."""
    return round((edges()[-1] - CONDITIONS["first_edge"] - DELAY) / PERIOD) + 1


def advance():
    """Pause after the next measured cycle and run up to it."""
    return [
        "  let edge = edges[index]",
        "  let index = index + 1",
        f"  let pause = edge + {PAUSE:g}",
        "  stop when time = $&pause",
        "  if running = 0",
        f"    tran 10p {edges()[-1] + PAUSE + 0.1e-9:.4e}",
        "    let running = 1",
        "  else",
        "    resume",
        "  end",
        "  let reached = time[length(time) - 1]",
        "  if reached > pause + 1p or reached < pause - 1p",
        "    echo \"Error: run paused at $&reached s, not at $&pause s\"",
        "    quit 1",
        "  end",
    ]


def control(overdrive=OVERDRIVE):
    cells = " ".join(str(k) for k in CELLS)
    saves = " ".join(f"v(outp{k}) v(outn{k})" for k in CELLS)
    return [
        "",
        ".control",
        "option method=gear reltol=1e-4",
        f"save v(clkc) {saves}",
        "let half = vdd/2",
        "let low = vector(16)",
        "let high = vector(16)",
        "let above = vector(16)",
        "let below = vector(16)",
        "let threshold = vector(16)",
        "let failures = 0",
        f"foreach k {cells}",
        f"  let low[$k] = ($k - 8)*{LSB} - {BRACKET}",
        f"  let high[$k] = ($k - 8)*{LSB} + {BRACKET}",
        "  let above[$k] = 0",
        "  let below[$k] = 0",
        "end",
        "",
        "* one transient, paused after every measured cycle",
        "* The next input is set at the pause, as track begins.",
        "compose edges values " + " ".join(f"{edge:.4e}" for edge in edges()),
        "let index = 0",
        "let running = 0",
        "",
        "* bisection of every threshold at once",
        "* Each decision is the sign of OUTN-OUTP just before CLKC falls, so a",
        "* cell still resolving at reset is read in the direction it is going.",
        f"repeat {STEPS}",
        f"  foreach k {cells}",
        "    let middle = (low[$k] + high[$k])/2",
        f"    let positive = {VCM} + middle/2",
        f"    let negative = {VCM} - middle/2",
        "    alter vsp$k dc = $&positive",
        "    alter vsn$k dc = $&negative",
        "  end",
        *advance(),
        "  let reset = -1",
        "  meas tran reset when v(clkc)=$&half fall=1 td=$&edge",
        "  if reset <= edge",
        "    echo \"Error: CLKC does not fall within the measured cycle\"",
        "    quit 1",
        "  end",
        f"  let reading = reset - {MARGIN:g}",
        f"  foreach k {cells}",
        "    let difference = v(outn$k) - v(outp$k)",
        "    meas tran imbalance find difference at=$&reading",
        "    let middle = (low[$k] + high[$k])/2",
        "    if imbalance > 0",
        "      let high[$k] = middle",
        "      let above[$k] = above[$k] + 1",
        "    else",
        "      let low[$k] = middle",
        "      let below[$k] = below[$k] + 1",
        "    end",
        "  end",
        "end",
        "",
        "* bracket check",
        f"foreach k {cells}",
        "  let threshold[$k] = (low[$k] + high[$k])/2",
        "  if above[$k] = 0 or below[$k] = 0",
        "    echo \"Error: threshold of cell $k outside the search bracket\"",
        "    let failures = failures + 1",
        "  end",
        f"  let value = threshold[$k]*1e3",
        "  echo \"threshold of cell $k: $&value mV\"",
        "end",
        "",
        f"* {TIMED_CYCLES // 2} cycles {overdrive * 1e3:g} mV above, then {TIMED_CYCLES // 2} below",
        "let worst = 0",
        "let worst_cell = 0",
        "let sign = 1",
        "let cycle = 1",
        f"repeat {TIMED_CYCLES}",
        f"  if cycle = {TIMED_CYCLES // 2 + 1}",
        "    let sign = -1",
        "  end",
        f"  foreach k {cells}",
        f"    let positive = {VCM} + (threshold[$k] + sign*{overdrive})/2",
        f"    let negative = {VCM} - (threshold[$k] + sign*{overdrive})/2",
        "    alter vsp$k dc = $&positive",
        "    alter vsn$k dc = $&negative",
        "  end",
        *advance(),
        "  let start = -1",
        "  let reset = -1",
        "  meas tran start when v(clkc)=$&half rise=1 td=$&edge",
        "  meas tran reset when v(clkc)=$&half fall=1 td=$&edge",
        "  if start <= edge or reset <= start",
        "    echo \"Error: no whole evaluation in timed cycle $&cycle\"",
        "    quit 1",
        "  end",
        f"  foreach k {cells}",
        "    if sign > 0",
        "      let winning = v(outp$k)",
        "      let losing = v(outn$k)",
        "    else",
        "      let winning = v(outn$k)",
        "      let losing = v(outp$k)",
        "    end",
        "    let delay = -1",
        "    let lowest = -1",
        "    meas tran delay trig v(clkc) val=$&half rise=1 td=$&edge"
        " targ winning val=$&half fall=1 td=$&start",
        "    meas tran lowest min losing from=$&start to=$&reset",
        "    if delay <= 0 or start + delay >= reset",
        "      echo \"Error: cell $k gives no decision in timed cycle $&cycle\"",
        "      let failures = failures + 1",
        "    end",
        "    if lowest <= half",
        "      echo \"Error: losing output of cell $k falls to $&lowest V in timed cycle $&cycle\"",
        "      let failures = failures + 1",
        "    end",
        "    if delay > worst",
        "      let worst = delay",
        "      let worst_cell = $k",
        "    end",
        "  end",
        "  let cycle = cycle + 1",
        "end",
        "",
        "* A failed measure or a losing output that crossed VDD/2 voids the run.",
        "if failures > 0",
        "  echo \"Error: $&failures failed measures, no decision time\"",
        "  quit 1",
        "end",
        "let time_ns = worst*1e9",
        f"let cycles = {cycles()}",
        "print time_ns worst_cell cycles",
        ".endc",
        ".end",
        "",
    ]


def clocks():
    """Supply, clock buffer and the array's CLKC straps, the comparators' clock on CLKA."""
    lines = ruled("Supply and clocks")
    lines += [
        row("VDD", "vdd", "0", "{vdd}"),
        row("VCK", "clks", "0", f"pulse(0 {{vdd}} {{first_edge+{DELAY * 1e9:g}n}} {{clock_edge}} "
            "{clock_edge} {clock_high} {period})"),
        row("RCK", "clks", "clk", "{r_clk}"),
        "XCB      clk ph1e ph1e_b ph1 ph1_b ph2 ph2_b clkc clkd vdd 0 clock_buffer",
        "",
        "* track-and-hold phases that drive nothing here, lumped as its switch gates",
        row("XL1", "ph1", "0", "cparasitic c=0.4p"),
        row("XL1B", "ph1_b", "0", "cparasitic c=0.4p"),
        row("XL2", "ph2", "0", "cparasitic c=0.4p"),
        row("XL2B", "ph2_b", "0", "cparasitic c=0.4p"),
        row("XLD", "clkd", "0", "cparasitic c=20f"),
        "",
        "* estimated wiring",
        row("XWE", "ph1e", "0", "cparasitic c=60f"),
        row("XWEB", "ph1e_b", "0", "cparasitic c=60f"),
    ]
    lines += ruled("CLKC straps of the drawn array")
    lines += [
        row("XCCK1", "clkc", "0", "cparasitic c=254f"),
        row("XRCK", "clkc", "clka", "Rparasitic r=41.3"),
        row("XCCK2", "clka", "0", "cparasitic c=253f"),
    ]
    return lines


def deck(overdrive=OVERDRIVE):
    beyond = f"{overdrive * 1e3:g} mV"
    lines = [
        f"* flash4 decision: clock to decision {beyond} beyond each comparator's threshold",
        "* " + "=" * 76,
        "* decision.sp                 clock-to-decision time of the fifteen cells",
        "* " + "=" * 76,
        "* This deck is generated by benches/make_decision.py, which is the file to",
        "* edit. Every comparator gate floats in hold on its own 75 fF of cap_cmim,",
        "* reset in track as in the track-and-hold, so the tail turn-on pulls the",
        "* gates down as in the converter. One transient, paused after every",
        f"* measured cycle, bisects every threshold at once in {STEPS} steps and then",
        f"* times {TIMED_CYCLES // 2} cycles at +{beyond} beyond it and {TIMED_CYCLES // 2} at -{beyond}. The first input",
        f"* gets {FIRST_WARM_UP} warm-up cycles after the operating point, where a floating tail",
        f"* sits near its highest gate, every later bisection input {STEP_WARM_UP} and each",
        f"* timed sign {WARM_UP}, so the tails and drains start every measured cycle in the",
        f"* periodic state of its input. {cycles()} cycles in all. The time runs from",
        "* CLKC rising to the winning output falling, both through VDD/2, and a",
        "* losing output that crosses VDD/2 before CLKC falls voids the run.",
        f"* {CPU_NOTE}",
        "",
        f".include $ROOT/benches/conditions.spice",
        ".csparam vdd={vdd}",
    ]
    lines += clocks()
    lines += ruled("Reference and common-mode reset levels")
    lines += [
        row("VRP", "rps", "0", "{vcm+vref/2}"),
        row("VRN", "rns", "0", "{vcm-vref/2}"),
        row("VCM", "cms", "0", "{vcm}"),
        row("RRP", "rps", "rpr", "50"),
        row("RRN", "rns", "rnr", "50"),
        row("RCM", "cms", "cmr", "50"),
    ]
    lines += ruled("Comparators on held gates")
    for k in CELLS:
        lines += cell(k)
    lines += control(overdrive)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the decision deck")
    parser.add_argument("--overdrive-mv", type=float, default=OVERDRIVE * 1e3)
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("decision.sp"))
    arguments = parser.parse_args(argv)
    arguments.out.write_text(deck(arguments.overdrive_mv * 1e-3))


if __name__ == "__main__":
    main()
