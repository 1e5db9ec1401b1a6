#!/usr/bin/env python3
"""Layout of the stoic-bias master mirror array (gdstk)."""

import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# sky130 GDS layers (layer, datatype)
LAYER = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "npc": (95, 20),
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
    "boundary": (235, 4),
}

GRID = 0.005

# cut sizes and spacings
LICON = (0.17, 0.17)
MCON = (0.17, 0.19)
VIA = (0.15, 0.17)

# unit device, as in netlist/master_array.spice
UNIT_WIDTH = 20.0
UNIT_LENGTH = 4.0
UNIT_FINGERS = 2
SOURCE_DRAIN = 0.29
ROW = "DABABCBABAD"

# vertical plan, diffusion from y = 0 to the finger width
ENDCAP = 0.15
TAP_GAP = 0.4
TAP_WIDTH = 0.5
GATE_BAR = (-0.9, -0.4)
DRAIN_STRAP = 0.64
TRACK_WIDTH = 0.6


def snap(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    """Adds one rectangle on the grid and returns its box."""
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer_number, datatype=datatype))
    return box


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut_array(cell, layer, box, cut, inset_x=0.0, inset_y=0.0):
    """Fills a box, less its insets, with square cuts centred in it.

    Returns the number of cuts and their bounding box.
    """
    size, space = cut
    x0, y0, x1, y1 = grow(box, -inset_x, -inset_y)
    pitch = size + space
    columns = int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1
    rows = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {layer} cut in {box}")
    start_x = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
    start_y = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            rectangle(cell, layer, x, y, x + size, y + size)
    last_x = start_x + (columns - 1) * pitch + size
    last_y = start_y + (rows - 1) * pitch + size
    return columns * rows, (start_x, start_y, snap(last_x), snap(last_y))


def mosfet(cell, x, width, length, fingers, left_source=True):
    """Draws an nfet_01v8 of nf fingers with its diffusion contacts on li.

    The diffusion starts at x and runs from y = 0 to the finger width. Source and drain
    columns alternate from the left, so an even nf has sources at both ends. With
    left_source false the left source column is left to the device already drawn there.
    Returns the columns by kind as (x centre, li box) and the gate boxes.
    """
    finger = width / fingers
    pitch = length + SOURCE_DRAIN
    right = x + fingers * pitch + SOURCE_DRAIN
    rectangle(cell, "diff", x, 0, right, finger)
    rectangle(cell, "nsdm", x - 0.125, -0.125, right + 0.125, finger + 0.125)

    gates = []
    for index in range(fingers):
        left = x + SOURCE_DRAIN + index * pitch
        gates.append(rectangle(cell, "poly", left, GATE_BAR[0], left + length, finger + ENDCAP))

    columns = {"source": [], "drain": []}
    for index in range(fingers + 1):
        if index == 0 and not left_source:
            continue
        left = x + index * pitch
        count, cuts = cut_array(cell, "licon", (left, 0, left + SOURCE_DRAIN, finger), LICON, 0.06, 0.06)
        li_strap = rectangle(cell, "li", *grow(cuts, 0, 0.08))
        kind = "source" if index % 2 == 0 else "drain"
        columns[kind].append((snap(left + SOURCE_DRAIN / 2), li_strap))
    return columns, gates


def strap(cell, li_box, width, top=None):
    """Puts mcons on an li strap and a met1 strap of the given width over them."""
    count, cuts = cut_array(cell, "mcon", li_box, MCON)
    centre = (li_box[0] + li_box[2]) / 2
    metal = rectangle(cell, "met1", centre - width / 2, cuts[1] - 0.06, centre + width / 2, top or cuts[3] + 0.06)
    return count, metal


def port(cell, metal, name, box):
    """Labels a port on metal, with the pin purpose that Magic reads as a port."""
    rectangle(cell, f"{metal}_pin", *box)
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    for purpose in ("label", "pin"):
        layer_number, texttype = LAYER[f"{metal}_{purpose}"]
        cell.add(gdstk.Label(name, centre, layer=layer_number, texttype=texttype))


