#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP = (65, 20), (65, 44)
POLY, POLY_RES, LICON, NPC, RPM = (66, 20), (66, 13), (66, 44), (95, 20), (86, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON = (67, 20), (67, 44)
MET1, MET1_RES, VIA1 = (68, 20), (68, 13), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
VIA4, MET5 = (71, 44), (72, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# contact rule of the pad resistors: licon 0.17 at 0.34 pitch, 0.08 poly round, 152 ohm each
LICON_OHMS = 152.0
# Rows of a head are 0.2 um apart, not 0.17: Magic then keeps each row as its own contact and extracts the poly
# between them as a ladder, where a merged array is one contact at its centre (1.03 ohm against 0.61 ohm for a
# head of three rows on a 40 um bar).
ROW_PITCH = 0.37
CUTS = {MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2), VIA4: (0.8, 0.8)}
METALS = [LI, MET1, MET2, MET3, MET4, MET5]
UP = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3, MET4: VIA4}
ENCLOSURE = {MCON: 0.1, VIA1: 0.1, VIA2: 0.1, VIA3: 0.1, VIA4: 0.32}

DEVICES = {DIFF, POLY_RES, CAPM}

GRID = 0.005
SEGMENT_GAP = 0.5
DNW_SPACE = 6.4
HIPO_PITCH = 2.4
BUS_WIDTH, BUS_PITCH = 1.2, 2.4
STRAP_WIDTH = 2.0


# netlist

