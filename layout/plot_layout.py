#!/usr/bin/env python3
# ==========================================================================
# plot_layout.py  layout plot of the rectifier core
# ==========================================================================
"""Draw chosen layers of a GDS top cell with matplotlib.

doc/plots/rect_core_layout.png is made by this script (make plot-layout).
"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# --------------------------------------------------------------------------
# Layers drawn, bottom first
# --------------------------------------------------------------------------
LAYERS = [
    ((64, 18), "deep nwell", "#c8b4e0", 0.5),
    ((64, 20), "nwell",      "#e0d890", 0.5),
    ((65, 20), "diffusion",  "#4caf50", 0.8),
    ((65, 44), "tap",        "#2e7d32", 0.8),
    ((81, 23), "photocell",  "#ff9800", 0.9),
    ((66, 20), "poly",       "#d32f2f", 0.8),
    ((68, 20), "met1",       "#1e88e5", 0.4),
    ((69, 20), "met2",       "#8e24aa", 0.4),
    ((70, 20), "met3",       "#00897b", 0.3),
    ((89, 44), "MIM",        "#5d4037", 0.4),
    ((72, 20), "met5 shield", "#9e9e9e", 0.35),
]


def plot(gds, out, cell_name=None):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    top = cells[cell_name] if cell_name else library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(7.5, 6.5), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS top cell.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell")
    args = parser.parse_args()
    plot(args.gds, args.out, args.cell)


if __name__ == "__main__":
    main()
