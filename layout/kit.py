"""Layers, vias and Magic's device generators for the layout scripts in this folder."""

import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
BUILD = os.path.join(ROOT, "build", "gds")


def layer_map():
    """Drawing and label layers, from the kit's KLayout layer properties."""
    drawing, label = {}, {}
    with open(os.path.join(PDK, "libs.tech", "klayout", "tech", "sky130A.lyp")) as handle:
        for name, purpose, number, datatype in re.findall(r"<name>(\w+)\.(drawing|label) - (\d+)/(\d+)</name>",
                                                          handle.read()):
            (drawing if purpose == "drawing" else label)[name] = (int(number), int(datatype))
    return drawing, label


LAYER, LABEL = layer_map()


def generate(devices, folder):
    """Each device from Magic's generator, one GDS file a device: name -> (kit device, generator words)."""
    os.makedirs(folder, exist_ok=True)
    script = ["drc off"]
    for name, (kind, parameters) in devices.items():
        script += [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::{kind} dev {parameters}",
                   f"gds write {os.path.join(folder, name)}.gds"]
    script.append("quit -noprompt")
    path = os.path.join(folder, "generate.tcl")
    with open(path, "w") as handle:
        handle.write("\n".join(script) + "\n")
    rc = os.path.join(PDK, "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, path], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "generate.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"magic exited with {result.returncode}; see {os.path.relpath(folder, ROOT)}/generate.log")
    cells = {}
    for name in devices:
        wrapper = gdstk.read_gds(os.path.join(folder, name + ".gds")).top_level()[0]
        cells[name] = wrapper.references[0].cell.copy(name)
    return cells


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[layer]]


def rect(cell, layer, x0, y0, x1, y1):
    grid = lambda value: round(value / 0.005) * 0.005
    cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))), (grid(max(x0, x1)), grid(max(y0, y1))),
                             *LAYER[layer]))


# VIAS
# Cut and landing pads, with the end enclosure on the vertical sides

def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        rect(cell, metal, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def write(top, name):
    """The cell and everything it references into build/gds/NAME.gds."""
    path = os.path.join(BUILD, name + ".gds")
    library = gdstk.Library(name, unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
