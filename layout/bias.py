#!/usr/bin/env python3
"""Draws bias into build/gds/bias.gds from the kit's Magic device generators."""

import os

import gdstk

import kit
from kit import BUILD, Layout, label, rect, rings, shapes, string_terminals, via1, via2, via3

# SIZES (um), as in cells/bias.spice
# Generator widths are per finger; a device drawn as units is merged back in LVS.
UNIT = (2, 8)              # MN1 and MN2A..H
K = 8
MIRROR = (2, 8)            # MP1..MP6
CASCODE = (8, 4)           # MPC1..MPC6
HALVES = 2                 # each mirror and cascode drawn as this many units in parallel
NCASCODE = (8, 4, 2)       # XMC2 and XMCB: finger width, length, fingers
TAIL = (1, 20)             # XMNB
START_SINK = (2, 1)        # XSD
KICK = (0.42, 2)           # XSV
QUENCH = (0.42, 16)        # XSQ
STACK = (0.42, 20)         # MPB1, MPB2
LEAK = (0.42, 2)           # XSP
STRING_L = 1500            # XR1A..C, each
STRING_W = 0.35
SEGMENTS = 20              # equal segments a resistor; even, so both string ends land at the bottom
HOLD_CAP = 22.4            # XCP, XCV
START_CAP = 16             # XCS

# FLOOR PLAN (um)
GAP = 1.2                  # between devices in a row
PITCH_P = MIRROR[1] + 1.25 # PMOS columns (psdm.1)
PITCH_N = UNIT[1] + 1.6    # NMOS unit columns
TRACK_PITCH = 0.8          # metal 3 tracks
TRACK_WIDTH = 0.5
BAND_MARGIN = 1.0          # device to first track
RING_MARGIN = 1.5          # device or track to ring centre line
SPINE_PITCH = 0.6          # metal 2 risers left of the rings
SPINE_CLEAR = 1.5          # leftmost ring to the first riser
RING_SPACE = 1.0           # between the substrate and well rings
STRING_CLEAR = 2.0         # rings to the string's ring, where the port tracks end
LANE_PITCH = 0.8           # metal 4 lanes to the capacitor plates
CAP_GAP = 2.0


def devices():
    mos = lambda kind, w, l, nf=1: (f"sky130_fd_pr__{kind}", f"w {w} l {l} nf {nf} guard 0")
    return {
        "unit": mos("nfet_01v8", *UNIT),
        "ncascode": mos("nfet_01v8_lvt", *NCASCODE),
        "tail": mos("nfet_01v8", *TAIL),
        "start_sink": mos("nfet_01v8", *START_SINK),
        "kick": mos("nfet_01v8_lvt", *KICK),
        "quench": mos("nfet_01v8_lvt", *QUENCH),
        "mirror": mos("pfet_01v8_lvt", MIRROR[0] / HALVES, MIRROR[1]),
        "cascode": mos("pfet_01v8_lvt", CASCODE[0] / HALVES, CASCODE[1]),
        "stack": mos("pfet_01v8_lvt", *STACK),
        "leak": mos("pfet_01v8_lvt", *LEAK),
        "string": ("sky130_fd_pr__res_high_po_0p35",
                   f"w {STRING_W} l {STRING_L / SEGMENTS} nx {3 * SEGMENTS + 2} guard 1"),
        "hold_cap": ("sky130_fd_pr__cap_mim_m3_1", f"w {HOLD_CAP} l {HOLD_CAP}"),
        "start_cap": ("sky130_fd_pr__cap_mim_m3_1", f"w {START_CAP} l {START_CAP}"),
    }


# ROWS
# Each instance: (generated cell, nets of the diffusion strips from left to right, gate net). Dummies are
# shorted to their bulk, so that LVS drops them.

def mirror_rows():
    # The mirror and cascode units sit in columns, mirrored about the centre: every output shares its
    # centroid with MP1 and MP2.
    order = [1, 2, 3, 4, 5, 6]
    columns = order + order[::-1]
    outputs = {1: "n1", 2: "p1", 3: "ivref", 4: "icmp", 5: "ilim", 6: "icopy"}
    dummy = lambda cell: (cell, ("vout", "vout"), "vout")
    mirrors = [dummy("mirror")] + [("mirror", ("vout", f"a{k}"), "p1") for k in columns] + [dummy("mirror")]
    cascodes = [dummy("cascode")] + [("cascode", (f"a{k}", outputs[k]), "vcp") for k in columns] \
        + [dummy("cascode")]
    return mirrors, cascodes


