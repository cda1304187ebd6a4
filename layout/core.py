#!/usr/bin/env python3
# glasense core layout

import sys
from functools import partial
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/glasense_core.gds"
PNG = ROOT / "doc/layout.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = (69, 5)
GRID = 0.005

# Rows: tap strip under the rail, then the devices 0.27 um above it
TAP_H = 0.41
DIFF_Y = 0.68
RAIL_LI_TOP = 0.37
SD = 0.27

# Channels: 0.28 um met2 tracks on a 0.42 um pitch, met3 trunks on a 0.64 um pitch
TRACK_W = 0.28
TRACK_PITCH = 0.42
TRUNK_W = 0.34
TRUNK_PITCH = 0.64

# MIM keep-out: Magic wants unrelated met3 1.34 um from capm
MIM_CLEAR = 1.34
MIM_DIFF_NET = 1.48

# CL and CR units sit wider apart than the rule, to keep the gate nodes' plates apart
QUAD_GAP = 4.0


def snap(value):
    return round(value / GRID) * GRID


# Left-half nets and their mirrors; names with left or right swap the word
MIRROR = {"BL": "BLB", "GL": "GR", "DL": "DR", "QB": "Q", "XQB": "XQ", "DOUT": "DATA_B", "SN1": "RN1",
          "sign_n": "SIGN"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})


def mirror_net(net):
    if "@" in net:
        base, side = net.split("@")
        return f"{mirror_net(base)}@{'R' if side == 'L' else 'L'}"
    if net in MIRROR:
        return MIRROR[net]
    if "left" in net:
        return net.replace("left", "right")
    if "right" in net:
        return net.replace("right", "left")
    return net


class Geometry:
    """Rectangles and pins of one placed thing, in its own coordinates."""

    def __init__(self):
        self.boxes = []
        self.pins = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def moved(self, dx, dy):
        other = Geometry()
        other.boxes = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.boxes]
        other.pins = [(x + dx, y + dy, net) for x, y, net in self.pins]
        return other

    def mirrored(self, axis):
        other = Geometry()
        other.boxes = [(layer, 2 * axis - x1, y0, 2 * axis - x0, y1) for layer, x0, y0, x1, y1 in self.boxes]
        other.pins = [(2 * axis - x, y, mirror_net(net)) for x, y, net in self.pins]
        return other

    def extent(self, layer="diff"):
        boxes = [box for box in self.boxes if box[0] == layer]
        return min(box[1] for box in boxes), max(box[3] for box in boxes)


class Layout:
    def __init__(self):
        self.boxes = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def take(self, geometry):
        for layer, x0, y0, x1, y1 in geometry.boxes:
            if layer in LAYERS:
                self.add(layer, x0, y0, x1, y1)


