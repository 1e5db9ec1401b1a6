"""1.8 V to 5 V level shifter, as in netlist/level_up.spice."""

from kit import SD, TAP, box, cuts, grow, mosfet, port, snap, tap_ring, via

# 5 V part: the pull-downs, the keeper and XCL in one p-tap ring, the latch pfets and XCH in one
# n-well ring on VDDH above it, all under one HVI box
HV_X = {"pair": 0.0, "keeper": 3.0, "cap": 6.7}
RING_SIDE = 1.2  # inside each ring, left of the devices, for the IN and INB landings
OUT_TRACK = (3.75, 4.15)
OUTB_TRACK = (2.0, 2.6)
LINE_HEIGHT = 0.4
HVI_MARGIN = 0.4

# core inverter, left of the HVI box
THIN_LENGTH = 0.15
THIN_GAP = 1.0  # between the nfet's and the pfet's diffusion, for the gate contact
LV_X = -6.0


def bar_line(cell, bar, spine):
    """Gate bar up to met2 and right to a met3 spine."""
    via(cell, "met1", *bar)
    middle = (bar[1] + bar[3]) / 2
    line = (bar[0], middle - LINE_HEIGHT / 2, spine[2], middle + LINE_HEIGHT / 2)
    box(cell, "met2", *line)
    via(cell, "met2", spine[0], line[1], spine[2], line[3])


def strip_line(cell, device, index, low, high, spine):
    """Source/drain strip to a met2 line between low and high, and right to a met3 spine."""
    x0, _, x1, _ = device.strip(index)
    via(cell, "met1", x0 - 0.1, low, x1 + 0.1, high)
    box(cell, "met2", x0 - 0.1, low, spine[2], high)
    via(cell, "met2", spine[0], low, spine[2], high)


def to_ring(cell, device, indices, bottom):
    """Strips down to the met1 of a ring side whose inner edge is at bottom."""
    for index in indices:
        x0, _, x1, _ = device.strip(index)
        box(cell, "met1", x0, bottom, x1, device.y)


def thin_inverter(cell, x, y):
    """nfet_01v8 and pfet_01v8 on one poly gate, n-tap above and p-tap below.

    Returns the gate's met1 pad, the pfet's drain strip and the two tap strips.
    """
    nfet_width, pfet_width = 0.42, 1.0
    x1 = x + 2 * SD + THIN_LENGTH
    pfet_y = y + nfet_width + THIN_GAP
    top = pfet_y + pfet_width

    # diffusions and the gate
    box(cell, "diff", x, y, x1, y + nfet_width)
    box(cell, "nsdm", *grow((x, y, x1, y + nfet_width), 0.125))
    box(cell, "diff", x, pfet_y, x1, top)
    box(cell, "psdm", *grow((x, pfet_y, x1, top), 0.125))
    box(cell, "poly", x + SD, y - 0.13, x + SD + THIN_LENGTH, top + 0.13)

    # gate contact in the gap, left of the gate
    middle = snap(y + nfet_width + THIN_GAP / 2)
    box(cell, "poly", x - 0.4, middle - 0.265, x + SD + THIN_LENGTH, middle + 0.265)
    contact = (x - 0.3, middle - 0.085, x - 0.13, middle + 0.085)
    box(cell, "licon", *contact)
    box(cell, "npc", *grow(contact, 0.1))
    box(cell, "li", contact[0], middle - 0.2, contact[2], middle + 0.2)
    box(cell, "mcon", *contact)
    pad = (x - 0.55, middle - 0.22, x - 0.05, middle + 0.22)
    box(cell, "met1", *pad)

    # source and drain strips, drains joined on li across the gap
    # At this gate length, strips of the usual met1 width would stand 0.12 um apart, so their
    # met1 is cut down to the mcon's enclosure.
    strips = {}
    for name, low, high in (("n", y, y + nfet_width), ("p", pfet_y, top)):
        for index, left in enumerate((x, x + SD + THIN_LENGTH)):
            cuts(cell, "licon", left + 0.06, low + 0.1, left + 0.23, high - 0.1)
            box(cell, "li", left + 0.06, low + 0.02, left + 0.23, high - 0.02)
            cuts(cell, "mcon", left + 0.06, low + 0.1, left + 0.23, high - 0.1)
            strips[name, index] = box(cell, "met1", left + 0.03, low, left + SD - 0.03, high)
    drain = x + SD + THIN_LENGTH
    box(cell, "li", drain + 0.06, y + 0.02, drain + 0.23, top - 0.02)

    # taps, each source strip joined to its own
    taps = {}
    for kind, low in (("p", y - 0.6), ("n", top + 0.31)):
        area = (x - 0.6, low, x1 + 0.37, low + TAP)
        box(cell, "tap", *area)
        box(cell, "psdm" if kind == "p" else "nsdm", *grow(area, 0.125))
        box(cell, "li", *area)
        cuts(cell, "licon", area[0] + 0.12, area[1] + 0.06, area[2] - 0.12, area[3] - 0.06)
        cuts(cell, "mcon", area[0] + 0.12, area[1] + 0.06, area[2] - 0.12, area[3] - 0.06)
        taps[kind] = box(cell, "met1", *area)
    box(cell, "met1", x + 0.03, taps["p"][1], x + SD - 0.03, y)
    box(cell, "met1", x + 0.03, top, x + SD - 0.03, taps["n"][3])
    box(cell, "nwell", taps["n"][0] - 0.18, pfet_y - 0.18, taps["n"][2] + 0.18, taps["n"][3] + 0.18)
    return pad, strips["p", 1], taps


