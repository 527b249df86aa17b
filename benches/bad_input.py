#!/usr/bin/env python3
# ============================================================================
# bad_input.py                over-range and common-mode input runs
# ============================================================================
import argparse
import shutil
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

import converter  # noqa: E402
import frontend  # noqa: E402
import ramp  # noqa: E402
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "encoder" / "encoder_cosim.vvp"
TRACK_HOLD = ROOT / "cells" / "track_hold.spice"
PERIOD = frontend.PERIOD
FIRST_EDGE = frontend.FIRST_EDGE
VCMI = frontend.VCMI
LSB = frontend.LSB
CELLS = range(1, 16)
LEAD = 4
TRAIL = 3
WARM_UP = 2                  # cycles left out of the terminal voltages
TONE = 3 / 16                # of the clock, so 16 samples visit 16 phases
PHASE = 11.25                # degrees at the first counted sample, off the zero crossings
SAMPLING_DELAY = 0.22e-9     # PH1E fall after CLK at tt, only to place the phase
BAND = 0.5 * LSB             # a code is right if the input within this of it gives it
FULL_SCALE = 0.4             # differential peak of the specified range
PHASES = {"ph1e": "xadc.xfe.ph1e", "ph1e_b": "xadc.xfe.ph1e_b", "ph1": "xadc.xfe.ph1",
          "ph1_b": "xadc.xfe.ph1_b", "ph2": "xadc.xfe.ph2", "ph2_b": "xadc.xfe.ph2_b",
          "clkc": "xadc.clkc", "clkd": "xadc.clkd"}
BOOTSTRAPS = ("TN", "TP", "HD", "RH")
# input common mode from VCMI and differential peak to peak of each case
CASES = {"in_range": (0.0, 0.76), "overrange": (0.0, 1.2), "cm_high": (25e-3, 1.2),
         "cm_low": (-25e-3, 1.2)}
MARGIN = 10e-3               # time is counted above VDD by more than this


class BadInputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def ideal_code(level):
    """Transitions below a differential level, so 0 under -350 mV and 15 over +350 mV."""
    return sum(level > (k - 8) * LSB for k in CELLS)


def allowed_codes(level, band=BAND):
    return set(range(ideal_code(level - band), ideal_code(level + band) + 1))


def bubbles(thermometer):
    """Outputs that differ from a clean thermometer of the same count."""
    count = sum(thermometer)
    return sum(bit != (k <= count) for k, bit in zip(CELLS, thermometer))


def judge(levels, codes, thermometers, full_scale=FULL_SCALE):
    """Wrong codes, wraps, bubbles and recoveries of a run, sample by sample."""
    if not len(levels) == len(codes) == len(thermometers):
        raise BadInputError(f"{len(levels)} levels, {len(codes)} codes and "
                            f"{len(thermometers)} thermometer readings")
    result = {"samples": len(levels), "over_range": 0, "wrong_codes": 0, "wraps": 0,
              "bubbles": 0, "after_over_range": 0, "recovered": 0}
    previous_over = False
    for level, code, thermometer in zip(levels, codes, thermometers):
        over = abs(level) > full_scale
        right = int(code) in allowed_codes(level)
        result["over_range"] += over
        result["wrong_codes"] += not right
        result["wraps"] += over and abs(int(code) - ideal_code(level)) >= 8
        result["bubbles"] += bubbles(thermometer)
        if previous_over and not over:
            result["after_over_range"] += 1
            result["recovered"] += right
        previous_over = over
    return result


# ----------------------------------------------------------------------------
# Terminal voltages of the bootstrapped switches
# ----------------------------------------------------------------------------
def bootstrap_node(name):
    return len(name) == 3 and name[0] in "GTBPX" and name[1:] in BOOTSTRAPS


def stressed_devices(path=TRACK_HOLD):
    """MOS devices and capacitors of the track-and-hold that touch a bootstrap node."""
    devices = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            terminals = dict(zip("dgsb", fields[1:5]))
        elif len(fields) >= 4 and fields[3] == "cap_cmim":
            terminals = dict(zip("ab", fields[1:3]))
        else:
            continue
        if any(bootstrap_node(node) for node in terminals.values()):
            devices.append((fields[0], terminals))
    if not devices:
        raise BadInputError(f"{path}: no bootstrap device found")
    return devices


def top_node(net):
    """The converter-level name of a track_hold net inside XADC."""
    net = net.upper()
    if net == "VSS":
        return "0"
    if net == "VDD":
        return "vddck"
    if net in ("VINP", "VINN", "VCMI", "REFP", "REFN", "VCM"):
        return net.lower()
    if net.lower() in PHASES:
        return PHASES[net.lower()]
    if net in ("SP", "SN", "RP", "RN", "CM"):
        return f"xadc.{net.lower()}"
    return f"xadc.xfe.xth.{net.lower()}"


def group_of(terminals):
    """The bootstrap that a device serves, by the first bootstrap node it touches."""
    for node in terminals.values():
        if bootstrap_node(node):
            return node[1:].lower()
    raise BadInputError(f"no bootstrap node among {terminals}")


