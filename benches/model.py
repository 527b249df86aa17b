#!/usr/bin/env python3
# ============================================================================
# model.py                    model parameters from block benches, then ENOB
# ============================================================================
import os
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import flash4_model  # noqa: E402
import frontend  # noqa: E402
import runner  # noqa: E402

REFERENCE = frontend.REFERENCE
SWING = 0.3

# hold capacitance of each net, 75 fF a gate, as cap_cmim squares (um)
HOLD_SIDES = {"sp": 88.7, "sn": 88.7, "rp": 64.8, "rn": 64.8, "cm": 85.7}


# ----------------------------------------------------------------------------
# Track-and-hold gains, with the array as its load
# ----------------------------------------------------------------------------
def hold_reads():
    """Nets just before CLKC rises in cycles 3 (+ after -), 4 (+ after +), 5 (- after +)
    and 6 (- after -)."""
    lines = []
    for edge in range(3, 7):
        lines.append(f"meas tran edge{edge} when v(clkc)=$&half rise={edge}")
        lines.append(f"let before = edge{edge} - 20p")
        for net in ["sp", "sn", "rp", "rn", "cm"]:
            lines.append(f"meas tran {net}{edge} find v({net}) at=$&before")
    return "\n".join(lines)


def gain_deck(header, netlist):
    """Six cycles at -SWING, -SWING, +SWING, +SWING, -SWING, -SWING; the nets are
    read just before CLKC rises in the last four, so that each level is held
    once after either level."""
    levels = [-SWING, -SWING, SWING, SWING, -SWING, -SWING]
    positive = frontend.input_pwl(levels, 1)
    negative = frontend.input_pwl(levels, -1)
    outputs = " ".join(f"t{k}p t{k}n" for k in frontend.CELLS)
    latches = "\n".join(f"XSR{k:<3}t{k}p t{k}n q{k} vdd 0 sr_latch" for k in frontend.CELLS)
    reads = hold_reads()
    return f"""* flash4 track-and-hold gains with the array as load
.include {header}
.include {netlist}
{frontend.FRONT_END}
.csparam vdd={{vdd}}
VDD   vdd   0     {{vdd}}
{frontend.CLOCK}
{frontend.sources(f'pwl({positive})', f'pwl({negative})')}
XFE   vinp vinn vcmi refp refn vcm clk sp sn rp rn cm clkc clkd {outputs} vdd vdd 0 front_end
{latches}
.control
option reltol=1e-3
save v(clkc) v(sp) v(sn) v(rp) v(rn) v(cm)
tran 10p {frontend.FIRST_EDGE + 6 * frontend.PERIOD:.4e} 0 50p
let half = vdd/2
{reads}
let rising = (sp3 - sn3) - (sp5 - sn5)
let steady = (sp4 - sn4) - (sp6 - sn6)
let signal_gain = (rising + steady)/{4 * SWING}
let memory = (steady - rising)/(steady + rising)
let signal_offset = ((sp3 - sn3) + (sp4 - sn4) + (sp5 - sn5) + (sp6 - sn6))/4
let reference_gain = ((rp3 - rn3) + (rp4 - rn4) + (rp5 - rn5) + (rp6 - rn6))/4/{REFERENCE}
let signal_common = (sp3 + sn3 + sp4 + sn4 + sp5 + sn5 + sp6 + sn6)/8
let reference_common = (rp3 + rn3 + rp4 + rn4 + rp5 + rn5 + rp6 + rn6)/8
let idle_common = cm3
print signal_gain memory signal_offset reference_gain signal_common reference_common idle_common
.endc
.end
"""


