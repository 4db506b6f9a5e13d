#!/usr/bin/env python3
"""Draws vref into build/gds/vref.gds from the kit's Magic device generators."""

import os

import gdstk

import kit
from kit import BUILD, Layout, label, rect, rings, shapes, string_terminals, via1, via3

# SIZES (um), as in cells/vref.spice
STRING_L = 3250            # XR2A..C and XR3A..C, each
STRING_W = 0.35
SEGMENTS = 26              # equal segments a resistor; even, so every string end lands at the bottom
DIODE = (0.42, 8.4)        # XMD, XMDC
FILTER = 31.6              # XCF, side of the square
FILTER_SPLIT = 2           # drawn as FILTER_SPLIT x FILTER_SPLIT units, the generator's largest side being 30

# FLOOR PLAN (um)
GAP = 1.2
TRACK_PITCH = 0.8
BAND_MARGIN = 1.0
RING_MARGIN = 1.5
BAND_CLEAR = 1.5           # string ring to the first track
CAP_CLEAR = 2.5            # filter's bottom plate to the nearest track (capm.2b, capm.11)
PLATE_BAR = 1.0            # metal 4 bars joining the filter units, beyond its generated cell

BANDS = {"v_band": ["gnd", "y", "x", "vcopy", "vref"]}


def devices():
    unit = FILTER / FILTER_SPLIT
    return {
        "diode": ("sky130_fd_pr__nfet_01v8", f"w {DIODE[0]} l {DIODE[1]} nf 1 guard 0"),
        "string": ("sky130_fd_pr__res_high_po_0p35",
                   f"w {STRING_W} l {STRING_L / SEGMENTS} nx {6 * SEGMENTS + 2} guard 1"),
        "filter": ("sky130_fd_pr__cap_mim_m3_1", f"w {unit} l {unit} nx {FILTER_SPLIT} ny {FILTER_SPLIT}"),
    }


# The diodes side by side between shorted dummies
DIODE_ROW = [
    ("diode", ("gnd", "gnd"), "gnd"),
    ("diode", ("gnd", "x"), "x"),       # XMD
    ("diode", ("gnd", "y"), "y"),       # XMDC
    ("diode", ("gnd", "gnd"), "gnd"),
]