def pairs(devices):
    """Terminal pairs to hold within VDD, and the pairs to the bulk, which the
    boosted nMOS takes above VDD by design."""
    channel, bulk = [], []
    for name, terminals in devices:
        for first, second in combinations(sorted(terminals), 2):
            if terminals[first] == terminals[second]:
                continue
            entry = (name, f"{first}{second}", top_node(terminals[first]),
                     top_node(terminals[second]))
            (bulk if "b" in (first, second) and "a" not in (first, second) else channel).append(entry)
    return channel, bulk


def voltage(waves, node):
    if node == "0":
        return 0.0
    return waves[f"v({node})"]


def worst_pair(waves, entries, limit, start=0.0):
    """Largest terminal-to-terminal voltage after start, its device and pair, its
    time and how long any pair spends above the limit."""
    time = waves["time"]
    step = np.gradient(time) * (time >= start)
    worst = (0.0, "", "", 0.0)
    above = 0.0
    for name, pair, first, second in entries:
        difference = np.abs(voltage(waves, first) - voltage(waves, second))
        difference = np.broadcast_to(difference, time.shape)
        index = int(np.argmax(difference * (time >= start)))
        if difference[index] > worst[0]:
            worst = (float(difference[index]), name, pair, float(time[index]))
        above = max(above, float(np.sum(step[difference > limit + MARGIN])))
    return worst, above


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def sine(common, swing, sign, first_sample):
    frequency = TONE / PERIOD
    phase = PHASE - 360 * frequency * first_sample
    return f"sin({common:.5f} {sign * swing / 4:.5f} {frequency:.6e} 0 0 {phase:.4f})"


def deck(samples, common, swing, header, netlist, nodes):
    cycles = LEAD + samples + TRAIL
    end = FIRST_EDGE + cycles * PERIOD
    first_sample = FIRST_EDGE + LEAD * PERIOD + SAMPLING_DELAY
    thermometer = " ".join(f"v(xadc.th{k})" for k in CELLS)
    stress = " ".join(f"v({node})" for node in nodes)
    phases = " ".join(f"v({node})" for node in PHASES.values())
    return f"""{converter.converter_netlist(
        f"flash4 whole converter, {swing:.2f} V sine at {common:.4f} V common mode", header, netlist,
        sine(common, swing, 1, first_sample), sine(common, swing, -1, first_sample))}
.control
option reltol=1e-3
save v(clk) v(d0) v(d1) v(d2) v(d3) v(vinps) v(vinns) {thermometer} {phases} {stress}
tran 10p {end:.4e} 0 20p
set wr_singlescale
set wr_vecnames
wrdata bad_input.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(vinps) v(vinns) {thermometer} {phases} {stress}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------
def falling_edges(time, wave, level):
    below = wave < level
    index = np.nonzero(~below[:-1] & below[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) \
        * (time[index + 1] - time[index])


def samples_of(waves, vdd, samples, latency):
    """Sampling instants, held levels, output codes and latch outputs of the counted
    samples. The held level is the difference of the signal bottom plates when the
    top plates open, so the source impedance and the switches' lag are left out."""
    time = waves["time"]
    edges = ramp.rising_edges(time, waves["v(clk)"], vdd / 2)
    openings = falling_edges(time, waves["v(xadc.xfe.ph1e)"], vdd / 2)
    plates = waves["v(xadc.xfe.xth.bsn)"] - waves["v(xadc.xfe.xth.bsp)"]
    instants, levels, codes, thermometers = [], [], [], []
    all_codes = ramp.sample_codes(waves, vdd)
    for cycle in range(LEAD, LEAD + samples):
        after = openings[openings > edges[cycle]]
        if len(after) == 0 or cycle + 1 >= len(edges):
            raise BadInputError(f"no sampling edge after clock edge {cycle}")
        instants.append(after[0])
        levels.append(float(np.interp(after[0], time, plates)))
        read = edges[cycle + 1] - 0.3e-9
        thermometers.append([np.interp(read, time, waves[f"v(xadc.th{k})"]) > vdd / 2
                             for k in CELLS])
        # sample_codes reads before edges[1:], so edge cycle + latency is index cycle + latency - 1
        index = cycle + latency - 1
        if index >= len(all_codes):
            raise BadInputError(f"no output code {latency} cycles after sample {cycle}")
        codes.append(int(all_codes[index]))
    return np.array(instants), levels, codes, thermometers


