"""Matched nfet_01v8 or pfet_01v8 units about a common centre: the layout of pairs and mirrors.

Units stand in one row that reads the same from both ends ("ABBA"), or in two rows,
the upper one the lower one turned end for end ("AB/BA"), so every device's centroid
is the centre of the array. Drains and the shared source run on met2 tracks on one
side of a row (between the rows in the two-row pattern), gates on met1 strips on the
other; two-row gates join on met2 risers beyond the ends. Dummy units on diffusions of
their own close every row, and two-row arrays get a dummy row above and below.
"""

from moonlit import devices, draw, rings, tech
from moonlit.devices import Unit

PATTERNS = ("ABBA", "AB/BA")
RING_CLEARANCE = 0.6
ROW_GAP = 0.4
MAX_UNITS = 32


def check(kind, w, l, fingers, pattern, dummies, kit):
    """The common arguments as checked values, each error naming its argument."""
    tech.check_kit(kit)
    w, l, fingers = devices.check_mos_size(kind, w, l, fingers)
    if fingers % 2:
        raise ValueError(f"fingers must be even, so that every unit starts and ends on the shared source, "
                         f"not {fingers}")
    if l < devices.GATE_CONTACT_LENGTH - 1e-9:
        raise ValueError(f"l {l:g} um is below {devices.GATE_CONTACT_LENGTH:g} um, the shortest gate that "
                         f"holds its own poly contact")
    if not isinstance(pattern, str) or pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    dummies = tech.count("dummies", dummies, 0, tech.MAX_DUMMIES)
    return w, l, fingers, dummies