# ----------------------------------------------------------------------------
# Comparator array with held inputs
# ----------------------------------------------------------------------------
def held_deck(levels, header, netlist, hold):
    """The array alone, its nets driven through 50 ohm into their hold capacitance at
    the levels the track-and-hold would give; one cycle a level."""
    gain, offset = hold["signal_gain"], hold["signal_offset"]
    common = hold["signal_common"]
    positive = " ".join(f"{time} {common + (offset + gain * (value - frontend.VCMI) * 2) / 2:.6f}"
                        for time, value in pairs(frontend.input_pwl(levels, 1)))
    negative = " ".join(f"{time} {common - (offset + gain * (value - frontend.VCMI) * 2) / 2:.6f}"
                        for time, value in pairs(frontend.input_pwl(levels, 1)))
    reference = hold["reference_gain"] * REFERENCE
    outputs = " ".join(f"t{k}p t{k}n" for k in frontend.CELLS)
    saves = " ".join(f"v(t{k}p) v(t{k}n)" for k in frontend.CELLS)
    latches = "\n".join(f"XSR{k:<3}t{k}p t{k}n q{k} vdd 0 sr_latch" for k in frontend.CELLS)
    holds = "\n".join(f"RH{net}  {net}s  {net}  50\nXH{net}  {net}  0  cap_cmim w={side}u l={side}u"
                      for net, side in HOLD_SIDES.items())
    end = frontend.FIRST_EDGE + len(levels) * frontend.PERIOD - 1e-9
    return f"""* flash4 comparator array with held inputs
.include {header}
.include {netlist}
{frontend.FRONT_END}
.csparam vdd={{vdd}}
VDD   vdd   0     {{vdd}}
{frontend.CLOCK}
XCK   clk ph1e ph1e_b ph1 ph1_b ph2 ph2_b clkc clkd vdd 0 clock_buffer
VSP   sps   0     pwl({positive})
VSN   sns   0     pwl({negative})
VRP   rps   0     {hold["reference_common"] + reference / 2:.6f}
VRN   rns   0     {hold["reference_common"] - reference / 2:.6f}
VCM   cms   0     {hold["idle_common"]:.6f}
{holds}
XBUS  sp sn rp rn cm clkc {outputs} vdd 0 array_bus
{latches}
{frontend.probe_control(saves, end)}"""


def pairs(pwl):
    values = pwl.split()
    return [(values[i], float(values[i + 1])) for i in range(0, len(values), 2)]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder, vdd = frontend.environment()
    except frontend.SearchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    seed = os.environ.get("SIGNOFF_SEED", "")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = runner.batch(gain_deck(header, netlist), folder, "gains")
        hold = {name: runner.figure(log, name) for name in
                ["signal_gain", "memory", "signal_offset", "reference_gain", "signal_common",
                 "reference_common", "idle_common"]}

        log = runner.batch(runner.with_includes(ROOT / "benches" / "noise.sp", [header, netlist]),
                           folder, "noise")
        noise = runner.figure(log, "vn_mv") * 1e-3

        def held(levels, name):
            return frontend.run_deck(held_deck(levels, header, netlist, hold), folder, name)

        levels, _ = frontend.coarse(held, vdd)
        parameters = flash4_model.Parameters(
            signal_gain=hold["signal_gain"], reference_gain=hold["reference_gain"],
            gate_errors={k: hold["signal_gain"] * levels[k]
                         - hold["reference_gain"] * (k - 8) * flash4_model.LSB
                         for k in frontend.CELLS},
            noise=noise, memory=hold["memory"])
        sine, cycles = flash4_model.coherent_sine()
        codes = flash4_model.convert(sine, parameters, seed=int(seed) if seed else 1)
        print(f"enob = {flash4_model.enob(codes, cycles):.4f}")
        print(f"signal_gain = {hold['signal_gain']:.5f}")
        print(f"memory_pct = {hold['memory'] * 100:.4f}")
        print(f"reference_gain = {hold['reference_gain']:.5f}")
        print(f"noise_mv = {noise * 1e3:.4f}")

        if not seed:
            state, _ = frontend.run_search(header, netlist, folder, vdd, name="front_end")
            measured = state.thresholds()
            model_levels = parameters.transitions(mirror=True)
            gap = max(abs(model_levels[k] - measured[k]) for k in frontend.CELLS)
            print(f"agreement_lsb = {gap / flash4_model.LSB:.4f}")
            print(f"front_end_cycles = {state.cycles}")
    except (runner.SpiceError, frontend.SearchError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
