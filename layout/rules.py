# ============================================================================
# rules.py                    latch-up and wide-metal spacing on a GDS
# ============================================================================
import argparse
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0

# name, layer, wider than, run above, space at least (um)
SPACING = [
    ("M1.e",  "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",  "Metal1",   10.0,  10.0, 0.60),
] + [
    (f"M{n}.e", f"Metal{n}", 0.39,  1.0, 0.24) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]

PRECISION = 1e-3
EPSILON   = 1e-4


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read(path, top=None):
    """Flattened polygons of the top cell by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if top:
        tops = [cell for cell in library.cells if cell.name == top]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {[cell.name for cell in tops]}")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def minus(a, b):
    return gdstk.boolean(a, b, "not", precision=PRECISION) if a and b else list(a)


def both(a, b):
    return gdstk.boolean(a, b, "and", precision=PRECISION) if a and b else []


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# ----------------------------------------------------------------------------
# LU.b: N+ Activ outside NWell within 20 um of a substrate tie
# ----------------------------------------------------------------------------
def latchup(shapes, limit=LATCHUP_UM, step=0.05):
    """Largest distance from N+ Activ outside NWell to the nearest pSD tie, to `step`; None without N+."""
    activ, nwell = shapes.get(ACTIV, []), shapes.get(NWELL, [])
    psd = shapes.get(PSD, [])
    nplus = minus(minus(minus(merged(activ), psd), shapes.get(NSD_BLOCK, [])), nwell)
    if area(nplus) < EPSILON:
        return None
    ties = minus(both(merged(activ), psd), nwell)
    if not ties:
        return float("inf")

    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=step / 4, precision=PRECISION)
        return area(minus(nplus, grown)) < EPSILON

    low, high = 0.0, max(2 * limit, 1.0)
    while not covered(high):
        high *= 2
        if high > 1e4:
            return float("inf")
    while high - low > step:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
def _edges(polygons):
    """Manhattan edges with their outward side: (axis, level, start, end, outward sign)."""
    edges = []
    for polygon in polygons:
        points = polygon.points
        signed = sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1] for i in range(len(points)))
        turn = 1 if signed > 0 else -1
        for i in range(len(points)):
            (x0, y0), (x1, y1) = points[i - 1], points[i]
            if abs(y0 - y1) < EPSILON and abs(x0 - x1) > EPSILON:
                # horizontal edge: counter-clockwise travel to +x has the outside below
                outward = -turn if x1 > x0 else turn
                edges.append(("y", y0, min(x0, x1), max(x0, x1), outward))
            elif abs(x0 - x1) < EPSILON and abs(y0 - y1) > EPSILON:
                outward = turn if y1 > y0 else -turn
                edges.append(("x", x0, min(y0, y1), max(y0, y1), outward))
    return edges


def wide_spacing(shapes, rules=SPACING):
    """Violations as (rule, space, run, x, y), closest first."""
    found = []
    for name, layer, width, run, space in rules:
        metal = merged(shapes.get(METALS[layer], []))
        if not metal:
            continue
        inner = gdstk.offset(metal, -(width / 2 + EPSILON), join="miter", precision=PRECISION)
        wide = gdstk.offset(inner, width / 2 + EPSILON, join="miter", precision=PRECISION) if inner else []
        if not wide:
            continue
        others = _edges(metal)
        for axis, level, start, end, outward in _edges(wide):
            for other_axis, other_level, other_start, other_end, other_outward in others:
                if other_axis != axis or other_outward != -outward:
                    continue
                gap = (other_level - level) * outward
                overlap = min(end, other_end) - max(start, other_start)
                if not (EPSILON < gap < space - EPSILON) or overlap <= run + EPSILON:
                    continue
                low, high = sorted((level, other_level))
                lo, hi = max(start, other_start), min(end, other_end)
                corners = ((lo, low), (hi, high)) if axis == "y" else ((low, lo), (high, hi))
                between = gdstk.rectangle(*corners)
                if area(both([between], metal)) > EPSILON * max(1.0, between.area()):
                    continue
                x, y = ((lo + hi) / 2, (low + high) / 2) if axis == "y" else ((low + high) / 2, (lo + hi) / 2)
                found.append((name, round(gap, 4), round(overlap, 4), round(x, 3), round(y, 3)))
    return sorted(set(found), key=lambda item: (item[1], item[0]))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def check(path, top=None):
    shapes = read(path, top)
    distance = latchup(shapes)
    spacing = wide_spacing(shapes)
    problems = []
    if distance is not None and distance > LATCHUP_UM:
        problems.append(f"LU.b: N+ Activ lies {distance:.2f} um from the nearest substrate tie")
    problems += [f"{rule}: space {gap} um over a run of {overlap} um at ({x}, {y})"
                 for rule, gap, overlap, x, y in spacing]
    return distance, spacing, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            distance, spacing, problems = check(path)
        except LayoutError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        reach = "no N+ Activ" if distance is None else f"{distance:.2f} um"
        print(f"{path}: LU.b farthest N+ {reach}, wide-metal spacing violations {len(spacing)}")
        for problem in problems:
            print(f"  {problem}")
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