def draw(cells):
    layout = Layout("vref", cells, BANDS, GAP, TRACK_PITCH, BAND_MARGIN)
    top = layout.top

    # RESISTOR STRINGS
    # Strips alternate XR2 and XR3 segments between one dummy at each end, so the two strings share
    # gradients. Joints alternate top and bottom along each string; at each end the XR2 joints run on
    # metal 2 low on the pads and the XR3 joints high, since each passes over a pad of the other string.
    string = cells["string"]
    origin = (0, -string.bounding_box()[0][1])
    top.add(gdstk.Reference(string, origin))
    lower, upper, (ring_left, ring_low, ring_right, ring_high) = string_terminals(string, origin)
    strips = 6 * SEGMENTS
    for first in (1, 2):
        for j in range(3 * SEGMENTS - 1):
            side = upper if j % 2 == 0 else lower
            a, b = side[first + 2 * j], side[first + 2 * j + 2]
            level = a[1] + 0.3 if first == 1 else a[2] - 0.3
            via1(top, a[0], level)
            via1(top, b[0], level)
            rect(top, "met2", a[0], level - 0.16, b[0], level + 0.16)
    for pad in (lower[0], lower[-1]):
        rect(top, "met1", pad[0] - 0.125, ring_low, pad[0] + 0.125, pad[2])
    for pad in (upper[0], upper[-1]):
        rect(top, "met1", pad[0] - 0.125, pad[1], pad[0] + 0.125, ring_high)
    for side_y in (ring_low, ring_high):
        layout.contacts(ring_left + 0.2, ring_right - 0.2, side_y)

    # BAND BELOW THE STRINGS
    band_bottom = ring_low - BAND_CLEAR - layout.band("v_band", 0)
    layout.band("v_band", band_bottom)
    for index, net in ((1, "vref"), (2, "vcopy"), (strips - 1, "x"), (strips, "y")):
        pad = lower[index]
        via1(top, pad[0], pad[1] + 0.3)
        layout.riser(net, pad[0], pad[1] + 0.3, "v_band")
    via1(top, ring_left + 0.2, ring_low)
    layout.riser("gnd", ring_left + 0.2, ring_low, "v_band")

    # DIODES
    # In their own substrate ring below the band, under the strings' far ends
    height = cells["diode"].bounding_box()[1][1] - cells["diode"].bounding_box()[0][1]
    ring_top = band_bottom - 0.5
    diode_y = ring_top - RING_MARGIN - height / 2
    width = sum(cells[name].bounding_box()[1][0] - cells[name].bounding_box()[0][0] for name, _, _ in DIODE_ROW) \
        + GAP * (len(DIODE_ROW) - 1)
    diode_x = lower[strips][0] + 1.0 - width
    layout.row(DIODE_ROW, diode_y, diode_x, "v_band", "v_band")
    ring = (diode_x - RING_MARGIN, diode_y - height / 2 - RING_MARGIN, diode_x + width + RING_MARGIN, ring_top)
    made = rings({"vref_psub": ("psub", ring)}, os.path.join(BUILD, "devices", "vref"))
    top.add(gdstk.Reference(made["vref_psub"]))
    layout.contacts(ring[0] + 0.2, ring[2] - 0.2, ring[3])
    via1(top, ring[0] + 0.2, ring[3])
    layout.riser("gnd", ring[0] + 0.2, ring[3], "v_band")

    # FILTER
    # Bars beyond the generated cell join the units' top plates above and their bottom plates below;
    # the right bottom-plate strip rises to gnd and the top bar to vref.
    cap = cells["filter"]
    (left, bottom), (right, high) = cap.bounding_box()
    origin = (ring_left - left, band_bottom - CAP_CLEAR - PLATE_BAR - 0.5 - high)
    top.add(gdstk.Reference(cap, origin))
    metal4 = [((x0 + x1) / 2 + origin[0], x1 - x0, y0 + origin[1], y1 + origin[1])
              for (x0, y0), (x1, y1) in shapes(cap, "met4")]
    edge_top, edge_bottom = origin[1] + high, origin[1] + bottom
    stubs = sorted(x for x, w, y0, y1 in metal4 if w < 1 and abs(y1 - edge_top) < 0.01 and y0 > origin[1])
    straps = sorted(x for x, w, y0, y1 in metal4 if w < 1 and y0 - edge_bottom < 0.01 and y1 - edge_top > -0.01)
    stubs = [x for x in stubs if x not in straps]
    bar = edge_top + PLATE_BAR
    for x in stubs:
        rect(top, "met4", x - 0.26, edge_top - 0.1, x + 0.26, bar + 0.25)
    rect(top, "met4", stubs[0] - 0.26, bar - 0.25, stubs[-1] + 0.26, bar + 0.25)
    rect(top, "met4", stubs[0] - 0.26, bar, stubs[0] + 0.26, layout.tracks["v_band", "vref"])
    via3(top, stubs[0], layout.tracks["v_band", "vref"])
    low_bar = edge_bottom - PLATE_BAR
    for x in straps:
        rect(top, "met4", x - 0.26, low_bar - 0.25, x + 0.26, edge_bottom + 0.1)
    rect(top, "met4", straps[0] - 0.26, low_bar - 0.25, straps[-1] + 0.26, low_bar + 0.25)
    rect(top, "met4", straps[-1] - 0.26, edge_top - 0.1, straps[-1] + 0.26, layout.tracks["v_band", "gnd"] + 0.25)
    via3(top, straps[-1], layout.tracks["v_band", "gnd"])
    layout.landings.setdefault(("v_band", "vref"), []).append(stubs[0])
    layout.landings.setdefault(("v_band", "gnd"), []).append(straps[-1])

    # TRACKS AND PORTS
    for (band, net), y in layout.tracks.items():
        xs = layout.landings[band, net]
        low, high = min(xs), max(xs)
        if net in ("vref", "vcopy", "gnd"):
            low = min(low, ring_left - 2.0)
            label(top, "met3", net, low + 0.5, y)
        rect(top, "met3", low - 0.25, y - 0.25, high + 0.25, y + 0.25)

    layout.check()
    return top


def main():
    kit.write(draw(kit.generate(devices(), os.path.join(BUILD, "devices", "vref"))), "vref")


if __name__ == "__main__":
    main()
