# ============================================================================
# plots.py                    layout pictures for the datasheet
# ============================================================================
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, drawing order
LAYERS = [
    ((31, 0),  "#f2e6b8", 0.6, "NWell"),
    ((1, 0),   "#2e9e44", 0.8, "Activ"),
    ((14, 0),  "#c9a227", 0.25, "pSD"),
    ((5, 0),   "#c0392b", 0.8, "GatPoly"),
    ((8, 0),   "#2c5aa0", 0.5, "Metal1"),
    ((10, 0),  "#8e44ad", 0.5, "Metal2"),
    ((30, 0),  "#16a0b5", 0.4, "Metal3"),
    ((29, 0),  "#000000", 0.9, "Via2"),
]


def draw(gds, png, width_inches, title):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    height_inches = max(2.0, width_inches * (y1 - y0) / (x1 - x0)) + 0.6
    figure, axes = plt.subplots(figsize=(width_inches, height_inches))
    for layer, colour, alpha, name in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110, bbox_inches="tight")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    gds, out = Path(args.gds), Path(args.out)
    draw(gds / "comparator.gds", out / "comparator_layout.png", 6.0,
         "comparator (layout/comparator.py)")
    draw(gds / "comparator_array.gds", out / "comparator_array_layout.png", 11.0,
         "comparator_array, fifteen abutted cells (layout/comparator.py)")


if __name__ == "__main__":
    main()