def one_row(counts):
    """Device index of every unit slot of one row, a palindrome, so every device is centred.
    The odd device, if any, takes the middle slot; at most one count may be odd."""
    total = sum(counts)
    slots = [None] * total
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError("at most one count may be odd in one row")
    if odd:
        slots[total // 2] = odd[0]
    pairs = [count // 2 for count in counts]
    left = total // 2 - 1
    right = total - 1 - left
    for step in range(total // 2):
        # the device with the largest share of its pairs still to place goes next
        device = max((index for index in range(len(counts)) if pairs[index]),
                     key=lambda index: (pairs[index] / (counts[index] // 2), -index))
        pairs[device] -= 1
        slots[left - step] = device
        slots[right + step] = device
    return slots


def spread(counts):
    """Device index of every slot of a row holding counts[i] units of device i, each spread evenly."""
    keys = sorted(((number + 0.5) / count, index) for index, count in enumerate(counts) for number in range(count))
    return [index for _, index in keys]


def layout(cell, kind, w, l, fingers, dummies, rows, names, drains, gates, source, body, levels):
    """Draws `rows` (device indices per unit slot) of the devices `names` with `drains` and
    `gates`, in one row or in two, the upper the lower turned end for end. Returns the
    gate strips of the upper row and the track of every drain and the source, by net.

    One row has its tracks below, in the order of `drains` and then the source. Two rows
    face each other across their tracks: the lower row's drain tracks, the source, the
    upper row's drain tracks. Each of the two drains joins its two tracks on a met2 riser,
    the first at the left end and the second at the right, so both drains have equal
    lengths of track and riser. A mirror's gate (drain d0) joins d0 at the left end."""
    active = len(rows[0]) * fingers
    end = dummies * fingers
    start = devices.island_length(end, l) + devices.ISLAND_GAP if dummies else 0.0
    stop = start + devices.island_length(active, l)
    right_end = stop + devices.ISLAND_GAP + devices.island_length(end, l) if dummies else stop
    numbers = {}
    half = devices.TRACK / 2
    pitch = devices.TRACK_PITCH
    reach = devices.TRACK_GAP + half

    def units(slots):
        return [Unit(names[index], drains[index], gates[index]) for index in slots]

    def implant(y):
        layer, enclosure = ("nsdm", "nsd.5a") if kind == "nfet" else ("psdm", "psd.5a")
        draw.rect(cell, layer, -tech.rule(enclosure), y - tech.rule(enclosure),
                  right_end + tech.rule(enclosure), y + w + tech.rule(enclosure))

    def row_with_ends(y, slots, tracks, flip):
        row = devices.mos_row(cell, kind, start, y, w, l, fingers, units(slots), source, body, tracks,
                              levels, flip=flip, numbers=numbers)
        if dummies:
            ties.append(("left", devices.dummy_island(cell, kind, 0.0, y, w, l, end, body,
                                                      _dummy_name(numbers), flip=flip)))
            ties.append(("right", devices.dummy_island(cell, kind, stop + devices.ISLAND_GAP, y, w, l, end,
                                                       body, _dummy_name(numbers), flip=flip)))
        implant(y)
        return row

    def dummy_row(y, flip):
        boxes = []
        for x, count in ((0.0, end), (start, active), (stop + devices.ISLAND_GAP, end)):
            boxes.append(devices.dummy_island(cell, kind, x, y, w, l, count, body, _dummy_name(numbers),
                                              flip=flip))
        implant(y)
        ties.append(("both", (boxes[0][0], boxes[0][1], boxes[-1][2], boxes[-1][3])))

    def track(y, left, right):
        return draw.rect(cell, "met2", left, y - half, right, y + half)

    def riser(x, low, high):
        draw.rect(cell, "met2", x - half, min(low, high) - half, x + half, max(low, high) + half)

    def gate_to(x, row, net):
        strip = row.gates[net]
        y = draw.snap((strip[1] + strip[3]) / 2)
        draw.rect(cell, "met1", min(x, strip[0]), strip[1], max(x, strip[2]), strip[3])
        draw.via(cell, x, y)
        return y

    ties = []
    track_left = start + devices.column_centre(0, l) - half
    track_right = start + devices.column_centre(active, l) + half
    outer_left = draw.snap(-devices.RISER_GAP - half)
    outer_right = draw.snap(right_end + devices.RISER_GAP + half)
    boxes = {}
    if len(rows) == 1:
        order = drains + [source]
        centres = {net: draw.snap(-(reach + index * pitch)) for index, net in enumerate(order)}
        upper = row_with_ends(0.0, rows[0], centres, False)
        for net, y in centres.items():
            boxes[net] = track(y, track_left, track_right)
        if "d0" in levels:
            track(centres["d0"], outer_left, track_left)
            riser(outer_left, centres["d0"], gate_to(outer_left, upper, "d0"))
    else:
        first, second = drains
        low = {first: w + reach, second: w + reach + pitch}
        middle = w + reach + 2 * pitch
        high = {first: w + reach + 3 * pitch, second: w + reach + 4 * pitch}
        top = draw.snap(w + reach + 4 * pitch + half + devices.TRACK_GAP)
        lower = row_with_ends(0.0, rows[0], dict(low, **{source: middle}), True)
        upper = row_with_ends(top, rows[1], dict(high, **{source: middle}), False)
        boxes[source] = track(middle, track_left, track_right)
        boxes[first] = track(low[first], outer_left, track_right)
        track(high[first], outer_left, track_right)
        boxes[second] = track(low[second], track_left, outer_right)
        track(high[second], track_left, outer_right)
        if "d0" in levels:
            riser(outer_left, gate_to(outer_left, lower, "d0"), gate_to(outer_left, upper, "d0"))
        else:
            riser(outer_left, low[first], high[first])
            gate_left = outer_left - pitch
            riser(gate_left, gate_to(gate_left, lower, levels[0]), gate_to(gate_left, upper, levels[0]))
        riser(outer_right, low[second], high[second])
        if "d0" not in levels:
            gate_right = outer_right + pitch
            riser(gate_right, gate_to(gate_right, lower, levels[1]), gate_to(gate_right, upper, levels[1]))
        if dummies:
            reach_out = (devices.FIRST_LEVEL + (len(levels) - 1) * devices.LEVEL_PITCH + tech.rule("licon.1")
                         + tech.rule("licon.15"))
            gap = draw.snap(reach_out + ROW_GAP)
            dummy_row(-gap - w, False)
            dummy_row(top + w + gap, True)

    # ring, then the dummies tied to it
    inner = rings.around(cell, RING_CLEARANCE)
    if kind == "nfet":
        ring = rings.ptap_ring(cell, *inner, port=body)
    else:
        ring = rings.nwell_ring(cell, *inner, port=body)
    for side, strip in ties:
        left = ring.centre[0] if side in ("left", "both") else strip[0]
        right = ring.centre[2] if side in ("right", "both") else strip[2]
        draw.rect(cell, "met1", left, strip[1], right, strip[3])
    return upper.gates, boxes


def _dummy_name(numbers):
    numbers["dummy islands"] = numbers.get("dummy islands", 0) + 1
    return f"D{numbers['dummy islands']}"