# Contact stack
def contact_stack(layout, x, y, cut):
    """One via centred on (x, y) with the pads the rules ask for on both sides."""
    if cut == "via1":
        layout.add("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        layout.add("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        layout.add("m2", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
    elif cut == "via2":
        layout.add("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        layout.add("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        layout.add("m3", x - 0.17, y - 0.165, x + 0.17, y + 0.165)
    elif cut == "via3":
        layout.add("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        layout.add("m3", x - 0.2, y - 0.19, x + 0.2, y + 0.19)
        layout.add("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact_column(geometry, xc, w, net, railed):
    """Licons down one source or drain, with li and either a rail strap or a met1 pin."""
    count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    span = 0.17 + 0.34 * (count - 1)
    y0 = snap((w - span) / 2)
    for i in range(count):
        geometry.add("licon", xc - 0.085, y0 + 0.34 * i, xc + 0.085, y0 + 0.34 * i + 0.17)
    top = y0 + span
    if railed:
        geometry.add("li", xc - 0.085, RAIL_LI_TOP - DIFF_Y - 0.04, xc + 0.085, top + 0.08)
        return
    geometry.add("li", xc - 0.085, y0 - 0.1, xc + 0.085, top + 0.08)
    geometry.add("mcon", xc - 0.085, top - 0.17, xc + 0.085, top)
    geometry.pins.append((xc, top - 0.23, net))


def gate_pad(geometry, xg, yg, net):
    """Poly landing with licon, li, mcon and npc, and the met1 pin above it."""
    geometry.add("poly", xg - 0.165, yg - 0.135, xg + 0.165, yg + 0.135)
    geometry.add("padlicon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    geometry.add("li", xg - 0.085, yg - 0.165, xg + 0.085, yg + 0.205)
    geometry.add("mcon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    geometry.add("npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    geometry.pins.append((xg, yg - 0.145, net))


# One transistor
def transistor(w, l, left, gate, right, supply, pad, low_threshold=False):
    """A single-finger MOSFET with its origin at the diffusion's lower left.

    A terminal on the row's supply is strapped down to the rail in li. The gate lands
    above the diffusion, over a strapped terminal or beyond the pinned ones, or on both
    sides for a device on the centre line.
    """
    geometry = Geometry()
    length = SD + l + SD
    geometry.add("diff", 0, 0, length, w)
    rail_left, rail_right = left == supply, right == supply
    contact_column(geometry, 0.13, w, left, rail_left)
    contact_column(geometry, SD + l + 0.14, w, right, rail_right)
    if pad == "auto":
        pad = "left" if rail_left else "right" if rail_right else "outer_right"
    yg = w + 0.36
    geometry.add("poly", SD, -0.13, SD + l, yg)
    for side in ("outer_left", "outer_right") if pad == "both" else (pad,):
        xg = {"left": 0.13, "right": l + 0.41, "outer_right": l + 0.84, "outer_left": -0.30, "middle": SD + l / 2}[side]
        geometry.add("poly", min(xg, SD), yg - 0.135, max(xg, SD + l), yg + 0.135)
        gate_pad(geometry, xg, yg, gate)

    # Cover a low-threshold device's diffusion and gate with lvtn
    if low_threshold:
        geometry.add("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)

    # Strap a dummy's gate to its strapped source in li
    if rail_left and rail_right and gate == supply:
        geometry.pins.pop()
        geometry.boxes = [box for box in geometry.boxes if box[0] != "mcon"]
        geometry.add("li", 0.045, 0, 0.215, yg)
    return geometry


def finger_strip(w, l, terminals, gates):
    """Shared-diffusion fingers, every terminal contacted and every gate landed above its own finger."""
    geometry = Geometry()

    # Keep every met1 riser 0.14 um from the next one. The outer landings move inward
    # rather than the ends growing, so the drains keep their 0.29 um end regions.
    end = 0.29
    shift = max(0.0, snap(0.53 - end - l / 2))
    inner = max(0.32, snap(0.8 - l + 2 * shift))
    length = 2 * end + len(gates) * l + (len(gates) - 1) * inner
    geometry.add("diff", 0, 0, length, w)
    yg = w + 0.36
    centres = [0.13]
    for i, net in enumerate(gates):
        x0 = end + i * (l + inner)
        xg = x0 + l / 2 + (shift if i == 0 else -shift if i == len(gates) - 1 else 0.0)
        geometry.add("poly", x0, -0.13, x0 + l, yg + 0.135)
        geometry.add("poly", min(x0, xg - 0.165), yg - 0.135, max(x0 + l, xg + 0.165), yg + 0.135)
        gate_pad(geometry, xg, yg, net)
        centres.append(x0 + l + inner / 2 if i < len(gates) - 1 else length - 0.13)
    for xc, net in zip(centres, terminals):
        contact_column(geometry, xc, w, net, False)
    return geometry


def home(net):
    """The side a net belongs to, L or R, or None for a net of both halves."""
    base = net.split("@")[0]
    if base in LEFT_NETS or "left" in base:
        return "L"
    if mirror_net(base) in LEFT_NETS or "right" in base:
        return "R"
    return None


def away(net, x, centre):
    """A pin of a differential net on the other half is routed as a net of its own, net@side."""
    side = "L" if x < centre else "R"
    return net if home(net) in (None, side) else f"{net}@{side}"


def pair_strips(w, l, terminals, gates):
    """The ABBA pair as two strips on the centre line, joined across it below the channel.

    Gate pads of one net are joined in li, at pad height when no other pad lies between
    them and 0.9 um higher otherwise, and only the pad on the net's own half rises to the
    channel. Drains that face each other across the gap are joined in li, the outer ones
    by a met2 track of their own (join_DL). Each drain also rises to a join track of the
    same extent, so DL and DR carry the same met2.
    """
    first = finger_strip(w, l, terminals[:3], gates[:2])
    second = finger_strip(w, l, terminals[3:], gates[2:])
    offset = next_offset(spacing_boxes(first), second)
    group = merged([first, second.moved(offset, 0)])
    low, high = group.extent()
    centre = (low + high) / 2
    yg = w + 0.36
    pads = [(x, net) for x, y, net in group.pins if y > w]
    columns = [(x, y, net) for x, y, net in group.pins if y < w]

    # Join the gate pads of each net
    for net in sorted({net for x, net in pads}):
        xs = sorted(x for x, other in pads if other == net)
        if len(xs) < 2:
            continue
        between = any(xs[0] < x < xs[-1] and other != net for x, other in pads)
        level = yg + 0.9 if between else yg
        for x in xs:
            group.add("li", x - 0.085, yg, x + 0.085, level + 0.085)
        group.add("li", xs[0] - 0.085, level - 0.085, xs[-1] + 0.085, level + 0.085)

    # Leave the pads on the other half without a riser, since their net reaches them in li
    away_pads = [(x, y, net) for x, y, net in group.pins if y > w and away(net, x, centre) != net]
    for x, y, net in away_pads:
        group.pins.remove((x, y, net))
        group.boxes = [box for box in group.boxes if not (box[0] == "mcon" and abs((box[1] + box[3]) / 2 - x) < 1e-6
                                                          and box[2] > w)]

    # Join the drains: facing ones in li across the gap, outer ones on a track. The facing
    # ones also rise to a track of the same length, so both drains carry the same met2.
    pins = [(x, y, away(net, x, centre)) for x, y, net in group.pins]
    outer = max(abs(x - centre) for x, y, net in columns)
    for net in sorted({net for x, y, net in columns if net != "S"}):
        ends = sorted((x, y) for x, y, other in columns if other == net)
        if len(ends) < 2:
            continue
        if ends[-1][0] - ends[0][0] < 1.0:
            group.add("li", ends[0][0] - 0.085, w / 2 - 0.085, ends[-1][0] + 0.085, w / 2 + 0.085)
            pins += [(centre - outer, ends[0][1], f"span:join_{net}"), (centre + outer, ends[0][1], f"span:join_{net}")]
        pins += [(x, y, f"join_{net}") for x, y in ends]
    group.pins = pins
    return group


# Row placement
SPACING = [
    ("diff", "diff", 0.27), ("poly", "poly", 0.21), ("li", "li", 0.17), ("m1", "m1", 0.14),
    ("poly", "diff", 0.075), ("diff", "poly", 0.075), ("padlicon", "diff", 0.235),
    ("diff", "padlicon", 0.235), ("npc", "licon", 0.09), ("licon", "npc", 0.09), ("npc", "npc", 0.27),
]


def spacing_boxes(geometry):
    boxes = list(geometry.boxes)
    for x, y, net in geometry.pins:
        boxes.append(("m1", x - 0.13, y, x + 0.13, 100.0))
    return boxes


def next_offset(placed, part):
    """Smallest x for part so that it keeps the spacing table to everything placed."""
    offset = -100.0
    new = spacing_boxes(part)
    for first, second, gap in SPACING:
        for layer_a, ax0, ay0, ax1, ay1 in placed:
            if layer_a != first:
                continue
            for layer_b, bx0, by0, bx1, by1 in new:
                if layer_b == second and ay0 < by1 + gap and by0 < ay1 + gap:
                    if first == "npc" == second and (ay0, ay1) == (by0, by1):
                        continue
                    offset = max(offset, ax1 - bx0 + gap)
    return snap(offset + GRID / 2)


def pack(devices, placed):
    """Place devices left to right after what is placed, each as close as the spacing table allows."""
    parts = []
    for device in devices:
        x = next_offset(placed, device) if placed else 0.0
        moved = device.moved(x, 0)
        placed += spacing_boxes(moved)
        parts.append(moved)
    return parts


def merged(parts):
    geometry = Geometry()
    for part in parts:
        geometry.boxes += part.boxes
        geometry.pins += part.pins
    return geometry


def join_neighbours(parts):
    """Join facing terminals of one net in li and keep only the left one's riser."""
    def end(part, pick):
        x = pick((box[1] + box[3]) / 2 for box in part.boxes if box[0] == "licon")
        top = max(box[4] for box in part.boxes if box[0] == "diff")
        return next((pin for pin in part.pins if abs(pin[0] - x) < 1e-6 and pin[1] < top), None)

    for a, b in zip(parts, parts[1:]):
        ra, lb = end(a, max), end(b, min)
        if ra is None or lb is None or ra[2] != lb[2]:
            continue
        bottom = max(min(box[2] for box in part.boxes if box[0] == "licon" and abs((box[1] + box[3]) / 2 - x) < 1e-6)
                     for part, x in ((a, ra[0]), (b, lb[0])))
        a.add("li", ra[0] - 0.085, bottom, lb[0] + 0.085, bottom + 0.17)
        b.pins.remove(lb)
        b.boxes = [box for box in b.boxes if not (box[0] == "mcon" and abs((box[1] + box[3]) / 2 - lb[0]) < 1e-6)]


class Row:
    """One row of devices: a left half after the pin that lifts the rail, the devices
    that sit on the centre line, and the left half mirrored with its nets renamed.
    """

    def __init__(self, name, kind, supply, half, centre=()):
        self.name, self.kind, self.supply = name, kind, supply
        rail_pin = Geometry()
        rail_pin.pins.append((0.13, 0.35 - DIFF_Y, supply))
        placed = spacing_boxes(rail_pin)
        left = [rail_pin] + pack(half, placed)
        join_neighbours(left[1:])

        # Find the centre line: the centre group clears the half both ways round, or the
        # half clears its own mirror image
        if centre:
            group = merged(pack(centre, []))
            low, high = group.extent()
            middle = (low + high) / 2
            offset = max(next_offset(placed, group), next_offset(placed, group.mirrored(middle)))
            axis = snap(offset + middle + GRID / 2)
            centre_parts = [group.moved(axis - middle, 0)]
        else:
            axis = snap(next_offset(placed, merged(left).mirrored(0)) / 2 + GRID / 2)
            centre_parts = []
        self.parts = left + centre_parts + [part.mirrored(axis) for part in reversed(left)]
        self.middle = axis
        self.width = 2 * axis
        self.x0 = 0.0
        self.y0 = 0.0

    def pins(self):
        for part in self.parts:
            for x, y, net in part.pins:
                yield self.x0 + x, y, net

    def top(self, layer=None):
        return self.y0 + DIFF_Y + max(box[4] for part in self.parts for box in part.boxes
                                      if layer is None or box[0] == layer)

    def draw(self, layout):
        dy = self.y0 + DIFF_Y
        x0, x1 = self.x0, self.x0 + self.width
        device_boxes = [box for part in self.parts for box in part.moved(x0, dy).boxes]
        for layer, bx0, by0, bx1, by1 in device_boxes:
            if layer == "padlicon":
                layout.add("licon", bx0, by0, bx1, by1)
            elif layer != "npc":
                layout.add(layer, bx0, by0, bx1, by1)
        # Bridge npc between pads at one height that sit closer than the npc spacing
        npc = sorted((by0, by1, bx0, bx1) for layer, bx0, by0, bx1, by1 in device_boxes if layer == "npc")
        for (ay0, ay1, ax0, ax1), (by0, by1, bx0, bx1) in zip(npc, npc[1:]):
            layout.add("npc", ax0, ay0, ax1, ay1)
            if (ay0, ay1) == (by0, by1) and bx0 - ax1 < 0.27:
                layout.add("npc", ax1, ay0, bx0, ay1)
        layout.add("npc", npc[-1][2], npc[-1][0], npc[-1][3], npc[-1][1])

        # Draw the tap strip, its rail and the implants
        y0 = self.y0
        layout.add("tap", x0, y0, x1, y0 + TAP_H)
        layout.add("li", x0, y0 + 0.04, x1, y0 + RAIL_LI_TOP)
        layout.add("m1", x0, y0 + 0.06, x1, y0 + 0.35)
        count = int((self.width - 0.41) / 0.51) + 1
        x = x0 + (self.width - 0.17 - 0.51 * (count - 1)) / 2
        for i in range(count):
            layout.add("licon", x + 0.51 * i, y0 + 0.12, x + 0.51 * i + 0.17, y0 + 0.29)
            layout.add("mcon", x + 0.51 * i, y0 + 0.12, x + 0.51 * i + 0.17, y0 + 0.29)
        diffs = [box for box in device_boxes if box[0] == "diff"]
        top = max(box[4] for box in diffs)
        split = y0 + (TAP_H + DIFF_Y) / 2
        tap_implant, device_implant = ("psdm", "nsdm") if self.kind == "n" else ("nsdm", "psdm")
        layout.add(tap_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, split)
        layout.add(device_implant, min(b[1] for b in diffs) - 0.125, split,
                   max(b[3] for b in diffs) + 0.125, top + 0.125)
        if self.kind == "p":
            layout.add("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)


# One MIM unit
def mim_unit(geometry, x, y, size):
    """capm with its via3 grid and met4 cover; the met3 plate is drawn by the caller."""
    geometry.add("capm", x, y, x + size, y + size)
    count = int((size - 0.4 - 0.2) / 0.5 + 1e-6) + 1
    pitch = (size - 0.6) / max(1, count - 1)
    for i in range(count):
        for j in range(count):
            vx, vy = x + 0.2 + snap(i * pitch), y + 0.2 + snap(j * pitch)
            geometry.add("via3", vx, vy, vx + 0.2, vy + 0.2)
    geometry.add("m4", x, y, x + size, y + size)


class Exit:
    """A met3 riser from a capacitor band to a track in a channel."""

    def __init__(self, net, x, half, y, target):
        self.net, self.x, self.half, self.y, self.target = net, x, half, y, target


class CapBand:
    def __init__(self, name, geometry, exits, top):
        self.name, self.geometry, self.exits, self.top = name, geometry, exits, top
        self.y0 = 0.0

    def draw(self, layout):
        layout.take(self.geometry.moved(0, self.y0))


class Channel:
    """Met2 tracks above a row; each track sinks as low as the vias that land on it allow."""

    def __init__(self):
        self.items = []
        self.tracks = {}
        self.heights = {}
        self.top = 0.0

    def add(self, x, net, kind, floor=None):
        self.items.append((x, net, kind, floor))

    def assign(self, centre, first=()):
        """Pack the nets onto tracks mirrored about the centre line, the nets in first lowest.

        A net and its mirror share one track when each keeps to its own side. The pairs that
        would cross the centre line take a track each, stacked as one group that reads the
        same from either end with the names swapped, with an empty track around each where
        a bitline or gate node is among them.
        """
        spans, counts = {}, {}
        for x, net, kind, floor in self.items:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            counts[net] = counts.get(net, 0) + 1
        for net, count in counts.items():
            if count == 1 and net not in PORTS:
                del spans[net]
        units, crossing, done = [], [], set()
        for net in sorted(spans):
            if net in done:
                continue
            other = mirror_net(net)
            low, high = spans[net]
            if other not in spans:
                units.append([(net, low, high)])
                continue
            done |= {net, other}
            low, high = min(low, 2 * centre - spans[other][1]), max(high, 2 * centre - spans[other][0])
            if other == net:
                units.append([(net, low, high)])
            elif high + 0.255 <= centre or low - 0.255 >= centre:
                units.append([(net, low, high), (other, 2 * centre - high, 2 * centre - low)])
            else:
                if home(net) != "L":
                    net, other, low, high = other, net, 2 * centre - high, 2 * centre - low
                crossing.append((net, other, low, high))

        # Fill the tracks from the bottom, first the nets in first
        tracks = []
        self.first = set()
        base = 0
        for group in ([unit for unit in units if unit[0][0] in first], [unit for unit in units if unit[0][0] not in first]):
            for unit in sorted(group, key=lambda unit: min(low for net, low, high in unit)):
                wanted = [(net, low - 0.185, high + 0.185) for net, low, high in unit]
                for k in range(base, len(tracks)):
                    if all(b + 0.14 <= a0 or b0 >= a1 + 0.14 for net, a0, a1 in wanted for n, b0, b in tracks[k]):
                        break
                else:
                    k = len(tracks)
                    tracks.append([])
                tracks[k] += wanted
                if unit[0][0] in first:
                    self.first.add(k)
            base = len(tracks)
        self.groups = []
        if crossing:
            crossing.sort(key=lambda item: CROSSING_ORDER.index(item[0].split("@")[0])
                          if item[0].split("@")[0] in CROSSING_ORDER else len(CROSSING_ORDER))
            order = [(net, low, high) for net, other, low, high in crossing]
            order += [(other, 2 * centre - high, 2 * centre - low) for net, other, low, high in reversed(crossing)]
            group = []
            if any(entry[0].split("@")[0] in QUIET for entry in order):
                order = [None] + [item for entry in order for item in (entry, None)]
            for entry in order:
                group.append(len(tracks))
                tracks.append([] if entry is None else [(entry[0], entry[1] - 0.185, entry[2] + 0.185)])
            self.groups.append(group)
        self.tracks = {net: (k, low, high) for k, track in enumerate(tracks) for net, low, high in track}
        self.count = len(tracks)

    def floor(self, net):
        low = -1e9
        for x, item_net, kind, floor in self.items:
            if item_net == net and kind == "m1":
                row, offset = floor
                low = max(low, row.y0 + DIFF_Y + offset + 0.2)
            elif item_net == net and floor is not None:
                low = max(low, floor())
        return low

    def place(self, base):
        """Stack the tracks from their floors: the nets in first, the bitlines and gate nodes, then the rest
        with the crossing group in its middle."""
        floors = [base] * self.count
        for net, (k, low, high) in self.tracks.items():
            floors[k] = max(floors[k], self.floor(net))
        grouped = {k for group in self.groups for k in group}
        units = [[k] for k in range(self.count) if k not in grouped] + self.groups
        on_track = {}
        for net, (k, low, high) in self.tracks.items():
            on_track.setdefault(k, []).append((net.split("@")[0].replace("join_", ""), low, high))

        def apart(k, j):
            return any(low < b_high and b_low < high and (frozenset((a, b)) in KEEP_APART or ((a in QUIET) != (b in QUIET)
                       and a not in SUPPLIES and b not in SUPPLIES))
                       for a, low, high in on_track.get(k, []) for b, b_low, b_high in on_track.get(j, []))

        y = base - TRACK_PITCH
        last = None
        quiet = {k for k, nets in on_track.items() if any(net in QUIET for net, low, high in nets)}
        # Keep the crossing group in the middle of the other tracks, away from the bitlines
        # and gate nodes below and from the row above
        rest = sorted([unit for unit in units if unit[0] not in quiet and unit not in self.groups],
                      key=lambda unit: max(floors[k] for k in unit))
        middle = {id(unit): 1 if i < len(rest) // 2 else 3 for i, unit in enumerate(rest)}
        middle.update({id(unit): 2 for unit in self.groups})
        for unit in sorted(units, key=lambda unit: (unit[0] not in self.first, unit[0] not in quiet, middle.get(id(unit), 0),
                                                    max(floors[k] for k in unit))):
            step = 2 * TRACK_PITCH if self.first and unit[0] not in self.first and self.heights.keys() == self.first else TRACK_PITCH
            if last is not None and apart(last, unit[0]):
                step = max(step, 2 * TRACK_PITCH)
            y = max(max(floors[k] for k in unit), y + step)
            last = unit[-1]
            for k in unit:
                self.heights[k] = y
                y += TRACK_PITCH
            y -= TRACK_PITCH
        self.top = y + 0.3 if self.count else base

    def track_y(self, net):
        return self.heights[self.tracks[net][0]]

    def draw(self, layout):
        for net, (k, low, high) in self.tracks.items():
            y = self.track_y(net)
            layout.add("m2", low, y - TRACK_W / 2, high, y + TRACK_W / 2)
        for x, net, kind, floor in self.items:
            if kind == "span":
                continue
            if net not in self.tracks:
                row, offset = floor
                layout.add("m1", x - 0.13, row.y0 + DIFF_Y + offset, x + 0.13, row.y0 + DIFF_Y + offset + 0.35)
                continue
            ty = self.track_y(net)
            if kind == "m1":
                row, offset = floor
                layout.add("m1", x - 0.13, row.y0 + DIFF_Y + offset, x + 0.13, ty + 0.16)
                contact_stack(layout, x, ty, "via1")
            else:
                contact_stack(layout, x, ty, "via2")


# Sense amplifier and precharge
# (w, l) in um as in cells/glasense_senseamp.spice and cells/glasense_precharge.spice, one
# finger for the pair, and the side of a CL or CR unit
AMP_SIZES = {
    "XMPL": (1.68, 0.15), "XMPR": (1.68, 0.15), "XMPE": (1.68, 0.15),
    "XM1A": (2.0, 0.25),
    "XOCNL": (0.42, 0.15), "XOCPL": (1.26, 0.15), "XOCNR": (0.42, 0.15), "XOCPR": (1.26, 0.15),
    "XXENL": (1.68, 0.15), "XXEPL": (1.68, 0.15), "XXENR": (1.68, 0.15), "XXEPR": (1.68, 0.15),
    "XBYNL": (0.42, 0.15), "XBYPL": (1.68, 0.15), "XBYNR": (0.42, 0.15), "XBYPR": (1.68, 0.15),
    "XPSL": (1.26, 0.15), "XPSR": (1.26, 0.15),
    "XMF": (0.5, 0.5), "XMTW": (0.42, 0.15), "XMT": (0.84, 0.15), "XMTL": (2.52, 0.5),
    "XCL1": 3.7,
}
LOW_THRESHOLD = {"XMF", "XSP1", "XRP1", "XNIL", "XNIR"}


def sized(table, name, left, gate, right, supply, pad="auto"):
    """A transistor of the named size, low-threshold where LOW_THRESHOLD lists it."""
    w, l = table[name]
    return transistor(w, l, left, gate, right, supply, pad, name in LOW_THRESHOLD)


def amp_rows():
    size = AMP_SIZES
    mos = partial(sized, size)

    # Pair row: ABBA as an A-B strip and a B-A strip on the centre line, so each drain has
    # two end regions and the sources are inside, with a shorted dummy at each end. Each
    # cross switch sits on the side of its bitline and reaches the other drain through
    # the pair.
    w, l = size["XM1A"]
    pair_half = [
        mos("XBYNL", "BL", "BYE", "GL", "VSS", "outer_left"), mos("XOCNL", "GL", "OC", "DL", "VSS"),
        mos("XXENR", "BL", "XE", "DR@L", "VSS"), transistor(w, l, "VSS", "VSS", "VSS", "VSS", "left"),
    ]
    pair_centre = [pair_strips(w, l, ["DL", "S", "DR", "DR", "S", "DL"], ["GL", "GR", "GR", "GL"])]

    # Footer and tail, on the centre line of the latch's NMOS row
    tail = [mos("XMTL", "VSS", "SAE", "TS", "VSS"), mos("XMT", "TS", "SAE", "S", "VSS"), mos("XMF", "S", "S", "FT", "VSS"),
            mos("XMTW", "FT", "TW", "VSS", "VSS")]

    # PMOS row: precharge, preset and the PMOS halves of the switches
    p_half = [
        mos("XMPL", "VDDA", "PRE_B", "BL", "VDDA"), mos("XPSL", "VDDA", "PS_B", "DL", "VDDA"),
        mos("XBYPL", "BL", "BYE_B", "GL", "VDDA", "outer_left"), mos("XOCPL", "GL", "OC_B", "DL", "VDDA"),
    ]
    # The equalizer sits between the PMOS cross switches, its ends joined in li to theirs
    # and its gate landed in the middle, so both bitlines rise beside it at mirrored places
    equalizer = mos("XMPE", "BL", "PRE_B", "BLB", "VDDA", "middle")
    equalizer.pins = [pin for pin in equalizer.pins if pin[2] == "PRE_B"]
    equalizer.boxes = [box for box in equalizer.boxes if box[0] != "mcon" or box[2] > size["XMPE"][0]]
    switches = [mos("XXEPR", "DR@L", "XE_B", "BL", "VDDA", "outer_left"), equalizer,
                mos("XXEPL", "BLB", "XE_B", "DL@R", "VDDA", "outer_right")]
    group = merged(pack(switches, []))
    columns = sorted((box[1] + box[3]) / 2 for box in group.boxes if box[0] == "licon" and box[2] < 0.3)
    middle = sum(group.extent()) / 2
    for side in (-1, 1):
        inner = sorted((x for x in columns if (x - middle) * side > 0), key=lambda x: abs(x - middle))[:2]
        group.add("li", min(inner) - 0.085, 0.125, max(inner) + 0.085, 0.295)
    return (pair_half, pair_centre), tail, (p_half, [group])


# Output latch
# (w, l) in um, as in cells/glasense_outlatch.spice
LATCH_SIZES = {
    "XNIL": (2.52, 0.2), "XNIR": (2.52, 0.2), "XNF": (3.36, 0.15),
    "XNCL": (2.52, 0.2), "XNCR": (2.52, 0.2),
    "XPL": (0.42, 0.15), "XPR": (0.42, 0.15), "XRL": (0.42, 0.15), "XRR": (0.42, 0.15),
    "XRXL": (0.42, 0.15), "XRXR": (0.42, 0.15),
    "XSP1": (3.78, 0.35), "XSP2": (0.42, 0.15), "XSN1": (2.52, 0.15), "XSN2": (2.52, 0.15),
    "XRP1": (3.78, 0.35), "XRP2": (0.42, 0.15), "XRN1": (2.52, 0.15), "XRN2": (2.52, 0.15),
}


def latch_rows():
    mos = partial(sized, LATCH_SIZES)

    # NMOS: set-reset stack at the end, cross pair and input towards the foot
    n_half = [
        mos("XSN1", "VSS", "QB", "SN1", "VSS"), mos("XSN2", "SN1", "DATA_B", "DOUT", "VSS"),
        mos("XNCL", "QB", "Q", "XQB", "VSS"), mos("XNIL", "XQB", "BL", "F", "VSS"),
    ]
    foot = mos("XNF", "VSS", "LAT", "F", "VSS")

    # PMOS: NAND pull-ups at the end, load and resets towards the centre line
    p_half = [
        mos("XSP1", "VDDO", "QB", "DOUT", "VDDO"), mos("XSP2", "VDDO", "DATA_B", "DOUT", "VDDO"),
        mos("XRXL", "VDDO", "LAT", "XQB", "VDDO"), mos("XRL", "VDDO", "LAT", "QB", "VDDO"),
        mos("XPL", "VDDO", "Q", "QB", "VDDO"),
    ]
    return n_half, foot, p_half


# Margin injector
# (w, l) in um, as in cells/glasense_injector.spice; the bit lists are indexed by bit
INJECTOR_SIZES = {
    "inverter": (0.42, 0.15), "mode_n": (1.0, 0.15), "mode_p": (2.0, 0.15), "hold": (0.42, 0.15),
    "select": (0.42, 0.15), "select_n": (1.26, 0.15), "rail": (1.68, 0.15),
    "step_n": [(0.42, 0.15)] * 4,
    "step_p": [(1.68, 0.15), (1.68, 0.15), (2.52, 0.15), (3.36, 0.15)],
    "switch": [(0.42, 0.15), (0.42, 0.15), (0.84, 0.15), (1.68, 0.15)],
    "unit": 1.13,
}


def injector_rows():
    size = INJECTOR_SIZES

    def mos(key, left, gate, right, supply, pad="auto", bit=None):
        w, l = size[key] if bit is None else size[key][bit]
        return transistor(w, l, left, gate, right, supply, pad)

    # Bottom-plate switches under the columns that hold their bits, so each half mirrors the other
    def ground(side, bit):
        net, gate = f"bottom_{side}{bit}", f"step_{side}_n{bit}"
        if side == "left":
            return mos("switch", "VSS", gate, net, "VSS", bit=bit)
        return mos("switch", net, gate, "VSS", "VSS", bit=bit)

    def inject(side, bit):
        net, gate = f"bottom_{side}{bit}", f"step_{side}{bit}"
        if side == "left":
            return mos("switch", net, gate, "rail_left", "VSS", "outer_right", bit=bit)
        return mos("switch", "rail_right", gate, net, "VSS", "outer_left", bit=bit)

    switch_half = [
        ground("left", 3), inject("left", 3), inject("right", 1), ground("right", 1),
        inject("right", 0), ground("right", 0), ground("left", 2), inject("left", 2),
        mos("rail", "INJ", "sign_n", "rail_left", "VSS", "outer_right"), mos("rail", "rail_left", "sign_left", "VSS", "VSS"),
    ]

    # Decoders: NAND2 of INJE and MAG, then an inverter, for each bit of both banks
    def nmos_bit(side, bit):
        node, step, a = f"step_{side}_n{bit}", f"step_{side}{bit}", f"step_{side}_s{bit}a"
        return [("select_n", "VSS", f"MAG{bit}", a, None),
                ("select_n", a, "INJE", node, None), ("step_n", "VSS", node, step, bit)]

    def pmos_bit(side, bit):
        node, step = f"step_{side}_n{bit}", f"step_{side}{bit}"
        return [("select", "VDDI", f"MAG{bit}", node, None),
                ("select", "VDDI", "INJE", node, None), ("step_p", "VDDI", node, step, bit)]

    def row(specs, supply):
        devices = []
        for key, left, gate, right, bit in specs:
            pad = "auto" if supply in (left, right) else "outer_right"
            devices.append(mos(key, left, gate, right, supply, pad, bit))
        return devices

    # Each bit's decoder sits over its switches, so bits 0 and 1 of the right bank are on
    # the left. The mode and sign inverters sit on the centre line.
    low_n = (row(nmos_bit("right", 1) + nmos_bit("right", 0), "VSS") + [mos("inverter", "sign_left", "sign_n", "VSS", "VSS")],
             [mos("inverter", "VSS", "TM", "tm_n", "VSS"), mos("inverter", "sign_n", "SIGN", "VSS", "VSS")])
    low_p = (row(pmos_bit("right", 1) + pmos_bit("right", 0), "VDDI") + [mos("inverter", "sign_left", "sign_n", "VDDI", "VDDI")],
             [mos("inverter", "VDDI", "TM", "tm_n", "VDDI"), mos("inverter", "sign_n", "SIGN", "VDDI", "VDDI")])

    # The mode switches sit at the inner ends of the top rows, under the amplifier, so the
    # bitlines stay short
    high_n = (row(nmos_bit("left", 3) + nmos_bit("left", 2), "VSS") + [mos("mode_n", "top_left", "TM", "BL", "VSS", "outer_right")], [])
    high_p = (row(pmos_bit("left", 3) + pmos_bit("left", 2), "VDDI")
              + [mos("hold", "VDDI", "TM", "top_left", "VDDI"), mos("mode_p", "top_left", "tm_n", "BL", "VDDI", "outer_right")], [])
    return (switch_half, []), low_n, high_n, low_p, high_p


def injector_array(x0):
    """Two interleaved banks of 15 units, one bank a column, with L R R L R L L R columns.

    Each bank has two columns of bit 3, one of bit 2 and one with bit 0 on top of an empty
    slot and two bit 1 units. Every plate group but bit 1 reaches the top edge and rises in
    met3. Bit 1 goes down to met2 in the gap between its units and comes back to met3
    clear of the keep-out. The risers of the right half mirror those of the left. top_left
    is joined above the array and drops over column 0, top_right is joined below it and
    rises over column 7.
    """
    unit = INJECTOR_SIZES["unit"]
    pitch_x, pitch_y = unit + MIM_DIFF_NET, unit + 0.84
    banks = "LRRLRLLR"
    content = {0: [3, 3, 3, 3], 3: [2, 2, 2, 2], 5: [1, 1, None, 0], 6: [3, 3, 3, 3]}
    for column in list(content):
        content[7 - column] = content[column]
    geometry = Geometry()
    exits = []
    y0 = 0.8
    capm_top = y0 + 3 * pitch_y + unit
    stub_y = capm_top + MIM_CLEAR + 0.2
    for column, bank in enumerate(banks):
        side = "left" if bank == "L" else "right"
        cx = x0 + column * pitch_x
        rows = content[column]
        for row, bit in enumerate(rows):
            if bit is not None:
                mim_unit(geometry, cx, y0 + row * pitch_y, unit)
        groups = {}
        for row, bit in enumerate(rows):
            if bit is not None:
                groups.setdefault(bit, []).append(row)
        for bit, members in groups.items():
            low, high = y0 + min(members) * pitch_y, y0 + max(members) * pitch_y + unit
            geometry.add("m3", cx - 0.14, low - 0.14, cx + unit + 0.14, high + 0.14)
            net = f"bottom_{side}{bit}"
            if max(members) == len(rows) - 1:
                riser = cx + 0.085 if column < 4 else cx + unit - 0.085
                geometry.add("m3", riser - 0.225, high, riser + 0.225, stub_y)
                exits.append(Exit(net, riser, 0.225, stub_y, "up"))
            else:
                gap_y = y0 + min(members) * pitch_y + unit + 0.42
                via_x = cx + 0.85 if column < 4 else cx + unit - 0.85
                contact_stack_geometry(geometry, via_x, gap_y, "via2")
                geometry.add("m2", via_x - 0.14, gap_y, via_x + 0.14, stub_y)
                contact_stack_geometry(geometry, via_x, stub_y, "via2")
                exits.append(Exit(net, via_x, 0.2, stub_y, "up"))

        # Tie the column's top plates to its bar
        top_y = y0 + (len(rows) - 1) * pitch_y + unit
        if bank == "L":
            geometry.add("m4", cx, y0, cx + unit, capm_top + 0.7)
        else:
            geometry.add("m4", cx, y0 - 0.7, cx + unit, top_y)
    right_edge = x0 + 7 * pitch_x + unit
    geometry.add("m4", x0, capm_top + 0.3, x0 + 6 * pitch_x + unit, capm_top + 0.7)
    geometry.add("m4", x0 + pitch_x, y0 - 0.7, right_edge, y0 - 0.3)

    # Drop both top plates to met3 clear of the capm, over the outer columns
    left_drop, right_drop = x0 + 0.85, right_edge - 0.85
    geometry.add("m4", left_drop - 0.2, capm_top + 0.3, left_drop + 0.2, stub_y)
    geometry.add("m4", right_drop - 0.2, capm_top, right_drop + 0.2, stub_y)
    for x, net in ((left_drop, "top_left"), (right_drop, "top_right")):
        contact_stack_geometry(geometry, x, stub_y, "via3")
        exits.append(Exit(net, x, 0.2, stub_y, "up"))
    return geometry, exits, capm_top, right_edge


def contact_stack_geometry(geometry, x, y, cut):
    staging = Layout()
    contact_stack(staging, x, y, cut)
    geometry.boxes += staging.boxes


def amp_quad(x0, row):
    """One row of the cross-quad: CL at lower left and upper right, CR at the other corners.

    The two rows face each other across a channel of their own, where the diagonals
    cross back to their own halves. The top plates drop to met3 once clear of the keep-out.
    """
    size = AMP_SIZES["XCL1"]
    pitch = size + QUAD_GAP
    drop = MIM_CLEAR + 0.4
    geometry = Geometry()
    exits = []
    units = [(0, "GL", "BL"), (1, "GR", "BLB")] if row == 0 else [(0, "GR", "BLB"), (1, "GL", "BL")]
    y = drop
    for column, top, bottom in units:
        x = x0 + column * pitch
        mim_unit(geometry, x, y, size)
        geometry.add("m3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
        # The exits of both rows share the channel between them, in the order GL, BL, BLB, GR
        # from the left, so neither gate node's riser stands beside the other's
        place = (0.7, 0.0) if row == 0 else (1.45, 2.2)
        outer = x + place[0] if column == 0 else x + size - place[0] - 0.45
        inner = x + place[1] + 0.2 if column == 0 else x + size - place[1] - 0.2
        if row == 1:
            geometry.add("m3", outer, 0.0, outer + 0.45, y)
            exits.append(Exit(bottom, outer + 0.225, 0.225, 0.0, "down"))
            geometry.add("m4", inner - 0.2, 0.0, inner + 0.2, y)
            contact_stack_geometry(geometry, inner, 0.2, "via3")
            exits.append(Exit(top, inner, 0.2, 0.0, "down"))
        else:
            high = y + size + drop
            geometry.add("m3", outer, y + size, outer + 0.45, high)
            exits.append(Exit(bottom, outer + 0.225, 0.225, high, "up"))
            geometry.add("m4", inner - 0.2, y + size, inner + 0.2, high)
            contact_stack_geometry(geometry, inner, high - 0.2, "via3")
            exits.append(Exit(top, inner, 0.2, high, "up"))
    top = y + size + (drop if row == 0 else 0.6)
    return geometry, exits, top, x0 + pitch + size


# Trunks
# Nets that never take neighbouring tracks: a gate node with the other gate node, with
# either drain and with the other bitline, and a bitline with the latch's inner nodes
KEEP_APART = {frozenset(pair) for pair in [
    ("GL", "GR"), ("GL", "DL"), ("GR", "DR"), ("GL", "DR"), ("GR", "DL"), ("GL", "BLB"), ("GR", "BL"),
    ("BL", "QB"), ("BL", "Q"), ("BLB", "QB"), ("BLB", "Q"), ("BL", "XQB"), ("BLB", "XQ"),
    ("BL", "XQ"), ("BLB", "XQB")]}

# The bitlines and gate nodes keep the trunk columns beside them and the tracks beside
# them free of other signals, and take the lowest tracks of a channel
QUIET = {"BL", "BLB", "GL", "GR"}
SUPPLIES = {"VSS", "VDDA", "VDDO", "VDDI"}

# Nets of the left half; their mirrors belong to the right half
LEFT_NETS = {"BL", "GL", "DL", "QB", "XQB", "DOUT", "SN1", "sign_n", "top_left"}

# Crossing pairs are stacked from the outside in, in this order, so the gate nodes lie
# farthest apart, each bitline lies next to its own gate node, and the latch nodes, whose
# risers pass the bitlines, rise to neighbouring tracks
CROSSING_ORDER = ["GL", "BL", "DL", "DOUT", "SN1", "XQB", "QB", "sign_n", "top_left"]


def allocate_trunks(bands, width, keep_outs, fixed):
    """Give every net that reaches more than one channel a met3 trunk between them.

    A net and its mirror take mirrored columns, placed by the pins of the left one. A net
    that is its own mirror takes the column on the centre line, or a mirrored pair of
    columns when that one is taken. The bitlines and gate nodes go first and keep the
    columns beside them empty. Their trunks keep off other nets' met1 risers in the channel where they start. fixed holds
    met3 that is already there: (x0, x1, first level, last level, nets it blocks or None
    for all).
    """
    levels, pins, risers = {}, {}, []
    for index, band in enumerate(bands):
        if isinstance(band, Channel):
            for x, net, kind, y in band.items:
                levels.setdefault(net, []).append((index, x))
                if kind == "m1":
                    pins.setdefault(net, []).append(x)
                    risers.append((index, x, net))
    used = list(fixed)
    centre_x = width / 2
    count = int((centre_x - 0.5) / TRUNK_PITCH)
    sides = [snap(centre_x - i * TRUNK_PITCH) for i in range(1, count + 1)]

    def span(net):
        return sorted({i for i, x in levels.get(net, [])})

    def centre(net):
        xs = pins.get(net) or [x for i, x in levels[net]]
        if mirror_net(net) == net:
            xs = [min(x, 2 * centre_x - x) for x in xs]
        return sum(xs) / len(xs)

    def free(net, x):
        indices = span(net)
        low, high = indices[0], indices[-1]
        return not any(
            x + TRUNK_W / 2 + 0.3 > entry[0] + 1e-6 and x - TRUNK_W / 2 - 0.3 < entry[1] - 1e-6
            and low <= entry[3] and entry[2] <= high and (entry[4] is None or net in entry[4])
            for entry in used) and not any(low <= level <= high and a - 0.2 < x < b + 0.2 for level, a, b in keep_outs) \
            and not (net in QUIET and any(level == low and abs(x - at) < 0.4 and other != net
                                          for level, at, other in risers))

    def take(net, x):
        indices = span(net)
        reach = TRUNK_PITCH if net in QUIET else 0.0
        used.append((x - TRUNK_W / 2 - reach, x + TRUNK_W / 2 + reach, indices[0], indices[-1], None))
        for index in indices:
            bands[index].add(x, net, "m3")
        trunks.append((net, x, indices))

    # The differential nets first, then the rest in the order their trunks start
    nets = sorted(levels, key=lambda net: (net not in QUIET, min(i for i, x in levels[net]), -max(i for i, x in levels[net]), net))
    trunks = []
    done = set()
    for net in nets:
        if net in done or len(span(net)) < 2:
            continue
        other = mirror_net(net)
        if other == net and free(net, centre_x):
            take(net, centre_x)
            done.add(net)
            continue
        if other == net or other in levels:
            options = sides + [snap(2 * centre_x - x) for x in sides] if other != net else sides
            options = sorted(options, key=lambda x: ((x - centre_x) * (centre(net) - centre_x) < 0, abs(x - centre(net))))
            choice = next((x for x in options if free(net, x) and free(other, snap(2 * centre_x - x))), None)
            if choice is None:
                raise RuntimeError(f"no mirrored trunk columns left for {net} and {other}")
            take(net, choice)
            take(other, snap(2 * centre_x - choice))
            done |= {net, other}
            continue
        columns = sides + [centre_x] + [snap(2 * centre_x - x) for x in sides]
        choice = next((x for x in sorted(columns, key=lambda c: abs(c - centre(net))) if free(net, x)), None)
        if choice is None:
            raise RuntimeError(f"no trunk column left for {net}")
        take(net, choice)
        done.add(net)
    return trunks


# Whole core
PORTS = ["BL", "BLB", "PRE_B", "PS_B", "OC", "OC_B", "XE", "XE_B", "TW", "SAE", "BYE", "BYE_B", "LAT", "DOUT",
         "TM", "INJE", "SIGN", "MAG0", "MAG1", "MAG2", "MAG3", "INJ", "VDDA", "VDDO", "VDDI", "VSS"]


def build():
    pair_row, tail, amp_p = amp_rows()
    latch_n, foot, latch_p = latch_rows()
    switch_row, low_n, high_n, low_p, high_p = injector_rows()

    rows = [
        Row("switches", "n", "VSS", *switch_row), Row("decode low", "n", "VSS", *low_n),
        Row("decode pmos low", "p", "VDDI", *low_p), Row("latch pmos", "p", "VDDO", latch_p),
        Row("latch nmos", "n", "VSS", latch_n, tail[:2] + [foot] + tail[2:]), Row("decode high", "n", "VSS", *high_n),
        Row("decode pmos high", "p", "VDDI", *high_p), Row("pair", "n", "VSS", *pair_row),
        Row("amplifier pmos", "p", "VDDA", *amp_p),
    ]
    array_right = injector_array(0.0)[3]
    width = round((max(max(row.width for row in rows), array_right) + 0.4) / 0.01) * 0.01
    for attempt in range(12):
        try:
            return place(rows, width, array_right)
        except RuntimeError as error:
            print(f"  {error} at {width:.2f} um, widening")
            width = round((width + 2 * TRUNK_PITCH) / 0.01) * 0.01
    sys.exit("no width up to 8 um wider leaves room for the trunks")


def upper_kind(band):
    return band.kind if isinstance(band, Row) else None


def place(rows, width, array_right):
    for row in rows:
        row.x0 = snap(width / 2 - row.middle)
    array_geometry, array_exits, array_top, array_right = injector_array(snap((width - array_right) / 2))
    quad_x0 = snap(width / 2 - (2 * AMP_SIZES["XCL1"] + QUAD_GAP) / 2)
    quad_rows = [CapBand(f"quad row {row}", *amp_quad(quad_x0, row)[:3]) for row in (0, 1)]
    quad_x1 = amp_quad(quad_x0, 0)[3]

    # Stack the array, the rows with their channels, and the quad's two rows about a channel of their own
    array = CapBand("injector array", array_geometry, array_exits, array_top + 0.6)
    bands = [array]
    for row in rows:
        bands += [row, Channel()]
    bands += [quad_rows[0], Channel(), quad_rows[1]]
    for index, band in enumerate(bands):
        if isinstance(band, Row):
            for x, y, net in band.pins():
                if net.startswith("span:"):
                    bands[index + 1].add(x, net[5:], "span")
                else:
                    bands[index + 1].add(x, net, "m1", (band, y))
    middle = len(bands) - 2
    for exit in array_exits:
        exit.target_index = 2
    for exit in array_exits:
        bands[2].add(exit.x, exit.net, "m3", lambda exit=exit: array.y0 + exit.y + 0.45)
    quad_exits = []
    for quad in quad_rows:
        for exit in quad.exits:
            exit.target_index = middle
            floor = (lambda exit=exit, quad=quad: quad.y0 + exit.y + 0.2) if exit.target == "up" else None
            bands[middle].add(exit.x, exit.net, "m3", floor)
            quad_exits.append(exit)

    # Keep trunks off the exits and clear of the quad's capm
    exit_nets = {exit.net for exit in array_exits}
    fixed = []
    for exit in array_exits:
        fixed.append((exit.x - exit.half, exit.x + exit.half, 0, 2, None))
    for exit in quad_exits:
        fixed.append((exit.x - exit.half, exit.x + exit.half, exit.target_index, exit.target_index, None))
    keep_outs = [(middle - 1, quad_x0 - MIM_CLEAR, quad_x1 + MIM_CLEAR)]
    trunks = allocate_trunks(bands, width, keep_outs, fixed)

    for index, band in enumerate(bands):
        if isinstance(band, Channel):
            band.assign(width / 2, exit_nets if index == 2 else ())

    # Set the heights from the bottom; a row starts where the rules to the row below allow
    y = 0.0
    for index, band in enumerate(bands):
        band.y0 = y
        if isinstance(band, CapBand):
            y += band.top
        elif isinstance(band, Channel) and isinstance(bands[index - 1], CapBand):
            band.place(y)
            y = band.top
        elif isinstance(band, Channel):
            row = bands[index - 1]
            band.place(row.y0 + 0.55)
            y = max(band.top, row.top() + 0.15, row.top("diff") + 0.63)
            upper = bands[index + 1] if index + 1 < len(bands) else None
            if row.kind == upper_kind(upper) == "p" and row.supply != upper.supply:
                y = max(y, row.top("diff") + 0.18 + 1.27 + 0.18)

    layout = Layout()
    for band in bands:
        band.draw(layout)

    # Join same-supply wells that sit one channel apart
    wells = [row for row in rows if row.kind == "p"]
    for lower, upper in zip(wells, wells[1:]):
        if lower.supply == upper.supply and rows.index(upper) == rows.index(lower) + 1:
            layout.add("nwell", min(lower.x0, upper.x0) - 0.18, lower.top("diff") + 0.17,
                       max(lower.x0 + lower.width, upper.x0 + upper.width) + 0.18, upper.y0 - 0.17)

    # Draw the trunks and the risers out of the capacitors
    y_of = {}
    for index, band in enumerate(bands):
        if isinstance(band, Channel):
            for net in band.tracks:
                y_of[(index, net)] = band.track_y(net)
    for net, x, indices in trunks:
        ys = [y_of[(i, net)] for i in indices]
        layout.add("m3", x - TRUNK_W / 2, min(ys) - 0.165, x + TRUNK_W / 2, max(ys) + 0.165)
    for band in [array] + quad_rows:
        for exit in band.exits:
            ty = y_of[(exit.target_index, exit.net)]
            start = band.y0 + exit.y
            low, high = (start - 0.2, ty + 0.165) if exit.target == "up" else (ty - 0.165, start + 0.2)
            layout.add("m3", exit.x - exit.half, low, exit.x + exit.half, high)

    # Label the ports on their tracks
    for net in PORTS:
        for index, band in enumerate(bands):
            if isinstance(band, Channel) and net in band.tracks:
                k, low, high = band.tracks[net]
                layout.labels.append((net, snap((low + high) / 2), band.track_y(net)))
                break
        else:
            sys.exit(f"port {net} has no track")
    return layout, rows


def write(layout):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("glasense_core")
    for layer, x0, y0, x1, y1 in layout.boxes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for text, x, y in layout.labels:
        cell.add(gdstk.Label(text, (x, y), layer=LABEL[0], texttype=LABEL[1]))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    return cell


def picture(cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    (x0, y0), (x1, y1) = cell.bounding_box()
    colours = [("nwell", "#c8e6c9"), ("diff", "#8bc34a"), ("poly", "#e53935"), ("m1", "#1e88e5"),
               ("m2", "#8e24aa"), ("m3", "#fb8c00"), ("capm", "#6d4c41"), ("m4", "#00897b")]
    figure, axes = plt.subplots(figsize=(3.4 + (x1 - x0) / 12, 1.0 + (y1 - y0) / 12), dpi=110)
    for layer, colour in colours:
        number, datatype = LAYERS[layer]
        for polygon in cell.polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.45))
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"glasense_core, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(handles=[Patch(facecolor=colour, alpha=0.45, label=layer) for layer, colour in colours],
                loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)


def main():
    print("placing rows and assigning tracks")
    layout, rows = build()
    for row in rows:
        print(f"  {row.name:18s} {row.width:6.2f} um wide")
    cell = write(layout)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"core {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"wrote {GDS.relative_to(ROOT)}")
    if "--no-picture" not in sys.argv:
        picture(cell)
        print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
