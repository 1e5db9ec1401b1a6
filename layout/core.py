#!/usr/bin/env python3
"""gdstk layout of the stoic-bias drawn core."""

import argparse
import math
import os
import struct
import subprocess
import zlib
from pathlib import Path

try:
    import gdstk
except ImportError:
    # the PNG renderer runs under KLayout's own Python, which has no gdstk
    gdstk = None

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
    layer, datatype = LAYER[name]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def cuts(cell, name, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred and on grid."""
    size, space = CUT[name]
    pitch = size + space
    placed = 0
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
            placed += 1
    if placed == 0:
        raise ValueError(f"no {name} fits in ({x0}, {y0}, {x1}, {y1})")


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
    margin = (RING_METAL - width) / 2
    enclosure = (width - 0.17) / 2
    grow = 0.125
    implant = "psdm" if kind == "p" else "nsdm"
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        if index < 2:
            box(cell, "met1", sx0 - margin, sy0 - margin, sx1 + margin, sy1 + margin)
            box(cell, implant, sx0 - grow, sy0 - grow, sx1 + grow, sy1 + grow)
            cuts(cell, "licon", sx0 + 0.15, sy0 + enclosure, sx1 - 0.15, sy1 - enclosure)
            cuts(cell, "mcon", sx0 + 0.15, sy0 + enclosure, sx1 - 0.15, sy1 - enclosure)
        else:
            box(cell, "met1", sx0 - margin, sy0, sx1 + margin, sy1)
            box(cell, implant, sx0 - grow, sy0, sx1 + grow, sy1)
            cuts(cell, "licon", sx0 + enclosure, sy0 + 0.25, sx1 - enclosure, sy1 - 0.25)
            cuts(cell, "mcon", sx0 + enclosure, sy0 + 0.3, sx1 - enclosure, sy1 - 0.3)
    return outer


def mim_cap(cell, x, y, width, length):
    """MIM capacitor (sky130_fd_pr__cap_mim_m3_1); returns the bottom and top plate boxes."""
    box(cell, "capm", x, y, x + width, y + length)
    bottom = (x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    box(cell, "met3", *bottom)
    top = (x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    box(cell, "met4", *top)
    cuts(cell, "via3", top[0] + 0.065, top[1] + 0.065, top[2] - 0.065, top[3] - 0.065)
    return bottom, top


def cover_hvi(cell, margin=0.4):
    """One HVI box over the whole cell.

    Boxes of their own around each device would stand closer than the 0.7 um
    HVI spacing, so every cell is covered whole.
    """
    (x0, y0), (x1, y1) = cell.bounding_box()
    box(cell, "hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


POCKET = (176.0, 16.0)
STACK_X = (177.5, 178.1)


def draw_sink_stack(lib):
    cell = lib.new_cell("sink_stack")
    pins = {}

    # M1: four units of four fingers, one dummy at each end
    m1 = mosfet(cell, 0, 0, 10, 10, 18, "n", [(0, 0, "b"), (1, 16, "t"), (17, 17, "b")])
    ring = tap_ring(cell, m1.x - 0.4, m1.y - 0.85, m1.x1 + 0.4, m1.y1 + 0.85, "p")
    port(cell, pins, "VSS", "met1", 60, ring[1] - 0.025, 62, m1.y - 0.875)

    # sources and dummies to the ring
    sources = [0, 18] + list(range(1, 18, 2))
    for index in sources:
        x0, _, x1, _ = m1.strip(index)
        box(cell, "met1", x0, m1.y - 0.85, x1, m1.y)
    for left, right in ((0, 1), (17, 18)):
        box(cell, "met1", m1.strip(left)[0], m1.y - 0.53, m1.strip(right)[2], m1.y - 0.24)

    # drains on the X bus
    drains = list(range(2, 17, 2))
    for index in drains:
        x0, _, x1, _ = m1.strip(index)
        via(cell, "met1", x0, 3.0, x1, 3.5)
    box(cell, "met2", m1.strip(drains[0])[0], 3.0, STACK_X[1], 3.5)

    # VGN pad on the gate bar
    bar = m1.bar(1, 16, "t")
    via(cell, "met1", 20.0, bar[1], 20.6, bar[3])
    port(cell, pins, "VGN", "met2", 20.0, bar[1] - 0.08, 20.6, bar[3] + 0.08)

    # MC in its own p-well over deep n-well
    px, py = POCKET
    mc = mosfet(cell, px, py, 10, 1.5, 4, "n", [(0, 3, "t")])
    body = tap_ring(cell, mc.x - 0.4, mc.y - 0.4, mc.x1 + 0.4, mc.y1 + 0.85, "p")
    for index in (0, 2, 4):
        x0, _, x1, _ = mc.strip(index)
        box(cell, "met1", x0, mc.y - 0.4, x1, mc.y)

    # isolation: n-well ring with its n-tap ring on VDDH, deep n-well below
    def grown(amount):
        return (body[0] - amount, body[1] - amount, body[2] + amount, body[3] + amount)

    hole, well = grown(0.45), grown(1.95)
    box(cell, "dnwell", *grown(1.50))
    for x0, y0, x1, y1 in (
        (well[0], well[1], well[2], hole[1]),
        (well[0], hole[3], well[2], well[3]),
        (well[0], hole[1], hole[0], hole[3]),
        (hole[2], hole[1], well[2], hole[3]),
    ):
        box(cell, "nwell", x0, y0, x1, y1)
    inner = grown(0.80)
    guard = tap_ring(cell, *inner, "n")
    pins["guard_ring"], pins["ring"] = guard, ring
    port(cell, pins, "VDDH", "met1", px + 2.0, inner[3] - 0.025, px + 4.0, guard[3] + 0.025)

    # X from the M1 drains into the p-well tap
    box(cell, "met2", STACK_X[0], 3.0, STACK_X[1], body[1] + 0.29)
    via(cell, "met1", STACK_X[0], body[1], STACK_X[1], body[1] + 0.29)
    port(cell, pins, "X", "met2", STACK_X[0], 12.4, STACK_X[1], 13.0)

    # MC drains out to the right
    for index in (1, 3):
        x0, _, x1, _ = mc.strip(index)
        via(cell, "met1", x0, py + 6.0, x1, py + 6.5)
    box(cell, "met2", mc.strip(1)[0], py + 6.0, well[2] + 0.5, py + 6.5)
    port(cell, pins, "OUT", "met2", well[2] + 0.5, py + 5.9, well[2] + 1.1, py + 6.6)

    # MC gate out through the top
    bar = mc.bar(0, 3, "t")
    gate_x = px + 3.4
    via(cell, "met1", gate_x, bar[1], gate_x + 0.6, bar[3])
    box(cell, "met2", gate_x, bar[1] - 0.08, gate_x + 0.6, well[3] + 0.3)
    port(cell, pins, "GATE", "met2", gate_x, well[3] + 0.3, gate_x + 0.6, well[3] + 0.9)

    cover_hvi(cell)
    return cell, pins


def draw_sink_ota(lib):
    cell = lib.new_cell("sink_ota")
    pins = {}
    pair_y = 8.5
    tail_x, tail_y = -30.58, pair_y + 12.0

    # mirror load with held-off end dummies
    load = mosfet(cell, 0, 0, 5, 5, 4, "n", [(0, 0, "b"), (1, 2, "t"), (3, 3, "b")])
    load_ring = tap_ring(cell, load.x - 0.4, load.y - 0.85, load.x1 + 0.4, load.y1 + 0.85, "p")
    port(cell, pins, "VSS", "met1", 8.0, load_ring[1] - 0.025, 10.0, load.y - 0.875)
    for index in (0, 2, 4):
        x0, _, x1, _ = load.strip(index)
        box(cell, "met1", x0, load.y - 0.85, x1, load.y)
    box(cell, "met1", load.strip(0)[0], load.y - 0.53, load.bar(0, 0, "b")[0] + 0.1, load.y - 0.24)
    box(cell, "met1", load.bar(3, 3, "b")[2] - 0.1, load.y - 0.53, load.strip(4)[2], load.y - 0.24)
    bar = load.bar(1, 2, "t")
    box(cell, "met1", load.strip(1)[0], load.y1 - 0.1, bar[0] + 0.1, bar[3])

    # input pair, interdigitated between held-off dummies
    pair = mosfet(cell, 0, pair_y, 10, 5, 4, "p", [(0, 0, "b"), (1, 1, "t"), (2, 2, "b"), (3, 3, "t")])
    box(cell, "met1", pair.strip(0)[0], pair.y - 0.53, pair.bar(0, 0, "b")[0] + 0.1, pair.y)
    box(cell, "met1", pair.bar(3, 3, "t")[2] - 0.1, pair.y1, pair.strip(4)[2], pair.y1 + 0.53)

    # tail
    tail = mosfet(cell, tail_x, tail_y, 10, 10, 8, "p", [(0, 7, "t")])
    well_ring = tap_ring(cell, tail.x - 0.4, pair.y - 0.85, tail.x1 + 0.4, tail.y1 + 0.85, "n")
    pins["well_ring"], pins["load_ring"] = well_ring, load_ring
    box(cell, "nwell", well_ring[0] - 0.33, well_ring[1] - 0.33, well_ring[2] + 0.33, well_ring[3] + 0.33)
    port(cell, pins, "VDDH", "met1", 0.0, tail.y1 + 0.825, 2.0, well_ring[3] + 0.025)

    # VDDH: end strips to the ring, tail sources on a bus
    for device, row in ((pair, (0, 4)), (tail, (0, 8))):
        middle = device.y + device.width / 2
        left, right = device.strip(row[0]), device.strip(row[1])
        box(cell, "met1", tail.x - 0.4, middle - 0.25, left[2], middle + 0.25)
        box(cell, "met1", right[0], middle - 0.25, tail.x1 + 0.4, middle + 0.25)
    for index in range(0, 9, 2):
        x0, _, x1, _ = tail.strip(index)
        via(cell, "met1", x0, tail.y + 7.0, x1, tail.y + 7.5)
    box(cell, "met2", tail.strip(0)[0], tail.y + 7.0, tail.strip(8)[2], tail.y + 7.5)

    # COMMON: tail drains down to the pair
    for index in range(1, 9, 2):
        x0, _, x1, _ = tail.strip(index)
        via(cell, "met1", x0, tail.y + 2.5, x1, tail.y + 3.0)
    box(cell, "met2", tail.strip(1)[0], tail.y + 2.5, tail.strip(7)[2], tail.y + 3.0)
    x0, _, x1, _ = pair.strip(2)
    via(cell, "met1", x0, pair.y + 8.5, x1, pair.y + 9.0)
    box(cell, "met2", x0, pair.y + 8.5, x1, tail.y + 3.0)

    # MIRROR and OUT down to the load
    for index in (1, 3):
        top, bottom = pair.strip(index), load.strip(index)
        via(cell, "met1", top[0], pair.y + 1.0, top[2], pair.y + 1.5)
        via(cell, "met1", bottom[0], 2.0, bottom[2], 2.5)
        box(cell, "met2", top[0], 2.0, top[2], pair.y + 1.5)

    # inputs
    bar = pair.bar(1, 1, "t")
    box(cell, "met1", -1.6, bar[1], bar[0] + 0.1, bar[3])
    via(cell, "met1", -1.6, bar[1] - 0.09, -1.0, bar[3] + 0.09)
    port(cell, pins, "INP", "met2", -1.6, bar[1] - 0.09, -1.0, bar[3] + 0.09)
    bar = pair.bar(2, 2, "b")
    box(cell, "met1", bar[2] - 0.1, bar[1], 23.0, bar[3])
    via(cell, "met1", 22.4, bar[1] - 0.09, 23.0, bar[3] + 0.09)
    port(cell, pins, "INN", "met2", 22.4, bar[1] - 0.09, 23.0, bar[3] + 0.09)

    # tail gate
    bar = tail.bar(0, 7, "t")
    middle = (tail.x + tail.x1) / 2
    via(cell, "met1", middle - 0.3, bar[1], middle + 0.3, bar[3])
    port(cell, pins, "TAIL", "met2", middle - 0.3, bar[1] - 0.08, middle + 0.3, bar[3] + 0.08)

    # output pad for the level above
    out = load.strip(3)
    port(cell, pins, "OUT", "met2", out[0] - 0.14, 6.5, out[2] + 0.14, 7.1)

    # compensation capacitor, top plate on OUT through a met3 island
    cap_x, cap_y = -24.0, -0.8
    plate, top = mim_cap(cell, cap_x, cap_y, 20, 20)
    island = (plate[2] + 1.3, 3.3, plate[2] + 2.1, 4.9)
    via(cell, "met2", out[0] - 0.14, 3.3, out[2] + 0.14, 4.1)
    box(cell, "met3", island[0], 3.3, out[2] + 0.14, 4.1)
    box(cell, "met3", *island)
    via(cell, "met3", island[0], 4.1, island[2], 4.9)
    box(cell, "met4", top[2] - 0.6, 4.1, island[2], 4.9)

    # bottom plate to the load ring
    box(cell, "met3", plate[2] - 0.6, plate[1], load_ring[0] - 0.3, plate[1] + 0.6)
    via(cell, "met2", load_ring[0] - 1.2, plate[1], load_ring[0] - 0.3, plate[1] + 0.6)
    box(cell, "met2", load_ring[0] - 1.2, plate[1], load_ring[0] + 0.29, plate[1] + 0.6)
    via(cell, "met1", load_ring[0] - 0.025, plate[1], load_ring[0] + 0.315, plate[1] + 0.6)

    cover_hvi(cell)
    return cell, pins


OTA_ORIGIN = (116.0, 13.0)


def draw_sink_branch(lib, ota, stack):
    cell = lib.new_cell("sink_branch")
    pins = {}
    ota_cell, ota_pins = ota
    stack_cell, stack_pins = stack
    ox, oy = OTA_ORIGIN
    cell.add(gdstk.Reference(stack_cell))
    cell.add(gdstk.Reference(ota_cell, (ox, oy)))

    def placed(name):
        x0, y0, x1, y1 = ota_pins[name]
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    # X: stack tap to the OTA's inverting input, on met3
    inn, tap = placed("INN"), stack_pins["X"]
    via(cell, "met2", *inn)
    box(cell, "met3", inn[0], inn[1] - 0.1, tap[2], inn[3] + 0.1)
    box(cell, "met3", tap[0], tap[1], tap[2], inn[3] + 0.1)
    via(cell, "met2", *tap)

    # GATE: OTA output to the MC gate, on met4
    out, gate = placed("OUT"), stack_pins["GATE"]
    via_stack(cell, "met2", "met4", *out)
    via_stack(cell, "met2", "met4", *gate)
    box(cell, "met4", out[0], out[1], gate[2], out[3])
    box(cell, "met4", gate[0], out[1], gate[2], gate[3])

    # supplies between the two leaves
    well, guard = placed("well_ring"), stack_pins["guard_ring"]
    middle = (max(well[1], guard[1]) + min(well[3], guard[3])) / 2
    box(cell, "met1", well[2] - TAP, middle - 0.3, guard[0] + TAP, middle + 0.3)
    load, ring = placed("load_ring"), stack_pins["ring"]
    box(cell, "met1", load[0] + 4.0, ring[3] - TAP, load[0] + 5.0, load[1] + TAP)

    # ports
    port(cell, pins, "OUT", "met2", *stack_pins["OUT"])
    port(cell, pins, "VGN", "met2", *stack_pins["VGN"])
    port(cell, pins, "XN", "met2", *placed("INP"))
    port(cell, pins, "VGP", "met2", *placed("TAIL"))
    port(cell, pins, "VDDH", "met1", *placed("VDDH"))
    port(cell, pins, "VSS", "met1", *stack_pins["VSS"])

    cover_hvi(cell, margin=0.0)
    return cell, pins


PNG_SOFTWARE = "stoic-bias layout/core.py (gdstk drawing, KLayout LayoutView rendering)"


def png_with_text(path, key, text):
    """Add a tEXt chunk before IEND."""
    data = Path(path).read_bytes()
    chunk_data = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(chunk_data)) + b"tEXt" + chunk_data
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + chunk_data) & 0xFFFFFFFF)
    end = data.rindex(b"IEND") - 4
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def render(gds, png, width):
    """Runs under KLayout's Python ($PYTHON_EXE), which has no gdstk."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implant and marker layers cover the devices, so they are hidden
    hidden = {LAYER[name] for name in ("hvi", "hvntm", "nsdm", "psdm", "npc", "licon", "mcon")}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    bounds = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(width * bounds.height() / bounds.width()) + 20)
    view.zoom_box(bounds.enlarged(bounds.width() * 0.01, bounds.width() * 0.01))
    view.save_image(str(png), width, height)
    png_with_text(png, "Software", PNG_SOFTWARE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="folder for the GDS files")
    parser.add_argument("--png", metavar="DIR", help="also render each cell to DIR/CELL.png")
    parser.add_argument("--render", nargs=3, metavar=("GDS", "PNG", "WIDTH"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.render:
        render(args.render[0], args.render[1], int(args.render[2]))
        return

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("sink_ota", draw_sink_ota), ("sink_stack", draw_sink_stack)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(lib)
        lib.write_gds(out / f"{name}.gds")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    ota, stack = draw_sink_ota(lib), draw_sink_stack(lib)
    draw_sink_branch(lib, ota, stack)
    lib.write_gds(out / "sink_branch.gds")
    print(f"wrote sink_ota, sink_stack and sink_branch to {out}")

    if args.png:
        folder = Path(args.png)
        folder.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        for name, width in (("sink_branch", 1400), ("sink_ota", 900), ("sink_stack", 1400)):
            png = folder / f"{name}.png"
            subprocess.run([python, __file__, "--render", str(out / f"{name}.gds"), str(png), str(width)],
                           check=True)
            print(f"rendered {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
