# ==============================================================================
# plot.py
# Plot of the drawn core on its main layers
# ==============================================================================

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

LAYOUT = Path(__file__).resolve().parent
ROOT = LAYOUT.parent
sys.path.insert(0, str(LAYOUT))

from shapes import LABEL_TYPES, LAYERS

# ------------------------------------------------------------------------------
# Layers drawn, bottom first, with colour and opacity
# ------------------------------------------------------------------------------

COLOURS = {
    "nwell": ("#b0b0b0", 0.25),
    "diff":  ("#2e8b57", 0.45),
    "poly":  ("#d62728", 0.45),
    "li":    ("#1f77b4", 0.30),
    "met1":  ("#8c4fbf", 0.30),
    "met2":  ("#ff7f0e", 0.35),
    "met3":  ("#17becf", 0.30),
    "met4":  ("#e3c800", 0.30),
    "met5":  ("#7f7f7f", 0.30),
}


def spread(positions, gap):
    """Sorted positions pushed apart to at least gap, each cluster centred where it was."""
    clusters = []
    for position in positions:
        if clusters and position - clusters[-1][-1] < gap:
            clusters[-1].append(position)
        else:
            clusters.append([position])
    placed = []
    for cluster in clusters:
        start = sum(cluster) / len(cluster) - gap * (len(cluster) - 1) / 2
        start = max(start, placed[-1] + gap) if placed else start
        placed += [start + index * gap for index in range(len(cluster))]
    return placed


def plot(gds, output, window=None, cell_name="mirga_core", dpi=110):
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    if window:
        x0, y0, x1, y1 = window

    # Only the top cell's labels are ports
    labels = [(label.text, label.origin) for label in cell.labels if (label.layer, label.texttype) in LABEL_TYPES.values()]

    polygons = {}
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True):
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    width = 11.0
    height = min(9.0, max(4.0, width * (y1 - y0) / (x1 - x0) + 1.0))
    figure, axes = plt.subplots(figsize=(width, height))
    handles = []
    for name, (colour, alpha) in COLOURS.items():
        found = polygons.get(LAYERS[name], [])
        if not found:
            continue
        axes.add_collection(PolyCollection(found, facecolors=colour, edgecolors=colour,
                                           linewidths=0.2, alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha * 2), label=name))

    # Pins on the south and north edges stand close together, so their names
    # are spread out inside the edge on leader lines
    shown = [(text, x, y) for text, (x, y) in labels if x0 <= x <= x1 and y0 <= y <= y1]
    gap = 0.022 * (x1 - x0)
    margin = 0.02 * (y1 - y0)
    edges = {
        "south": ([item for item in shown if item[2] - y0 < margin], y0 + 0.06 * (y1 - y0), "bottom"),
        "north": ([item for item in shown if y1 - item[2] < margin], y1 - 0.06 * (y1 - y0), "top"),
    }
    for row, text_y, align in edges.values():
        row.sort(key=lambda item: item[1])
        for (text, x, y), text_x in zip(row, spread([item[1] for item in row], gap)):
            axes.plot(x, y, "k.", markersize=3)
            axes.annotate(text, (x, y), xytext=(text_x, text_y), textcoords="data",
                          fontsize=7, rotation=90, ha="center", va=align,
                          arrowprops={"arrowstyle": "-", "lw": 0.4, "color": "k"})
    on_edges = [item for row, _, _ in edges.values() for item in row]
    for text, x, y in shown:
        if (text, x, y) not in on_edges:
            east = x1 - x < 0.02 * (x1 - x0)
            axes.plot(x, y, "k.", markersize=3)
            axes.annotate(text, (x, y), xytext=(-2 if east else 2, 2), textcoords="offset points",
                          fontsize=7, ha="right" if east else "left")

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(str(output), dpi=dpi)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=ROOT / "build" / "layout" / "mirga_core.gds")
    parser.add_argument("output", nargs="?", default=ROOT / "doc" / "layout.png")
    parser.add_argument("--cell", default="mirga_core")
    parser.add_argument("--window", help="x0,y0,x1,y1 in um")
    parser.add_argument("--dpi", type=int, default=110)
    arguments = parser.parse_args()
    window = [float(value) for value in arguments.window.split(",")] if arguments.window else None
    plot(arguments.gds, arguments.output, window, arguments.cell, arguments.dpi)
