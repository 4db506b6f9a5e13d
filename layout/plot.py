#!/usr/bin/env python3
"""Plots built cells from build/gds: one cell alone with its layers and axes, or several side by side."""

import argparse
import os
import re
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# LAYERS, BOTTOM TO TOP
SHOWN = [("nwell", "#d8d0a0"), ("diff", "#3cb043"), ("tap", "#2e8b57"), ("poly", "#d03030"),
         ("li1", "#8a6fd0"), ("met1", "#3070e0"), ("met2", "#e070c0"), ("met3", "#30b0b0"),
         ("capm", "#606060"), ("met4", "#e0a020")]

# SIDE BY SIDE (um)
SPACING = 25.0             # between cells
CAPTION = 20.0             # below the cells, for the names and areas


def layer_numbers():
    with open(LYP) as handle:
        return {name: (int(layer), int(datatype)) for name, layer, datatype
                in re.findall(r"<name>(\w+)\.drawing - (\d+)/(\d+)</name>", handle.read())}


def read(names):
    """Top cell of each build/gds/NAME.gds, by name."""
    missing = [name for name in names if not os.path.exists(os.path.join(GDS, name + ".gds"))]
    if missing:
        paths = [os.path.relpath(os.path.join(GDS, name + ".gds"), ROOT) for name in missing]
        sys.exit("not drawn or not built (make gds): " + ", ".join(paths))
    cells = {}
    for name in names:
        tops = gdstk.read_gds(os.path.join(GDS, name + ".gds")).top_level()
        if not tops:
            sys.exit(f"{name}.gds holds no cell")
        cells[name] = next((top for top in tops if top.name == name), tops[0])
    return cells


def draw_layers(axes, polygons, numbers, offset=(0.0, 0.0), legend=True):
    for name, colour in SHOWN:
        key = numbers[name]
        points = [polygon.points + offset for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.45,
                                           label=name if legend else "_nolegend_"))


def alone(name, top, numbers, output):
    """Sized for a long cell such as rect_core."""
    figure, axes = plt.subplots(figsize=(12, 3.2), dpi=110)
    draw_layers(axes, top.get_polygons(), numbers)
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.set_title(f"{name}, drawn: generated from build/gds/{name}.gds by layout/plot.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def side_by_side(cells, numbers, output):
    """Bottoms aligned at one scale, each cell captioned with its name and bounding box; port labels are left
    out, being too small to read at this scale."""
    boxes = {name: top.bounding_box() for name, top in cells.items()}
    width = sum(x1 - x0 for (x0, _), (x1, _) in boxes.values()) + SPACING * (len(cells) - 1)
    height = max(y1 - y0 for (_, y0), (_, y1) in boxes.values())
    figure, axes = plt.subplots(figsize=(10, 10 * (height + CAPTION + 12) / (width + 10)), dpi=140)

    x = 0.0
    for k, (name, top) in enumerate(cells.items()):
        (x0, y0), (x1, y1) = boxes[name]
        offset = (x - x0, -y0)
        draw_layers(axes, top.get_polygons(), numbers, offset, legend=k == 0)
        axes.text(x + (x1 - x0) / 2, -4, f"{name}\n{x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8, ha="center",
                  va="top")
        x += x1 - x0 + SPACING

    # scale bar at the top right, about a tenth of the row
    bar = next(step for step in (10, 20, 50, 100, 200, 500, 1000) if step >= width / 10)
    axes.plot([width - bar, width], [height + 4, height + 4], color="black", linewidth=2)
    axes.text(width - bar / 2, height + 5, f"{bar} um", fontsize=7, ha="center", va="bottom")

    axes.set_xlim(-5, width + 5)
    axes.set_ylim(-CAPTION - 2, height + 10)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.set_title(", ".join(cells) + ", drawn: generated from build/gds by layout/plot.py", fontsize=9)
    figure.savefig(output, bbox_inches="tight", pad_inches=0.1)


def main():
    parser = argparse.ArgumentParser(description="Plot built cells from build/gds into a png.")
    parser.add_argument("output", nargs="?", default=os.path.join(ROOT, "doc", "rect_core_layout.png"),
                        help="png to write (default doc/rect_core_layout.png)")
    parser.add_argument("cells", nargs="*", default=["rect_core"],
                        help="cells to plot, side by side if several (default rect_core)")
    arguments = parser.parse_args()

    cells = read(arguments.cells)
    numbers = layer_numbers()
    if len(cells) == 1:
        alone(arguments.cells[0], cells[arguments.cells[0]], numbers, arguments.output)
    else:
        side_by_side(cells, numbers, arguments.output)
    print(f"wrote {os.path.relpath(os.path.abspath(arguments.output), ROOT)}")


if __name__ == "__main__":
    main()
