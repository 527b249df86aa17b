# ============================================================================
# offset_bench.py             offset deck on the drawn comparator alone
# ============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from runner import SpiceError, batch, figure, with_includes  # noqa: E402


def deck(header, netlist):
    """benches/offset.sp with the sign-off cells, and the SR latch load from its own schematic.

    The latch is the comparator's next stage and is not drawn, so it is
    included as a schematic here and only the comparator comes from signoff.
    """
    return with_includes(ROOT / "benches" / "offset.sp",
                         [header, netlist, ROOT / "cells" / "sr_latch.spice"])


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"sign-off environment incomplete ({error})", file=sys.stderr)
        return 1
    try:
        log = batch(deck(header, netlist), folder, "offset")
        print(f"vos_mv = {figure(log, 'vos_mv'):.4f}")
        print(f"hysteresis_mv = {figure(log, 'hysteresis_mv'):.4f}")
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