def read_subcircuits(names):
    found = {}
    for name in names:
        text = (SPICE / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                plain = [word for word in words[2:] if "=" not in word]
                current = found[words[1].lower()] = {"ports": plain, "defaults": assignments(words[2:]), "elements": {}, "params": {}}
            elif words[0].lower() == ".ends":
                current = None
            elif words[0].lower() == ".param" and current is not None:
                current["params"].update((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
            elif current is not None and not words[0].startswith("."):
                plain = [word for word in words[1:] if "=" not in word]
                current["elements"][words[0].lower()] = {"nodes": plain[:-1], "model": plain[-1].lower(), "values": assignments(words[1:])}
    return found


def assignments(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def evaluate(text, scope):
    text = text.strip("{}'\"")
    for suffix, scale in (("u", 1.0), ("f", 1e-15), ("k", 1e3), ("m", 1e-3)):
        if re.fullmatch(rf"[\d.]+(e-?\d+)?{suffix}", text):
            return float(text[:-1]) * scale
    return float(eval(text, {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt}, scope))


class Instance:
    """An instance's elements with their sizes worked out, as a dict of dicts."""

    def __init__(self, circuits, model, given):
        circuit = circuits[model]
        scope = {key: evaluate(value, {}) for key, value in circuit["defaults"].items()}
        scope.update(given)
        for key, value in circuit["params"].items():
            scope[key] = evaluate(value, scope)
        self.scope = scope
        self.elements = {}
        for name, element in circuit["elements"].items():
            values = {key: evaluate(value, scope) for key, value in element["values"].items()}
            self.elements[name] = dict(values, model=element["model"], nodes=element["nodes"])

    def __getitem__(self, name):
        return self.elements[name]


def core_instances():
    circuits = read_subcircuits(["core", "pad_t", "pad_pi", "arm", "sw"])
    found = {}
    for name, element in circuits["core"]["elements"].items():
        if element["model"] in circuits:
            given = {key: evaluate(value, {}) for key, value in element["values"].items()}
            found[name] = (element["model"], element["nodes"], Instance(circuits, element["model"], given), circuits)
        elif "res_high_po" in element["model"]:
            found[name] = ("bleed", element["nodes"], {key: evaluate(value, {}) for key, value in element["values"].items()}, None)
    return found


def switch_sizes(circuits, element):
    return Instance(circuits, "sw", {"w": element["w"], "nf": element["nf"]})


WARNED = set()


def contact_rows(name, width, ohms):
    per_row = math.floor((width - 0.17 - 2 * 0.08) / 0.34) + 1
    if ohms is None:
        if name not in WARNED:
            print(f"core.py: {name} gives no r, so it gets one contact row", file=sys.stderr)
            WARNED.add(name)
        return per_row, 1
    rows = round(2 * LICON_OHMS / (per_row * ohms))
    if rows not in (1, 2, 3) or abs(2 * LICON_OHMS / (per_row * rows) / ohms - 1) > 0.02:
        sys.exit(f"core.py: {name} has r = {ohms:g} ohm, which fits no head of 1, 2 or 3 rows of {per_row} contacts")
    return per_row, rows


# drawing

def snap(value):
    """Half a grid step always rounds up, so that edges that share a fraction keep their distance exactly."""
    return round(math.floor(value / GRID + 0.5 + 1e-6) * GRID, 3)


class Frame:
    """Places local coordinates: shifted by (x, y) and mirrored where sx or sy is -1.
    Device shapes drawn into the core grow the box of the instance named by Frame.owner."""

    owner = None
    boxes = {}

    def __init__(self, cell, x=0.0, y=0.0, sx=1, sy=1, swap=False):
        self.cell, self.x, self.y, self.sx, self.sy, self.swap = cell, snap(x), snap(y), sx, sy, swap

    def at(self, x, y):
        if self.swap:
            x, y = y, x
        return self.x + self.sx * x, self.y + self.sy * y

    def moved(self, x, y, sx=1, sy=1):
        ox, oy = self.at(x, y)
        return Frame(self.cell, ox, oy, self.sx * sx, self.sy * sy, self.swap)

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        box = (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))
        if box[2] > box[0] and box[3] > box[1]:
            self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
            if layer in DEVICES and Frame.owner and self.cell.name == "core":
                old = Frame.boxes.get(Frame.owner, box)
                Frame.boxes[Frame.owner] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
        return box

    def label(self, layer, text, x, y):
        gx, gy = self.at(x, y)
        self.cell.add(gdstk.Label(text, (snap(gx), snap(gy)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def cuts(self, cut, x0, y0, x1, y1, centred=False, groups=0):
        """Cuts inside a box: centred, or on one lattice for the whole core so that arrays drawn over each other coincide."""
        size, space = CUTS[cut]
        pitch = size + space
        if x1 - x0 < size or y1 - y0 < size:
            return
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        left, bottom, right, top = min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

        def places(low, high):
            if centred:
                count = math.floor((high - low - size) / pitch + 1e-9) + 1
                return [(low + high - (count - 1) * pitch - size) / 2 + i * pitch for i in range(max(count, 0))]
            return [i * pitch for i in range(math.ceil(low / pitch - 1e-9), math.floor((high - size) / pitch + 1e-9) + 1)]

        for i, x in enumerate(places(left, right)):
            for j, y in enumerate(places(bottom, top)):
                if groups and (i % groups == groups - 1 or j % groups == groups - 1):
                    continue
                x, y = snap(x), snap(y)
                self.cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)), layer=cut[0], datatype=cut[1]))

    def via(self, lower, upper, x0, y0, x1, y1):
        """Metals lower to upper over a box, joined by cut arrays that keep 0.1 um of every metal round them."""
        start, end = METALS.index(lower), METALS.index(upper)
        for metal in METALS[start:end + 1]:
            self.rect(metal, x0, y0, x1, y1)
        for metal in METALS[start:end]:
            margin = ENCLOSURE[UP[metal]]
            self.cuts(UP[metal], x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def ring(frame, layer, x0, y0, x1, y1, width):
    frame.rect(layer, x0, y0, x1, y0 + width)
    frame.rect(layer, x0, y1 - width, x1, y1)
    frame.rect(layer, x0, y0, x0 + width, y1)
    frame.rect(layer, x1 - width, y0, x1, y1)


def tap_ring(frame, implant, x0, y0, x1, y1):
    """A tap ring of 0.29 um with contacts and li along it; (x0, y0, x1, y1) is its inner edge."""
    width = 0.29
    ring(frame, TAP, x0 - width, y0 - width, x1 + width, y1 + width, width)
    ring(frame, implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y1 + width + 0.125, width + 0.25)
    ring(frame, LI, x0 - width + 0.06, y0 - width + 0.06, x1 + width - 0.06, y1 + width - 0.06, 0.17)
    centre = width / 2
    for along, (a, b) in (("x", (x0 + 0.2, x1 - 0.2)), ("y", (y0 + 0.2, y1 - 0.2))):
        count = math.floor((b - a - 0.17) / 0.34) + 1
        start = (a + b - (count - 1) * 0.34 - 0.17) / 2
        for i in range(count):
            p = start + i * 0.34
            if along == "x":
                for y in (y0 - centre, y1 + centre):
                    frame.rect(LICON, p, y - 0.085, p + 0.17, y + 0.085)
            else:
                for x in (x0 - centre, x1 + centre):
                    frame.rect(LICON, x - 0.085, p, x + 0.085, p + 0.17)


class Switch:
    """The switch cell in a frame whose -y side faces the RF line. Its drain bus is on the left, its source bus on the right,
    and the gate, p-well and deep n-well leave upwards."""

    PITCH = 0.44
    COVER = 0.7

    def __init__(self, sizes, feed=(False, False), widen=0.0):
        self.sizes = sizes
        self.feed, self.widen = feed, widen
        self.finger = sizes.scope["w"] / sizes.scope["nf"]
        self.nf = round(sizes.scope["nf"])
        self.active = self.nf * self.PITCH + 0.29
        finger, active = self.finger, self.active
        self.tap_inner = (-0.6, -0.6, finger + 1.1, active + 1.2)
        self.well_inner = (-1.39, -1.39, finger + 1.89, active + 1.99)
        self.well_outer = (-2.82, -2.82, finger + 3.32, active + 3.42)
        self.drain_x = (-2.6, -0.4)
        self.source_x = (finger + 0.9, finger + 3.1)
        self.exits = {"well": 0.685, "tub": 2.085, "gate": finger + 0.45}
        self.width = self.well_outer[2] - self.well_outer[0]
        self.height = self.well_outer[3] - self.well_outer[1]

    def draw(self, frame):
        finger, active, nf = self.finger, self.active, self.nf
        frame.rect(DIFF, 0, 0, finger, active)
        frame.rect(NSDM, -0.125, -0.125, finger + 0.125, active + 0.125)

        # gates and their bar
        for j in range(nf):
            y = 0.29 + j * self.PITCH
            frame.rect(POLY, -0.13, y, finger + 0.3, y + 0.15)
        frame.rect(POLY, finger + 0.25, 0.29, finger + 0.65, active + 0.75)
        frame.rect(NPC, finger + 0.265, 0.3, finger + 0.635, active + 0.72)
        count = math.floor((active + 0.5 - 0.4 - 0.17) / 0.34) + 1
        for i in range(count):
            y = 0.4 + i * 0.34
            frame.rect(LICON, finger + 0.365, y, finger + 0.535, y + 0.17)
        frame.rect(LI, finger + 0.365, 0.32, finger + 0.535, active + 0.67)
        frame.rect(MCON, finger + 0.365, active + 0.45, finger + 0.535, active + 0.62)

        # source and drain fingers
        across = math.floor((finger - 0.17 - 0.12) / 0.34) + 1
        left = (finger - (across - 1) * 0.34 - 0.17) / 2
        mcons = math.floor(((across - 1) * 0.34 + 0.16 - 0.17) / 0.36) + 1
        mcon_left = (finger - (mcons - 1) * 0.36 - 0.17) / 2
        # Each strip's mcons stop short of the far bus, so that drain and source met1 run side by side over less of
        # the finger. In a Magic extraction of a lone 500 um cell this took its drain-source capacitance from 81 to
        # 56 fF for 0.12 ohm more.
        reach = max(1, round(mcons * self.COVER))
        for i in range(nf + 1):
            y = i * self.PITCH + 0.06
            for k in range(across):
                frame.rect(LICON, left + k * 0.34, y, left + k * 0.34 + 0.17, y + 0.17)
            frame.rect(LI, left - 0.08, y, left + (across - 1) * 0.34 + 0.25, y + 0.17)
            chosen = range(reach) if i % 2 else range(mcons - reach, mcons)
            for k in chosen:
                frame.rect(MCON, mcon_left + k * 0.36, y, mcon_left + k * 0.36 + 0.17, y + 0.17)
            first, last = mcon_left + chosen[0] * 0.36 - 0.06, mcon_left + chosen[-1] * 0.36 + 0.23
            if i % 2:
                frame.rect(MET1, self.drain_x[0], y - 0.03, last, y + 0.2)
            else:
                frame.rect(MET1, first, y - 0.03, self.source_x[1], y + 0.2)

        # drain and source buses, strapped on met2 and met3 over the device
        # A fed bus takes its strap down to the foot of the met1 bus, where the feed line lands on met2, and a wide one
        # grows outward on met2 and met3 only, so that it never reaches a strap marker on met1.
        top_drain = (nf - 1 + nf % 2) * self.PITCH + 0.26
        top_source = (nf - nf % 2) * self.PITCH + 0.26
        for x0, x1, top, feed, side in ((*self.drain_x, top_drain, self.feed[0], -1), (*self.source_x, top_source, self.feed[1], 1)):
            bottom = -4.0 if feed else 0.0
            outer = (x0 - self.widen, x1) if side < 0 else (x0, x1 + self.widen)
            frame.rect(MET1, x0, -4.0, x1, top)
            frame.rect(MET2, outer[0], bottom, outer[1], top)
            frame.rect(MET3, outer[0], bottom, outer[1], top)
            frame.cuts(VIA1, x0 + 0.1, bottom + 0.1, x1 - 0.1, top - 0.1, groups=3)
            frame.cuts(VIA2, outer[0] + 0.1, bottom + 0.1, outer[1] - 0.1, top - 0.1, groups=3)

        # p-well ring and deep n-well with its n-well ring
        tap_ring(frame, PSDM, *self.tap_inner)
        x0, y0, x1, y1 = self.well_inner
        ring(frame, NWELL, *self.well_outer, 1.43)
        frame.rect(DNWELL, x0 - 1.03, y0 - 1.03, x1 + 1.03, y1 + 1.03)
        tap_ring(frame, NSDM, x0 - 0.57, y0 - 0.57, x1 + 0.57, y1 + 0.57)

        # exits: p-well tap, deep n-well tap and gate, each on met1 going up
        top = self.well_outer[3]
        ring_y = self.tap_inner[3] + 0.145
        frame.rect(MCON, 0.6, ring_y - 0.085, 0.77, ring_y + 0.085)
        frame.rect(MET1, 0.535, ring_y - 0.145, 0.835, top + 1.0)
        tub_y = self.well_inner[3] + 0.715
        frame.rect(MCON, 2.0, tub_y - 0.085, 2.17, tub_y + 0.085)
        frame.rect(MET1, 1.935, tub_y - 0.145, 2.235, top + 1.0)
        frame.rect(MET1, finger + 0.3, active + 0.39, finger + 0.6, top + 1.0)
        return top + 1.0


def high_po(frame, x, y, width, length):
    """A vertical res_high_po whose lower poly end is at (x, y); gives the top of its poly."""
    half, head = width / 2, 2.08
    top = y + 2 * head + length
    frame.rect(POLY, x - half, y, x + half, top)
    frame.rect(POLY_RES, x - half, y + head, x + half, top - head)
    frame.rect(RPM, x - max(half + 0.2, 0.635), y - 0.2, x + max(half + 0.2, 0.635), top + 0.2)
    frame.rect(PSDM, x - half - 0.11, y - 0.11, x + half + 0.11, top + 0.11)
    frame.rect(NPC, x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    slots = max(1, math.floor((width - 0.69) / 0.52) + 1)
    first, last = -half + 0.345, half - 0.345
    for y0, y1 in ((y + 0.08, y + head), (top - head, top - 0.08)):
        for k in range(slots):
            centre = (first + last) / 2 if slots == 1 else first + k * (last - first) / (slots - 1)
            frame.rect(LICON, x + centre - 0.095, y0, x + centre + 0.095, y1)
        frame.rect(LI, x - half, y0 - 0.08 if y0 > y + 1 else y, x + half, y1 + 0.08 if y1 < top - 1 else top)
        frame.cuts(MCON, x - half + 0.08, y0 + 0.02, x + half - 0.08, y1 - 0.02, centred=True)
        frame.rect(MET1, x - half + 0.05, y0 - 0.05, x + half - 0.05, y1 + 0.05)
    return top


def per_row(width):
    return math.floor((width - 0.17 - 2 * 0.08) / 0.34) + 1


def segments(width):
    """Parallel unit segments of at least 4.4 um whose contacts add up to the whole bar's within 2 %."""
    return max(k for k in range(1, max(1, int(width / 4.4)) + 1) if abs(k * per_row(width / k) / per_row(width) - 1) <= 0.02)


def bar_half(width):
    """Half the height of a bar's segments with a dummy strip at each end."""
    count = segments(width)
    return (width + (count - 1) * SEGMENT_GAP) / 2 + SEGMENT_GAP + min(width / count, 1.0)


def poly_bar(frame, x0, y0, width, length, rows):
    """A res_generic_po along x from x0, centred on y0, as unit segments with a dummy strip at each end;
    gives the x extents of both heads' contact rows, the length and the y extent of the contacts."""
    count = segments(width)
    unit = width / count
    head = (rows - 1) * ROW_PITCH + 0.17 + 2 * 0.08
    first = y0 - (width + (count - 1) * SEGMENT_GAP) / 2
    dummy = min(unit, 1.0)
    frame.rect(POLY, x0, first - SEGMENT_GAP - dummy, x0 + 2 * head + length, first - SEGMENT_GAP)
    frame.rect(POLY, x0, 2 * y0 - first + SEGMENT_GAP, x0 + 2 * head + length, 2 * y0 - first + SEGMENT_GAP + dummy)
    heads = [(x0 + 0.08, x0 + 0.08 + (rows - 1) * ROW_PITCH + 0.17), (x0 + head + length + 0.08, x0 + head + length + 0.08 + (rows - 1) * ROW_PITCH + 0.17)]
    for i in range(count):
        low = first + i * (unit + SEGMENT_GAP)
        frame.rect(POLY, x0, low, x0 + 2 * head + length, low + unit)
        frame.rect(POLY_RES, x0 + head, low, x0 + head + length, low + unit)
        bottom = low + unit / 2 - (per_row(unit) - 1) * 0.34 / 2 - 0.085
        for start, _ in heads:
            for r in range(rows):
                for k in range(per_row(unit)):
                    frame.rect(LICON, start + r * ROW_PITCH, bottom + k * 0.34, start + r * ROW_PITCH + 0.17, bottom + k * 0.34 + 0.17)
            frame.rect(NPC, start - 0.1, bottom - 0.1, start + (rows - 1) * ROW_PITCH + 0.27, bottom + (per_row(unit) - 1) * 0.34 + 0.27)
    return heads, 2 * head + length, (first + unit / 2 - (per_row(unit) - 1) * 0.34 / 2 - 0.085, y0 + (y0 - first) - unit / 2 + (per_row(unit) - 1) * 0.34 / 2 + 0.085)


def head_contact(frame, x0, x1, y0, y1, outward):
    """li, mcon and met1 over a head's contact rows, spread outward (away from the body) by that many um."""
    a, b = (x0 - outward, x1) if outward > 0 else (x0, x1 - outward)
    frame.rect(LI, a, y0 - 0.08, b, y1 + 0.08)
    frame.cuts(MCON, a, y0, b, y1, centred=True, groups=3)
    return frame.rect(MET1, a - 0.03, y0 - 0.11, b + 0.03, y1 + 0.11)


def mim(frame, x, y, width, length):
    """A cap_mim_m3_1 with its capm at (x, y); gives the met1 boxes of the top plate (left) and the bottom plate (right)."""
    frame.rect(CAPM, x, y, x + width, y + length)
    frame.rect(MET3, x - 0.2, y - 0.2, x + width + 2.2, y + length + 0.2)
    frame.rect(MET4, x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)
    frame.cuts(VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
    frame.rect(MET4, x - 3.0, y + 0.1, x + 0.1, y + length - 0.1)
    upper = (x - 3.0, y, x - 1.6, y + max(length, 1.4))
    lower = (x + width + 0.8, y, x + width + 2.1, y + max(length, 1.4))
    frame.via(MET1, MET4, *upper)
    frame.via(MET1, MET3, *lower)
    return upper, lower


def line(frame, x0, y0, x1, y1, top=MET5):
    """The RF line: met1 up to top over the box, joined by via stacks; met5 only where it is 1.6 um wide both ways."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    if top == MET5 and min(x1 - x0, y1 - y0) < 1.6:
        top = MET4
    frame.via(MET1, top, x0, y0, x1, y1)
    return frame.rect(MET1, x0, y0, x1, y1)


def lead(frame, x0, y0, x1, y1):
    """A short wire on met1 and met2 in parallel, where a rail crosses above."""
    frame.rect(MET1, x0, y0, x1, y1)
    frame.rect(MET2, x0, y0, x1, y1)
    frame.cuts(VIA1, min(x0, x1) + 0.1, min(y0, y1) + 0.1, max(x0, x1) - 0.1, max(y0, y1) - 0.1, groups=3)


def substrate_tap(frame, x0, y0, x1, y1):
    """A p-tap to the substrate, joined up to met3."""
    frame.rect(TAP, x0, y0, x1, y1)
    frame.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    frame.rect(LI, x0, y0, x1, y1)
    for i in range(math.floor((x1 - x0 - 0.41) / 0.34) + 1):
        for j in range(math.floor((y1 - y0 - 0.41) / 0.34) + 1):
            frame.rect(LICON, x0 + 0.12 + i * 0.34, y0 + 0.12 + j * 0.34, x0 + 0.29 + i * 0.34, y0 + 0.29 + j * 0.34)
    frame.cuts(MCON, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    frame.via(MET1, MET3, x0, y0, x1, y1)


class Core:
    RF = 5.0
    TOP_RAIL = RF + 1.0
    TOP_TUB = TOP_RAIL + 11.6
    PI_TUB = RF + 4.0
    LANE = 2 * RF + 2.0
    WIDEN = 2.0

    def __init__(self):
        self.library = gdstk.Library("snostep", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("core")
        self.top = Frame(self.cell)
        self.bottom = Frame(self.cell, sy=-1)
        self.columns = {1: [], -1: []}
        self.instances = core_instances()
        self.tub_edges = {1: -1e9, -1: -1e9}
        self.bus_span = {}
        self.parts = {"straps": [], "tubs": []}

    # switch with its bias column registered for later

    def switch(self, frame, sizes, tub, gate, feed=(False, False), widen=0.0):
        cell = Switch(sizes, feed, widen)
        origin = frame.moved(0, tub - cell.well_outer[1])
        top = cell.draw(origin)
        if self.cell.name == "core":
            deep = cell.well_inner
            corners = [origin.at(x, y) for x, y in ((deep[0], deep[1]), (deep[2], deep[3]))]
            ring = origin.at(cell.tap_inner[0] - 0.145, (cell.tap_inner[1] + cell.tap_inner[3]) / 2)
            tub_ring = origin.at(deep[0] - 0.715, (deep[1] + deep[3]) / 2)
            self.parts["tubs"].append({"well": [min(x for x, _ in corners), min(y for _, y in corners), max(x for x, _ in corners), max(y for _, y in corners)],
                                       "grow": 1.03, "well_at": ring, "tub_at": tub_ring})
        bias = [(0.685, "vss", sizes.scope["body_res_l"]), (3.085, "vsw", sizes.scope["well_res_l"]),
                (cell.exits["gate"], gate, sizes.scope["gate_res_l"])]
        self.columns[frame.sy].append((origin, top, bias, Frame.owner))
        return cell

    def strap(self, frame, x0, y0, x1, y1, length, plain=False, grow=(0.0, 0.0)):
        """A marked res_generic_m1 of the given length, 2 um wide, along a line; the rest of the line is a plain lead,
        widened below and above a horizontal strap by grow."""
        horizontal = abs(x1 - x0) > abs(y1 - y0)
        if self.cell.name == "core":
            if horizontal:
                ends = [frame.at((x0 + x1) / 2 + side * (length / 2 + 0.15), (y0 + y1) / 2) for side in (-1, 1)]
            else:
                ends = [frame.at((x0 + x1) / 2, (y0 + y1) / 2 + side * (length / 2 + 0.15)) for side in (-1, 1)]
            self.parts["straps"].append({"ends": ends, "length": length, "width": 2.0})
        if horizontal:
            middle, mid_y = (x0 + x1) / 2, (y0 + y1) / 2
            frame.rect(MET1, middle - length / 2 - 0.3, mid_y - 1.0, middle + length / 2 + 0.3, mid_y + 1.0)
            frame.rect(MET1_RES, middle - length / 2, mid_y - 1.0, middle + length / 2, mid_y + 1.0)
            a, b = sorted((x0, x1))
            low, high = y0 - grow[0], y1 + grow[1]
            for box in ((a, low, middle - length / 2 - 0.3, high), (middle + length / 2 + 0.3, low, b, high)):
                frame.rect(MET1, *box) if plain else line(frame, *box, top=MET4)
        else:
            middle, mid_x = (y0 + y1) / 2, (x0 + x1) / 2
            frame.rect(MET1, mid_x - 1.0, middle - length / 2 - 0.3, mid_x + 1.0, middle + length / 2 + 0.3)
            frame.rect(MET1_RES, mid_x - 1.0, middle - length / 2, mid_x + 1.0, middle + length / 2)
            a, b = sorted((y0, y1))
            for box in ((x0, a, x1, middle - length / 2 - 0.3), (x0, middle + length / 2 + 0.3, x1, b)):
                frame.rect(MET1, *box) if plain else line(frame, *box, top=MET4)

    # shunt leg: resistor and mim from the RF line down to a leg bar, then the switch

    def pi_leg_top(self, series):
        """Depth of a pi leg's top below the line, so that its mim keeps 1.34 um from the line's met3 (capm.11)."""
        return max(series["w"] / 2, self.RF) + 0.5

    def leg_depth(self, resistor, capacitor, top, name):
        per_row, rows = contact_rows(name, resistor["w"], resistor.get("r"))
        length = 2 * ((rows - 1) * ROW_PITCH + 0.49) + resistor["l"]
        return max(top + 0.6 + length + 1.03, top + 1.0 + max(capacitor["l"], 1.4) + 0.2) + 2.0

    def leg(self, frame, resistor, capacitor, switch, ret, top, reach, rail, tub, gate, name, neck=None):
        """frame has y up, its origin on the RF line above the shunt resistor; its sx sets the side of the mim.
        neck, if given, is the half width that the riser keeps above top, to stay clear of the heads and strap markers
        beside it. A riser that touches a strap marker changes the strap's extracted w and l."""
        per_row, rows = contact_rows(name, resistor["w"], resistor.get("r"))
        width = resistor["w"]
        shunt = Frame(frame.cell, *frame.at(0, -top - 0.6), sx=frame.sx, sy=-1, swap=True)
        heads, length, span = poly_bar(shunt, 0, 0, width, resistor["l"], rows)
        head_contact(shunt, *heads[0], *span, 0.45)
        head_contact(shunt, *heads[1], *span, -1.0)
        if neck is None:
            frame.rect(MET1, -width / 2, -top - 0.7, width / 2, reach)
        else:
            frame.rect(MET1, -width / 2, -top - 0.7, width / 2, -top)
            frame.rect(MET1, -min(neck, width / 2), -top - 0.7, min(neck, width / 2), reach)
        head_bottom = top + 0.6 + length + 1.03

        # mim beside the resistor, top plate to the RF line
        x = width / 2 + 4.6
        capm_y = -top - 1.0 - max(capacitor["l"], 1.4)
        upper, lower = mim(frame, x, capm_y, capacitor["w"], capacitor["l"])
        frame.rect(MET1, 0, -top - 1.6, upper[2], -top - 0.7)

        # leg bar under both
        low = max(head_bottom, -capm_y + 0.2) + 2.0
        frame.rect(MET1, -width / 2 - 0.5, -low, lower[2], -low + 1.2)
        frame.rect(MET1, -width / 2 - 0.03, -low, width / 2 + 0.03, -head_bottom + 0.3)
        frame.rect(MET1, lower[0], -low, lower[2], capm_y + 0.3)

        # switch under the leg bar, drain to the leg and source through the return to the rail
        below = frame.moved(1.5, 0, 1, -1)
        cell = self.switch(below, switch, tub, gate, feed=(True, False))
        bus_end = tub + 2.82 - 4.0
        lead(below, -2.6, low - 0.6, -0.4, bus_end + 0.3)
        self.strap(below, cell.source_x[0] + 0.1, rail + 1.0, cell.source_x[1] - 0.1, bus_end + 0.3, ret["l"], plain=True)
        below.via(MET1, MET3, cell.source_x[0] + 0.1, rail, cell.source_x[1] - 0.1, rail + 2.0)
        tubs = sorted(below.at(x, 0)[0] for x in (cell.well_outer[0], cell.well_outer[2]))
        plates = sorted(frame.at(x, 0)[0] for x in (-bar_half(width) - 0.2, lower[2] + 0.2))
        return tubs, plates

    # tiles

    def pad_t(self, x0, name, rail, tub):
        Frame.owner = name
        _, nodes, pad, circuits = self.instances[name]
        series_a, series_b = pad["xseries_a"], pad["xseries_b"]
        rows_a = contact_rows(f"{name}.xseries_a", series_a["w"], series_a.get("r"))[1]
        rows_b = contact_rows(f"{name}.xseries_b", series_b["w"], series_b.get("r"))[1]
        width = series_a["w"]
        frame = Frame(self.cell, x0)
        line(frame, 0, -self.RF, 1.0, self.RF)
        strap_a = pad["rstrap_a"]["l"] + 0.6
        self.strap(frame, 1.0, -1.0, 1.0 + strap_a, 1.0, pad["rstrap_a"]["l"])

        # series bars with a dummy strip at each end
        start = 1.0 + strap_a + 2.45
        heads_a, length_a, span = poly_bar(frame, start, 0, width, series_a["l"], rows_a)
        second = start + length_a + SEGMENT_GAP
        heads_b, length_b, _ = poly_bar(frame, second, 0, width, series_b["l"], rows_b)
        for x0_head, x1_head, outward in ((*heads_a[0], 2.5), (heads_a[1][0], heads_b[0][1], 0), (*heads_b[1], -2.5)):
            box = head_contact(frame, x0_head, x1_head, *span, outward)
            line(Frame(self.cell), *box, top=MET4)
        end = heads_b[1][1] + 2.53
        strap_b = pad["rstrap_b"]["l"] + 0.6
        self.strap(frame, end, -1.0, end + strap_b, 1.0, pad["rstrap_b"]["l"])
        line(frame, end + strap_b, -self.RF, end + strap_b + 1.0, self.RF)

        # shunt leg from the centre
        centre = (heads_a[1][0] + heads_b[0][1]) / 2
        sizes = switch_sizes(circuits, pad["xswitch"])
        tubs, plates = self.leg(Frame(self.cell, x0 + centre), pad["xshunt"], pad["xphase"], sizes, pad["rreturn"],
                                bar_half(width), span[0] + 0.3, rail, tub, nodes[2], f"{name}.xshunt",
                                neck=(heads_b[0][1] - heads_a[1][0]) / 2 + 0.03)
        return x0 + end + strap_b + 1.0, {-1: tubs}, plates

    def pad_pi(self, x0, name, rail, tub):
        Frame.owner = name
        _, nodes, pad, circuits = self.instances[name]
        series, shunt = pad["xseries"], pad["xshunt_a"]
        rows = contact_rows(f"{name}.xseries", series["w"], series.get("r"))[1]
        leg_sizes = switch_sizes(circuits, pad["xleg_a"])
        bypass = switch_sizes(circuits, pad["xbypass"])
        finger = leg_sizes.scope["w"] / leg_sizes.scope["nf"]
        attach, lead_a = 2.0, 4.0

        # widths: the chain, the two mirrored legs and the bypass return
        strap_a, strap_b = pad["rstrap_a"]["l"] + 0.6, pad["rstrap_b"]["l"] + 0.6
        head = (rows - 1) * ROW_PITCH + 0.33
        chain = lead_a + strap_a + 0.95 + 2 * head + series["l"] + 0.95 + strap_b + 4.0
        legs = 2 * (attach + max(1.5 + finger + 3.32 + 2.8, shunt["w"] / 2 + 4.6 + pad["xphase_a"]["w"] + 2.3 + 0.7))
        bypass_finger = bypass.scope["w"] / bypass.scope["nf"]
        around = 3.0 + bypass_finger + 0.9 + pad["rbypass"]["l"] + 0.6 + 3.0
        width = max(chain, legs, around)

        frame = Frame(self.cell, x0)
        line(frame, 0, -self.RF, lead_a, self.RF)
        self.strap(frame, lead_a, -1.0, lead_a + strap_a, 1.0, pad["rstrap_a"]["l"])
        start = lead_a + strap_a + 0.95
        heads, length, span = poly_bar(frame, start, 0, series["w"], series["l"], rows)
        head_contact(frame, *heads[0], *span, 1.0)
        head_contact(frame, *heads[1], *span, -1.0)
        end = heads[1][1] + 1.03
        self.strap(frame, end, -1.0, end + strap_b, 1.0, pad["rstrap_b"]["l"])
        line(frame, end + strap_b, -self.RF, width, self.RF)

        # bypass switch above, its return strap over the chain to b
        top = Frame(self.cell, x0 + 3.0)
        above = max(self.PI_TUB, series["w"] / 2 + 3.5, bar_half(series["w"]) + 1.5)
        cell = self.switch(top, bypass, above, nodes[3], feed=(True, True), widen=self.WIDEN)
        bus_end = above + 2.82 - 4.0
        line(frame, 0.4, 0, 2.6, bus_end + 0.3)
        self.strap(frame, 3.0 + cell.source_x[0], bus_end - 1.7, width - 0.5, bus_end + 0.3, pad["rbypass"]["l"], grow=(0.0, 2.0))
        lead(frame, width - 2.5, 0, width - 0.5, bus_end - 1.0)
        top_tubs = [x0 + 3.0 + cell.well_outer[0], x0 + 3.0 + cell.well_outer[2]]

        # mirrored shunt legs
        tubs, plates = [], []
        for side, x, suffix in ((1, attach, "a"), (-1, width - attach, "b")):
            found, plate = self.leg(Frame(self.cell, x0 + x, sx=side), pad[f"xshunt_{suffix}"], pad[f"xphase_{suffix}"],
                                    switch_sizes(circuits, pad[f"xleg_{suffix}"]), pad[f"rreturn_{suffix}"],
                                    self.pi_leg_top(series), 0, rail, tub, nodes[2], f"{name}.xshunt_{suffix}",
                                    neck=min(attach, lead_a - attach) - 0.5)
            tubs += found
            plates += plate
        return x0 + width, {1: top_tubs, -1: [min(tubs), max(tubs)]}, [min(plates), max(plates)]

    def arm(self, frame, name, rail, tub, on, off):
        Frame.owner = name
        _, nodes, arm, circuits = self.instances[name]
        series_a, series_b = switch_sizes(circuits, arm["xseries_a"]), switch_sizes(circuits, arm["xseries_b"])
        shunt = switch_sizes(circuits, arm["xshunt"])
        bus_end = tub + 2.82 - 4.0
        first = 2.8
        cell_a = self.switch(frame.moved(first, 0), series_a, tub, on, feed=(True, True), widen=self.WIDEN)
        line(frame, 0, -self.RF, first - 0.4, self.RF)
        # the feed to the first switch leaves met3 out where it crosses the rail
        line(frame, first - 4.4, -self.RF, first - 0.4, rail - 0.4)
        line(frame, first - 4.4, rail + 2.4, first - 0.4, bus_end + 0.3)
        for metal in (MET1, MET2, MET4, MET5):
            frame.rect(metal, first - 4.4, rail - 0.4, first - 0.4, rail + 2.4)

        # node a to the centre, then on met2 and met3 over the shunt's source to the second switch
        second = first + cell_a.finger + 12.5
        self.strap(frame, first + cell_a.source_x[0], bus_end - 1.7, second - 0.4, bus_end + 0.3, arm["rstrap_a"]["l"], grow=(2.0, 0.0))
        cell_shunt = self.switch(frame.moved(second, 0), shunt, tub, off, feed=(True, False))
        third = second + cell_shunt.finger + 12.0
        cell_b = self.switch(frame.moved(third, 0), series_b, tub, on, feed=(True, True), widen=self.WIDEN)
        frame.rect(MET2, second - 2.6, bus_end - 3.7, third - 0.4, bus_end + 0.3)
        frame.rect(MET3, second - 2.6, bus_end - 3.7, third - 0.4, bus_end + 0.3)
        for x in (second, third):
            frame.rect(MET1, x - 2.6, bus_end - 3.7, x - 0.4, bus_end + 0.3)
            frame.cuts(VIA1, x - 2.5, bus_end - 3.6, x - 0.5, bus_end + 0.2, groups=3)
            frame.cuts(VIA2, x - 2.5, bus_end - 3.6, x - 0.5, bus_end + 0.2, groups=3)

        # shunt return to the rail, second switch through its strap to b
        source = (second + cell_shunt.source_x[0] + 0.1, second + cell_shunt.source_x[1] - 0.1)
        self.strap(frame, source[0], rail + 1.0, source[1], bus_end + 0.3, arm["rreturn"]["l"], plain=True)
        frame.via(MET1, MET3, source[0], rail, source[1], rail + 2.0)
        source = (third + cell_b.source_x[0] + 0.1, third + cell_b.source_x[1] - 0.1)
        self.strap(frame, source[0], 0, source[1], bus_end + 0.3, arm["rstrap_b"]["l"])
        end = third + cell_b.source_x[1] + 0.4
        line(frame, third + cell_b.source_x[0] - 0.4, -self.RF, end, self.RF)
        edges = sorted(frame.at(x, 0)[0] for x in (first + cell_a.well_outer[0], third + cell_b.well_outer[2]))
        return end, edges

    def bridge(self, x0, rail, tub):
        top = Frame(self.cell)
        self.bridge_start = x0
        line(top, x0, -self.LANE - self.RF, x0 + 4.0, self.RF)
        edges = {1: [], -1: []}
        end, found = self.arm(Frame(self.cell, x0 + 2.0), "xarm_ai", self.TOP_RAIL, self.TOP_TUB, "ai", "aib")
        end += x0 + 2.0
        edges[1] += found
        axis = end + 3.5
        right = 2 * axis - x0
        found = self.arm(Frame(self.cell, right - 2.0, sx=-1), "xarm_bi", self.TOP_RAIL, self.TOP_TUB, "bi", "bib")[1]
        edges[1] += found
        line(top, end - 0.5, -self.RF, 2 * axis - end + 0.5, self.RF)
        for name, origin, side, on, off in (("xarm_ao", end, -1, "ao", "aob"), ("xarm_bo", 2 * axis - end, 1, "bo", "bob")):
            found = self.arm(Frame(self.cell, origin, -self.LANE, sx=side, sy=-1), name, self.TOP_RAIL, self.TOP_TUB, on, off)[1]
            edges[-1] += found
        line(top, end - 0.5, -self.LANE - self.RF, 2 * axis - end + 0.5, -self.LANE + self.RF)
        line(top, right - 4.0, -self.LANE - self.RF, right, self.RF)
        self.ports.update(ain=(MET1, axis, 0.0), aout=(MET1, axis, -self.LANE), rfb=(MET1, right - 2.0, -self.LANE / 2))
        self.axis = axis
        return right, {side: [min(found), max(found)] for side, found in edges.items()}, [x0, x0]

    # placement

    def place(self, tile, x, *args):
        """Draw a tile at x, moved right as far as its tubs and plates need from the last ones, and join the gap."""
        saved, cell = {side: len(found) for side, found in self.columns.items()}, self.cell
        self.cell = gdstk.Cell("scratch")
        _, tubs, plates = tile(x, *args)
        for side in self.columns:
            del self.columns[side][saved[side]:]
        self.cell = cell
        shift = max([0.0] + [self.tub_edges[side] + DNW_SPACE - 0.8 - edges[0] for side, edges in tubs.items()]
                    + [self.plate_edge + 1.4 - plates[0]])
        shift = math.ceil(shift / 0.1) * 0.1
        if shift:
            line(Frame(self.cell), x, -self.RF, x + shift + 0.5, self.RF)
        end, tubs, plates = tile(x + shift, *args)
        for side, edges in tubs.items():
            self.tub_edges[side] = max(self.tub_edges[side], edges[1])
        self.plate_edge = max(self.plate_edge, plates[1])
        return end

    def draw(self):
        order = ["xpad16", "xpad05", "xpad4", "xpad1", "xpad8", "xpad2"]
        depth = 0.0
        for name in order:
            _, _, pad, _ = self.instances[name]
            if "xseries" in pad.elements:
                depth = max(depth, self.leg_depth(pad["xshunt_a"], pad["xphase_a"], self.pi_leg_top(pad["xseries"]), f"{name}.xshunt_a"))
            else:
                depth = max(depth, self.leg_depth(pad["xshunt"], pad["xphase"], bar_half(pad["xseries_a"]["w"]), f"{name}.xshunt"))
        rail = max(depth + 2.0, self.LANE + self.RF + 1.0)
        tub = rail + 2.0 + 10.5
        self.plate_edge = -1e9
        self.ports = {}
        x = 0.0
        for name in order:
            tile = self.pad_pi if "xseries" in self.instances[name][2].elements else self.pad_t
            x = self.place(tile, x, name, rail, tub)
            self.ports[self.instances[name][1][1]] = (MET1, x - 0.5, 0.0)
        right = self.place(self.bridge, x, rail, tub)
        self.finish(right, rail)

    def finish(self, right, rail):
        top = Frame(self.cell)

        # port bleeds: rfa at the left end, rfb beyond the bridge
        line(top, -7.0, -self.RF, 0.5, self.RF)
        for name, x, y in (("xbleed_a", -6.0, 0.0), ("xbleed_b", right + 5.0, -self.LANE)):
            Frame.owner = name
            values = self.instances[name][2]
            low = y - self.RF - 1.5 - (values["l"] + 4.16)
            high = high_po(top, x, low, values["w"], values["l"])
            top.rect(MET1, x - 0.6, high - 1.0, x + 0.6, y)
            if x > right:
                top.rect(MET1, right - 1.0, y - 2.0, x + 0.6, y)
            top.rect(MET1, x - 0.6, -(rail + 1.0), x + 0.6, low + 1.0)
            top.via(MET1, MET3, x - 0.6, -(rail + 2.0), x + 0.6, -rail)

        # rails, substrate ties, stacks and the vss and vsw trunks
        left, vss_x, vsw_x = -12.0, right + 12.0, right + 16.0
        top.rect(MET3, left, -(rail + 2.0), self.bridge_start - 1.0, -rail)
        top.rect(MET3, right + 2.0, -(rail + 2.0), vss_x + 2.0, -rail)
        top.rect(MET3, self.bridge_start, self.TOP_RAIL, vss_x + 2.0, self.TOP_RAIL + 2.0)
        top.rect(MET3, self.bridge_start, -self.LANE - self.TOP_RAIL - 2.0, vss_x + 2.0, -self.LANE - self.TOP_RAIL)
        substrate_tap(top, left, -(rail + 2.0), left + 3.0, -rail)
        substrate_tap(top, vss_x, -(rail + 2.0), vss_x + 2.0, -rail)
        self.stacks(vss_x, vsw_x, left)
        low, high = -self.bus_span[-1][1], self.bus_span[1][1]

        # the legs' rail stops short of the bottom arms and reaches vss through the bottom bus at its left end
        bus = self.bus_span[-1][0]
        top.rect(MET3, left, -(bus + BUS_WIDTH), left + 2.0, -rail)
        top.via(MET2, MET3, left, -(bus + BUS_WIDTH), left + 2.0, -bus)
        top.rect(MET3, vss_x, low, vss_x + 2.0, high)
        top.rect(MET4, vsw_x, low, vsw_x + 2.0, high)

        # RF ports
        self.ports["rfa"] = (MET1, -5.0, 0.0)
        for net, (layer, x, y) in self.ports.items():
            top.label(layer, net, x, y)

    def stacks(self, vss_x, vsw_x, left):
        for side, columns in self.columns.items():
            frame = Frame(self.cell, sy=side)
            base = max(side * origin.at(0, top)[1] for origin, top, _, _ in columns) + 2.0
            highest = base
            risers = []
            for origin, top, bias, owner in columns:
                Frame.owner = owner
                for local_x, net, length in bias:
                    x = origin.at(local_x, 0)[0]
                    exit_top = side * origin.at(0, top)[1]
                    goal = origin.at(3.085, 0)[0] if net == "vsw" else x
                    exit_x = origin.at(2.085, 0)[0] if net == "vsw" else x
                    frame.rect(MET1, exit_x - 0.15, exit_top - 0.3, exit_x + 0.15, base - 1.0)
                    frame.rect(MET1, min(exit_x, goal) - 0.15, base - 1.3, max(exit_x, goal) + 0.15, base - 1.0)
                    frame.rect(MET1, goal - 0.15, base - 1.3, goal + 0.15, base + 1.0)
                    end = high_po(frame, goal, base, 0.69, length)
                    highest = max(highest, end)
                    risers.append((goal, end, net))
            nets = ["vss", "vsw"] + sorted({net for _, _, net in risers} - {"vss", "vsw"})
            start = highest + 2.0
            for k, net in enumerate(nets):
                y = start + k * BUS_PITCH
                frame.rect(MET2, left, y, vsw_x + 2.0, y + BUS_WIDTH)
                if net in ("vss", "vsw"):
                    frame.via(MET2, MET3 if net == "vss" else MET4, vss_x if net == "vss" else vsw_x, y, (vss_x if net == "vss" else vsw_x) + 2.0, y + BUS_WIDTH)
                if side > 0 or net not in ("vss", "vsw"):
                    frame.label(MET2, net, left + 1.0, y + BUS_WIDTH / 2)
            for x, end, net in risers:
                y = start + nets.index(net) * BUS_PITCH
                frame.rect(MET1, x - 0.2, end - 2.0, x + 0.2, y + BUS_WIDTH)
                frame.cuts(VIA1, x - 0.15, y + 0.1, x + 0.15, y + BUS_WIDTH - 0.1, centred=True)
            self.bus_span[side] = (start, start + (len(nets) - 1) * BUS_PITCH + BUS_WIDTH)


def main():
    global SPICE
    parser = argparse.ArgumentParser(description="draw the attenuator core from its schematics")
    parser.add_argument("--spice", type=Path, default=SPICE, help="folder of core.spice and its subcircuits")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    args = parser.parse_args()
    SPICE = args.spice
    core = Core()
    core.draw()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(args.out)
    core.parts["cells"] = {name: [round(value, 2) for value in box] for name, box in sorted(Frame.boxes.items())}
    for (a, first), (b, second) in itertools.combinations(core.parts["cells"].items(), 2):
        if first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]:
            sys.exit(f"core.py: the devices of {a} and {b} overlap, so the extraction's devices cannot be told apart by place")
    args.out.with_suffix(".json").write_text(json.dumps(core.parts, indent=1))
    box = core.cell.bounding_box()
    print(f"wrote {args.out}: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    main()