def draw_master_array(library):
    cell = library.new_cell("master_array")
    finger = UNIT_WIDTH / UNIT_FINGERS
    unit_pitch = UNIT_FINGERS * (UNIT_LENGTH + SOURCE_DRAIN)

    # device row
    units = []
    for index, kind in enumerate(ROW):
        columns, gates = mosfet(cell, index * unit_pitch, UNIT_WIDTH, UNIT_LENGTH, UNIT_FINGERS, index == 0)
        units.append((kind, columns, gates))
    right = len(ROW) * unit_pitch + SOURCE_DRAIN

    # substrate tap ring
    tap_bottom = GATE_BAR[0] - TAP_GAP - TAP_WIDTH
    tap_top = finger + ENDCAP + TAP_GAP
    outer = (-TAP_GAP - TAP_WIDTH, tap_bottom, right + TAP_GAP + TAP_WIDTH, tap_top + TAP_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], outer[1] + TAP_WIDTH),
        (outer[0], outer[3] - TAP_WIDTH, outer[2], outer[3]),
        (outer[0], outer[1], outer[0] + TAP_WIDTH, outer[3]),
        (outer[2] - TAP_WIDTH, outer[1], outer[2], outer[3]),
    ]
    for number, side in enumerate(sides):
        rectangle(cell, "tap", *side)
        rectangle(cell, "psdm", *grow(side, 0.125))
        li_side = rectangle(cell, "li", *grow(side, -0.04))
        rectangle(cell, "met1", *side)

        # the side columns leave the corners to the top and bottom rows of cuts
        corner = TAP_WIDTH + 0.2 if number > 1 else 0.0
        cut_array(cell, "licon", grow(side, 0, -corner), LICON, 0.12, 0.12)
        cut_array(cell, "mcon", grow(li_side, 0, -corner), MCON, 0.02, 0.02)
    ring_top = sides[1]
    ring_bottom = sides[0]

    # sources and dummy drains to the ring
    # Sources are strapped in met1 as well as li. On li alone the strips beside the dummies
    # carry half the current of the shared ones, and the difference in drop tilts A against B.
    counts = {"DA": 0, "DB": 0, "DC": 0}
    drains = []
    for kind, columns, gates in units:
        for centre, li_box in columns["source"]:
            rectangle(cell, "li", li_box[0], li_box[1], li_box[2], ring_top[1] + 0.1)
            strap(cell, li_box, 0.23, ring_top[1] + 0.1)
        for centre, li_box in columns["drain"]:
            if kind == "D":
                rectangle(cell, "li", li_box[0], li_box[1], li_box[2], ring_top[1] + 0.1)
            else:
                count, metal = strap(cell, li_box, DRAIN_STRAP)
                drains.append((f"D{kind}", centre, metal))
                counts[f"D{kind}"] += count

    # gate bars, with the dummies' own bars tied to the ring
    bars = []
    active = [gate for kind, columns, gates in units if kind != "D" for gate in gates]
    bars.append(("G", active[0][0], active[-1][2]))
    for kind, columns, gates in units:
        if kind == "D":
            bars.append(("VSS", gates[0][0], gates[-1][2]))
    cut_rows = []
    for net, x0, x1 in bars:
        rectangle(cell, "poly", x0, GATE_BAR[0], x1, GATE_BAR[1])
        count, cuts = cut_array(cell, "licon", (x0, GATE_BAR[0], x1, GATE_BAR[1]), LICON, 0.1, 0.165)
        cut_rows.append(cuts)
        li_bar = rectangle(cell, "li", *grow(cuts, 0.08, 0.045))
        if net == "G":
            gate_li = li_bar
        else:
            rectangle(cell, "li", li_bar[0], ring_bottom[1] + 0.1, li_bar[0] + 0.5, li_bar[3])
    rectangle(cell, "npc", *grow((min(c[0] for c in cut_rows), cut_rows[0][1], max(c[2] for c in cut_rows), cut_rows[0][3]), 0.1))
    count, cuts = cut_array(cell, "mcon", gate_li, MCON, 0.06, 0.0)
    gate_bus = rectangle(cell, "met1", *grow(cuts, 0.06, 0.03))

    # drain tracks on met2, DA and DB the same length and mirrored about the row's centre line
    drain_x = {net: [centre for name, centre, metal in drains if name == net] for net in counts}
    span = (min(drain_x["DA"] + drain_x["DB"]) - DRAIN_STRAP / 2, max(drain_x["DA"] + drain_x["DB"]) + DRAIN_STRAP / 2)
    middle = finger / 2
    tracks = {
        "DA": (span[0], middle + finger / 4 - TRACK_WIDTH / 2, span[1], middle + finger / 4 + TRACK_WIDTH / 2),
        "DB": (span[0], middle - finger / 4 - TRACK_WIDTH / 2, span[1], middle - finger / 4 + TRACK_WIDTH / 2),
        "DC": (drain_x["DC"][0] - 2.0, middle - TRACK_WIDTH / 2, drain_x["DC"][0] + 2.0, middle + TRACK_WIDTH / 2),
    }
    for net, track in tracks.items():
        tracks[net] = rectangle(cell, "met2", *track)
    for net, centre, metal in drains:
        track = tracks[net]
        count, cuts = cut_array(cell, "via", (metal[0], track[1], metal[2], track[3]), VIA, 0.085, 0.065)
        counts[net] += count

    if counts["DA"] != counts["DB"] or len(drain_x["DA"]) != len(drain_x["DB"]):
        raise RuntimeError(f"DA and DB are not wired alike: {counts}")

    # ports
    port(cell, "met1", "G", gate_bus)
    port(cell, "met1", "VSS", ring_top)
    for net, track in tracks.items():
        port(cell, "met2", net, track)
    rectangle(cell, "boundary", *outer)
    return cell


