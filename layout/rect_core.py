#!/usr/bin/env python3
"""Draws rect_core into build/gds/rect_core.gds from the kit's Magic device generators."""

import os
import sys

import gdstk

import kit
from kit import BUILD, label, rect, shapes, via1, via2, via3

# DEVICES
# Generator parameters per device (finger width, length, fingers); stage k conducts from node k-1 to node k.
DEVICES = {
    "nfet_l030": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 0.3 nf 1"),
    "pfet_l040": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.4 nf 2"),
    "pfet_l030": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.3 nf 2"),
    "pfet_l025": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.25 nf 2"),
    "pfet_l020": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.2 nf 2"),
    "pfet_l018": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.18 nf 2"),
    "pfet_l015": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.15 nf 2"),
    "pfet_l015_nf4": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.15 nf 4"),
    "pfet_l015_nf8": ("sky130_fd_pr__pfet_01v8", "w 6 l 0.15 nf 8"),
    "mim_12": ("sky130_fd_pr__cap_mim_m3_1", "w 12 l 12"),
    "mim_11": ("sky130_fd_pr__cap_mim_m3_1", "w 11 l 11"),
}
STAGES = ["nfet_l030"] * 3 + ["pfet_l040", "pfet_l030", "pfet_l025", "pfet_l020", "pfet_l018", "pfet_l018",
                              "pfet_l015", "pfet_l015_nf4", "pfet_l015_nf8"]
GATES = [4, 5, 6, 0, 1, 2, 3, 4, 5, 6, 7, 12]  # gate node of stage k; 0 is gnd, 12 is vout
TRACKS = {3: 0, 5: 1, 1: 2, 7: 2, 4: 3, 2: 4, 6: 5}  # gate nodes that run along the stage row, by level

# FLOOR PLAN (um)
PITCH = 16.0
SPINE = 3.0        # stage node riser, right of its device
JOG = 4.0          # stage node from the drain level down to the next source level
UPPER = 1.0        # drain bars
LOWER = -1.5       # source bars
NMOS_RISER = 1.0   # NMOS gate riser, left of its device
PMOS_RISER = 1.5   # PMOS gate riser, left of its well tap
GROUND = -3.0      # even capacitor ground riser, left of its device
TRACK_Y = 6.0
TRACK_PITCH = 0.8
SHIELD_WIDTH = 0.3
ODD_CLEAR = 2.0    # top odd track to the shield under the even tracks
STUB_Y = 4.5       # stage 4 gate to ground, below the tracks
CAP_CLEAR = 1.4    # even capacitor's node riser below its plate (capm.11, capm.2b)
BUS_GAP = 1.7
BUS_WIDTH = 2.5
GND_BUS = (-7.5, -5.0)


def track_levels():
    """Heights of the gate tracks and of their shields, bottom up."""
    # Odd nodes all swing with rf and even nodes all sit still, so only odd-to-even coupling does harm.
    # The odd tracks run together at the bottom, clear of ground, because capacitance to gnd on an odd
    # node divides the swing that its pump capacitor couples in. The even tracks run above them between
    # two grounded shields, the upper one under the odd capacitors' bottom plates.
    heights, shields, y = {}, [], TRACK_Y
    for level in sorted(set(TRACKS.values())):
        if not shields and not min(node for node in TRACKS if TRACKS[node] == level) % 2:
            y += ODD_CLEAR - TRACK_PITCH
            shields.append(y)
            y += TRACK_PITCH
        heights[level] = y
        y += TRACK_PITCH
    shields.append(y)
    return {node: heights[level] for node, level in TRACKS.items()}, shields


LEVELS, SHIELDS = track_levels()
CAP_BOTTOM = SHIELDS[-1] + 1.8  # above the even capacitor's node via


def generate():
    """Each device from Magic's generator."""
    # Short fingers get their gate contacts alternately at the top and the bottom, so PMOS take both ends.
    # PMOS strips keep first metal only on one via, drains at the top and sources at the bottom, and the
    # well ring only on its lower right side, so that no metal runs beside a strip of the other terminal.
    options = {"nfet": " topc 1 botc 0 viagb 100", "pfet": " topc 1 botc 1 viasrc -1 viadrn +1 viagr +40"}
    return kit.generate({name: (kind, parameters + options.get(kind[14:18], ""))
                         for name, (kind, parameters) in DEVICES.items()}, os.path.join(BUILD, "devices"))


