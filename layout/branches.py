"""OTAs, cascode stacks and the placed output branches."""

import gdstk

from kit import TAP, box, cover_hvi, grow, mim_cap, mosfet, opposite, port, ring_via, tap_ring, tap_row, via, via_stack

# OTA input pair and mirror load, finger by finger dummy A B B A dummy, so that both halves
# share one centroid
PAIR_GATES = [(0, 0, "b"), (1, 1, "t"), (2, 3, "b"), (4, 4, "t"), (5, 5, "b")]
LOAD_GATES = [(0, 0, "b"), (1, 4, "t"), (5, 5, "b")]
RING_GAP = 1.1  # p-tap to n-tap rings, over the 0.76 um of diff/tap.20
WELL_SPACE = 2.0  # high-voltage n-wells at different potentials (nwell.8)
TIE = (1.0, 1.0)  # width and length of the deep n-well tie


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
