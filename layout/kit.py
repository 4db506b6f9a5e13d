"""Layers, vias, Magic's device generators and the rows, bands and rings shared by the layout scripts in
this folder."""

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


def magic(script, folder, stem):
    """Runs Magic on the script's lines in folder, keeping its output in STEM.log."""
    path = os.path.join(folder, stem + ".tcl")
    with open(path, "w") as handle:
        handle.write("\n".join(script + ["quit -noprompt"]) + "\n")
    rc = os.path.join(PDK, "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, path], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"magic exited with {result.returncode}; see {os.path.relpath(folder, ROOT)}/{stem}.log")


def generate(devices, folder):
    """Each device from Magic's generator, one GDS file a device: name -> (kit device, generator words)."""
    os.makedirs(folder, exist_ok=True)
    script = ["drc off"]
    for name, (kind, parameters) in devices.items():
        script += [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::{kind} dev {parameters}",
                   f"gds write {os.path.join(folder, name)}.gds"]
    magic(script, folder, "generate")
    cells = {}
    for name in devices:
        wrapper = gdstk.read_gds(os.path.join(folder, name + ".gds")).top_level()[0]
        cells[name] = wrapper.references[0].cell.copy(name)
    return cells


def rings(boxes, folder):
    """Substrate and n-well guard rings from the kit's Magic helpers: name -> (kind, centre-line box)."""
    script = ["drc off"]
    for name, (kind, (x0, y0, x1, y1)) in boxes.items():
        draw = "sky130::nwell_draw" if kind == "nwell" else "sky130::subconn_guard_draw"
        script += [f"load {name}", f"box {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um", draw,
                   f"gds write {os.path.join(folder, name)}.gds"]
    magic(script, folder, "rings")
    return {name: gdstk.read_gds(os.path.join(folder, name + ".gds")).top_level()[0].copy(name)
            for name in boxes}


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


# TERMINALS AND ROWS

def string_terminals(cell, origin):
    """End pads (x, y bottom, y top) of a generated resistor array, lower and upper, from the left, and the
    centre lines of its ring."""
    (_, low), (_, high) = cell.bounding_box()
    middle = origin[1] + (low + high) / 2
    pads = sorted(((x0 + x1) / 2 + origin[0], y0 + origin[1], y1 + origin[1])
                  for (x0, y0), (x1, y1) in shapes(cell, "met1"))
    taps = [((x0 + x1) / 2 + origin[0], (y0 + y1) / 2 + origin[1]) for (x0, y0), (x1, y1) in shapes(cell, "tap")]
    ring = (min(x for x, _ in taps), min(y for _, y in taps), max(x for x, _ in taps), max(y for _, y in taps))
    return [pad for pad in pads if pad[1] < middle], [pad for pad in pads if pad[1] > middle], ring


def mos_terminals(cell):
    """First-metal strips (x, y bottom, y top) and gate bars (x0, y0, x1, y1) above and below the channel."""
    (_, bottom), (_, top) = shapes(cell, "diff")[0]
    found = {"strips": [], "above": [], "below": []}
    for (x0, y0), (x1, y1) in shapes(cell, "met1"):
        if y1 - y0 > x1 - x0 and y0 < top and y1 > bottom:
            found["strips"].append(((x0 + x1) / 2, y0, y1))
        else:
            found["above" if y0 >= top else "below"].append((x0, y0, x1, y1))
    found["strips"].sort()
    return found


class Layout:
    """A top cell with rows of transistors, metal 3 tracks in bands between them and metal 2 risers."""

    def __init__(self, name, cells, bands, gap, track_pitch, band_margin):
        self.top = gdstk.Cell(name)
        self.cells = cells
        self.bands = bands
        self.gap = gap
        self.track_pitch = track_pitch
        self.band_margin = band_margin
        self.risers = []        # (x, y0, y1, net) on metal 2
        self.landings = {}      # (band, net) -> x of every riser landing on its track
        self.tracks = {}        # (band, net) -> y

    def band(self, name, bottom):
        for i, net in enumerate(self.bands[name]):
            self.tracks[name, net] = bottom + self.band_margin + i * self.track_pitch
        return bottom + 2 * self.band_margin + (len(self.bands[name]) - 1) * self.track_pitch

    def riser(self, net, x, y, band):
        level = self.tracks[band, net]
        rect(self.top, "met2", x - 0.13, min(y, level), x + 0.13, max(y, level))
        via2(self.top, x, level)
        self.risers.append((x, min(y, level) - 0.2, max(y, level) + 0.2, net))
        self.landings.setdefault((band, net), []).append(x)

    def row(self, instances, centre_y, x0, below, above, pitch=None):
        """Places a row of transistors and takes each terminal to its band; returns the row's right end."""
        x = x0
        for k, (name, strips, gate) in enumerate(instances):
            cell = self.cells[name]
            (left, _), (right, _) = cell.bounding_box()
            centre = x0 + k * pitch if pitch else x - left
            self.top.add(gdstk.Reference(cell, (centre, centre_y)))
            found = mos_terminals(cell)
            for (strip_x, y0, y1), net in zip(found["strips"], strips):
                middle = centre_y + (y0 + y1) / 2
                via1(self.top, centre + strip_x, middle)
                self.riser(net, centre + strip_x, middle, below if net in self.bands[below] else above)

            # fingers' gate bars joined at each end; the gate leaves from the first finger
            for side in ("above", "below"):
                bars = found[side]
                rect(self.top, "met1", centre + min(bar[0] for bar in bars), centre_y + bars[0][1],
                     centre + max(bar[2] for bar in bars), centre_y + bars[0][3])
            side = "below" if gate in self.bands[below] else "above"
            bar = found[side][0]
            spot = centre + (bar[0] + bar[2]) / 2
            middle = centre_y + (bar[1] + bar[3]) / 2
            via1(self.top, spot, middle)
            self.riser(gate, spot, middle, below if side == "below" else above)
            x = centre + right + self.gap
        return x - self.gap

    def contacts(self, x0, x1, side_y, step=2.0):
        """First metal along a ring side, with a contact every step."""
        rect(self.top, "met1", x0 - 0.145, side_y - 0.115, x1 + 0.145, side_y + 0.115)
        x = x0
        while x <= x1 + 0.001:
            rect(self.top, "mcon", x - 0.085, side_y - 0.085, x + 0.085, side_y + 0.085)
            x += step

    def tie(self, side_y, x0, x1, net, band):
        """A ring side up to its net's track."""
        self.contacts(x0, x1, side_y)
        via1(self.top, x0 + 0.5, side_y)
        self.riser(net, x0 + 0.5, side_y, band)

    def check(self):
        """Risers of different nets must not overlap on metal 2."""
        for i, (x, y0, y1, net) in enumerate(self.risers):
            for other_x, other_y0, other_y1, other_net in self.risers[i + 1:]:
                if net != other_net and abs(x - other_x) < 0.5 and y0 < other_y1 and other_y0 < y1:
                    sys.exit(f"risers of {net} and {other_net} meet at x = {x:.2f}")


def write(top, name):
    """The cell and everything it references into build/gds/NAME.gds."""
    path = os.path.join(BUILD, name + ".gds")
    library = gdstk.Library(name, unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
