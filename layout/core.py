#!/usr/bin/env python3
"""gdstk layout of the stoic-bias drawn core."""

import argparse
import math
import os
import struct
import zlib
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# sky130 GDS layers (layer, datatype), from the kit's sky130A.map and Magic's sky130A.tech
LAYER = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

GRID = 0.005

# cut size and spacing
CUT = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}

# metal pairs joined by each via, with the enclosure wanted on the long side
VIA = {
    "met1": ("via", "met2", 0.085),
    "met2": ("via2", "met3", 0.085),
    "met3": ("via3", "met4", 0.09),
}
VIA_MIN_ENCLOSURE = {"via": 0.055, "via2": 0.065, "via3": 0.065}

SD = 0.29  # source/drain strip between gates, one licon column
HEAD = 0.55  # poly past the diffusion where a gate contact bar sits
BARE_END = 0.2  # poly past the diffusion without a contact
TAP = 0.29
RING_METAL = 0.34
STRIP_METAL = 0.32  # wide enough to land a via on every strip


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, name, x0, y0, x1, y1):
    area = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    layer, datatype = LAYER[name]
    cell.add(gdstk.rectangle(area[:2], area[2:], layer=layer, datatype=datatype))
    return area


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return (area[0] - dx, area[1] - dy, area[2] + dx, area[3] + dy)


