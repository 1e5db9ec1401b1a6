"""Set B's programmable mirror arrays."""

from kit import (GRID, TAP_WIDTH, box, centroids, counted_via, cover_hvi, grow, mosfet, port, snap, tap_ring, tap_strip,
                 via, via_stack)
from mirrors import ARRAY_GAP, MIRROR_LENGTH, RIGHT_PITCH, RIGHT_SPINE, ROW_TAP

# set B's sink array, as in netlist/prog_sink_mirror.spice
#
# One letter a unit of four fingers (S D S D S), bottom row first, nine units a row between two held-off end
# dummy fingers. R is the reference, 0 to 3 PSINK1's groups of 1, 2, 4 and 8 units (gates G0 to
# G3) and 4 to 7 PSINK2's (G4 to G7), D a dummy unit held off. The groups of 4 and 8 and R repeat
# in x and in y about the centre, the pairs (1, 5) and the groups of four (2, 6) repeat through the
# centre, so each mixes an outer and an inner row. The groups of one (0 and 4) cannot centre by
# themselves: they take the two slots next to the centre, half a row pitch above and below it,
# which also leaves XP1's and XP2's centroids 1/15 of that off the centre in y.
PROG_SINK_ROWS = ("3721D5673", "7R32063R7", "7R36423R7", "3765D1273")
PROG_SINK_GATES = {"R": "VGNB", "0": "G0", "1": "G1", "2": "G2", "3": "G3",
                   "4": "G4", "5": "G5", "6": "G6", "7": "G7"}
PROG_SINK_DRAINS = {"R": "XNB", "0": "XP1", "1": "XP1", "2": "XP1", "3": "XP1",
                    "4": "XP2", "5": "XP2", "6": "XP2", "7": "XP2"}
PROG_SINK_UNITS = {"VGNB": 4, "G0": 1, "G1": 2, "G2": 4, "G3": 8, "G4": 1, "G5": 2, "G6": 4, "G7": 8}

# set B's source array, as in netlist/prog_source_mirror.spice, in the same placement with 0 to 7
# the groups on G8 to G15, in one n-well on VDDH
PROG_SOURCE_GATES = {"R": "VGPB", "0": "G8", "1": "G9", "2": "G10", "3": "G11",
                     "4": "G12", "5": "G13", "6": "G14", "7": "G15"}
PROG_SOURCE_DRAINS = {"R": "XPB", "0": "XQ1", "1": "XQ1", "2": "XQ1", "3": "XQ1",
                      "4": "XQ2", "5": "XQ2", "6": "XQ2", "7": "XQ2"}
PROG_SOURCE_UNITS = {"VGPB": 4, "G8": 1, "G9": 2, "G10": 4, "G11": 8, "G12": 1, "G13": 2, "G14": 4, "G15": 8}
SINGLE_UNITS = ("G0", "G4", "G8", "G12")
UNIT_FINGERS = 4
LANE = 0.5
BUS = 1.0
SUPPLY_PAD = 20.0


