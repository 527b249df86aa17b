#!/usr/bin/env python3
# ============================================================================
# thresholds.py               transition levels of the front end
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend  # noqa: E402


def main():
    try:
        header, netlist, folder, vdd = frontend.environment()
        common = frontend.input_common(os.environ["SIGNOFF_SEED"])
        state, late = frontend.run_search(header, netlist, folder, vdd, common=common)
        thresholds = state.thresholds()
    except (KeyError, ValueError) as error:
        print(f"thresholds.py: no usable SIGNOFF_SEED ({error})", file=sys.stderr)
        return 1
    except frontend.SearchError as error:
        print(f"thresholds.py: {error}", file=sys.stderr)
        return 1
    for k in frontend.CELLS:
        print(f"error_{k:02d}_mv = {(thresholds[k] - frontend.ideal(k)) * 1e3:.4f}")
    print(f"input_cm_offset_mv = {(common - frontend.VCMI) * 1e3:.1f}")
    print(f"cycles = {state.cycles}")
    print(f"fillers = {state.fillers}")
    print(f"surprises = {sum(state.surprises.values())}")
    print(f"contradictions = {sum(state.contradictions.values())}")
    bands = [high - low for low, high in (frontend.span(state.ends[k]) for k in frontend.CELLS
                                          if state.contradictions[k])]
    print(f"widest_band_mv = {max(bands, default=0.0) * 1e3:.4f}")
    print(f"tau_ps = {state.tau * 1e12:.1f}")
    print(f"late_moves = {late}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