def cuts(cell, name, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred and on grid; returns their count and extent."""
    size, space = CUT[name]
    pitch = size + space
    spans = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
        if high - low < size - 1e-9:
            count = 0
        start = snap(low + (high - low - size - (count - 1) * pitch) / 2)
        if start < low - 1e-9:
            start += GRID
        spans.append([start + index * pitch for index in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            box(cell, name, x, y, x + size, y + size)
    if not spans[0] or not spans[1]:
        raise ValueError(f"no {name} fits in ({x0}, {y0}, {x1}, {y1})")
    extent = (spans[0][0], spans[1][0], snap(spans[0][-1] + size), snap(spans[1][-1] + size))
    return len(spans[0]) * len(spans[1]), extent


def via(cell, lower, x0, y0, x1, y1):
    """Join a lower metal to the one above over a box, drawing both metals."""
    cut, upper, enclosure = VIA[lower]
    size = CUT[cut][0]
    minimum = VIA_MIN_ENCLOSURE[cut]
    margins = []
    for span in (x1 - x0, y1 - y0):
        margins.append(enclosure if span - size >= 2 * enclosure - 1e-9 else minimum)
    if max(margins) < enclosure:
        raise ValueError(f"{cut} box ({x0}, {y0}, {x1}, {y1}) is too small")
    box(cell, lower, x0, y0, x1, y1)
    box(cell, upper, x0, y0, x1, y1)
    cuts(cell, cut, x0 + margins[0], y0 + margins[1], x1 - margins[0], y1 - margins[1])


def via_stack(cell, lower, upper, x0, y0, x1, y1):
    order = ["met1", "met2", "met3", "met4"]
    for metal in order[order.index(lower):order.index(upper)]:
        via(cell, metal, x0, y0, x1, y1)


def port(cell, pins, name, metal, x0, y0, x1, y1):
    """Labelled pin on metal; pins keeps its box for the level above."""
    box(cell, metal, x0, y0, x1, y1)
    box(cell, metal + "_pin", x0, y0, x1, y1)
    layer, texttype = LAYER[metal + "_label"]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=texttype))
    pins[name] = (x0, y0, x1, y1)


class Mosfet:
    """Geometry of one drawn row of fingers, for the routing that follows."""

    def __init__(self, x, y, width, length, fingers):
        self.x, self.y, self.width, self.length, self.fingers = x, y, width, length, fingers
        self.pitch = length + SD
        self.x1 = x + fingers * length + (fingers + 1) * SD
        self.y1 = y + width

    def strip(self, index):
        """Metal1 box of a source/drain strip."""
        left = self.x + index * self.pitch
        margin = (STRIP_METAL - SD) / 2
        return (left - margin, self.y, left + SD + margin, self.y1)

    def gate(self, index):
        left = self.x + SD + index * self.pitch
        return (left, left + self.length)

    def bar(self, first, last, side):
        """Metal1 box of the gate contact bar over fingers first..last."""
        left = self.gate(first)[0] + 0.04
        right = self.gate(last)[1] - 0.04
        if side == "t":
            return (left, self.y1 + 0.24, right, self.y1 + 0.53)
        return (left, self.y - 0.53, right, self.y - 0.24)


def mosfet(cell, x, y, width, length, fingers, kind, gates):
    """Draw a multi-finger 5 V MOSFET with its contacts.

    gates lists (first, last, side) groups: fingers first..last share one poly
    contact bar on side "t" (top) or "b" (bottom).
    """
    device = Mosfet(x, y, width, length, fingers)
    box(cell, "diff", x, y, device.x1, device.y1)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, device.x1 + 0.125, device.y1 + 0.125)
    if kind == "n":
        box(cell, "hvntm", x - 0.185, y - 0.185, device.x1 + 0.185, device.y1 + 0.185)

    # gate fingers
    heads = {}
    for first, last, side in gates:
        for index in range(first, last + 1):
            heads.setdefault(index, set()).add(side)
    for index in range(fingers):
        left, right = device.gate(index)
        sides = heads.get(index, set())
        top = HEAD if "t" in sides else BARE_END
        bottom = HEAD if "b" in sides else BARE_END
        box(cell, "poly", left, y - bottom, right, device.y1 + top)

    # gate contact bars
    for first, last, side in gates:
        left = device.gate(first)[0]
        right = device.gate(last)[1]
        if side == "t":
            edge, sign = device.y1, 1
        else:
            edge, sign = y, -1

        def band(near, far):
            return sorted((edge + sign * near, edge + sign * far))

        poly_low, poly_high = band(0.15, HEAD)
        box(cell, "poly", left, poly_low, right, poly_high)
        cut_low, cut_high = band(0.30, 0.47)
        cuts(cell, "licon", left + 0.08, cut_low, right - 0.08, cut_high)
        npc_low, npc_high = band(0.20, 0.57)
        box(cell, "npc", left - 0.02, npc_low, right + 0.02, npc_high)
        li_low, li_high = band(0.22, HEAD)
        box(cell, "li", left, li_low, right, li_high)
        cuts(cell, "mcon", left + 0.1, cut_low, right - 0.1, cut_high)
        box(cell, "met1", *device.bar(first, last, side))

    # source and drain strips
    for index in range(fingers + 1):
        left = x + index * device.pitch
        cuts(cell, "licon", left + 0.06, y + 0.1, left + 0.23, device.y1 - 0.1)
        box(cell, "li", left + 0.06, y + 0.02, left + 0.23, device.y1 - 0.02)
        cuts(cell, "mcon", left + 0.06, y + 0.1, left + 0.23, device.y1 - 0.1)
        box(cell, "met1", *device.strip(index))
    return device


def tap_ring(cell, x0, y0, x1, y1, kind, width=TAP):
    """Contacted tap ring whose inner edge is the given box; returns the outer box."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    margin = max(RING_METAL - width, 0) / 2
    enclosure = (width - 0.17) / 2
    implant = "psdm" if kind == "p" else "nsdm"
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        if index < 2:
            box(cell, "met1", sx0 - margin, sy0 - margin, sx1 + margin, sy1 + margin)
            box(cell, implant, *grow((sx0, sy0, sx1, sy1), 0.125))
            cuts(cell, "licon", sx0 + 0.15, sy0 + enclosure, sx1 - 0.15, sy1 - enclosure)
            cuts(cell, "mcon", sx0 + 0.15, sy0 + enclosure, sx1 - 0.15, sy1 - enclosure)
        else:
            box(cell, "met1", sx0 - margin, sy0, sx1 + margin, sy1)
            box(cell, implant, *grow((sx0, sy0, sx1, sy1), 0.125, 0))
            cuts(cell, "licon", sx0 + enclosure, sy0 + 0.25, sx1 - enclosure, sy1 - 0.25)
            cuts(cell, "mcon", sx0 + enclosure, sy0 + 0.3, sx1 - enclosure, sy1 - 0.3)
    return outer


def mim_cap(cell, x, y, width, length):
    """MIM capacitor (sky130_fd_pr__cap_mim_m3_1); returns the bottom and top plate boxes."""
    box(cell, "capm", x, y, x + width, y + length)
    bottom = box(cell, "met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top = box(cell, "met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cuts(cell, "via3", *grow(top, -0.065))
    return bottom, top


def cover_hvi(cell, margin=0.4):
    """One HVI box over the whole cell.

    Boxes of their own around each device would stand closer than the 0.7 um
    HVI spacing, so every cell is covered whole.
    """
    (x0, y0), (x1, y1) = cell.bounding_box()
    box(cell, "hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# master array: nfet_01v8 units in the substrate, as in netlist/master_array.spice
UNIT_WIDTH = 20.0
UNIT_LENGTH = 4.0
UNIT_FINGERS = 2
ROW = "DABEABECEBAEBAD"
MASTER_NETS = {"A": "DA", "B": "DB", "C": "DC", "E": "DE"}
MASTER_UNITS = {"DA": 4, "DB": 4, "DC": 1, "DE": 4}
ENDCAP = 0.15
TAP_GAP = 0.4
TAP_WIDTH = 0.5
GATE_BAR = (-0.9, -0.4)
DRAIN_STRAP = 0.64
TRACK_WIDTH = 0.6


def thin_nfet(cell, x, width, length, fingers, left_source=True):
    """Draw an nfet_01v8 from y = 0, contacted on li only, with its gate bar left to the caller.

    Source and drain columns alternate from the left. With left_source false the left
    column is left to the device already drawn there. Returns the columns by kind as
    (x centre, li box) and the gate boxes.
    """
    device = Mosfet(x, 0, width / fingers, length, fingers)
    box(cell, "diff", x, 0, device.x1, device.y1)
    box(cell, "nsdm", *grow((x, 0, device.x1, device.y1), 0.125))
    gates = [box(cell, "poly", left, GATE_BAR[0], right, device.y1 + ENDCAP)
             for left, right in map(device.gate, range(fingers))]

    columns = {"source": [], "drain": []}
    for index in range(fingers + 1):
        if index == 0 and not left_source:
            continue
        left = x + index * device.pitch
        count, extent = cuts(cell, "licon", left + 0.06, 0.06, left + SD - 0.06, device.y1 - 0.06)
        li = box(cell, "li", *grow(extent, 0, 0.08))
        kind = "source" if index % 2 == 0 else "drain"
        columns[kind].append((snap(left + SD / 2), li))
    return columns, gates


def strap(cell, li, width, top=None):
    """Put mcons on an li strap and a met1 strap of the given width over them."""
    count, extent = cuts(cell, "mcon", *li)
    centre = (li[0] + li[2]) / 2
    metal = box(cell, "met1", centre - width / 2, extent[1] - 0.06, centre + width / 2, top or extent[3] + 0.06)
    return count, metal


def schematic_row():
    """Row order from the "row order" comment of the master array's schematic."""
    for line in (ROOT / "netlist" / "master_array.spice").read_text().splitlines():
        if line.lower().startswith("* row order"):
            return "".join(line.split()[3:])
    raise RuntimeError("netlist/master_array.spice gives no row order")


def draw_master_array(lib):
    cell = lib.new_cell("master_array")
    pins = {}
    finger = UNIT_WIDTH / UNIT_FINGERS
    unit_pitch = UNIT_FINGERS * (UNIT_LENGTH + SD)
    if ROW != schematic_row():
        raise RuntimeError(f"master_array row {ROW} differs from the schematic's {schematic_row()}")

    # device row
    units = []
    for index, kind in enumerate(ROW):
        columns, gates = thin_nfet(cell, index * unit_pitch, UNIT_WIDTH, UNIT_LENGTH, UNIT_FINGERS, index == 0)
        units.append((kind, columns, gates))
    right = len(ROW) * unit_pitch + SD

    # every group's fingers about the row's centre
    placed = [(MASTER_NETS[kind], (gate[0] + gate[2]) / 2, finger / 2)
              for kind, columns, gates in units if kind != "D" for gate in gates]
    found = centroids(placed, (snap(right / 2), finger / 2))
    check_centroids(found, list(MASTER_UNITS), {net: count * UNIT_FINGERS for net, count in MASTER_UNITS.items()})
    for net, (x, y, count) in found.items():
        x, y = round(x, 3) + 0.0, round(y, 3) + 0.0
        size = count // UNIT_FINGERS
        print(f"master_array {net}: centroid ({x:+.3f}, {y:+.3f}) um, {size} unit{'s' * (size > 1)}, {count} fingers")
    print(f"master_array: common centroid met, row {' '.join(ROW)}")

    # substrate tap ring
    inner = (-TAP_GAP, GATE_BAR[0] - TAP_GAP, right + TAP_GAP, finger + ENDCAP + TAP_GAP)
    outer = tap_ring(cell, *inner, "p", TAP_WIDTH)
    ring_top = (outer[0], inner[3], outer[2], outer[3])

    # sources and dummy drains to the ring
    # Sources are strapped in met1 as well as li. On li alone the strips beside the dummies
    # carry half the current of the shared ones, and the difference in drop tilts one group
    # against another.
    contacts = {net: 0 for net in MASTER_UNITS}
    vias = {net: 0 for net in MASTER_UNITS}
    drains = []
    for kind, columns, gates in units:
        for centre, li in columns["source"]:
            box(cell, "li", li[0], li[1], li[2], inner[3] + 0.1)
            strap(cell, li, 0.23, inner[3] + 0.1)
        for centre, li in columns["drain"]:
            if kind == "D":
                box(cell, "li", li[0], li[1], li[2], inner[3] + 0.1)
            else:
                count, metal = strap(cell, li, DRAIN_STRAP)
                drains.append((MASTER_NETS[kind], centre, metal))
                contacts[MASTER_NETS[kind]] += count

    # gate bars, with the dummies' own bars tied to the ring
    active = [gate for kind, columns, gates in units if kind != "D" for gate in gates]
    bars = [("G", active[0][0], active[-1][2])]
    bars += [("VSS", gates[0][0], gates[-1][2]) for kind, columns, gates in units if kind == "D"]
    extents = []
    for net, x0, x1 in bars:
        box(cell, "poly", x0, GATE_BAR[0], x1, GATE_BAR[1])
        count, extent = cuts(cell, "licon", x0 + 0.1, GATE_BAR[0] + 0.165, x1 - 0.1, GATE_BAR[1] - 0.165)
        extents.append(extent)
        li = box(cell, "li", *grow(extent, 0.08, 0.045))
        if net == "G":
            gate_li = li
        else:
            box(cell, "li", li[0], outer[1] + 0.1, li[0] + 0.5, li[3])
    npc = (min(e[0] for e in extents), extents[0][1], max(e[2] for e in extents), extents[0][3])
    box(cell, "npc", *grow(npc, 0.1))
    count, extent = cuts(cell, "mcon", gate_li[0] + 0.06, gate_li[1], gate_li[2] - 0.06, gate_li[3])
    gate_bus = grow(extent, 0.06, 0.03)

    # Drain tracks on met2. DA, DB and DE run the same length, from the first to the last of
    # their drains. DA and DB sit mirrored about the row's centre line with DE on it, so that
    # DE couples to both alike. DC only reaches its one drain, between DE and DB.
    drain_x = {net: [centre for name, centre, metal in drains if name == net] for net in MASTER_UNITS}
    long_nets = ("DA", "DB", "DE")
    long_x = [x for net in long_nets for x in drain_x[net]]
    span = (min(long_x) - DRAIN_STRAP / 2, max(long_x) + DRAIN_STRAP / 2)
    slot = {"DA": 0.75, "DE": 0.5, "DC": 0.375, "DB": 0.25}
    tracks = {}
    for net, height in slot.items():
        low, high = (span[0], span[1]) if net in long_nets else (drain_x[net][0] - 2.0, drain_x[net][0] + 2.0)
        tracks[net] = (low, finger * height - TRACK_WIDTH / 2, high, finger * height + TRACK_WIDTH / 2)
    for net, centre, metal in drains:
        track = tracks[net]
        count, extent = cuts(cell, "via", metal[0] + 0.085, track[1] + 0.065, metal[2] - 0.085, track[3] - 0.065)
        vias[net] += count

    wiring = {net: (len(drain_x[net]), contacts[net], vias[net]) for net in long_nets}
    if len(set(wiring.values())) != 1:
        raise RuntimeError(f"DA, DB and DE are not wired alike (drains, mcon and via cuts): {wiring}")
    print(f"master_array drains: {contacts['DA']} mcon and {vias['DA']} via cuts on each of DA, DB, DE, "
          f"{contacts['DC']} and {vias['DC']} on DC")

    # ports
    port(cell, pins, "G", "met1", *gate_bus)
    port(cell, pins, "VSS", "met1", *ring_top)
    for net, track in tracks.items():
        port(cell, pins, net, "met2", *track)
    box(cell, "boundary", *outer)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"master_array: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return cell, pins


# OTA input pair and mirror load, finger by finger dummy A B B A dummy, so that both halves
# share one centroid
PAIR_GATES = [(0, 0, "b"), (1, 1, "t"), (2, 3, "b"), (4, 4, "t"), (5, 5, "b")]
LOAD_GATES = [(0, 0, "b"), (1, 4, "t"), (5, 5, "b")]
RING_GAP = 1.1  # p-tap to n-tap rings, over the 0.76 um of diff/tap.20
WELL_SPACE = 2.0  # high-voltage n-wells at different potentials (nwell.8)
TIE = (1.0, 1.0)  # width and length of the deep n-well tie


def opposite(kind):
    return "p" if kind == "n" else "n"


def tap_row(cell, x0, x1, y, kind):
    """Tap strip across a ring, contacted on li only, its ends merging with the ring's sides."""
    box(cell, "tap", x0, y, x1, y + TAP)
    box(cell, "li", x0, y, x1, y + TAP)
    box(cell, "psdm" if kind == "p" else "nsdm", x0, y - 0.125, x1, y + TAP + 0.125)
    cuts(cell, "licon", x0 + 0.15, y + 0.06, x1 - 0.15, y + TAP - 0.06)


def ring_via(cell, side, y, upper="met3"):
    """Via stack from the met1 of a vertical ring side up to upper, 0.6 um square."""
    middle = (side[0] + side[2]) / 2
    area = (middle - 0.3, y - 0.3, middle + 0.3, y + 0.3)
    via_stack(cell, "met1", upper, *area)
    return area


def draw_ota(lib, name, kind, tail_width, pair_width, load_width):
    """Five-transistor OTA with its tail, input pair of kind, mirror load and MIM capacitor.

    A p-input OTA has its pair and their dummies in an n-well of their own on WELL and its
    tail in a second n-well on VDDH.
    """
    cell = lib.new_cell(name)
    pins = {}
    load_kind = opposite(kind)
    rail = {"p": "VDDH", "n": "VSS"}
    input_rail, load_rail = rail[kind], rail[load_kind]

    # mirror load, dummy A B B A dummy
    load = mosfet(cell, 0, 0, load_width, 5, 6, load_kind, LOAD_GATES)
    load_ring = tap_ring(cell, load.x - 0.4, load.y - 0.85, load.x1 + 0.4, load.y1 + 0.85, opposite(load_kind))
    for index in (0, 2, 4, 6):
        x0, _, x1, _ = load.strip(index)
        box(cell, "met1", x0, load.y - 0.85, x1, load.y)
    box(cell, "met1", load.strip(0)[0], load.y - 0.53, load.bar(0, 0, "b")[0] + 0.1, load.y - 0.24)
    box(cell, "met1", load.bar(5, 5, "b")[2] - 0.1, load.y - 0.53, load.strip(6)[2], load.y - 0.24)
    bar = load.bar(1, 4, "t")
    box(cell, "met1", load.strip(1)[0], load.y1 - 0.1, bar[0] + 0.1, bar[3])
    box(cell, "met1", bar[2] - 0.1, load.y1 - 0.1, load.strip(5)[2], bar[3])

    # input pair, dummy A B B A dummy, on the same finger pitch as the load
    gap = (load_ring[3], load_ring[3] + RING_GAP)
    pair = mosfet(cell, 0, gap[1] + TAP + 2.0, pair_width, 5, 6, kind, PAIR_GATES)
    box(cell, "met1", pair.strip(0)[0], pair.y - 0.53, pair.bar(0, 0, "b")[0] + 0.1, pair.y)
    box(cell, "met1", pair.bar(5, 5, "b")[2] - 0.1, pair.y - 0.53, pair.strip(6)[2], pair.y)

    # tail, four fingers, with taps between it and the pair for latch-up (LU.3)
    if kind == "p":
        # The two wells sit at different voltages, so each has its own n-tap ring and they stand
        # WELL_SPACE apart. The pair's ring is centred on the pair.
        pair_ring = tap_ring(cell, -2.0, pair.y - 2.0, pair.x1 + 2.0, pair.y1 + 1.15, "n")
        tail_y = pair_ring[3] + 0.33 + WELL_SPACE + 0.33 + TAP + 0.4
        tail = mosfet(cell, 0, tail_y, tail_width, 10, 4, kind, [(0, 3, "t")])
        tail_ring = tap_ring(cell, -2.0, tail.y - 0.4, tail.x1 + 0.4, tail.y1 + 0.85, "n")
        wells = (pair_ring, tail_ring)
    else:
        tail = mosfet(cell, 0, pair.y1 + 2.6, tail_width, 10, 4, kind, [(0, 3, "t")])
        pair_ring = tail_ring = tap_ring(cell, -2.0, pair.y - 2.0, tail.x1 + 0.4, tail.y1 + 0.85, opposite(kind))
        tap_row(cell, -2.0, tail.x1 + 0.4, pair.y1 + 1.15, opposite(kind))
        wells = (load_ring,)
    for well in wells:
        box(cell, "nwell", *grow(well, 0.33))
    pins["substrate_ring"] = load_ring if kind == "p" else pair_ring
    pins["vddh_ring"] = tail_ring if kind == "p" else load_ring

    # rails: end strips to the ring sides, the tail's middle source on a bus
    for device, last, ring in ((pair, 6, pair_ring), (tail, 4, tail_ring)):
        middle = device.y + device.width / 2
        box(cell, "met1", ring[0] + TAP, middle - 0.25, device.strip(0)[2], middle + 0.25)
        box(cell, "met1", device.strip(last)[0], middle - 0.25, ring[2] - TAP, middle + 0.25)
    for index in (0, 2, 4):
        x0, _, x1, _ = tail.strip(index)
        via(cell, "met1", x0, tail.y1 - 1.0, x1, tail.y1 - 0.5)
    box(cell, "met2", tail.strip(0)[0], tail.y1 - 1.0, tail.strip(4)[2], tail.y1 - 0.5)

    # COMMON: tail drains down to the pair's middle strips
    for index in (1, 3):
        x0, _, x1, _ = tail.strip(index)
        via(cell, "met1", x0, tail.y + 0.5, x1, tail.y + 1.0)
    box(cell, "met2", tail.strip(1)[0], tail.y + 0.5, tail.strip(3)[2], tail.y + 1.0)
    for index in (2, 4):
        x0, _, x1, _ = pair.strip(index)
        via(cell, "met1", x0, pair.y1 - 1.0, x1, pair.y1 - 0.5)
        box(cell, "met2", x0, pair.y1 - 1.0, x1, tail.y + 1.0)

    # MIRROR and OUT straight down to the load
    for index in (1, 3, 5):
        top, bottom = pair.strip(index), load.strip(index)
        via(cell, "met1", top[0], pair.y + 0.5, top[2], pair.y + 1.0)
        via(cell, "met1", bottom[0], load.y + 0.5, bottom[2], load.y + 1.0)
        box(cell, "met2", top[0], load.y + 0.5, top[2], pair.y + 1.0)

    # INP on the outer fingers, out to the left
    first, last = pair.bar(1, 1, "t"), pair.bar(4, 4, "t")
    box(cell, "met1", -1.5, first[1], last[2], first[3])
    via(cell, "met1", -1.5, first[1] - 0.09, -0.9, first[3] + 0.09)
    port(cell, pins, "INP", "met2", -1.5, first[1] - 0.09, -0.9, first[3] + 0.09)

    # INN on the inner fingers, out under the pair to the right
    bar = pair.bar(2, 3, "b")
    inn_x = pair.x1 + 1.0
    box(cell, "met1", bar[0], pair.y - 1.2, bar[2], bar[3])
    box(cell, "met1", bar[0], pair.y - 1.2, inn_x + 0.6, pair.y - 0.9)
    via(cell, "met1", inn_x, pair.y - 1.29, inn_x + 0.6, pair.y - 0.81)
    port(cell, pins, "INN", "met2", inn_x, pair.y - 1.29, inn_x + 0.6, pair.y - 0.81)

    # tail gate
    bar = tail.bar(0, 3, "t")
    middle = (tail.x + tail.x1) / 2
    via(cell, "met1", middle - 0.3, bar[1], middle + 0.3, bar[3])
    port(cell, pins, "TAIL", "met2", middle - 0.3, bar[1] - 0.08, middle + 0.3, bar[3] + 0.08)

    # OUT pad between the rings
    out = load.strip(3)
    level = (gap[0] + gap[1]) / 2
    port(cell, pins, "OUT", "met2", out[0] - 0.14, level - 0.3, out[2] + 0.14, level + 0.3)

    # compensation capacitor, top plate on OUT through a met3 island
    plate, top = mim_cap(cell, -24.5, load.y - 1.0, 20, 20)
    island = (plate[2] + 1.3, level - 0.4, plate[2] + 2.1, level + 1.2)
    via(cell, "met2", out[0] - 0.14, level - 0.4, out[2] + 0.14, level + 0.4)
    box(cell, "met3", island[0], level - 0.4, out[2] + 0.14, level + 0.4)
    box(cell, "met3", *island)
    via(cell, "met3", island[0], level + 0.4, island[2], level + 1.2)
    box(cell, "met4", top[2] - 0.6, level + 0.4, island[2], level + 1.2)

    # bottom plate to the load ring, so to the load's rail
    link = load.y + load.width / 2
    box(cell, "met3", plate[2] - 0.6, link - 0.3, load_ring[0], link + 0.3)
    ring_via(cell, (load_ring[0], 0, load.x - 0.4, 0), link)

    # rails
    port(cell, pins, input_rail, "met1", 0.0, tail_ring[3] - TAP - 0.025, 2.0, tail_ring[3] + 0.025)
    port(cell, pins, load_rail, "met1", 8.0, load_ring[1] - 0.025, 10.0, load_ring[1] + TAP + 0.025)
    if kind == "p":
        side = (pair_ring[0], 0, pair_ring[0] + TAP, 0)
        port(cell, pins, "WELL", "met2", *ring_via(cell, side, pair.y + pair.width / 2, "met2"))

    cover_hvi(cell)
    return cell, pins


def draw_sink_ota(lib):
    return draw_ota(lib, "sink_ota", "p", 20.0, 5.0, 2.5)


def draw_source_ota(lib):
    return draw_ota(lib, "source_ota", "n", 10.0, 2.5, 5.0)


def cascode_pins(cell, pins, device, drains, bar, gate_x, ring):
    """A stack's cascode: drains out to the right on met2 as OUT, gate out through the top as GATE."""
    for index in drains:
        x0, _, x1, _ = device.strip(index)
        via(cell, "met1", x0, device.y + 6.0, x1, device.y + 6.5)
    box(cell, "met2", device.strip(1)[0], device.y + 6.0, ring[2], device.y + 6.5)
    port(cell, pins, "OUT", "met2", ring[2] - 0.6, device.y + 5.9, ring[2], device.y + 6.6)

    via(cell, "met1", gate_x, bar[1], gate_x + 0.6, bar[3])
    box(cell, "met2", gate_x, bar[1] - 0.08, gate_x + 0.6, ring[3])
    port(cell, pins, "GATE", "met2", gate_x, ring[3] - 0.6, gate_x + 0.6, ring[3])


def draw_sink_stack(lib):
    cell = lib.new_cell("sink_stack")
    pins = {}

    # MC in its own p-well, body ring on X
    mc = mosfet(cell, 0, 0, 10, 1.5, 4, "n", [(0, 3, "t")])
    body = tap_ring(cell, mc.x - 0.4, mc.y - 0.4, mc.x1 + 0.4, mc.y1 + 0.85, "p")
    for index in (0, 2, 4):
        x0, _, x1, _ = mc.strip(index)
        box(cell, "met1", x0, mc.y - 0.4, x1, mc.y)

    # isolation: n-well ring with its n-tap ring on VDDH, deep n-well below
    hole, well = grow(body, 0.45), grow(body, 1.95)
    box(cell, "dnwell", *grow(body, 1.50))
    for x0, y0, x1, y1 in (
        (well[0], well[1], well[2], hole[1]),
        (well[0], hole[3], well[2], well[3]),
        (well[0], hole[1], hole[0], hole[3]),
        (hole[2], hole[1], well[2], hole[3]),
    ):
        box(cell, "nwell", x0, y0, x1, y1)
    guard = tap_ring(cell, *grow(body, 0.80), "n")

    # deep n-well tie: a pfet held off in a bay of the n-well ring below the deep n-well
    tie_x, tie_y = 4.5, well[1] - 1.66
    tie = mosfet(cell, tie_x, tie_y, *TIE, 1, "p", [(0, 0, "t")])
    bay = box(cell, "nwell", tie.x - 0.5, tie.y - 0.5, tie.x1 + 0.52, well[1])
    bar = tie.bar(0, 0, "t")
    box(cell, "met1", bar[0], bar[1], bar[2], guard[1] + 0.1)

    # substrate ring
    ring = tap_ring(cell, well[0] - 0.3, bay[1] - 0.5, well[2] + 0.3, well[3] + 0.3, "p")
    port(cell, pins, "VSS", "met1", 6.5, ring[1] - 0.025, 8.5, ring[1] + TAP + 0.025)
    port(cell, pins, "VDDH", "met1", 6.0, guard[3] - TAP - 0.025, 8.0, guard[3] + 0.025)

    # X: body ring and tie out through the bottom
    x_left = 3.2
    via(cell, "met1", x_left, body[1], x_left + 0.6, body[1] + TAP)
    box(cell, "met2", x_left, ring[1], x_left + 0.6, body[1] + TAP)
    for index in (0, 1):
        x0, _, x1, _ = tie.strip(index)
        via(cell, "met1", x0, tie.y + 0.25, x1, tie.y + 0.75)
    box(cell, "met2", x_left, tie.y + 0.25, tie.strip(1)[2], tie.y + 0.75)
    port(cell, pins, "X", "met2", x_left, ring[1], x_left + 0.6, ring[1] + 0.6)

    cascode_pins(cell, pins, mc, (1, 3), mc.bar(0, 3, "t"), 3.4, ring)

    pins["x_ring"], pins["guard"], pins["ring"] = body, guard, ring
    cover_hvi(cell)
    return cell, pins


def draw_source_stack(lib):
    cell = lib.new_cell("source_stack")
    pins = {}

    # MCp in its own n-well, whose n-tap ring is XS
    mcp = mosfet(cell, 0, 0, 10, 0.9, 4, "p", [(0, 3, "t")])
    well_ring = tap_ring(cell, mcp.x - 0.4, mcp.y - 0.4, mcp.x1 + 0.4, mcp.y1 + 0.85, "n")
    box(cell, "nwell", *grow(well_ring, 0.33))
    for index in (0, 2, 4):
        x0, _, x1, _ = mcp.strip(index)
        box(cell, "met1", x0, mcp.y - 0.4, x1, mcp.y)

    # substrate ring
    ring = tap_ring(cell, *grow(well_ring, 0.8), "p")
    port(cell, pins, "VSS", "met1", 4.0, ring[1] - 0.025, 6.0, ring[1] + TAP + 0.025)

    # XS out through the bottom
    xs_left = 1.0
    via(cell, "met1", xs_left, well_ring[1], xs_left + 0.6, well_ring[1] + TAP)
    box(cell, "met2", xs_left, ring[1], xs_left + 0.6, well_ring[1] + TAP)
    port(cell, pins, "XS", "met2", xs_left, ring[1], xs_left + 0.6, ring[1] + 0.6)

    cascode_pins(cell, pins, mcp, (1, 3), mcp.bar(0, 3, "t"), 2.2, ring)

    # VDDH reaches no device here, so its pin is a pad for the branch to join
    port(cell, pins, "VDDH", "met2", ring[0] - 1.2, 0.4, ring[0] - 0.6, 1.0)

    pins["x_ring"], pins["ring"] = well_ring, ring
    cover_hvi(cell)
    return cell, pins


# stack origins in the branches, right of the OTA, with the deep n-well 4.5 um from the OTA's
# n-wells (nwell.7) and the source stack's n-well well over 2 um from the OTA's (nwell.8)
STACK_ORIGIN = {"sink_branch": (50.0, 5.5), "source_branch": (45.0, 0.6)}
BRANCH_PORTS = {
    "sink_branch": {"X": "X", "INP": "XN", "TAIL": "VTP", "WELL": "VWN"},
    "source_branch": {"XS": "XS", "INP": "XP", "TAIL": "VTN"},
}


def draw_branch(lib, name, ota, stack):
    cell = lib.new_cell(name)
    pins = {}
    ota_cell, ota_pins = ota
    stack_cell, stack_pins = stack
    sx, sy = STACK_ORIGIN[name]
    cell.add(gdstk.Reference(ota_cell))
    cell.add(gdstk.Reference(stack_cell, (sx, sy)))

    def placed(name):
        x0, y0, x1, y1 = stack_pins[name]
        return (x0 + sx, y0 + sy, x1 + sx, y1 + sy)

    # X: the OTA's inverting input to the stack's X ring, on met3
    inn, x_ring = ota_pins["INN"], placed("x_ring")
    level = (inn[1] + inn[3]) / 2
    via(cell, "met2", *inn)
    landing = ring_via(cell, (x_ring[0], 0, x_ring[0] + TAP, 0), level)
    box(cell, "met3", inn[0], inn[1], landing[2], inn[3])

    # GATE: the OTA's output to the cascode gate, on met4
    out, gate = ota_pins["OUT"], placed("GATE")
    via(cell, "met3", *out)
    via_stack(cell, "met2", "met4", *gate)
    box(cell, "met4", out[0], out[1], gate[2], out[3])
    box(cell, "met4", gate[0], out[1], gate[2], gate[3])

    # substrate rings joined on met1
    substrate, ring = ota_pins["substrate_ring"], placed("ring")
    bottom = max(substrate[1], ring[1]) + 1.0
    box(cell, "met1", substrate[2] - TAP, bottom, ring[0] + TAP, bottom + 0.6)

    # VDDH strap to the stack, on met2
    if name == "sink_branch":
        well, guard = ota_pins["vddh_ring"], placed("guard")
        level = (max(well[1], guard[1]) + min(well[3], guard[3])) / 2
        left = ring_via(cell, (well[2] - TAP, 0, well[2], 0), level, "met2")
        right = ring_via(cell, (guard[0], 0, guard[0] + TAP, 0), level, "met2")
        box(cell, "met2", left[0], left[1], right[2], left[3])
    else:
        well, pad = ota_pins["vddh_ring"], placed("VDDH")
        level = (pad[1] + pad[3]) / 2
        left = ring_via(cell, (well[2] - TAP, 0, well[2], 0), level, "met2")
        box(cell, "met2", left[0], left[1], pad[2], left[3])

    # ports
    for pin, net in BRANCH_PORTS[name].items():
        area = placed(pin) if pin in stack_pins else ota_pins[pin]
        port(cell, pins, net, "met2", *area)
    port(cell, pins, "OUT", "met2", *placed("OUT"))
    port(cell, pins, "VDDH", "met1", *ota_pins["VDDH"])
    port(cell, pins, "VSS", "met1", *ota_pins["VSS"])

    cover_hvi(cell, margin=0.0)
    return cell, pins


# mirror arrays: each domain's reference and its outputs' mirror devices, as in
# netlist/sink_mirror.spice and netlist/source_mirror.spice
#
# A pair is two fingers on one drain strip (S D S), and each row holds ten pairs between two
# held-off end dummies. R is the reference and 1 to 4 the outputs. Every row is a palindrome with
# two pairs of each device, so every centroid sits at the array's centre in x and in y. The order
# also gives the five devices nearly the same mean square distance from the centre in x (8.25 for
# R and 7.75 to 8.75 for the outputs, in pair pitches squared), where a plain rotation of the rows
# spreads them from 5.25 to 10.25. Rows are fully matched in y, since every device has two pairs in
# every row.
MIRROR_ROWS = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R23")
MIRROR_PAIRS = 8
MIRROR_LENGTH = 10.0
ROW_TAP = 0.85  # from a row to the tap strip above or below it, as for the ring
ARRAY_GAP = 1.5  # room for the gate spine between the end dummies and the ring
SPINE = (-1.0, -0.5)
DRAIN_TRACK = 0.6
SHIELD = 0.4
SOURCE_BUS = 1.0
RIGHT_SPINE = 0.8
RIGHT_PITCH = 1.4
SUPPLY_PAD = 5.0


def centroids(fingers, centre):
    """Centroid of each device's fingers from the array centre, with its finger count.

    fingers is a list of (device, x, y); dummies are left out by the caller.
    """
    totals = {}
    for device, x, y in fingers:
        sum_x, sum_y, count = totals.get(device, (0.0, 0.0, 0))
        totals[device] = (sum_x + x, sum_y + y, count + 1)
    return {device: (sum_x / count - centre[0], sum_y / count - centre[1], count)
            for device, (sum_x, sum_y, count) in sorted(totals.items())}


def check_centroids(found, devices, fingers_each):
    """Raise unless every device has its fingers and its centroid within a grid step of the centre.

    fingers_each is one count for every device, or a dict of counts by device.
    """
    if sorted(found) != sorted(devices):
        raise RuntimeError(f"devices {sorted(found)} drawn, {sorted(devices)} expected")
    for device, (x, y, count) in found.items():
        wanted = fingers_each[device] if isinstance(fingers_each, dict) else fingers_each
        if count != wanted:
            raise RuntimeError(f"{device} has {count} fingers, {wanted} expected")
        if abs(x) > GRID or abs(y) > GRID:
            raise RuntimeError(f"{device} centroid ({x:.3f}, {y:.3f}) um is off the array centre")


def pattern_fingers(rows, finger_pitch, row_pitch):
    """Finger positions of a pair pattern, left end dummy at x = 0, for the check above."""
    fingers = []
    for row, order in enumerate(rows):
        for pair, device in enumerate(order):
            for finger in (2 * pair + 1, 2 * pair + 2):
                fingers.append((device, finger * finger_pitch, row * row_pitch))
    return fingers


def counted_via(cell, lower, x0, y0, x1, y1):
    """via() that returns its number of cuts."""
    before = len(cell.polygons)
    via(cell, lower, x0, y0, x1, y1)
    cut = LAYER[VIA[lower][0]]
    return sum((polygon.layer, polygon.datatype) == cut for polygon in cell.polygons[before:])


def tap_strip(cell, x0, x1, y0, kind, metal_x0, metal_x1):
    """Tap strip of TAP_WIDTH from the ring's left side to its right, with met1 between metal_x0 and metal_x1."""
    y1 = y0 + TAP_WIDTH
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0, y0 - 0.125, x1, y1 + 0.125)
    enclosure = (TAP_WIDTH - 0.17) / 2
    cuts(cell, "licon", x0 + 0.25, y0 + enclosure, x1 - 0.25, y1 - enclosure)
    cuts(cell, "mcon", metal_x0 + 0.06, y0 + enclosure, metal_x1 - 0.06, y1 - enclosure)
    return box(cell, "met1", metal_x0, y0, metal_x1, y1)


def draw_mirror_array(lib, name, kind, width, nets, gate, supply):
    """Four rows of ten pairs in one tap ring, with drains on met2 tracks and sources on a met3 plane.

    nets maps the pattern letters to drain nets. Returns the cell and its pins.
    """
    cell = lib.new_cell(name)
    pins = {}
    fingers = 2 * len(MIRROR_ROWS[0]) + 2
    row_pitch = width + 2 * ROW_TAP + TAP_WIDTH

    # rows, dummy gates tied to their outer strips
    rows = []
    placed = []
    for row, order in enumerate(MIRROR_ROWS):
        device = mosfet(cell, 0, row * row_pitch, width, MIRROR_LENGTH, fingers, kind,
                        [(0, 0, "b"), (1, fingers - 2, "t"), (fingers - 1, fingers - 1, "b")])
        rows.append(device)
        for left, right in ((0, 1), (fingers - 1, fingers)):
            box(cell, "met1", device.strip(left)[0], device.y - 0.53, device.strip(right)[2], device.y)
        for pair, letter in enumerate(order):
            for finger in (2 * pair + 1, 2 * pair + 2):
                x0, x1 = device.gate(finger)
                placed.append((nets[letter], (x0 + x1) / 2, device.y + width / 2))
    first, last = rows[0], rows[-1]
    centre = (snap(first.x1 / 2), snap((first.y + last.y1) / 2))

    # every device's fingers about the centre
    found = centroids(placed, centre)
    check_centroids(found, list(nets.values()), 2 * MIRROR_PAIRS)
    for net, (x, y, count) in found.items():
        x, y = round(x, 3) + 0.0, round(y, 3) + 0.0
        print(f"{name} {net}: centroid ({x:+.3f}, {y:+.3f}) um, {count // 2} pairs, {count} fingers")

    # tap ring
    ring_kind = "p" if kind == "n" else "n"
    inner = (first.x - ARRAY_GAP, first.y - 0.85, first.x1 + ARRAY_GAP, last.y1 + 0.85)
    ring = tap_ring(cell, *inner, ring_kind, TAP_WIDTH)
    if kind == "p":
        box(cell, "nwell", *grow(ring, 0.33))

    # Tap strips between the rows, so that no diffusion is 15 um or more from a tap (LU.2) and
    # every row sees a tap on both sides. Their met1 stops short of the gate spine.
    ties = []
    for device in rows[:-1]:
        y0 = device.y1 + ROW_TAP
        ties.append(tap_strip(cell, inner[0], inner[2], y0, ring_kind, first.strip(0)[0], first.strip(fingers)[2]))

    # gate bars joined by a met1 spine at the left, one pin out through the ring
    for device in rows:
        bar = device.bar(1, fingers - 2, "t")
        box(cell, "met1", SPINE[0], bar[1], bar[0] + 0.1, bar[3])
    box(cell, "met1", SPINE[0], first.bar(1, 1, "t")[1], SPINE[1], last.bar(1, 1, "t")[3])
    via(cell, "met1", SPINE[0], centre[1] - 0.3, SPINE[1], centre[1] + 0.3)
    gate_pin = (ring[0] - 1.0, centre[1] - 0.3, ring[0] - 0.4, centre[1] + 0.3)
    box(cell, "met2", gate_pin[0], gate_pin[1], SPINE[1], gate_pin[3])
    port(cell, pins, gate, "met2", *gate_pin)

    # Drains on met2 tracks, one a net in every row, with a supply line on met2 between every
    # two tracks, so that the drain nets couple to the supply rather than to each other. Each net
    # moves up one slot a row, so that no net keeps the same neighbours. The tracks join on met3
    # spines right of the ring.
    #
    # Source return: a via stack on every source strip through the middle met2 line into one met3
    # plane (0.047 ohm/sq) over the whole array, 230.7 um wide and 49.3 um (sink) or 89.3 um
    # (source) high, fed only from the met4 pad at its centre. By hand, with 2.5 uA a pair and
    # 50 uA spread evenly along each 113 um half, the plane rises 0.047 * 50 uA * 113 / 2 / 49.3
    # = 2.7 uV (1.5 uV) from the centre to either end, and crowding into the pad adds
    # 0.047 / (2 pi) * 100 uA * ln(24.7 / 2.8) = 1.6 uV (2.1 uV with 44.7 for 24.7). No two
    # units' sources then differ by more than 4.3 uV (sink) or 3.6 uV (source). The met2 lines
    # in parallel are left out, so these are upper figures.
    order = list(nets.values())
    lanes = ["shield", 0, "shield", 1, "shield", 2, "bus", 3, "shield", 4, "shield"]
    heights = {"shield": SHIELD, "bus": SOURCE_BUS}
    gap = (width - 0.5 - sum(heights.get(lane, DRAIN_TRACK) for lane in lanes)) / (len(lanes) - 1)
    spines = {net: ring[2] + 0.6 + index * RIGHT_PITCH for index, net in enumerate(order)}
    track_end = spines[order[-1]] + RIGHT_SPINE
    drain_vias = {net: 0 for net in order}
    spine_vias = {net: 0 for net in order}
    track_y = {net: [] for net in order}
    supply_strips = list(range(1, fingers, 2)) + [0, fingers]
    stacks = 0
    for row, (device, letters) in enumerate(zip(rows, MIRROR_ROWS)):
        low = device.y + 0.25
        slots = {}
        for lane in lanes:
            height = heights.get(lane, DRAIN_TRACK)
            middle = snap(low + height / 2)
            low += height + gap
            if lane == "shield":
                box(cell, "met2", device.strip(0)[0], middle - height / 2, device.strip(fingers)[2], middle + height / 2)
                for index in supply_strips:
                    x0, _, x1, _ = device.strip(index)
                    via(cell, "met1", x0 - 0.1, middle - height / 2, x1 + 0.1, middle + height / 2)
            elif lane == "bus":
                box(cell, "met2", device.strip(0)[0], middle - height / 2, device.strip(fingers)[2], middle + height / 2)
                for index in supply_strips:
                    x0, _, x1, _ = device.strip(index)
                    centre_x = (x0 + x1) / 2
                    via_stack(cell, "met1", "met3", centre_x - 0.4, middle - height / 2, centre_x + 0.4, middle + height / 2)
                    stacks += 1
            else:
                net = order[(lane - row) % len(order)]
                slots[net] = middle
                track_y[net].append(middle)
                box(cell, "met2", device.strip(0)[0], middle - height / 2, track_end, middle + height / 2)
                spine_vias[net] += counted_via(cell, "met2", spines[net], middle - height / 2,
                                               spines[net] + RIGHT_SPINE, middle + height / 2)
        for pair, letter in enumerate(letters):
            x0, _, x1, _ = device.strip(2 * pair + 2)
            middle = slots[nets[letter]]
            centre_x = (x0 + x1) / 2
            drain_vias[nets[letter]] += counted_via(cell, "met1", centre_x - 0.4, middle - DRAIN_TRACK / 2,
                                                    centre_x + 0.4, middle + DRAIN_TRACK / 2)
    for net in order:
        spine = spines[net]
        port(cell, pins, net, "met3", spine, min(track_y[net]) - DRAIN_TRACK / 2,
             spine + RIGHT_SPINE, max(track_y[net]) + DRAIN_TRACK / 2)
    for counts in (drain_vias, spine_vias):
        if len(set(counts.values())) != 1:
            raise RuntimeError(f"{name} drains are not wired alike: {counts}")
    print(f"{name} drains: {drain_vias[order[0]]} via1 and {spine_vias[order[0]]} via2 cuts on each of "
          f"{', '.join(order)}")
    box(cell, "met3", *ring)

    # ring and tap strips to the plane
    for step in range(9):
        x = snap(ring[0] + 4.0 + step * (ring[2] - ring[0] - 10.0) / 8)
        for y0 in [ring[1], ring[3] - TAP_WIDTH] + [tie[1] for tie in ties]:
            via_stack(cell, "met1", "met3", x, y0, x + 2.0, y0 + TAP_WIDTH)

    # supply point
    pad = grow((centre[0], centre[1], centre[0], centre[1]), SUPPLY_PAD / 2)
    via(cell, "met3", *pad)
    port(cell, pins, supply, "met4", *pad)
    print(f"{name}: {stacks} source via stacks, supply pad at ({centre[0]:.3f}, {centre[1]:.3f}) um")

    cover_hvi(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    return cell, pins


def draw_sink_mirror(lib):
    nets = {"R": "XN", "1": "X1", "2": "X2", "3": "X3", "4": "X4"}
    return draw_mirror_array(lib, "sink_mirror", "n", 10.0, nets, "VGN", "VSS")


def draw_source_mirror(lib):
    nets = {"R": "XP", "1": "XS1", "2": "XS2", "3": "XS3", "4": "XS4"}
    return draw_mirror_array(lib, "source_mirror", "p", 20.0, nets, "VGP", "VDDH")


PNG_SOFTWARE = "stoic-bias layout/core.py (gdstk drawing, KLayout LayoutView rendering)"
PNG_WIDTH = {"master_array": 1400, "sink_branch": 1400, "sink_ota": 900, "sink_stack": 700,
             "source_branch": 1400, "source_ota": 900, "source_stack": 700,
             "sink_mirror": 1400, "source_mirror": 1400}


def render(gds, png, width):
    """Render a GDS with the kit's layer colours and name the generator in a tEXt chunk."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implant and marker layers cover the devices, so they are hidden
    hidden = {LAYER[name] for name in ("hvi", "hvntm", "nsdm", "psdm", "npc", "licon", "mcon", "boundary")}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    bounds = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(width * bounds.height() / bounds.width()) + 20)
    view.zoom_box(bounds.enlarged(bounds.width() * 0.01, bounds.width() * 0.01))
    view.save_image(str(png), width, height)

    data = Path(png).read_bytes()
    text = b"Software\0" + PNG_SOFTWARE.encode("latin-1")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = data.rindex(b"IEND") - 4
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="folder for the GDS files")
    parser.add_argument("--png", metavar="DIR", help="also render each cell to DIR/CELL.png")
    args = parser.parse_args()

    # one library per leaf, and each placed branch with its own copies of its leaves
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("master_array", draw_master_array), ("sink_ota", draw_sink_ota),
                       ("sink_stack", draw_sink_stack), ("source_ota", draw_source_ota),
                       ("source_stack", draw_source_stack), ("sink_mirror", draw_sink_mirror),
                       ("source_mirror", draw_source_mirror)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(lib)
        lib.write_gds(out / f"{name}.gds")
    for name, ota, stack in (("sink_branch", draw_sink_ota, draw_sink_stack),
                             ("source_branch", draw_source_ota, draw_source_stack)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        draw_branch(lib, name, ota(lib), stack(lib))
        lib.write_gds(out / f"{name}.gds")
    print(f"wrote {', '.join(PNG_WIDTH)} to {out}")

    if args.png:
        folder = Path(args.png)
        folder.mkdir(parents=True, exist_ok=True)
        for name, width in PNG_WIDTH.items():
            png = folder / f"{name}.png"
            render(out / f"{name}.gds", png, width)
            print(f"rendered {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