def draw_prog_array(lib, name, kind, width, pattern, gates, drains, units, supply):
    """Rows of four-finger units with a gate net each, on met2 lanes to met3 spines at the right.

    Returns the cell and its pins.
    """
    cell = lib.new_cell(name)
    pins = {}
    fingers = UNIT_FINGERS * len(pattern[0]) + 2
    row_pitch = width + 2 * ROW_TAP + TAP_WIDTH

    # rows, every unit with a gate bar of its own on top
    rows = []
    placed = []
    for row, order in enumerate(pattern):
        bars = [(UNIT_FINGERS * unit + 1, UNIT_FINGERS * unit + UNIT_FINGERS, "t") for unit in range(len(order))]
        device = mosfet(cell, 0, row * row_pitch, width, MIRROR_LENGTH, fingers, kind,
                        [(0, 0, "b")] + bars + [(fingers - 1, fingers - 1, "b")])
        rows.append(device)

        # The unit bars stand 0.25 um apart on npc, under its 0.27 um spacing, so one npc band
        # covers them all.
        left, right = device.gate(1)[0], device.gate(fingers - 2)[1]
        box(cell, "npc", left - 0.02, device.y1 + 0.20, right + 0.02, device.y1 + 0.57)
        for left, right in ((0, 1), (fingers - 1, fingers)):
            box(cell, "met1", device.strip(left)[0], device.y - 0.53, device.strip(right)[2], device.y)
        for unit, letter in enumerate(order):
            if letter == "D":
                continue
            for finger in range(UNIT_FINGERS * unit + 1, UNIT_FINGERS * unit + UNIT_FINGERS + 1):
                x0, x1 = device.gate(finger)
                position = ((x0 + x1) / 2, device.y + width / 2)
                placed.append((gates[letter], *position))
                placed.append((drains[letter], *position))
    first, last = rows[0], rows[-1]
    centre = (snap(first.x1 / 2), snap((first.y + last.y1) / 2))

    # every group about the centre, the groups of one next to it
    found = centroids(placed, centre)
    wanted = dict(units)
    for net in set(drains.values()):
        wanted[net] = sum(units[gates[letter]] for letter in drains if drains[letter] == net)
    if sorted(found) != sorted(wanted):
        raise RuntimeError(f"{name}: nets {sorted(found)} drawn, {sorted(wanted)} expected")
    for net, (x, y, count) in found.items():
        if count != UNIT_FINGERS * wanted[net]:
            raise RuntimeError(f"{name} {net} has {count} fingers, {UNIT_FINGERS * wanted[net]} expected")
        if net in SINGLE_UNITS:
            off = row_pitch / 2
        elif wanted[net] % 2:
            off = row_pitch / 2 / wanted[net]
        else:
            off = 0.0
        if abs(x) > GRID or abs(abs(y) - off) > GRID:
            raise RuntimeError(f"{name} {net} centroid ({x:.3f}, {y:.3f}) um is off its place")
        x, y = round(x, 3) + 0.0, round(y, 3) + 0.0
        print(f"{name} {net}: centroid ({x:+.3f}, {y:+.3f}) um, {count // UNIT_FINGERS} units, {count} fingers")

    # tap ring and strips between the rows
    ring_kind = "p" if kind == "n" else "n"
    inner = (first.x - ARRAY_GAP, first.y - 0.85, first.x1 + ARRAY_GAP, last.y1 + 0.85)
    ring = tap_ring(cell, *inner, ring_kind, TAP_WIDTH)
    if kind == "p":
        box(cell, "nwell", *grow(ring, 0.33))
    ties = []
    for device in rows[:-1]:
        y0 = device.y1 + ROW_TAP
        ties.append(tap_strip(cell, inner[0], inner[2], y0, ring_kind, first.strip(0)[0], first.strip(fingers)[2]))

    # Lanes over each row from the top: the gate nets, the source bus, then the drain nets. A lane
    # is drawn only in the rows that hold its net. Gates drop on met1 over a unit's second finger.
    gate_order = list(dict.fromkeys(gates[letter] for letter in sorted(gates)))
    drain_order = list(dict.fromkeys(drains[letter] for letter in sorted(drains)))
    lanes = gate_order + ["bus"] + drain_order
    gap = (width - 0.5 - BUS - LANE * (len(lanes) - 1)) / (len(lanes) - 1)
    order = gate_order + drain_order
    spines = {net: ring[2] + 0.6 + index * RIGHT_PITCH for index, net in enumerate(order)}
    track_end = spines[order[-1]] + RIGHT_SPINE
    track_y = {net: [] for net in order}
    stacks = 0
    for device, letters in zip(rows, pattern):
        high = device.y1 - 0.25
        slots = {}
        for lane in lanes:
            height = BUS if lane == "bus" else LANE
            slots[lane] = (snap(high - height), snap(high))
            high -= height + gap
        used = {gates[letter] for letter in letters if letter != "D"} | {drains[letter] for letter in letters if letter != "D"}
        for net in order:
            if net not in used:
                continue
            low, high = slots[net]
            track_y[net].append((low, high))
            box(cell, "met2", device.strip(0)[0], low, track_end, high)
            counted_via(cell, "met2", spines[net], low, spines[net] + RIGHT_SPINE, high)

        # source bus, a via stack on every source strip and on each dummy's strips
        low, high = slots["bus"]
        box(cell, "met2", device.strip(0)[0], low, device.strip(fingers)[2], high)
        supply_strips = {0, fingers} | set(range(1, fingers, 2))
        for unit, letter in enumerate(letters):
            if letter == "D":
                supply_strips |= set(range(UNIT_FINGERS * unit + 1, UNIT_FINGERS * unit + UNIT_FINGERS + 2))
        for index in sorted(supply_strips):
            x0, _, x1, _ = device.strip(index)
            middle = (x0 + x1) / 2
            via_stack(cell, "met1", "met3", middle - 0.4, low, middle + 0.4, high)
            stacks += 1

        # gate drops and drain vias
        for unit, letter in enumerate(letters):
            x0, x1 = device.gate(UNIT_FINGERS * unit + 2)
            middle = (x0 + x1) / 2
            bar = device.bar(UNIT_FINGERS * unit + 1, UNIT_FINGERS * unit + UNIT_FINGERS, "t")
            low, high = slots["bus"] if letter == "D" else slots[gates[letter]]
            box(cell, "met1", middle - 0.25, low, middle + 0.25, bar[3])
            if letter == "D":
                via_stack(cell, "met1", "met3", middle - 0.4, low, middle + 0.4, high)
                continue
            via(cell, "met1", middle - 0.4, low, middle + 0.4, high)
            low, high = slots[drains[letter]]
            for strip in (UNIT_FINGERS * unit + 2, UNIT_FINGERS * unit + 4):
                x0, _, x1, _ = device.strip(strip)
                middle = (x0 + x1) / 2
                via(cell, "met1", middle - 0.4, low, middle + 0.4, high)

    for net in order:
        port(cell, pins, net, "met3", spines[net], min(low for low, _ in track_y[net]),
             spines[net] + RIGHT_SPINE, max(high for _, high in track_y[net]))
    box(cell, "met3", *ring)

    # ring and tap strips to the plane
    for step in range(9):
        x = snap(ring[0] + 4.0 + step * (ring[2] - ring[0] - 10.0) / 8)
        for y0 in [ring[1], ring[3] - TAP_WIDTH] + [tie[1] for tie in ties]:
            via_stack(cell, "met1", "met3", x, y0, x + 2.0, y0 + TAP_WIDTH)

    # Source return: a via stack on every source strip through the row's met2 bus into one met3
    # plane (0.047 ohm/sq) over the whole array, 395.3 um wide and 49.3 um high (sinks), fed only
    # from the 20 um met4 pad at its centre. The pad is four times as wide as set A's because this
    # plane is nearly twice as wide and carries 170 uA at k = 15 on both outputs. By hand, with
    # 85 uA spread evenly along each half, the plane rises 0.047 * 85 uA * (197.7 - 10) / 2 / 49.3
    # = 7.6 uV from the pad's edge to either end, and crowding into the pad adds
    # 0.047 / (2 pi) * 170 uA * ln(24.7 / 11.3) = 1.0 uV. No two units' sources then differ by more
    # than 8.6 uV. The source array's plane is 89.3 um high, which gives 4.2 + 1.7 = 5.9 uV. The
    # met2 buses in parallel are left out, so these are upper figures.
    pad = grow((centre[0], centre[1], centre[0], centre[1]), SUPPLY_PAD / 2)
    via(cell, "met3", *pad)
    port(cell, pins, supply, "met4", *pad)
    print(f"{name}: {stacks} source via stacks, supply pad at ({centre[0]:.3f}, {centre[1]:.3f}) um")

    cover_hvi(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    return cell, pins


def draw_prog_sink_mirror(lib):
    return draw_prog_array(lib, "prog_sink_mirror", "n", 10.0, PROG_SINK_ROWS, PROG_SINK_GATES, PROG_SINK_DRAINS,
                           PROG_SINK_UNITS, "VSS")


def draw_prog_source_mirror(lib):
    return draw_prog_array(lib, "prog_source_mirror", "p", 20.0, PROG_SINK_ROWS, PROG_SOURCE_GATES, PROG_SOURCE_DRAINS,
                           PROG_SOURCE_UNITS, "VDDH")
