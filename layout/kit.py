"""Shared drawing kit of the stoic-bias layout: layers, cuts, vias, rings, taps and transistors."""

import math

import gdstk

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
TAP_WIDTH = 0.5  # rings and tap strips of the arrays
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
    HVI spacing, so a cell of 5 V devices only is covered whole.
    """
    (x0, y0), (x1, y1) = cell.bounding_box()
    box(cell, "hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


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
