#!/usr/bin/env python3
# ============================================================================
# converter.py                whole converter on a ramp
# ============================================================================
import argparse
import shutil
import sys
from pathlib import Path

if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend  # noqa: E402
import ramp  # noqa: E402
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "encoder" / "encoder_cosim.vvp"
PERIOD = frontend.PERIOD
FIRST_EDGE = frontend.FIRST_EDGE
LEAD = 4
TRAIL = 4
FULL_SCALE = 0.42
VCMI = frontend.VCMI
SUPPLIES = {"clock": "vddck", "array": "vdda", "latch": "vddl"}
PINS = {"vcm": "vcm", "vcmi": "vcmi", "refp": "vrep", "refn": "vren", "clk": "vck"}
POWERS = (["power_mw"] + [f"power_{block}_mw" for block in SUPPLIES]
          + [f"power_pin_{pin}_mw" for pin in PINS])


def ramp_source(samples, sign):
    """Input through the sampling instants: flat for LEAD cycles, a ramp, flat for TRAIL."""
    start = FIRST_EDGE + LEAD * PERIOD
    stop = start + (samples - 1) * PERIOD
    end = stop + (TRAIL + 1) * PERIOD
    low, high = VCMI - sign * FULL_SCALE / 2, VCMI + sign * FULL_SCALE / 2
    return f"pwl(0 {low:.5f} {start:.4e} {low:.5f} {stop:.4e} {high:.5f} {end:.4e} {high:.5f})"


def power_measures(start, end):
    """Average power of each supply, and of each DC pin as the current that its buffer
    sources, which it draws from VDD."""
    lines = []
    for block, source in SUPPLIES.items():
        lines.append(f"meas tran supply_{block} avg i({source}) from={start:.4e} to={end:.4e}")
        lines.append(f"let power_{block}_mw = -supply_{block}*vdd*1e3")
    for pin, source in PINS.items():
        lines.append(f"let drawn_{pin} = -i({source})")
        lines.append(f"let sourced_{pin} = (drawn_{pin} + abs(drawn_{pin}))/2")
        lines.append(f"meas tran pin_{pin} avg sourced_{pin} from={start:.4e} to={end:.4e}")
        lines.append(f"let power_pin_{pin}_mw = pin_{pin}*vdd*1e3")
    return "\n".join(lines)


def converter_netlist(title, header, netlist, positive, negative):
    """The whole converter with its supplies, clock, reset, sources and output load."""
    return f"""* {title}
.include {header}
.include {netlist}
{frontend.FRONT_END}
.include {ROOT}/cells/flash4.spice
.csparam vdd={{vdd}}

* supplies, clock and reset
VDDCK vddck 0     {{vdd}}
VDDA  vdda  0     {{vdd}}
VDDL  vddl  0     {{vdd}}
{frontend.CLOCK}
VRST  rsts  0     pwl(0 0 {FIRST_EDGE + 1.5 * PERIOD:.4e} 0 {FIRST_EDGE + 1.5 * PERIOD + 50e-12:.4e} {{vdd}})
RRST  rsts  rst_n 50

* input and references
{frontend.sources(positive, negative)}

* converter and its load
XADC  vinp vinn vcmi refp refn vcm clk rst_n d0 d1 d2 d3 vddck vdda vddl 0 flash4
XWD0  d0 0 cparasitic c=5f
XWD1  d1 0 cparasitic c=5f
XWD2  d2 0 cparasitic c=5f
XWD3  d3 0 cparasitic c=5f
"""


def deck(samples, header, netlist):
    cycles = LEAD + samples + TRAIL
    end = FIRST_EDGE + cycles * PERIOD
    ramp_start = FIRST_EDGE + LEAD * PERIOD
    currents = " ".join(f"i({source})" for source in list(SUPPLIES.values()) + list(PINS.values()))
    measures = power_measures(ramp_start, end)
    total = " + ".join(POWERS[1:])
    prints = " ".join(POWERS)
    return f"""{converter_netlist(f"flash4 whole converter on a {samples}-sample ramp", header, netlist,
                             ramp_source(samples, 1), ramp_source(samples, -1))}
.control
option reltol=1e-3
save v(clk) v(d0) v(d1) v(d2) v(d3) {currents}
tran 10p {end:.4e} 0 50p
{measures}
let power_mw = {total}
print {prints}
linearize v(clk) v(d0) v(d1) v(d2) v(d3)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(d0) v(d1) v(d2) v(d3)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--dnl", action="store_true", help="also print DNL and power")
    args = parser.parse_args()
    try:
        header, netlist, folder, vdd = frontend.environment()
    except frontend.SearchError as error:
        print(f"converter.py: {error}", file=sys.stderr)
        return 1
    if not IMAGE.is_file():
        print(f"converter.py: {IMAGE} is missing (make encoder)", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(IMAGE, folder / IMAGE.name)
    try:
        log = runner.batch(deck(args.samples, header, netlist), folder, "ramp")
        power = {name: runner.figure(log, name) for name in POWERS}
    except runner.SpiceError as error:
        print(f"converter.py: {error}", file=sys.stderr)
        return 1

    try:
        codes = ramp.sample_codes(ramp.read_waveforms(folder / "ramp.txt"), vdd)[LEAD:]
        print(f"codes = {len(set(codes.tolist()))}")
        print(f"reversals = {ramp.reversals(codes)}")
        if args.dnl:
            print(f"dnl_lsb = {abs(ramp.worst(ramp.dnl(codes))):.4f}")
            for name in POWERS:
                print(f"{name} = {power[name]:.4f}")
        print("codes in order: " + "".join(f"{code:x}" for code in codes), file=sys.stderr)
    except ramp.RampError as error:
        print(f"converter.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