def tracking(waves, instants, levels, steps=np.arange(0, 1e-9, 2e-12)):
    """Lag of the held levels behind the source, fitted over every sample, and the
    residual of each sample at that lag."""
    time = waves["time"]
    source = waves["v(vinps)"] - waves["v(vinns)"]
    levels = np.asarray(levels)
    rms, lag = min((float(np.sqrt(np.mean((levels - np.interp(instants - step, time,
                                                                source)) ** 2))), step)
                   for step in steps)
    return lag, levels - np.interp(instants - lag, time, source)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=sorted(CASES), required=True)
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--latency", type=int, default=3,
                        help="clock edges from the sampling edge to the code read before the next")
    args = parser.parse_args()
    try:
        header, netlist, folder, vdd = frontend.environment()
    except frontend.SearchError as error:
        print(f"bad_input.py: {error}", file=sys.stderr)
        return 1
    if not IMAGE.is_file():
        print(f"bad_input.py: {IMAGE} is missing (make encoder)", file=sys.stderr)
        return 1

    shift, swing = CASES[args.case]
    common = VCMI + shift
    cycles = LEAD + args.samples + TRAIL
    print(f"cycles = {cycles}")
    devices = stressed_devices()
    channel, bulk = pairs(devices)
    nodes = sorted({node for _, _, first, second in channel + bulk
                    for node in (first, second) if node != "0"})

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(IMAGE, folder / IMAGE.name)
    try:
        runner.batch(deck(args.samples, common, swing, header, netlist, nodes), folder, "bad_input")
        waves = ramp.read_waveforms(folder / "bad_input.txt")
        instants, levels, codes, thermometers = samples_of(waves, vdd, args.samples,
                                                           args.latency)
        result = judge(levels, codes, thermometers)
        others = {}
        for shift in range(1, TRAIL + 1):
            others[shift] = judge(*samples_of(waves, vdd, args.samples, shift)[1:])["wrong_codes"]
        lag, residuals = tracking(waves, instants, levels)
        source = waves["v(vinps)"] - waves["v(vinns)"]
        at_source = judge([float(np.interp(instant, waves["time"], source))
                           for instant in instants], codes, thermometers)["wrong_codes"]
    except (runner.SpiceError, ramp.RampError, BadInputError, KeyError) as error:
        print(f"bad_input.py: {error}", file=sys.stderr)
        return 1

    # the cycles from the operating point are no state the converter runs in
    start = FIRST_EDGE + WARM_UP * PERIOD
    periodic = waves["time"] >= start
    groups = {group: [entry for entry in channel if group_of(dict(devices)[entry[0]]) == group]
              for group in (name.lower() for name in BOOTSTRAPS)}
    stress = {group: worst_pair(waves, entries, vdd, start) for group, entries in groups.items()}
    (bulk_worst, bulk_name, bulk_pair, _), _ = worst_pair(waves, bulk, vdd, start)
    highest = max(float(np.max(waves[f"v({node})"][periodic])) for node in PHASES.values())
    lowest = min(float(np.min(waves[f"v({node})"][periodic])) for node in PHASES.values())

    print(f"input_common_v = {common:.4f}")
    print(f"swing_v = {swing:.3f}")
    for key, value in result.items():
        print(f"{key} = {value}")
    print(f"wrong_codes_at_source = {at_source}")
    print(f"plate_lag_ps = {lag * 1e12:.1f}")
    print(f"tracking_rms_mv = {np.sqrt(np.mean(residuals ** 2)) * 1e3:.3f}")
    print(f"tracking_worst_mv = {np.max(np.abs(residuals)) * 1e3:.3f}")
    after = [index for index in range(1, len(levels))
             if abs(levels[index - 1]) > FULL_SCALE >= abs(levels[index])]
    print(f"tracking_after_over_range_mv = "
          f"{max((abs(residuals[index]) for index in after), default=0.0) * 1e3:.3f}")
    for group, ((worst, _, _, _), above) in stress.items():
        print(f"terminal_{group}_v = {worst:.4f}")
        print(f"over_vdd_{group}_ps = {above * 1e12:.1f}")
    print(f"bulk_worst_v = {bulk_worst:.4f}")
    print(f"phase_highest_v = {highest:.4f}")
    print(f"phase_lowest_v = {lowest:.4f}")
    print(f"terminal voltages from {start * 1e9:.1f} ns, bootstraps tn and tp on the track "
          "switches, hd on the VCMI hold switches, rh on the REFP hold switch")
    for group, ((worst, name, pair, at), above) in stress.items():
        print(f"  {group}: {worst:.3f} V on {name} {pair} at {at * 1e9:.3f} ns, "
              f"{above * 1e12:.0f} ps more than {MARGIN * 1e3:.0f} mV above VDD in all")
    print(f"  to the bulk: {bulk_worst:.3f} V on {bulk_name} {bulk_pair}")
    print("wrong codes at other latencies: "
          + ", ".join(f"{shift} edges {count}" for shift, count in others.items()))
    print("held level mV, residual against the lagged source mV, code, allowed, latches:")
    for level, residual, code, thermometer in zip(levels, residuals, codes, thermometers):
        allowed = sorted(allowed_codes(level))
        bits = "".join("1" if bit else "0" for bit in thermometer)
        print(f"  {level * 1e3:+8.1f} {residual * 1e3:+6.2f} {code:3d}  "
              f"{allowed[0]}-{allowed[-1]}  {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
