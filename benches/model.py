#!/usr/bin/env python3
# ============================================================================
# model.py                    model parameters from block benches, then ENOB
# ============================================================================
import dataclasses
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import flash4_model  # noqa: E402
import frontend  # noqa: E402
import model_comparator  # noqa: E402
import runner  # noqa: E402

REFERENCE       = frontend.REFERENCE
SWING           = 0.3
LAST_READ       = 1.5e-9     # the run ends this long after the last CLK edge, once CLKC has risen
BOLTZMANN       = 1.380649e-23
HOLD_PER_GATE   = 75e-15     # cap_cmim a gate on every held net
SIGNAL_GATES    = 105        # gates on SP and on SN
REFERENCE_GATES = 56         # gates on RP and on RN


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


def gain_deck(header, netlist, common=frontend.VCMI):
    """Six cycles at -SWING, -SWING, +SWING, +SWING, -SWING, -SWING; the nets are
    read just before CLKC rises in the last four, so that each level is held
    once after either level, with the input at the common mode given. The last
    evaluation is not simulated."""
    levels = [-SWING, -SWING, SWING, SWING, -SWING, -SWING]
    positive = frontend.input_pwl(levels, 1, common)
    negative = frontend.input_pwl(levels, -1, common)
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
tran 10p {frontend.FIRST_EDGE + 5 * frontend.PERIOD + LAST_READ:.4e} 0 50p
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
# Cost of each part
# ----------------------------------------------------------------------------
class Ledger:
    """CPU seconds of each part, ngspice in batch (children) and in the shared
    library (this process) alike."""

    def __init__(self):
        self.last = self.now()
        self.parts = []

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def book(self, name, cycles):
        now = self.now()
        self.parts.append((name, cycles, now - self.last))
        self.last = now

    def print(self):
        for name, cycles, seconds in self.parts:
            print(f"{name}_cycles = {cycles}")
            print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"cpu_s = {sum(seconds for _, _, seconds in self.parts):.1f}")


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
def comparator_bench(header, netlist, hold, folder, vdd):
    """The comparator search in a process of its own, since ngspice's shared library
    allows one transient a process and the front-end search may follow."""
    (folder / "hold.json").write_text(json.dumps(hold))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_comparator.py"),
                             header, netlist, str(folder), str(vdd), str(folder / "hold.json")],
                            capture_output=True, text=True, timeout=runner.TIMEOUT)
    if result.returncode != 0:
        raise model_comparator.BenchError(result.stderr.strip().splitlines()[-1]
                                          if result.stderr.strip() else "comparator bench failed")
    data = json.loads((folder / "comparators.json").read_text())
    for key in ["thresholds", "sources", "points", "probes"]:
        data[key] = {int(k): value for k, value in data[key].items()}
    return data


def sampled_noise(temperature):
    """kT/C of the held nets at the gates of an outer cell: SP-SN whole and RP-RN
    with all seven reference units, the cell that sees most of it."""
    energy = BOLTZMANN * (temperature + 273.15)
    return (2 * energy / (SIGNAL_GATES * HOLD_PER_GATE)
            + 2 * energy / (REFERENCE_GATES * HOLD_PER_GATE)) ** 0.5


