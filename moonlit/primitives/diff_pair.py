"""Differential pair of nfet_01v8 or pfet_01v8 units about a common centre, in its own ring."""

from moonlit import draw, tech
from moonlit.cell import Cell
from moonlit.primitives import matched


def diff_pair(kind, w, l, units=2, fingers=2, pattern="ABBA", dummies=1, name=None, kit=tech.KIT):
    """Sides 1 (A) and 2 (B) of `units` units each, a unit being `fingers` fingers of w by l.
    The body is VSS on the p-tap ring for an nfet pair; a pfet pair's n-well ring is its
    own port, well, so that it can be tied to s or to VDD."""
    w, l, fingers, dummies = matched.check(kind, w, l, fingers, pattern, dummies, kit)
    units = tech.count("units", units, 1, matched.MAX_UNITS)
    if units % 2:
        raise ValueError(f"units must be even for pattern {pattern}: an odd count a side "
                         f"cannot share one centroid, not {units}")
    if units * fingers * (1 if pattern == "AB/BA" else 2) > 2 * tech.MAX_FINGERS:
        raise ValueError(f"units {units} of {fingers} fingers make a row longer than {2 * tech.MAX_FINGERS} fingers")
    if name is None:
        name = default_name(kind, w, l, units, fingers, pattern, dummies)
    body = "VSS" if kind == "nfet" else "well"
    cell = Cell(name, pins=["d1", "d2", "g1", "g2", "s", body])
    if pattern == "ABBA":
        rows = [[0, 1, 1, 0] * (units // 2)]
    else:
        upper = [0, 1] * (units // 2)
        rows = [upper[::-1], upper]
    gates, tracks = matched.layout(cell, kind, w, l, fingers, dummies, rows, names=["A", "B"],
                                   drains=["d1", "d2"], gates=["g1", "g2"], source="s", body=body,
                                   levels=["g1", "g2"])
    for net in ("d1", "d2", "s"):
        cell.add_port(net, "met2", tracks[net])
    for net in ("g1", "g2"):
        cell.add_port(net, "met1", draw.box(*gates[net]))
    return cell


def default_name(kind, w, l, units, fingers, pattern, dummies):
    shape = "abba" if pattern == "ABBA" else "cross"
    return f"{kind}_pair_w{w:g}_l{l:g}_u{units}_f{fingers}_{shape}_d{dummies}".replace(".", "p")
