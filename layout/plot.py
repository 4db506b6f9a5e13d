#!/usr/bin/env python3
"""Plots the built rect_core GDS into doc/rect_core_layout.png."""

import os
import re

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "rect_core.gds")
PNG = os.path.join(ROOT, "doc", "rect_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# LAYERS, BOTTOM TO TOP
SHOWN = [("nwell", "#d8d0a0"), ("diff", "#3cb043"), ("tap", "#2e8b57"), ("poly", "#d03030"),
         ("li1", "#8a6fd0"), ("met1", "#3070e0"), ("met2", "#e070c0"), ("met3", "#30b0b0"),
         ("capm", "#606060"), ("met4", "#e0a020")]


def main():
    with open(LYP) as handle:
        numbers = {name: (int(layer), int(datatype)) for name, layer, datatype
                   in re.findall(r"<name>(\w+)\.drawing - (\d+)/(\d+)</name>", handle.read())}
    top = gdstk.read_gds(GDS).top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(12, 3.2), dpi=110)
    for name, colour in SHOWN:
        key = numbers[name]
        points = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.set_title("rect_core, drawn: generated from build/gds/rect_core.gds by layout/plot.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"wrote {os.path.relpath(PNG, ROOT)}")


if __name__ == "__main__":
    main()