def draw_level_up(lib):
    cell = lib.new_cell("level_up")
    pins = {}

    # pull-downs on one shared source strip, the keeper and XCL
    pair = mosfet(cell, HV_X["pair"], 0, 10, 0.5, 2, "n", [(0, 0, "t"), (1, 1, "t")])
    keeper = mosfet(cell, HV_X["keeper"], OUT_TRACK[0] - 0.01, 0.42, 2, 1, "n", [(0, 0, "t")])
    clamp = mosfet(cell, HV_X["cap"], 0, 10, 5, 1, "n", [(0, 0, "t")])
    low_inner = (-RING_SIDE, -0.85, clamp.x1 + 0.4, pair.y1 + 1.75)
    low_ring = tap_ring(cell, *low_inner, "p")
    to_ring(cell, pair, [1], low_inner[1])
    to_ring(cell, keeper, [1], low_inner[1])
    to_ring(cell, clamp, [0, 1], low_inner[1])

    # latch pfets and XCH
    high_bottom = low_ring[3] + 1.1 + TAP
    base = high_bottom + 0.85
    latch_b = mosfet(cell, HV_X["pair"], base, 0.84, 2, 1, "p", [(0, 0, "t")])
    latch_o = mosfet(cell, HV_X["keeper"], base + 1.7, 0.42, 2, 1, "p", [(0, 0, "t")])
    hold = mosfet(cell, HV_X["cap"], base, 10, 5, 1, "p", [(0, 0, "t")])
    high_ring = tap_ring(cell, -RING_SIDE, high_bottom, hold.x1 + 0.4, hold.y1 + 0.85, "n")
    well = box(cell, "nwell", *grow(high_ring, 0.33))
    to_ring(cell, latch_b, [1], high_bottom)
    to_ring(cell, latch_o, [1], high_bottom)
    to_ring(cell, hold, [0, 1], high_bottom)
    hvi = box(cell, "hvi", *grow((well[0], low_ring[1], well[2], well[3]), HVI_MARGIN))

    # OUT and OUTB on met3 spines right of the HVI box, every met2 line ending on its own spine
    top = hold.bar(0, 0, "t")[3]
    out = (hvi[2] + 0.5, OUTB_TRACK[0], hvi[2] + 1.1, top + 0.1)
    outb = (out[2] + 0.5, OUTB_TRACK[0], out[2] + 1.1, top + 0.1)
    box(cell, "met3", *out)
    box(cell, "met3", *outb)
    strip_line(cell, pair, 0, *OUTB_TRACK, outb)
    strip_line(cell, pair, 2, *OUT_TRACK, out)
    x0, _, x1, _ = keeper.strip(0)
    via(cell, "met1", x0 - 0.1, OUT_TRACK[0], x1 + 0.1, OUT_TRACK[1])
    bar_line(cell, keeper.bar(0, 0, "t"), outb)
    bar_line(cell, clamp.bar(0, 0, "t"), out)
    strip_line(cell, latch_b, 0, base + 0.2, base + 0.64, outb)
    bar_line(cell, latch_b.bar(0, 0, "t"), out)
    strip_line(cell, latch_o, 0, latch_o.y, latch_o.y1, out)
    bar_line(cell, latch_o.bar(0, 0, "t"), outb)
    bar_line(cell, hold.bar(0, 0, "t"), outb)

    # IN and INB landings inside the low ring, left of the pull-downs
    landing_x = (-RING_SIDE + 0.25, -RING_SIDE + 0.85)
    bar_in, bar_inb = pair.bar(0, 0, "t"), pair.bar(1, 1, "t")
    box(cell, "npc", pair.gate(0)[0] - 0.02, pair.y1 + 0.2, pair.gate(1)[1] + 0.02, pair.y1 + 0.57)
    in_level = (bar_in[1] + bar_in[3]) / 2
    in_line = (in_level - 0.18, in_level + 0.18)
    box(cell, "met1", landing_x[0], bar_in[1], bar_in[2], bar_in[3])
    via(cell, "met1", landing_x[0], in_line[0], landing_x[1], in_line[1])
    inb_line = (pair.y1 + 1.0, pair.y1 + 1.4)
    box(cell, "met1", bar_inb[0], bar_inb[1], bar_inb[2], inb_line[1])
    box(cell, "met1", landing_x[0], inb_line[0], bar_inb[2], inb_line[1])
    via(cell, "met1", landing_x[0], inb_line[0], landing_x[1], inb_line[1])

    # core inverter, its gate pad level with IN and its pfet's drain across INB
    inverter_y = snap(in_level - (0.42 + THIN_GAP / 2))
    pad, drain, taps = thin_inverter(cell, LV_X, inverter_y)
    via(cell, "met1", pad[0], in_line[0], pad[2], in_line[1])
    box(cell, "met2", pad[0], in_line[0], landing_x[1], in_line[1])
    if not (drain[1] <= inb_line[0] and inb_line[1] <= drain[3]):
        raise RuntimeError(f"INB line {inb_line} misses the core pfet's drain {drain}")
    via(cell, "met1", drain[0], inb_line[0], drain[0] + 0.37, inb_line[1])
    box(cell, "met2", drain[0], inb_line[0], landing_x[1], inb_line[1])

    # core p-tap to the low ring
    box(cell, "met1", taps["p"][0], taps["p"][1], low_ring[0] + TAP, taps["p"][3])

    # ports
    port(cell, pins, "IN", "met2", pad[0], in_line[0], pad[2], in_line[1])
    port(cell, pins, "VDD", "met1", *taps["n"])
    port(cell, pins, "VDDH", "met1", high_ring[0] + 2.0, high_ring[3] - TAP, high_ring[0] + 4.0, high_ring[3])
    port(cell, pins, "VSS", "met1", low_ring[0] + 2.0, low_ring[1], low_ring[0] + 4.0, low_ring[1] + TAP)
    port(cell, pins, "OUT", "met3", *out)
    port(cell, pins, "OUTB", "met3", *outb)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"level_up: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return cell, pins
