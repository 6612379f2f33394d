"""Rectangles on the grid, contact rows sized by the enclosure rules, and straps."""

import math

import klayout.db as db

from moonlit import tech


def box(x0, y0, x1, y1):
    """A box from um corners, each on the 5 nm grid."""
    left, right = sorted((tech.nm(x0), tech.nm(x1)))
    bottom, top = sorted((tech.nm(y0), tech.nm(y1)))
    if left == right or bottom == top:
        raise ValueError(f"empty box ({x0}, {y0}, {x1}, {y1})")
    return db.Box(left, bottom, right, top)


def rect(cell, layer, x0, y0, x1, y1):
    shape_box = box(x0, y0, x1, y1)
    cell.shapes(layer).insert(shape_box)
    return shape_box


def snap(value):
    return round(value / tech.GRID) * tech.GRID


def centres(start, stop, size, space):
    """Centres of square cuts of `size` along [start, stop], as many as fit at
    `size + space` or more, spread evenly and snapped so that no gap is below `space`."""
    length = stop - start
    if length < size - 1e-9:
        return []
    pitch = size + space + tech.GRID
    count = int(math.floor((length - size) / pitch + 1e-9)) + 1
    if count == 1:
        return [snap(start + length / 2 - size / 2) + size / 2]
    step = (length - size) / (count - 1)
    step = math.floor(step / tech.GRID + 1e-9) * tech.GRID
    first = snap(start + (length - size - step * (count - 1)) / 2)
    return [first + size / 2 + index * step for index in range(count)]


def cut_row(cell, layer, x0, y0, x1, y1, size, space):
    """A row or column of square cuts inside the box, along its longer side."""
    cuts = []
    half = size / 2
    if x1 - x0 >= y1 - y0:
        yc = snap((y0 + y1) / 2 - half) + half
        for xc in centres(x0, x1, size, space):
            cuts.append(rect(cell, layer, xc - half, yc - half, xc + half, yc + half))
    else:
        xc = snap((x0 + x1) / 2 - half) + half
        for yc in centres(y0, y1, size, space):
            cuts.append(rect(cell, layer, xc - half, yc - half, xc + half, yc + half))
    return cuts


def licon_row(cell, x0, y0, x1, y1):
    return cut_row(cell, "licon", x0, y0, x1, y1, tech.rule("licon.1"), tech.rule("licon.2"))


def mcon_row(cell, x0, y0, x1, y1):
    return cut_row(cell, "mcon", x0, y0, x1, y1, tech.rule("ct.1"), tech.rule("ct.2"))


def strap(cell, layer, x0, y0, x1, y1, width):
    """A straight strap of `width` from (x0, y0) to (x1, y1), horizontal or vertical."""
    half = width / 2
    if y0 == y1:
        return rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if x0 == x1:
        return rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("a strap runs horizontally or vertically")


def via(cell, x, y, met1=True, met2=True):
    """A via1 centred at (x, y) with met1 and met2 landings that keep via.5a and m2.5 all
    round; a landing left out is the caller's, such as a track that runs through."""
    half = tech.rule("via.1a") / 2
    rect(cell, "via", x - half, y - half, x + half, y + half)
    land = half + max(tech.rule("via.5a"), tech.rule("m2.5"))
    if met1:
        rect(cell, "met1", x - land, y - land, x + land, y + land)
    if met2:
        rect(cell, "met2", x - land, y - land, x + land, y + land)


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Square cuts of `size` filling the box in rows and columns at least `space` apart."""
    cuts = []
    half = size / 2
    for yc in centres(y0, y1, size, space):
        for xc in centres(x0, x1, size, space):
            cuts.append(rect(cell, layer, xc - half, yc - half, xc + half, yc + half))
    return cuts
