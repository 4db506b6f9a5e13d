#!/usr/bin/env python3
"""Draws pg_comp into build/gds/pg_comp.gds from the device lines of cells/pg_comp.spice."""

import math
import os
import re
import sys
from collections import Counter
from statistics import median

import gdstk

import kit
from kit import BUILD, ROOT, label, rect, shapes, via1, via2, via3

# MATCHED GROUPS
# A name stands for the next unused device whose name is that prefix and a number, or for the device itself;
# a device named k times is split into k parts of nf/k fingers, or of w/k if it has one finger. "dummy" is a
# shorted unit of the group's size.
PAIR = [["dummy", "XINTAP", "XINREF", "XINREF", "XINTAP", "XINTAP", "XINREF", "XINREF", "XINTAP", "dummy"]]
# Diode and cross units are point-symmetric about the array's centre; the fifth cross unit of each side sits
# in the middle column, one row apart.
LOAD = [["dummy", "XXREF", "XDTAP", "XXTAP", "XXTAP", "XXREF", "XDREF", "XXTAP", "dummy"],
        ["dummy", "XXTAP", "XDREF", "XXREF", "XXREF", "XXTAP", "XDTAP", "XXREF", "dummy"]]
# The buffer's copy side against its three reference units. Every device is halved, so that one copy unit
# against three can share a centroid.
FAST_START = [["dummy", "XFSR0", "XFSC", "XFSR1", "XFSR2", "XFSR2", "XFSR1", "XFSC", "XFSR0", "dummy"]]
FAST_FALL = [["dummy", "XFFTAP", "XFFREF", "XFFTAP", "dummy"]]  # tap side as two units of the reference size
BROWN_OUT = [["dummy", "XBOTAP", "XBOREF", "XBOREF", "XBOTAP", "dummy"]]
# Gate nets, kinds and unit widths (None for any) of the interdigitated current-mirror rows. The four-unit
# icmp devices get a row of their own, so that each row's dummies have its units' size.
MIRRORS = [("icmp", "nmos", 1.0), ("icmp", "nmos", 4.0), ("pgate", "pmos", None)]
TRIM = ["XTRIM", "XTG"]      # name prefixes of the trim group
SWITCH = re.compile(r"XTG(\d+)_(\d+)[NP]$")


def tree_order(device):
    """Switch k_i after the last tap of its input subtree, so that every level node stays local."""
    found = SWITCH.match(device["name"])
    if not found:
        return (0, 0)
    level, index = int(found.group(1)), int(found.group(2))
    return ((index + 1) * 2 ** (level - 1), level)


# FLOOR PLAN (um)
ROW_WIDTH = 80.0       # other devices wrap at this width
DEVICE_GAP = 0.4       # between generated device outlines
RING_CLEAR = 0.35      # device outline or via pad to the inner edge of the row's tap ring
TAP = 0.17             # ring tap width of the kit's ring helpers
IMPLANT = 0.125
WELL = 0.18
VIA_RISE = 0.35        # source/drain via above the diffusion
GATE_DROP = 0.3        # gate via below its contact
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.5     # as wide as a via pad, so that pads leave no notches
TRACK_GAP = 0.45
RISER = 0.2
CHANNEL_CLEAR = 0.8    # well or implant edge to the nearest track
SPINE_PITCH = 0.9
SPINE_WIDTH = 0.3
CAP_GAP = 2.5          # between capacitor plates
CAP_DROP = 1.6         # bottom plate edge to the via3 below it (capm.2b_a, capm.11)
CAP_MAX = 30.0         # largest side the generator draws
SHORT_FINGER = 0.25    # at this length and below, the generator puts every other gate contact on top
NETLIST = os.path.join(ROOT, "cells", "pg_comp.spice")
FOLDER = os.path.join(BUILD, "devices", "pg_comp")


# NETLIST