def fit(hold, comparators, noise):
    """Model parameters from the track-and-hold, comparator and noise benches, and
    the regeneration fit (tau and the window of every timed cell)."""
    reference = comparators["reference"]
    errors = {k: comparators["thresholds"][k] - model_comparator.centre(k, reference)
              for k in model_comparator.CELLS}
    common_mode, compression, offsets = flash4_model.split_errors(errors, reference)
    fits = model_comparator.regeneration(
        {k: (comparators["points"][k], comparators["sources"][k]) for k in model_comparator.CELLS},
        comparators["evaluation"])
    if fits is None:
        raise ValueError("too few timed decisions for the regeneration time constant")
    parameters = flash4_model.Parameters(
        signal_gain=hold["signal_gain"], reference_gain=hold["reference_gain"],
        signal_offset=hold["signal_offset"], memory=hold["memory"],
        common_mode=common_mode, compression=compression, offsets=offsets, noise=noise,
        window=float(np.median(list(fits[1].values()))))
    return parameters, fits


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
    ledger = Ledger()
    try:
        common = frontend.input_common(seed)
        log = runner.batch(gain_deck(header, netlist, common), folder, "gains")
        hold = {name: runner.figure(log, name) for name in
                ["signal_gain", "memory", "signal_offset", "reference_gain", "signal_common",
                 "reference_common", "idle_common"]}
        ledger.book("track_hold", 6)

        comparators = comparator_bench(header, netlist, hold, folder, vdd)
        ledger.book("comparators", comparators["cycles"])

        log = runner.batch(runner.with_includes(ROOT / "benches" / "noise.sp", [header, netlist]),
                           folder, "noise")
        comparator_noise = runner.figure(log, "vn_mv") * 1e-3
        held_noise = sampled_noise(float(os.environ.get("SIGNOFF_TEMP", "27")))
        noise = (comparator_noise ** 2 + held_noise ** 2) ** 0.5
        ledger.book("noise", 3)

        parameters, fits = fit(hold, comparators, noise)
        (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters),
                                                           indent=1))
        sine, cycles = flash4_model.coherent_sine()
        codes = flash4_model.convert(sine, parameters, seed=int(seed) if seed else 1)
        print(f"enob = {flash4_model.enob(codes, cycles):.4f}")
        ledger.book("model", 0)
        print(f"input_cm_offset_mv = {(common - frontend.VCMI) * 1e3:.1f}")
        print(f"signal_gain = {hold['signal_gain']:.5f}")
        print(f"reference_gain = {hold['reference_gain']:.5f}")
        print(f"signal_offset_mv = {hold['signal_offset'] * 1e3:.4f}")
        print(f"memory_pct = {hold['memory'] * 100:.4f}")
        print(f"bench_reference_mv = {comparators['reference'] * 1e3:.4f}")
        print(f"probes_max = {max(comparators['probes'].values())}")
        print(f"compression_mv = {parameters.compression * 1e3:.4f}")
        print(f"common_mode_pct = {parameters.common_mode * 100:.4f}")
        common_step = hold["reference_common"] - hold["signal_common"]
        print(f"held_common_step_mv = {common_step * 1e3:.4f}")
        if abs(common_step) > 0.2e-3:
            print(f"common_mode_pct_per_v = {parameters.common_mode / common_step * 100:.2f}")
        print(f"offset_sigma_mv = {np.std(list(parameters.offsets.values())) * 1e3:.4f}")
        print(f"noise_mv = {noise * 1e3:.4f}")
        print(f"noise_comparator_mv = {comparator_noise * 1e3:.4f}")
        print(f"noise_held_mv = {held_noise * 1e3:.4f}")
        print(f"window_mv = {parameters.window * 1e3:.6f}")
        print(f"tau_ps = {fits[0] * 1e12:.1f}")
        print(f"window_worst_mv = {max(fits[1].values()) * 1e3:.6f}")
        model_levels = parameters.transitions(mirror=True)
        for k in frontend.CELLS:
            print(f"offset_{k:02d}_mv = {parameters.offsets[k] * 1e3:.4f}")
        for k in frontend.CELLS:
            print(f"model_{k:02d}_mv = {(model_levels[k] - frontend.ideal(k)) * 1e3:.4f}")

        if not seed:
            state, _ = frontend.run_search(header, netlist, folder, vdd, name="front_end")
            ledger.book("front_end", state.cycles)
            measured = state.thresholds()
            for k in frontend.CELLS:
                print(f"front_end_{k:02d}_mv = {(measured[k] - frontend.ideal(k)) * 1e3:.4f}")
            gap = max(abs(model_levels[k] - measured[k]) for k in frontend.CELLS)
            print(f"agreement_lsb = {gap / flash4_model.LSB:.4f}")
        ledger.print()
    except (runner.SpiceError, frontend.SearchError, model_comparator.BenchError,
            ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