def unit_row():
    # MN1 in the middle of its K units
    dummy = ("unit", ("gnd", "gnd"), "gnd")
    units = [("unit", ("nr", "dn2"), "n1")] * K
    return [dummy] + units[:K // 2] + [("unit", ("gnd", "n1"), "n1")] + units[K // 2:] + [dummy]


SUPPORT_ROW = [
    ("ncascode", ("dn2", "p1", "dn2"), "n1"),     # XMC2
    ("ncascode", ("dnb", "vcp", "dnb"), "n1"),    # XMCB
    ("tail", ("gnd", "dnb"), "n1"),               # XMNB
    ("start_sink", ("gnd", "sx"), "n1"),          # XSD
    ("kick", ("gnd", "vcp"), "sx"),               # XSV
    ("quench", ("gnd", "p1"), "sx"),              # XSQ
]
STACK_ROW = [
    ("stack", ("vout", "ab"), "vcp"),             # MPB2
    ("stack", ("ab", "vcp"), "vcp"),              # MPB1
    ("leak", ("vout", "sx"), "vout"),             # XSP
]

# Tracks of each band, bottom up. A terminal falls to the band below its row if that has its net, or
# else rises to the band above. Rows share a band only where their terminals cannot meet; a net on
# several bands is joined on its spine riser.
BANDS = {
    "n_low": ["gnd", "nr"],
    "n_units": ["n1", "dn2"],
    "n_support": ["gnd", "dnb", "dn2", "n1"],
    "n_high": ["p1", "vcp", "sx"],
    "p_stack": ["vout", "ab", "vcp", "sx"],
    "p_low": ["vout", "p1"],
    "p_mid": ["a1", "a2", "a3", "a4", "a5", "a6"],
    "p_high": ["vout", "vcp", "n1", "p1", "ivref", "icmp", "ilim", "icopy"],
}
PORTS = ["ivref", "icmp", "ilim", "icopy"]  # labelled at the right end of their tracks


def generate():
    return kit.generate(devices(), os.path.join(BUILD, "devices", "bias"))


def draw(cells):
    layout = Layout("bias", cells, BANDS, GAP, TRACK_PITCH, BAND_MARGIN)
    top = layout.top
    mirrors, cascodes = mirror_rows()
    height = lambda name: cells[name].bounding_box()[1][1] - cells[name].bounding_box()[0][1]
    row_height = lambda row: max(height(name) for name, _, _ in row)

    # SUBSTRATE RING: MN units, then the cascodes, tail and start-up
    ring_bottom = 0.0
    y = layout.band("n_low", ring_bottom + RING_MARGIN - BAND_MARGIN)
    units_y = y + row_height(unit_row()) / 2
    y = layout.band("n_units", y + row_height(unit_row()))
    y = layout.band("n_support", y - BAND_MARGIN)
    support_y = y + row_height(SUPPORT_ROW) / 2
    y = layout.band("n_high", y + row_height(SUPPORT_ROW))
    n_top = y - BAND_MARGIN + RING_MARGIN
    x0 = RING_MARGIN
    unit_width = cells["unit"].bounding_box()[1][0]
    n_right = layout.row(unit_row(), units_y, x0 + unit_width, "n_low", "n_units", pitch=PITCH_N)
    n_right = max(n_right, layout.row(SUPPORT_ROW, support_y, x0, "n_support", "n_high"))
    n_right += RING_MARGIN

    # N-WELL RING: stack and leak, mirrors, cascodes
    p_bottom = n_top + RING_SPACE
    y = p_bottom + RING_MARGIN + row_height(STACK_ROW) / 2
    stack_y = y
    y = layout.band("p_stack", y + row_height(STACK_ROW) / 2)
    y = layout.band("p_low", y - BAND_MARGIN)
    mirror_y = y + row_height(mirrors) / 2
    y = layout.band("p_mid", y + row_height(mirrors))
    cascode_y = y + row_height(cascodes) / 2
    y = layout.band("p_high", y + row_height(cascodes))
    p_top = y - BAND_MARGIN + RING_MARGIN
    mirror_width = cells["mirror"].bounding_box()[1][0]
    layout.row(STACK_ROW, stack_y, x0, "p_stack", "p_stack")
    p_right = layout.row(mirrors, mirror_y, x0 + mirror_width, "p_low", "p_mid", pitch=PITCH_P)
    layout.row(cascodes, cascode_y, x0 + mirror_width, "p_mid", "p_high", pitch=PITCH_P)
    p_right += RING_MARGIN

    # RESISTOR STRING
    # Strips run dummy, XR1A, XR1B, XR1C, dummy from left to right. Joints alternate top and bottom, so nr
    # leaves from the first segment's bottom and gnd from the last one's; the dummies are shorted to gnd.
    string = cells["string"]
    (s_left, s_bottom), _ = string.bounding_box()
    origin = (max(n_right, p_right) + STRING_CLEAR - s_left, ring_bottom - s_bottom - 0.3)
    top.add(gdstk.Reference(string, origin))
    lower, upper, (ring_left, ring_low, ring_right, ring_high) = string_terminals(string, origin)
    for j in range(3 * SEGMENTS - 1):
        pair = (upper if j % 2 == 0 else lower)[j + 1:j + 3]
        rect(top, "met1", pair[0][0] - 0.125, pair[0][1], pair[1][0] + 0.125, pair[0][2])
    for pad in (lower[0], lower[-1], lower[3 * SEGMENTS]):
        rect(top, "met1", pad[0] - 0.125, ring_low, pad[0] + 0.125, pad[2])
    for pad in (upper[0], upper[-1]):
        rect(top, "met1", pad[0] - 0.125, pad[1], pad[0] + 0.125, ring_high)
    for side_y in (ring_low, ring_high):
        layout.contacts(ring_left + 0.2, ring_right - 0.2, side_y)
    via1(top, lower[1][0], lower[1][1] + 0.3)
    layout.riser("nr", lower[1][0], lower[1][1] + 0.3, "n_low")
    via1(top, ring_left + 0.2, ring_low)
    layout.riser("gnd", ring_left + 0.2, ring_low, "n_low")

    # RINGS
    made = rings({"bias_psub": ("psub", (0, ring_bottom, n_right, n_top)),
                  "bias_nwell": ("nwell", (0, p_bottom, p_right, p_top))},
                 os.path.join(BUILD, "devices", "bias"))
    for cell in made.values():
        top.add(gdstk.Reference(cell))
    layout.tie(ring_bottom, 0.5, n_right - 0.5, "gnd", "n_low")
    layout.tie(p_bottom, 0.5, p_right - 0.5, "vout", "p_stack")

    # CAPACITORS
    # Top plates drop to metal 4 lanes below the row; the lane of the leftmost capacitor is the highest,
    # so no drop crosses a lane. Bottom plates rise to one lane above the row.
    caps = [("hold_cap", "p1"), ("hold_cap", "vcp"), ("start_cap", "sx")]
    lanes_bottom = p_top + 1.0
    cap_bottom = lanes_bottom + len(caps) * LANE_PITCH + 0.5
    x = x0
    plates = []
    cap_top = 0.0
    for name, net in caps:
        cap = cells[name]
        (left, bottom), (right, high) = cap.bounding_box()
        origin = (x - left, cap_bottom - bottom)
        top.add(gdstk.Reference(cap, origin))
        plate, contact = sorted(shapes(cap, "met4"), key=lambda box: box[0][0])
        plates.append((net, origin[0] + (plate[0][0] + plate[1][0]) / 2, origin[1] + plate[0][1],
                       origin[0] + (contact[0][0] + contact[1][0]) / 2, origin[1] + contact[1][1]))
        cap_top = max(cap_top, origin[1] + high)
        x = origin[0] + right + CAP_GAP
    vout_lane = cap_top + 1.0
    lanes = {}
    for i, (net, middle, plate_bottom, contact_x, contact_top) in enumerate(plates):
        lane = lanes_bottom + (len(plates) - 1 - i) * LANE_PITCH
        lanes[net] = (lane, middle)
        rect(top, "met4", middle - 0.5, lane - 0.25, middle + 0.5, plate_bottom + 0.5)
        rect(top, "met4", contact_x - 0.24, contact_top - 0.5, contact_x + 0.24, vout_lane + 0.25)

    # SPINE
    # One metal 2 riser a net, left of the rings, joining its tracks, lanes and ports
    bands_of = {}
    for band, net in layout.landings:
        bands_of.setdefault(net, []).append(band)
    spine_nets = [net for net in bands_of if len(bands_of[net]) > 1 or net in lanes or net == "vout"]
    spine = {net: -SPINE_CLEAR - i * SPINE_PITCH for i, net in enumerate(spine_nets)}
    extent = {}
    for (band, net), y in layout.tracks.items():
        xs = layout.landings.get((band, net), [])
        if not xs:
            continue
        low, high = min(xs), max(xs)
        if net in spine:
            low = spine[net]
            via2(top, spine[net], y)
            extent.setdefault(net, []).append(y)
        rect(top, "met3", low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)
        if net in PORTS:
            rect(top, "met3", high, y - TRACK_WIDTH / 2, p_right + 2.0, y + TRACK_WIDTH / 2)
            label(top, "met3", net, p_right + 1.5, y)
    for net, (lane, middle) in lanes.items():
        rect(top, "met4", spine[net] - 0.25, lane - 0.25, middle, lane + 0.25)
        via3(top, spine[net], lane)
        via2(top, spine[net], lane)
        extent[net].append(lane)
    rect(top, "met4", spine["vout"] - 0.25, vout_lane - 0.25, plates[-1][3] + 0.24, vout_lane + 0.25)
    via3(top, spine["vout"], vout_lane)
    via2(top, spine["vout"], vout_lane)
    extent["vout"].append(vout_lane)
    for net, ys in extent.items():
        rect(top, "met2", spine[net] - 0.15, min(ys) - 0.2, spine[net] + 0.15, max(ys) + 0.2)
    label(top, "met2", "vout", spine["vout"], vout_lane)
    label(top, "met2", "gnd", spine["gnd"], min(extent["gnd"]))

    layout.check()
    return top


def main():
    kit.write(draw(generate()), "bias")


if __name__ == "__main__":
    main()
