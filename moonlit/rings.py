"""Closed guard rings drawn around a box: tap with its implant, licon, li1, mcon and met1,
contacted along the whole length of every side."""

import math

from moonlit import draw, tech

TAP_WIDTH = tech.rule("licon.1") + 2 * tech.rule("licon.7")
METAL_WIDTH = tech.rule("licon.1") + 2 * tech.rule("li.5")


class Ring:
    def __init__(self, inner, outer, centre):
        self.inner = inner
        self.outer = outer
        self.centre = centre


def _sides(x0, y0, x1, y1, width):
    """The four sides of a ring of `width` whose inner edge is the box; top and bottom take the corners."""
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def _contacts(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts on the centre line of the ring, corners included, spread evenly along each side."""
    half = size / 2
    left, right = x0 + half, x1 - half
    bottom, top = y0 + half, y1 - half
    for y in (bottom, top):
        for xc in draw.centres(left - half, right + half, size, space):
            draw.rect(cell, layer, xc - half, y - half, xc + half, y + half)
    inner_bottom = bottom + size + space
    inner_top = top - size - space
    for x in (left, right):
        for yc in draw.centres(inner_bottom - half, inner_top + half, size, space):
            draw.rect(cell, layer, x - half, yc - half, x + half, yc + half)


def ptap_ring(cell, x0, y0, x1, y1, port="VSS"):
    """A closed p-tap ring whose tap's inner edge is the box (um); its met1 is labelled `port`."""
    return _tap_ring(cell, x0, y0, x1, y1, "psdm", port)


def nwell_ring(cell, x0, y0, x1, y1, port="VDD"):
    """An n-well over the box and a closed n-tap ring just inside the well's edge,
    the tap's inner edge on the box (um); its met1 is labelled `port`, the well net."""
    ring = _tap_ring(cell, x0, y0, x1, y1, "nsdm", port)
    enclosure = tech.rule("difftap.10")
    draw.rect(cell, "nwell", ring.outer[0] - enclosure, ring.outer[1] - enclosure,
              ring.outer[2] + enclosure, ring.outer[3] + enclosure)
    return ring


def around(cell, clearance):
    """The box (um) of everything drawn in `cell` so far, grown by `clearance` and put on the grid."""
    left, bottom, right, top = cell.bbox_um()
    step = tech.GRID
    return (math.floor((left - clearance) / step + 1e-9) * step, math.floor((bottom - clearance) / step + 1e-9) * step,
            math.ceil((right + clearance) / step - 1e-9) * step, math.ceil((top + clearance) / step - 1e-9) * step)


def _tap_ring(cell, x0, y0, x1, y1, implant, port):
    for value in (x0, y0, x1, y1):
        if not tech.on_grid(value):
            raise ValueError(f"ring edge {value} um is off the {tech.GRID} um grid")
    if x1 - x0 < 1.0 or y1 - y0 < 1.0:
        raise ValueError("a ring needs an inner box of at least 1 um on each side")
    width = TAP_WIDTH
    for side in _sides(x0, y0, x1, y1, width):
        draw.rect(cell, "tap", *side)
    enclosure = tech.rule("psd.5b" if implant == "psdm" else "nsd.5b")
    for side in _sides(x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, width + 2 * enclosure):
        draw.rect(cell, implant, *side)

    inset = (width - METAL_WIDTH) / 2
    metal = (x0 - width + inset, y0 - width + inset, x1 + width - inset, y1 + width - inset)
    for side in _sides(metal[0] + METAL_WIDTH, metal[1] + METAL_WIDTH,
                       metal[2] - METAL_WIDTH, metal[3] - METAL_WIDTH, METAL_WIDTH):
        draw.rect(cell, "li", *side)
        draw.rect(cell, "met1", *side)

    centre = (x0 - width / 2, y0 - width / 2, x1 + width / 2, y1 + width / 2)
    outer_cut = (centre[0] - tech.rule("licon.1") / 2, centre[1] - tech.rule("licon.1") / 2,
                 centre[2] + tech.rule("licon.1") / 2, centre[3] + tech.rule("licon.1") / 2)
    _contacts(cell, "licon", *outer_cut, tech.rule("licon.1"), tech.rule("licon.2"))
    _contacts(cell, "mcon", *outer_cut, tech.rule("ct.1"), tech.rule("ct.2"))

    label = draw.box(metal[0], metal[1], metal[2], metal[1] + METAL_WIDTH)
    cell.add_port(port, "met1", label)
    return Ring((x0, y0, x1, y1), (x0 - width, y0 - width, x1 + width, y1 + width), centre)


def strip(ring, cell, x, implant, enclosure):
    """A tap strip across `ring` from its bottom side to its top, centred at x, with the
    ring's licon, li1, mcon and met1 all along it, so each side of it is a closed ring of
    its own. `enclosure` is the implant's reach beyond the tap on either side."""
    if not tech.on_grid(x) or not ring.inner[0] < x < ring.inner[2]:
        raise ValueError(f"strip x {x} um is off the grid or outside the ring")
    bottom, top = ring.centre[1], ring.centre[3]
    half = TAP_WIDTH / 2
    draw.rect(cell, "tap", x - half, bottom, x + half, top)
    draw.rect(cell, implant, x - half - enclosure, ring.inner[1], x + half + enclosure, ring.inner[3])
    for layer in ("li", "met1"):
        draw.rect(cell, layer, x - METAL_WIDTH / 2, bottom, x + METAL_WIDTH / 2, top)
    for layer, size, space in (("licon", tech.rule("licon.1"), tech.rule("licon.2")),
                               ("mcon", tech.rule("ct.1"), tech.rule("ct.2"))):
        draw.cut_row(cell, layer, x - size / 2, bottom + size / 2 + space, x + size / 2, top - size / 2 - space,
                     size, space)