def parse(path):
    """Ports and device lines of the subcircuit: name, nets, model, parameters."""
    lines, ports, devices = [], [], []
    for raw in open(path):
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            at = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            values = dict(word.split("=") for word in words[at + 1:] if "=" in word)
            devices.append({"name": words[0], "nets": words[1:at], "model": words[at],
                            "w": float(values["w"]), "l": float(values["l"]), "nf": int(values.get("nf", 1))})
    return ports, devices


def kind(device):
    for word, found in (("cap_mim_m3", "cap"), ("pfet_01v8", "pmos"), ("nfet_01v8", "nmos")):
        if word in device["model"]:
            return found
    sys.exit(f"{device['name']}: no placement for {device['model']}")


# GROUPS

def take(devices, used, token):
    """The device that a group's token names, or None once every such device is placed."""
    pattern = re.compile(re.escape(token) + r"\d+$")
    for device in devices:
        if device["name"] not in used and pattern.match(device["name"]):
            used.add(device["name"])
            return device
    return None


def units_from_order(devices, used, order):
    """Rows of units from a written order; a device's own name splits it, a prefix takes the next unit."""
    by_name = {device["name"]: device for device in devices}
    rows = []
    for row in order:
        current = []
        for token in row:
            if token == "dummy":
                current.append("dummy")
            elif token in by_name:
                current.append(by_name[token])
                used.add(token)
            else:
                device = take(devices, used, token)
                if device is not None:
                    current.append(device)
        rows.append(current)
    counts = Counter(item["name"] for row in rows for item in row if item != "dummy")
    return expand(rows, counts)