# PNG preview: every layer filled with its own colour, drawn from the bottom up
PREVIEW = [
    ("psdm", (255, 200, 120), 0.25),
    ("nsdm", (140, 200, 255), 0.25),
    ("tap", (230, 140, 40), 0.7),
    ("diff", (40, 170, 60), 0.7),
    ("poly", (220, 40, 40), 0.6),
    ("li", (150, 90, 200), 0.45),
    ("met1", (60, 90, 230), 0.4),
    ("met2", (230, 60, 200), 0.4),
    ("via", (20, 20, 20), 0.8),
]


def write_png(cell, path, scale=14):
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    width = int(math.ceil((x1 - x0) * scale)) + 2
    height = int(math.ceil((y1 - y0) * scale)) + 2
    image = np.full((height, width, 3), 255.0)
    for name, colour, alpha in PREVIEW:
        layer_number, datatype = LAYER[name]
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) != (layer_number, datatype):
                continue
            (px0, py0), (px1, py1) = polygon.bounding_box()
            columns = slice(int((px0 - x0) * scale) + 1, int(math.ceil((px1 - x0) * scale)) + 1)
            rows = slice(height - 1 - int(math.ceil((py1 - y0) * scale)), height - 1 - int((py0 - y0) * scale))
            image[rows, columns] = (1 - alpha) * image[rows, columns] + alpha * np.array(colour)
    pixels = image.astype(np.uint8)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    raw = b"".join(b"\x00" + row.tobytes() for row in pixels)
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    text = b"Software\x00layout/master.py (gdstk " + gdstk.__version__.encode() + b")"
    title = b"Title\x00master_array, stoic-bias"
    data = (
        b"\x89PNG\r\n\x1a\n"
        + chunk(b"IHDR", header)
        + chunk(b"tEXt", text)
        + chunk(b"tEXt", title)
        + chunk(b"IDAT", zlib.compress(raw, 9))
        + chunk(b"IEND", b"")
    )
    Path(path).write_bytes(data)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "master_array.gds"))
    parser.add_argument("--png", help="also write a preview image here")
    arguments = parser.parse_args()

    library = gdstk.Library("stoic_bias", unit=1e-6, precision=1e-9)
    cell = draw_master_array(library)
    gds = Path(arguments.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds)
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"{gds}: master_array {right - left:.3f} x {top - bottom:.3f} um")
    if arguments.png:
        write_png(cell, arguments.png)
        print(f"{arguments.png}: preview")
    return 0


if __name__ == "__main__":
    sys.exit(main())
