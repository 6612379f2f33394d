"""Ring check: every device of a GDS lies in a closed guard ring of its own.

Extraction gives only R and C, so a missing or broken ring never shows in LVS.
We find devices from the drawn layers (gates from poly over diffusion, resistors
from poly_res, capacitors from capm), take every hole of the merged p-tap or
n-tap as a ring, and ask of each device that the innermost hole of its type
around it be near the device group it holds, with tap, li1 and a loop of licons
and mcons unbroken all the way round.
"""

import argparse
import sys

import klayout.db as db

from moonlit import tech
from moonlit.checks import gdsfile

REACH = 5.0          # greatest gap from a ring's inner edge to its device group, um
BAND = 1.0           # how far outside a hole the ring's layers are looked for, um
CONTACT_GAP = 0.5    # greatest gap between neighbouring cuts along a ring, um


def _um(value):
    return round(value / tech.DBU)


class Layers:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def __getitem__(self, name):
        number, datatype = tech.LAYERS[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region


def find_devices(layers):
    """(kind, polygon of the device, polygon of its body) for every device drawn."""
    found = []
    diff = layers["diff"]
    gates = layers["poly"] & diff
    pfet_gates = gates & layers["psdm"]
    for gate in gates.each():
        kind = "pfet" if not (db.Region(gate) & pfet_gates).is_empty() else "nfet"
        body = diff.interacting(db.Region(gate))
        found.append((kind, gate, body.bbox()))
    resistors = layers["poly"] & layers["poly_res"]
    for body in resistors.each():
        found.append(("resistor", body, body.bbox()))
    for body in layers["capm"].each():
        found.append(("capacitor", body, body.bbox()))
    return found


def _holes(taps):
    """Every hole of the merged tap shapes, each as a polygon without holes."""
    holes = []
    for polygon in taps.each():
        for index in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def _encloses(region, hole):
    """True where a shape of `region` runs all the way round `hole`: it has a hole of
    its own and its outline holds the whole of `hole`."""
    inside = db.Region(hole)
    for polygon in region.each():
        if polygon.holes() and (inside - db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty():
            return True
    return False


def _ring_faults(layers, taps, hole):
    """Which of the ring's layers break round `hole`."""
    inside = db.Region(hole)
    frame = ((inside.sized(_um(BAND)) - inside) & taps).sized(_um(0.1)) - inside
    faults = []
    if not _encloses(layers["li"] & frame, hole):
        faults.append("a gap in its li1")
    for name in ("licon", "mcon"):
        cuts = (layers[name] & frame).sized(_um(CONTACT_GAP / 2))
        cuts.merge()
        if not _encloses(cuts, hole):
            faults.append(f"a gap in its {name} (not contacted all the way round)")
    return faults


def check(layout, top):
    """Problems of one top cell, each as 'kind at (x, y) um: reason'; none when it passes."""
    layers = Layers(layout, top)
    nwell = layers["nwell"]
    taps = {"p-tap": (layers["tap"] & layers["psdm"]) - nwell, "n-tap": layers["tap"] & layers["nsdm"]}
    for region in taps.values():
        region.merge()
    holes = {ring: _holes(region) for ring, region in taps.items()}

    devices = find_devices(layers)
    placed = []
    problems = []
    for kind, shape, body in devices:
        ring = "n-tap" if kind == "pfet" else "p-tap"
        where = shape.bbox().center()
        place = f"{kind} at ({where.x * tech.DBU:.3f}, {where.y * tech.DBU:.3f}) um"
        if kind == "pfet" and (nwell & db.Region(shape)).is_empty():
            problems.append(f"{place}: not in an n-well")
            continue
        around = [hole for hole in holes[ring] if db.Region(body).inside(db.Region(hole)).count()]
        if not around:
            name = "an n-well with a closed n-tap ring" if kind == "pfet" else "a closed p-tap ring"
            problems.append(f"{place}: not inside {name}")
            continue
        innermost = min(around, key=lambda hole: hole.area())
        placed.append((kind, place, body, ring, innermost))

    groups = {}
    for kind, place, body, ring, hole in placed:
        groups.setdefault((ring, hole.to_s()), (hole, []))[1].append((kind, place, body))
    for (ring, _), (hole, members) in groups.items():
        group = db.Box()
        for _, _, body in members:
            group += body
        edge = hole.bbox()
        gap = max(group.left - edge.left, group.bottom - edge.bottom, edge.right - group.right, edge.top - group.top)
        kind, place, _ = members[0]
        if gap * tech.DBU > REACH:
            problems.append(f"{place}: its {ring} ring lies {gap * tech.DBU:.2f} um from the devices, "
                            f"more than {REACH} um (an inner ring missing)")
        for fault in _ring_faults(layers, taps[ring], hole):
            problems.append(f"{place}: its {ring} ring has {fault}")
        if ring == "n-tap":
            ring_taps = taps[ring].interacting(db.Region(hole).sized(1))
            if not (ring_taps - nwell).is_empty():
                problems.append(f"{place}: its n-tap ring is not inside the n-well")
    return devices, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails when a device of a GDS lacks a closed guard ring.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    return gdsfile.run("ring check", args.gds, judge)


def judge(layout, top):
    devices, problems = check(layout, top)
    if not devices:
        return ["FAIL no device found, so nothing was checked"], False
    if problems:
        return [f"FAIL {problem}" for problem in problems], False
    return [f"pass, {len(devices)} devices in closed rings"], True


if __name__ == "__main__":
    sys.exit(main())