def expand(rows, counts):
    """Split devices into their parts and give dummies the size of the row's first part."""
    result = []
    for row in rows:
        parts = []
        for item in row:
            if item != "dummy":
                share = counts[item["name"]]
                if item["nf"] % share and item["nf"] > 1:
                    sys.exit(f"{item['name']}: nf={item['nf']} does not split into {share} parts")
                parts.append(dict(item, w=item["w"] / share, nf=max(item["nf"] // share, 1)))
            else:
                parts.append("dummy")
        sample = next((part for part in parts if part != "dummy"), None)
        if sample is None:
            continue
        rail = "vout" if kind(sample) == "pmos" else "gnd"
        result.append([dict(sample, name="dummy", nets=[rail] * 4) if part == "dummy" else part
                       for part in parts])
    return result


def interdigitate(devices, used, gate, wanted, width):
    """Every MOS of this kind and width with this gate net, spread evenly by drain net, between two dummies."""
    members = [device for device in devices if device["name"] not in used and kind(device) == wanted
               and device["nets"][1] == gate and (width is None or device["w"] == width)]
    if not members:
        return []
    by_drain = {}
    for device in members:
        by_drain.setdefault(device["nets"][0], []).append(device)
        used.add(device["name"])
    # Each drain net's k-th unit sits at (k + 1/2)/n of the row, so every net is centred; ties swap
    # order in the right half, so that nets of equal count share their centroid.
    slots = sorted(((k + 0.5) / len(group), index if (k + 0.5) / len(group) < 0.5 else -index, device["name"],
                    device) for index, group in enumerate(by_drain.values()) for k, device in enumerate(group))
    order = [device for *_, device in slots]
    # A long row folds in two; the order is mirror-symmetric, so the halves stacked are point-symmetric.
    span = sum(device["nf"] * (device["l"] + 1.2) + DEVICE_GAP for device in order)
    halves = [order[:len(order) // 2], order[len(order) // 2:]] if span > ROW_WIDTH else [order]
    return expand([["dummy"] + half + ["dummy"] for half in halves], {device["name"]: 1 for device in members})


def wrap(devices, width, cells, pitch=None):
    """Devices in netlist order, one row after another up to the row width."""
    rows, current, used = [], [], 0.0
    for device in devices:
        (left, _), (right, _) = outline(cells[cell_name(device)])
        size = pitch or right - left + DEVICE_GAP
        if current and used + size > width:
            rows.append(current)
            current, used = [], 0.0
        current.append(device)
        used += size
    if current:
        rows.append(current)
    return rows


# DEVICES

def cap_split(device):
    """A plate side over the generator's limit is drawn as equal parallel units."""
    count = max(math.ceil(device["w"] / CAP_MAX), math.ceil(device["l"] / CAP_MAX))
    return count, round(device["w"] / count, 2), round(device["l"] / count, 2)


def cell_name(device):
    if kind(device) == "cap":
        _, w, l = cap_split(device)
        key = f"{device['model'][14:]}_w{w:g}_l{l:g}"
    else:
        key = f"{device['model'][14:]}_w{device['w'] / device['nf']:g}_l{device['l']:g}_nf{device['nf']}"
    return "pg_comp_" + key.replace(".", "p")


def generate(units):
    """Each distinct size from Magic's generator, without its own guard ring."""
    # The gate contact is drawn below the fingers only, so that the source/drain vias can go above.
    wanted = {}
    for device in units:
        if kind(device) == "cap":
            _, w, l = cap_split(device)
            wanted[cell_name(device)] = (device["model"], f"w {w} l {l}")
        else:
            finger = round(device["w"] / device["nf"], 3)
            wanted[cell_name(device)] = (device["model"], f"w {finger} l {device['l']} nf {device['nf']} "
                                                          "guard 0 topc 0 botc 1")
    return kit.generate(wanted, FOLDER)


def outline(cell):
    return cell.bounding_box()


def terminals(cell):
    """Source/drain strips (x, top), the span of the gate contacts (left, right, bottom) and the diffusion."""
    (left, bottom), (right, top) = max(shapes(cell, "diff"), key=lambda box: box[1][1] - box[0][1])
    strips, pads = [], []
    for (x0, y0), (x1, y1) in shapes(cell, "met1"):
        if y0 < top and y1 > bottom and left <= x0 and x1 <= right:
            strips.append(((x0 + x1) / 2, y1))
        elif y1 <= bottom:
            pads.append((x0, y0, x1, y1))
        else:
            sys.exit(f"{cell.name}: a gate contact above the fingers would meet the source/drain vias")
    gate = (min(pad[0] for pad in pads), max(pad[2] for pad in pads), min(pad[1] for pad in pads))
    return sorted(strips), gate, (bottom, top)


# ROWS
# A row is laid out in its own frame first (MOS diffusion bottoms or capacitor plates on y = 0), so that
# the riser positions are known before the channels between rows are packed.

def mos_row(cells, row, kind_of_row, pitch=None):
    """Units left to right (centred on a common pitch if given); gate vias below, source/drain vias above,
    one ring tie above its top left."""
    placed, below, above, x = [], [], [], 0.0
    low, high = 0.0, 0.0
    for device in row:
        cell = cells[cell_name(device)]
        (left, bottom_edge), (right, top_edge) = outline(cell)
        strips, gate, (bottom, top) = terminals(cell)
        slot = pitch or right - left + DEVICE_GAP
        dx, dy = snap(x + (slot - DEVICE_GAP - right + left) / 2 - left), -bottom
        x += slot
        placed.append((cell, dx, dy))
        gate_y = gate[2] + dy - GATE_DROP
        below.append((device["nets"][1], snap(dx + (gate[0] + gate[1]) / 2), gate_y,
                      (dx + gate[0], dx + gate[1], gate[2] + dy)))
        for index, (strip_x, strip_top) in enumerate(strips):
            net = device["nets"][2] if index % 2 == 0 else device["nets"][0]
            above.append((net, dx + strip_x, strip_top + dy + VIA_RISE, strip_top + dy))
        low = min(low, bottom_edge + dy, gate_y - 0.16)
        high = max(high, top_edge + dy, top - bottom + VIA_RISE + 0.16)
    inner = (-RING_CLEAR - 0.5, low - RING_CLEAR, x - DEVICE_GAP + RING_CLEAR, high + RING_CLEAR)
    outer = (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)
    bulk = {device["nets"][3] for device in row}
    if len(bulk) != 1:
        sys.exit(f"row of {row[0]['name']}: bulks {sorted(bulk)} on one ring")
    tie = (outer[0] + 0.3, outer[3] - TAP / 2)
    above.append((bulk.pop(), tie[0], tie[1], None))
    margin = IMPLANT + (WELL if kind_of_row == "pmos" else 0)
    return {"kind": kind_of_row, "placed": placed, "below": below, "above": above, "ring": outer,
            "low": outer[1] - margin, "high": outer[3] + margin}


def cap_row(cells, caps):
    """Capacitors left to right, a split one as a square block of units joined plate to plate on met4;
    the bottom unit of every column brings both plates down on met4 straps to stacked vias below the row."""
    placed, below, links, x, high = [], [], [], 0.0, 0.0
    for device in caps:
        count, _, _ = cap_split(device)
        cell = cells[cell_name(device)]
        (left, bottom), (right, top) = outline(cell)
        plates = sorted(shapes(cell, "met4"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        top_plate, bottom_strip = plates[-1], plates[0]
        straps = ((device["nets"][0], top_plate[0][0] + 0.6, top_plate), (device["nets"][1],
                  (bottom_strip[0][0] + bottom_strip[1][0]) / 2, bottom_strip))
        step = top - bottom + CAP_GAP
        for _ in range(count):
            dx = x - left
            for level in range(count):
                dy = level * step - bottom
                placed.append((cell, dx, dy))
                high = max(high, dy + top)
                for net, strap_x, plate in straps:
                    if level == 0:
                        below.append((net, dx + strap_x, -CAP_DROP - 0.6, dy + plate[0][1]))
                    else:
                        links.append((dx + strap_x, dy - step + plate[1][1], dy + plate[0][1]))
            x += right - left + CAP_GAP
    return {"kind": "cap", "placed": placed, "below": below, "above": [], "links": links,
            "low": -CAP_DROP - 0.85, "high": high}


def draw_mos_row(top, row, shift):
    for cell, dx, dy in row["placed"]:
        top.add(gdstk.Reference(cell, (dx, dy + shift)))
    # A multi-finger gate has a contact per finger, joined by a bar that carries the via.
    for net, x, y, (left, right, pad) in row["below"]:
        rect(top, "met1", left, pad + shift, right, pad + shift + 0.23)
        rect(top, "met1", x - 0.13, y + shift, x + 0.13, pad + shift + 0.05)
        via1(top, x, y + shift)
    for net, x, y, strip in row["above"]:
        if strip is not None:
            rect(top, "met1", x - 0.13, strip + shift - 0.05, x + 0.13, y + shift)
        else:
            rect(top, "mcon", x - 0.085, y + shift - 0.085, x + 0.085, y + shift + 0.085)
        via1(top, x, y + shift)


def draw_cap_row(top, row, shift):
    for cell, dx, dy in row["placed"]:
        top.add(gdstk.Reference(cell, (dx, dy + shift)))
    for net, x, y, strap in row["below"]:
        drop = shift - CAP_DROP
        rect(top, "met4", x - 0.3, drop - 0.25, x + 0.3, strap + shift + 0.3)
        via3(top, x, drop)
        rect(top, "met3", x - 0.25, drop - 0.85, x + 0.25, drop)
        via2(top, x, drop - 0.6)
    for x, low, high in row["links"]:
        rect(top, "met4", x - 0.3, low + shift - 0.3, x + 0.3, high + shift + 0.3)


def snap(value):
    return round(value / 0.005) * 0.005


# CHANNELS
# Each row has a channel of met3 tracks below it for its gates (or plates) and one above it for its
# source/drain strips and ring, reached by met2 risers. Nets in several channels meet on met4 spines.

def spine_lanes(channels):
    """x of a spine for every net in more than one channel, near the median of its risers."""
    found = {}
    for index, channel in enumerate(channels):
        for net, x, _, _ in channel:
            found.setdefault(net, {}).setdefault(index, []).append(x)
    placed, lanes = [], {}
    spans = {net: (min(seen), max(seen)) for net, seen in found.items() if len(seen) > 1}
    for net in sorted(spans, key=lambda net: spans[net][0] - spans[net][1]):
        low, high = spans[net]
        wanted = snap(median(x for xs in found[net].values() for x in xs))
        for step in range(1000):
            x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if all(abs(x - other) >= SPINE_PITCH - 1e-6 or high < other_low or low > other_high
                   for other, other_low, other_high in placed):
                break
        placed.append((x, low, high))
        lanes[net] = x
    return lanes


def pack(channel, lanes):
    """Left-edge packing of each net's interval into the fewest tracks: net -> (track, left, right)."""
    xs = {}
    for net, x, _, _ in channel:
        xs.setdefault(net, []).append(x)
    for net in xs:
        if net in lanes:
            xs[net].append(lanes[net])
    intervals = sorted((min(values) - 0.25, max(values) + 0.25, net) for net, values in xs.items())
    ends, result = [], {}
    for left, right, net in intervals:
        track = next((k for k, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
        if track == len(ends):
            ends.append(right)
        ends[track] = right
        result[net] = (track, left, right)
    return result, len(ends)


def draw(cells, rows, caps, ports):
    top = gdstk.Cell("pg_comp")
    laid = [mos_row(cells, row, kind_of_row, pitch) for kind_of_row, row, pitch in rows]
    if caps:
        laid.append(cap_row(cells, caps))
    channels = []
    for row in laid:
        channels += [row["below"]] + ([row["above"]] if row["kind"] != "cap" else [])
    lanes = spine_lanes(channels)
    packed = [pack(channel, lanes) for channel in channels]

    # STACK
    y, heights, shifts, index = 0.0, [], [], 0
    for row in laid:
        tracks, count = packed[index]
        base = y + 0.5
        heights.append(base)
        channel_top = base + max(count - 1, 0) * TRACK_PITCH + 0.25
        shift = channel_top + CHANNEL_CLEAR - row["low"]
        shifts.append(shift)
        index += 1
        if row["kind"] == "cap":
            break
        tracks, count = packed[index]
        base = shift + row["high"] + CHANNEL_CLEAR
        heights.append(base)
        y = base + max(count - 1, 0) * TRACK_PITCH + 0.25 + 0.5
        index += 1

    # RINGS
    # The kit's ring helpers take the tap's centre line.
    boxes = {}
    for index, (row, shift) in enumerate(zip(laid, shifts)):
        if row["kind"] != "cap":
            x0, y0, x1, y1 = row["ring"]
            box = (snap(x0 + TAP / 2), snap(y0 + shift + TAP / 2), snap(x1 - TAP / 2), snap(y1 + shift - TAP / 2))
            boxes[f"pg_comp_ring{index}"] = ("nwell" if row["kind"] == "pmos" else "substrate", box)
    for cell in kit.rings(boxes, FOLDER).values():
        top.add(gdstk.Reference(cell))

    # DEVICES
    ends = []
    for row, shift in zip(laid, shifts):
        if row["kind"] == "cap":
            draw_cap_row(top, row, shift)
            ends.append([(net, x, y + shift) for net, x, y, _ in row["below"]])
        else:
            draw_mos_row(top, row, shift)
            ends.append([(net, x, y + shift) for net, x, y, _ in row["below"]])
            ends.append([(net, x, y + shift) for net, x, y, _ in row["above"]])

    # RISERS AND TRACKS
    track_y = {}
    for index, ((tracks, _), channel_ends) in enumerate(zip(packed, ends)):
        for net, (track, left, right) in tracks.items():
            level = heights[index] + track * TRACK_PITCH
            track_y.setdefault(net, []).append((level, left, right))
            rect(top, "met3", left, level - TRACK_WIDTH / 2, right, level + TRACK_WIDTH / 2)
        for net, x, y in channel_ends:
            level = heights[index] + tracks[net][0] * TRACK_PITCH
            rect(top, "met2", x - RISER / 2, min(y, level), x + RISER / 2, max(y, level))
            via2(top, x, level)

    # SPINES
    for net, x in lanes.items():
        levels = [level for level, _, _ in track_y[net]]
        rect(top, "met4", x - SPINE_WIDTH / 2, min(levels) - 0.25, x + SPINE_WIDTH / 2, max(levels) + 0.25)
        for level in levels:
            via3(top, x, level)

    # LABELS
    # Inner nets are labelled too, so that the simulated extraction keeps the names that benches preset.
    missing = [port for port in ports if port not in track_y]
    if missing:
        sys.exit(f"ports {', '.join(missing)} reach no device")
    for net, found in track_y.items():
        if net in lanes:
            levels = [level for level, _, _ in found]
            label(top, "met4", net, lanes[net], (min(levels) + max(levels)) / 2)
        else:
            level, left, right = found[0]
            label(top, "met3", net, (left + right) / 2, level)
    return top


def unfold(devices):
    """Short multi-finger devices as single fingers, since their gate contacts alternate top and bottom."""
    result = []
    for device in devices:
        if kind(device) != "cap" and device["nf"] > 1 and device["l"] <= SHORT_FINGER:
            result += [dict(device, w=device["w"] / device["nf"], nf=1)] * device["nf"]
        else:
            result.append(device)
    return result


def plan(devices):
    """Rows bottom up: trim tree, written groups, mirrors, the rest in netlist order; then capacitors."""
    used = set()
    trim = sorted(unfold(device for device in devices if device["name"].startswith(tuple(TRIM))), key=tree_order)
    used.update(device["name"] for device in trim)
    matched = [units_from_order(devices, used, order) for order in (PAIR, LOAD, FAST_START, FAST_FALL, BROWN_OUT)]
    mirrors = [interdigitate(devices, used, *mirror) for mirror in MIRRORS]
    rest = unfold(device for device in devices if device["name"] not in used)
    caps = [device for device in rest if kind(device) == "cap"]
    return trim, matched + mirrors, rest, caps


def main():
    ports, devices = parse(sys.argv[1] if len(sys.argv) > 1 else NETLIST)
    trim, groups, rest, caps = plan(devices)
    loose = [device for device in trim + rest if kind(device) != "cap"]
    fixed = [unit for group in groups for row in group for unit in row]
    cells = generate(loose + fixed + caps)
    # The trim rows share one pitch, so that each switch's NMOS sits under its PMOS.
    pitch = max((outline(cells[cell_name(device)])[1][0] - outline(cells[cell_name(device)])[0][0]
                 for device in trim), default=0.0) + DEVICE_GAP
    rows = []
    for wanted in ("nmos", "pmos"):
        group = [device for device in trim if kind(device) == wanted]
        rows += [(wanted, row, pitch) for row in wrap(group, ROW_WIDTH, cells, pitch)]
    for group in groups:
        rows += [(kind(row[0]), row, None) for row in group]
    for wanted in ("nmos", "pmos"):
        for bulk in dict.fromkeys(device["nets"][3] for device in rest if kind(device) == wanted):
            group = [device for device in rest if kind(device) == wanted and device["nets"][3] == bulk]
            rows += [(wanted, row, None) for row in wrap(group, ROW_WIDTH, cells)]
    kit.write(draw(cells, rows, caps, ports), "pg_comp")


if __name__ == "__main__":
    main()
