"""Current mirror of nfet_01v8 or pfet_01v8 units about a common centre, in its own ring."""

import numbers

from moonlit import tech
from moonlit.cell import Cell
from moonlit.primitives import matched

MAX_OUTPUTS = 8


def mirror(kind, w, l, ratios=(2, 2), fingers=2, pattern="ABBA", dummies=1, name=None, kit=tech.KIT):
    """ratios[0] units of the diode-connected reference (d0, its drain the common gate) and
    ratios[k] units of output k (dk), a unit being `fingers` fingers of w by l. The body is
    VSS on the p-tap ring for nfets; a pfet mirror's n-well ring is its own port, well."""
    w, l, fingers, dummies = matched.check(kind, w, l, fingers, pattern, dummies, kit)
    ratios = check_ratios(ratios, pattern, fingers)
    if name is None:
        name = default_name(kind, w, l, ratios, fingers, pattern, dummies)
    body = "VSS" if kind == "nfet" else "well"
    drains = [f"d{index}" for index in range(len(ratios))]
    cell = Cell(name, pins=drains + ["s", body])
    if pattern == "ABBA":
        rows = [matched.one_row(ratios)]
    else:
        upper = matched.spread([count // 2 for count in ratios])
        rows = [upper[::-1], upper]
    _, tracks = matched.layout(cell, kind, w, l, fingers, dummies, rows,
                               names=[f"M{index}" for index in range(len(ratios))], drains=drains,
                               gates=["d0"] * len(ratios), source="s", body=body, levels=["d0"])
    for net in drains + ["s"]:
        cell.add_port(net, "met2", tracks[net])
    return cell


def check_ratios(ratios, pattern, fingers):
    """The unit counts as a list of whole numbers that the pattern can centre."""
    if isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__len__"):
        raise ValueError(f"ratios must be a list of unit counts, not {ratios!r}")
    ratios = list(ratios)
    if not 2 <= len(ratios) <= MAX_OUTPUTS + 1:
        raise ValueError(f"ratios must hold a reference and 1 to {MAX_OUTPUTS} outputs, not {len(ratios)} counts")
    for count in ratios:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ValueError(f"ratios must be positive whole numbers, not {count!r}")
    total = sum(ratios)
    if total * fingers > 4 * tech.MAX_FINGERS:
        raise ValueError(f"ratios {ratios} of {fingers} fingers make more than {4 * tech.MAX_FINGERS} fingers")
    odd = [count for count in ratios if count % 2]
    if pattern == "ABBA" and len(odd) > 1:
        raise ValueError(f"ratios {ratios} cannot share one centroid in one row: at most one count may be odd "
                         f"(double them, for example {[2 * count for count in ratios]})")
    if pattern == "AB/BA" and len(ratios) != 2:
        raise ValueError(f"pattern AB/BA holds a reference and one output, not the {len(ratios)} counts of "
                         f"ratios {ratios}; use ABBA")
    if pattern == "AB/BA" and odd:
        raise ValueError(f"ratios {ratios} cannot share one centroid in two rows: every count must be even")
    return [int(count) for count in ratios]


def default_name(kind, w, l, ratios, fingers, pattern, dummies):
    shape = "abba" if pattern == "ABBA" else "cross"
    counts = "to".join(str(count) for count in ratios)
    return f"{kind}_mirror_w{w:g}_l{l:g}_{counts}_f{fingers}_{shape}_d{dummies}".replace(".", "p")
