"""Master mirror array."""

from pathlib import Path

from kit import SD, TAP_WIDTH, Mosfet, box, centroids, check_centroids, cuts, grow, port, snap, tap_ring

ROOT = Path(__file__).resolve().parent.parent

# master array: nfet_01v8 units in the substrate, as in netlist/master_array.spice
UNIT_WIDTH = 20.0
UNIT_LENGTH = 4.0
UNIT_FINGERS = 2
ROW = "DABEABECEBAEBAD"
MASTER_NETS = {"A": "DA", "B": "DB", "C": "DC", "E": "DE"}
MASTER_UNITS = {"DA": 4, "DB": 4, "DC": 1, "DE": 4}
ENDCAP = 0.15
TAP_GAP = 0.4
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