def terminals(cell):
    """First-metal shapes of a generated transistor: source/drain strips, gate pads above and below, guard ring."""
    (left, bottom), (right, top) = max(shapes(cell, "diff"), key=lambda box: box[1][1] - box[0][1])
    found = {"strips": [], "above": [], "below": [], "ring": []}
    for (x0, y0), (x1, y1) in shapes(cell, "met1"):
        if not left < (x0 + x1) / 2 < right or x1 - x0 > right - left:
            found["ring"].append((x0, y0, x1, y1))
        elif y0 < top and y1 > bottom:
            found["strips"].append(((x0 + x1) / 2, y0, y1))
        else:
            found["above" if y0 >= top else "below"].append((x0, y0, x1, y1))
    found["strips"].sort()
    found["edge"] = min(box[0][0] for box in shapes(cell, "tap"))
    found["middle"] = (bottom + top) / 2
    return found


def draw(cells):
    top = gdstk.Cell("rect_core")
    column = [PITCH * k for k in range(12)]
    track_ends = {}
    bases = {}

    def track(node, x):
        low, high = track_ends.get(node, (x, x))
        track_ends[node] = (min(low, x), max(high, x))

    # STAGES
    incoming = None
    for k, name in enumerate(STAGES, start=1):
        x = column[k - 1]
        device = cells[name]
        found = terminals(device)
        strips = found["strips"]
        y = -found["middle"]
        top.add(gdstk.Reference(device, (x, y)))
        lower, upper = strips[0::2], strips[1::2]
        pmos = "pfet" in name

        def land(strip, level):
            """Via from a strip to second metal, taken on to the bar at the given level."""
            spot = min(max(level, y + strip[1] + 0.16), y + strip[2] - 0.16)
            via1(top, x + strip[0], spot)
            if abs(spot - level) > 0.001:
                rect(top, "met2", x + strip[0] - 0.13, spot, x + strip[0] + 0.13, level)

        # node k-1: a PMOS ties its well ring to the source bar; stage 1 ties its source to the substrate ring
        if k == 1:
            ring = found["ring"][0]
            rect(top, "met1", x + lower[0][0] - 0.115, y + ring[3] - 0.01,
                 x + lower[0][0] + 0.115, y + lower[0][1] + 0.01)
        else:
            for strip in lower:
                land(strip, LOWER)
            end = x + lower[-1][0]
            if pmos:
                ring = found["ring"][0]
                end = x + (ring[0] + ring[2]) / 2
                via1(top, end, LOWER)
            rect(top, "met2", incoming, LOWER - 0.16, end, LOWER + 0.16)

        # node k, out to the next stage through a jog beside the node riser
        # An NMOS drain leaves level with its contact, so that it stays clear of the gate pad above.
        drain = UPPER if pmos else y + upper[0][2] - 0.16
        bases[k] = drain
        for strip in upper:
            land(strip, drain)
        jog = x + (PITCH / 2 if k == 12 else JOG)
        rect(top, "met2", x + upper[0][0], drain - 0.16, jog, drain + 0.16)
        if k < 12:
            via2(top, x + SPINE, drain)
            rect(top, "met2", jog - 0.16, LOWER - 0.16, jog + 0.16, drain + 0.16)
        incoming = jog

        # gate bars over the gate contacts, joined beside the device
        if pmos:
            riser = x + found["edge"] - PMOS_RISER
            for side, sign in (("above", 1), ("below", -1)):
                pads = found[side]
                edge = y + (pads[0][1] if sign > 0 else pads[0][3])
                rect(top, "met1", riser - 0.13, edge, x + max(pad[2] for pad in pads), edge + sign * 0.3)
            bar_y = y + found["above"][0][1] + 0.15
            rect(top, "met1", riser - 0.13, y + found["below"][0][3] - 0.3, riser + 0.13, bar_y)
        else:
            riser = x - NMOS_RISER
            bar_y = y + found["above"][0][1] + 0.15
            pad = found["above"][0]
            rect(top, "met1", riser - 0.13, y + pad[1], x + pad[2], y + pad[1] + 0.3)
        gate = GATES[k - 1]
        if gate == 12:
            tap = x + upper[-1][0]
            rect(top, "met2", tap - 0.13, UPPER, tap + 0.13, bar_y)
            via1(top, tap, bar_y)
        elif gate == 0:
            rect(top, "met1", riser - 0.13, bar_y, riser + 0.13, STUB_Y)
            via1(top, riser, STUB_Y)
            rect(top, "met2", x + GROUND, STUB_Y - 0.16, riser, STUB_Y + 0.16)
            via2(top, x + GROUND, STUB_Y)
        else:
            level = LEVELS[gate]
            rect(top, "met1", riser - 0.13, bar_y, riser + 0.13, level)
            via1(top, riser, level)
            track(gate, riser)

        # substrate ring of each NMOS to the ground bus
        if not pmos:
            ring = found["ring"][0]
            bus = sum(GND_BUS) / 2
            rect(top, "met1", x - 0.25, y + ring[1], x + 0.25, bus)
            via1(top, x, bus + 0.25)
            rect(top, "met2", x - 0.25, bus - 0.65, x + 0.25, bus + 0.5)
            via2(top, x, bus - 0.35)

    # PUMP CAPACITORS
    # The RF bus clears the tallest plate, so each odd plate reaches it through a stub of the same length.
    feeds = []
    cap_top = 0.0
    for k in range(1, 12):
        x = column[k - 1]
        cap = cells["mim_12" if k % 2 else "mim_11"]
        metal3 = max(shapes(cap, "met3"), key=lambda box: box[1][0] - box[0][0])
        plate = max(shapes(cap, "met4"), key=lambda box: box[1][0] - box[0][0])
        y = CAP_BOTTOM - metal3[0][1]
        top.add(gdstk.Reference(cap, (x, y)))
        cap_top = max(cap_top, y + plate[1][1])
        spine = x + SPINE
        if not plate[0][0] + 0.5 < SPINE < plate[1][0] - 0.5:
            sys.exit(f"capacitor {k}: the stage node riser misses the top plate")
        if k in TRACKS:
            via2(top, spine, LEVELS[k])
            track(k, spine)
        if k % 2:
            rect(top, "met3", spine - 0.25, bases[k] - 0.25, spine + 0.25, CAP_BOTTOM + 0.5)
            feeds.append((x + (plate[0][0] + plate[1][0]) / 2, y + plate[1][1]))
        else:
            rect(top, "met3", spine - 0.25, bases[k] - 0.25, spine + 0.25, CAP_BOTTOM - CAP_CLEAR)
            via3(top, spine, CAP_BOTTOM - CAP_CLEAR - 0.25)
            rect(top, "met4", spine - 0.5, CAP_BOTTOM - CAP_CLEAR - 0.5, spine + 0.5, y + plate[0][1] + 0.5)
            rect(top, "met3", x + GROUND - 0.5, GND_BUS[1] - 0.5, x + GROUND + 0.5, CAP_BOTTOM + 0.5)
            for level in SHIELDS:
                via2(top, x + GROUND, level)
        label(top, "met3", f"n{k}", spine, TRACK_Y - 0.5)

    for middle, plate_top in feeds:
        rect(top, "met4", middle - 1.0, plate_top - 0.5, middle + 1.0, cap_top + BUS_GAP)

    # GATE TRACKS
    for node, (low, high) in track_ends.items():
        rect(top, "met2", low - 0.3, LEVELS[node] - 0.16, high + 0.3, LEVELS[node] + 0.16)

    # TRACK SHIELDS
    for level in SHIELDS:
        rect(top, "met2", column[0] - PITCH / 2, level - SHIELD_WIDTH / 2, column[-1], level + SHIELD_WIDTH / 2)

    # BUSES AND PORTS
    left, right = column[0] - PITCH / 2, column[-1] + PITCH / 2
    rect(top, "met3", left, GND_BUS[0], right, GND_BUS[1])
    rect(top, "met4", left, cap_top + BUS_GAP, right, cap_top + BUS_GAP + BUS_WIDTH)
    rect(top, "met2", right - 1.0, UPPER - 0.5, right, UPPER + 0.5)
    label(top, "met4", "rf", (left + right) / 2, cap_top + BUS_GAP + BUS_WIDTH / 2)
    label(top, "met3", "gnd", (left + right) / 2, sum(GND_BUS) / 2)
    label(top, "met2", "vout", right - 0.5, UPPER)
    return top


def main():
    kit.write(draw(generate()), "rect_core")


if __name__ == "__main__":
    main()
