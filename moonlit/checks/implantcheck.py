"""Implant check: nsdm or psdm encloses every diff and tap shape of a GDS by its rule.

The PDK's KLayout deck has no nsd.5a, psd.5a, nsd.5b or psd.5b check, so an implant
drawn short passes sign-off's DRC. Each merged diff or tap shape takes the implant
that covers it, which must be exactly one of nsdm and psdm, and that implant must
cover all of it and enclose it by the rule on every edge.
"""

import argparse
import sys

import klayout.db as db

from moonlit import tech
from moonlit.checks import gdsfile

RULES = {("diff", "nsdm"): "nsd.5a", ("diff", "psdm"): "psd.5a",
         ("tap", "nsdm"): "nsd.5b", ("tap", "psdm"): "psd.5b"}


def _region(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _place(box):
    centre = box.center()
    return f"({centre.x * tech.DBU:.3f}, {centre.y * tech.DBU:.3f}) um"


def check(layout, top):
    """(diff count, tap count, problems) of one top cell; no problems when it passes."""
    layers = {name: _region(layout, top, name) for name in ("diff", "tap", "nsdm", "psdm")}
    counts = {}
    problems = []
    for kind, other in (("diff", "tap"), ("tap", "diff")):
        counts[kind] = layers[kind].count()
        for polygon in layers[kind].each():
            shape = db.Region(polygon)
            place = _place(polygon.bbox())

            # The PDK exempts the butting edge of diff against tap; we draw none, so we refuse it.
            if not layers[other].interacting(shape).is_empty():
                problems.append(f"{kind} at {place} touches {other}; "
                                f"butting diff and tap are not handled by this check")
                continue

            covering = [name for name in ("nsdm", "psdm") if not (shape & layers[name]).is_empty()]
            if len(covering) != 1:
                which = "both nsdm and psdm" if covering else "neither nsdm nor psdm"
                problems.append(f"{kind} at {place} lies under {which}")
                continue
            implant = covering[0]
            rule = RULES[kind, implant]
            needed = tech.rule(rule)

            for outside in (shape - layers[implant]).each():
                problems.append(f"{rule} at {_place(outside.bbox())}: part of the {kind} lies outside {implant}")
            for pair in layers[implant].enclosing_check(shape, tech.nm(needed)).each():
                problems.append(f"{rule} at {_place(pair.bbox())}: {implant} encloses the {kind} by "
                                f"{pair.distance() * tech.DBU:.3f} um, less than {needed:.3f} um")
    return counts["diff"], counts["tap"], problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails when nsdm or psdm encloses a diff or tap shape by less than its rule.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    return gdsfile.run("implant check", args.gds, judge)


def judge(layout, top):
    diffs, taps, problems = check(layout, top)
    if not diffs and not taps:
        return ["FAIL no diff or tap found, so nothing was checked"], False
    if problems:
        return [f"FAIL {problem}" for problem in problems], False
    return [f"pass, {diffs} diff and {taps} tap shapes enclosed by their implants"], True


if __name__ == "__main__":
    sys.exit(main())
