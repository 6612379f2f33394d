"""Centroid check: every matched device of a pair or mirror has its centroid on the reference's.

KLayout extracts each drawn gate (poly over diff) as one MOS finger, and the nets of
its gate and its two diffusion terminals are traced through the drawn layers up to
met2 and named by the port labels on met1 and met2. A finger belongs to the device
named by its d net, and one with gate and terminals all on the body net is a dummy.
A device's centroid is the mean of its gate centres, and the cell fails when one
lies more than a grid step from the reference's (d1 of a pair, d0 of a mirror).
"""

import argparse
import math
import re
import sys

import klayout.db as db

from moonlit import gdsfile, tech

SOURCE = "s"
BODY = ("VSS", "well")
DRAIN = re.compile(r"d(\d+)")
LIMIT = tech.GRID
CONDUCTORS = ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")
CONTACTS = (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
LABELS = {"met1": "met1_label", "met2": "met2_label"}
TERMINALS = (("S", "source"), ("D", "drain"), ("G", "gate"))


class Finger:
    def __init__(self, x, y, width, length, nets):
        self.x = x
        self.y = y
        self.width = width
        self.length = length
        self.nets = nets

    @property
    def place(self):
        return f"finger at ({self.x * tech.DBU:.3f}, {self.y * tech.DBU:.3f}) um"


def _place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def labels(layout, top):
    """Every port label text on met1 and met2."""
    found = []
    for name in LABELS.values():
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.append(shapes.shape().text_string)
            shapes.next()
    return found


def _net_name(net):
    """The label names that a net carries, sorted; none for an unlabelled net."""
    if net is None or not net.name:
        return []
    return sorted(set(net.name.split(",")))


def extract(layout, top):
    """(fingers, places of gates that are no finger) of one top cell, flattened. Finger
    positions are in nm, and each finger's nets are lists of label names."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {}
    for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2"):
        index = layout.find_layer(*tech.LAYERS[name])
        drawn[name] = extractor.make_layer(name) if index is None else extractor.make_layer(index, name)
    gate = drawn["diff"] & drawn["poly"]
    drawn["sd"] = drawn["diff"] - drawn["poly"]
    extractor.register(gate, "gate")
    extractor.register(drawn["sd"], "sd")

    # one device per gate, parallel fingers kept apart
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                              {"SD": drawn["sd"], "G": gate, "P": drawn["poly"]})
    for name in CONDUCTORS:
        extractor.connect(drawn[name])
    for lower, upper in CONTACTS:
        extractor.connect(drawn[lower], drawn[upper])
    for metal, label in LABELS.items():
        index = layout.find_layer(*tech.LAYERS[label])
        if index is not None:
            extractor.connect(drawn[metal], extractor.make_text_layer(index, label))
    extractor.extract_netlist()

    fingers = []
    circuit = extractor.netlist().circuit_by_name(top.name)
    for device in circuit.each_device() if circuit else []:
        centre = device.trans.disp
        nets = {role: _net_name(device.net_for_terminal(terminal)) for terminal, role in TERMINALS}
        fingers.append(Finger(round(centre.x / tech.DBU), round(centre.y / tech.DBU),
                              device.parameter("W"), device.parameter("L"), nets))
    fingers.sort(key=lambda finger: (finger.y, finger.x))

    # The MOS extractor drops a gate without diffusion on both sides, so such a gate is sought here.
    found = {(finger.x, finger.y) for finger in fingers}
    lost = []
    for polygon in gate.merged().each():
        centre = polygon.bbox().center()
        if (round(centre.x * layout.dbu / tech.DBU), round(centre.y * layout.dbu / tech.DBU)) not in found:
            lost.append(centre)
    lost.sort(key=lambda centre: (centre.y, centre.x))
    return fingers, [_place(centre, layout.dbu) for centre in lost]


def _owner(finger):
    """(device, problem) of one finger: the device is its d net, or "" for a dummy."""
    for role, what in (("gate", "its gate"), ("source", "a diffusion terminal"), ("drain", "a diffusion terminal")):
        names = finger.nets[role]
        if not names:
            return None, f"{finger.place}: {what} is on an unlabelled net"
        if len(names) > 1:
            return None, f"{finger.place}: {what} is on a net with the labels {' and '.join(names)}"
    source, drain, gate = (finger.nets[role][0] for role in ("source", "drain", "gate"))
    if source == drain == gate and gate in BODY:
        return "", None

    # which terminal KLayout calls the source is arbitrary
    sides = sorted((source, drain))
    if SOURCE not in sides:
        return None, f"{finger.place}: no terminal on {SOURCE} (they are on {sides[0]} and {sides[1]})"
    sides.remove(SOURCE)
    other = sides[0]
    if other == SOURCE:
        return None, f"{finger.place}: both terminals on {SOURCE}"
    if not DRAIN.fullmatch(other):
        return None, f"{finger.place}: terminals on {SOURCE} and {other}, where a d net (d0, d1, ...) is needed"
    return other, None


def _number(device):
    return int(DRAIN.fullmatch(device).group(1))


def _kind(names):
    """(kind, reference device) from the label names, or None for neither a pair nor a mirror."""
    drains = {name for name in names if DRAIN.fullmatch(name)}
    if "d0" in drains:
        return "mirror", "d0"
    if {"d1", "d2"} <= drains:
        return "pair", "d1"
    return None


class Report:
    def __init__(self):
        self.kind = None
        self.reference = None
        self.devices = {}
        self.dummies = 0
        self.problems = []


def check(layout, top):
    """The fingers of one top cell sorted into devices and dummies, with every problem that
    stops the centroids from being compared."""
    report = Report()
    names = labels(layout, top)
    if not names:
        report.problems.append("no port label on met1 or met2, so no finger can be named")
        return report
    kind = _kind(names)
    if kind is None:
        report.problems.append(f"no matched devices in {top.name} (a d0 label, or d1 and d2 labels, are needed)")
        return report
    report.kind, report.reference = kind

    fingers, lost = extract(layout, top)
    report.problems += [f"gate at {place} lacks diffusion on a side, so it is not a finger" for place in lost]
    if not fingers and not lost:
        report.problems.append("no gate (poly over diff) found, so nothing was checked")
    for finger in fingers:
        device, problem = _owner(finger)
        if problem:
            report.problems.append(problem)
        elif device:
            report.devices.setdefault(device, []).append(finger)
        else:
            report.dummies += 1

    # a device left without fingers by a finger's problem is not reported again
    unnamed = bool(report.problems)
    for device in sorted({name for name in names if DRAIN.fullmatch(name)}, key=_number):
        members = report.devices.get(device)
        if not members:
            if not unnamed:
                report.problems.append(f"{device} is labelled but has no finger")
            continue
        gates = sorted({finger.nets["gate"][0] for finger in members})
        if len(gates) > 1:
            report.problems.append(f"{device} has its gates on {' and '.join(gates)}")
        sizes = sorted({(round(finger.width, 6), round(finger.length, 6)) for finger in members})
        if len(sizes) > 1:
            listed = " and ".join(f"w {width:g} l {length:g} um" for width, length in sizes)
            report.problems.append(f"{device} has fingers of unequal size ({listed}), "
                                   f"so the mean of its gate centres is not its centroid")
    return report


def centroid(fingers):
    """Mean gate centre of `fingers`, in nm."""
    return (sum(finger.x for finger in fingers) / len(fingers),
            sum(finger.y for finger in fingers) / len(fingers))


def _fingers(count):
    return f"{count} finger" if count == 1 else f"{count} fingers"


def judge(layout, top):
    report = check(layout, top)
    if report.problems:
        return [f"FAIL {problem}" for problem in report.problems], False

    reference = report.reference
    origin_x, origin_y = centroid(report.devices[reference])
    lines = []
    off = []
    for device in sorted(report.devices, key=_number):
        members = report.devices[device]
        x, y = centroid(members)
        where = f"{device}: {_fingers(len(members))}, centroid ({x * tech.DBU:.4f}, {y * tech.DBU:.4f}) um"
        if device == reference:
            lines.append(f"{where}, the reference")
            continue
        distance = math.hypot(x - origin_x, y - origin_y) * tech.DBU
        lines.append(f"{where}, {distance:.4f} um from {reference}")
        if distance > LIMIT + 1e-9:
            off.append((distance, device))
    lines.append(f"{report.dummies} dummy {'finger' if report.dummies == 1 else 'fingers'}, in no device")

    if off:
        distance, device = max(off)
        others = f" ({len(off)} devices off)" if len(off) > 1 else ""
        lines.append(f"FAIL centroid of {device} lies {distance:.4f} um from that of {reference}, "
                     f"more than {LIMIT} um{others}")
        return lines, False
    lines.append(f"pass, {report.kind} with every centroid within {LIMIT} um of that of {reference}")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails when a device of a pair or mirror has its centroid more "
                                                 "than one grid step from the reference's.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    return gdsfile.run("centroid check", args.gds, judge)


if __name__ == "__main__":
    sys.exit(main())
