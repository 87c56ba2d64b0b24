# Generates doc/core_layout.png from build/layout/core.gds (run layout/core.py first).
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS, BOTTOM UP
LAYERS = [
    ("deep n-well", (64, 18), "#c9b3e6", 0.35),
    ("n-well", (64, 20), "#e8d9a8", 0.45),
    ("thick oxide (hvi)", (75, 20), "#f48fb1", 0.45),
    ("diffusion", (65, 20), "#4caf50", 0.8),
    ("tap", (65, 44), "#2e7d32", 0.8),
    ("poly", (66, 20), "#d32f2f", 0.7),
    ("li", (67, 20), "#7e57c2", 0.35),
    ("met1", (68, 20), "#1e88e5", 0.35),
    ("met2", (69, 20), "#ef6c00", 0.35),
    ("met3", (70, 20), "#00897b", 0.45),
    ("capm", (89, 44), "#6d4c41", 0.6),
    ("met4", (71, 20), "#546e7a", 0.35),
]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(1.6 + 8.0 * (x1 - x0) / (y1 - y0), 9.0))
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=4, color="black", ha="right", va="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=[Patch(facecolor=colour, alpha=alpha, label=name) for name, _, colour, alpha in LAYERS],
                fontsize=5, loc="upper left", bbox_to_anchor=(1.02, 1.0), framealpha=0.9)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "core.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "core_layout.png")
