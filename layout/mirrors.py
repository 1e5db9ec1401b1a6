"""Common-centroid mirror arrays."""

from kit import (TAP_WIDTH, box, centroids, check_centroids, counted_via, cover_hvi, grow, mosfet, port, snap, tap_ring,
                 tap_strip, via, via_stack)

# mirror arrays: each domain's reference and its outputs' mirror devices, as in
# netlist/sink_mirror.spice and netlist/source_mirror.spice
#
# A pair is two fingers on one drain strip (S D S), and each row holds ten pairs between two
# held-off end dummies. R is the reference and 1 to 4 the outputs. Every row is a palindrome with
# two pairs of each device, so every centroid sits at the array's centre in x and in y. The order
# also gives the five devices nearly the same mean square distance from the centre in x (8.25 for
# R and 7.75 to 8.75 for the outputs, in pair pitches squared), where a plain rotation of the rows
# spreads them from 5.25 to 10.25. Rows are fully matched in y, since every device has two pairs in
# every row. The source array has the same placement.
SINK_ROWS = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R23")
SOURCE_ROWS = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R23")
SET_A_PAIRS = 8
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


def pattern_fingers(rows, finger_pitch, row_pitch):
    """Finger positions of a pair pattern, left end dummy at x = 0, for the centroid checks."""
    fingers = []
    for row, order in enumerate(rows):
        for pair, device in enumerate(order):
            for finger in (2 * pair + 1, 2 * pair + 2):
                fingers.append((device, finger * finger_pitch, row * row_pitch))
    return fingers


def draw_mirror_array(lib, name, kind, width, pattern, nets, pairs, gate, supply):
    """Rows of pairs in one tap ring, with drains on met2 tracks and sources on a met3 plane.

    pattern holds one string a row and one letter a pair, nets maps the letters to drain nets,
    and pairs is every device's number of pairs (one count, or a dict by net). Returns the cell
    and its pins.
    """
    cell = lib.new_cell(name)
    pins = {}
    fingers = 2 * len(pattern[0]) + 2
    row_pitch = width + 2 * ROW_TAP + TAP_WIDTH

    # rows, dummy gates tied to their outer strips
    rows = []
    placed = []
    for row, order in enumerate(pattern):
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
    wanted = {net: 2 * pairs[net] for net in pairs} if isinstance(pairs, dict) else 2 * pairs
    check_centroids(found, list(nets.values()), wanted)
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
    for row, (device, letters) in enumerate(zip(rows, pattern)):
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
    return draw_mirror_array(lib, "sink_mirror", "n", 10.0, SINK_ROWS, nets, SET_A_PAIRS, "VGN", "VSS")


def draw_source_mirror(lib):
    nets = {"R": "XP", "1": "XS1", "2": "XS2", "3": "XS3", "4": "XS4"}
    return draw_mirror_array(lib, "source_mirror", "p", 20.0, SOURCE_ROWS, nets, SET_A_PAIRS, "VGP", "VDDH")
