#!/usr/bin/env python3
"""Small PNG of a drawn cell for the datasheet."""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom up: (layer, datatype), colour, opacity, name
LAYERS = [
    ((31, 0), "#b8d8b8", 0.5, "NWell"),
    ((1, 0), "#3aa53a", 0.8, "Activ"),
    ((5, 0), "#d62828", 0.8, "GatPoly"),
    ((128, 0), "#8a5a2b", 0.6, "rhigh body"),
    ((8, 0), "#4169e1", 0.45, "Metal1"),
    ((10, 0), "#c9a227", 0.45, "Metal2"),
    ((30, 0), "#9b59b6", 0.45, "Metal3"),
    ((50, 0), "#16a085", 0.45, "Metal4"),
    ((36, 0), "#555555", 0.35, "MIM"),
]


def plot(gds, cell_name, out, title):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise ValueError(f"{gds} has no cell {cell_name}")
    cell = cells[cell_name]
    (x1, y1), (x2, y2) = cell.bounding_box()
    aspect = (y2 - y1) / (x2 - x1)
    figure, axes = plt.subplots(figsize=(7, min(7, max(2.2, 5.6 * aspect + 0.9))), dpi=110)
    drawn = 0
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        drawn += len(polygons)
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolor=colour,
                                           edgecolor="none", alpha=alpha, label=name))
    if drawn == 0:
        raise ValueError(f"{cell_name} in {gds} has nothing on the plotted layers")
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "layout/plot_layout.py", "Description": f"generated from {cell_name}"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    try:
        plot(arguments.gds, arguments.cell, arguments.out, arguments.title or arguments.cell)
    except (OSError, ValueError, RuntimeError) as problem:
        sys.exit(f"plot_layout: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
