"""Device count check: every kind of device is drawn as often as the cell's netlist lists it.

netgen leaves out of its comparison a device whose terminals all sit on one net,
so LVS never sees a dummy go missing. We count the gates, resistor units and MIM
plates that the ring check finds on the drawn layers, dummies included, and
compare each kind's count with the device lines of the one subcircuit in the
cell's netlist. Any line of the netlist that we cannot read is an error.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from moonlit.checks import gdsfile, ringcheck

KINDS = ("nfet", "pfet", "resistor", "capacitor")
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "capacitor",
}
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(_\w+)?")
KNOWN = "sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__res_xhigh_po*, sky130_fd_pr__cap_mim_m3_1"
WORD = re.compile(r"[^\s=;$(){}'\",]+")
PARAMETER = re.compile(r"[A-Za-z_]\w*=[^\s=]+")


class CountError(Exception):
    """A netlist that cannot be read, or one that is not the netlist of its cell."""


def model_kind(model):
    """The device kind of a model name, or None for a model we do not count."""
    name = model.lower()
    if name in MODELS:
        return MODELS[name]
    if RESISTOR_MODEL.fullmatch(name):
        return "resistor"
    return None


def drawn(layout, top):
    """Devices found on the drawn layers of `top`, counted by kind."""
    return Counter(kind for kind, _, _ in ringcheck.find_devices(ringcheck.Layers(layout, top)))


def _statements(path, text):
    """(line number, words) of every statement, with continuation lines joined to the line before."""
    statements = []
    continuable = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continuable = False
            continue
        if words[0].startswith("+"):
            if not continuable:
                raise CountError(f"{path} line {number}: a continuation line that follows no statement")
            rest = [words[0][1:]] if words[0] != "+" else []
            statements[-1][1].extend(rest + words[1:])
            continue
        statements.append((number, words))
        continuable = True
    return statements


def _device(path, number, words):
    """(name, model) of a device line: name, nodes, model, then key=value parameters."""
    unread = f"{path} line {number}: cannot parse '{' '.join(words)}'"
    positional = []
    parameters = False
    for word in words[1:]:
        if PARAMETER.fullmatch(word):
            parameters = True
        elif WORD.fullmatch(word) and not parameters:
            positional.append(word)
        else:
            raise CountError(unread)
    if not WORD.fullmatch(words[0]) or len(positional) < 2:
        raise CountError(unread)
    return words[0], positional[-1]


def listed(path, cell):
    """Devices in the one subcircuit of the netlist at `path`, counted by kind; the subcircuit must be `cell`."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise CountError(f"{path}: not a text file") from None

    subcircuit = None
    closed = False
    names = set()
    counts = Counter()
    for number, words in _statements(path, text):
        card = words[0].lower()
        if card == ".subckt":
            if subcircuit is not None:
                raise CountError(f"{path} line {number}: a second .subckt, where one is needed")
            if len(words) < 2 or not WORD.fullmatch(words[1]):
                raise CountError(f"{path} line {number}: cannot parse '{' '.join(words)}'")
            subcircuit = words[1]
        elif card == ".ends":
            ending = [word.lower() for word in words[1:]]
            if subcircuit is None or closed or ending not in ([], [subcircuit.lower()]):
                raise CountError(f"{path} line {number}: cannot parse '{' '.join(words)}'")
            closed = True
        elif card[0] in "xm":
            name, model = _device(path, number, words)
            if subcircuit is None or closed:
                raise CountError(f"{path} line {number}: device {name} lies outside the .subckt")
            if name.lower() in names:
                raise CountError(f"{path} line {number}: device {name} is listed twice")
            kind = model_kind(model)
            if kind is None:
                raise CountError(f"{path} line {number}: model {model} of {name} is not a known kind ({KNOWN})")
            names.add(name.lower())
            counts[kind] += 1
        else:
            raise CountError(f"{path} line {number}: cannot parse '{' '.join(words)}'")

    if subcircuit is None:
        raise CountError(f"{path}: no .subckt, where one is needed")
    if not closed:
        raise CountError(f"{path}: .subckt {subcircuit} has no .ends")
    if subcircuit != cell:
        raise CountError(f"{path}: .subckt {subcircuit}, where {cell} is needed")
    return counts


def compare(gds, netlists=None):
    """(cell name, drawn counts, listed counts) of one GDS and its netlist."""
    layout, top = gdsfile.read(gds)
    folder = Path(netlists) if netlists else Path(gds).parent.parent / "netlist"
    return top.name, drawn(layout, top), listed(folder / f"{top.name}.spice", top.name)


def verdict(cell, found, expected):
    """The report line of one cell, and whether it passes."""
    kinds = [kind for kind in KINDS if found[kind] or expected[kind]]
    if not kinds:
        return f"{cell}: FAIL no device drawn or listed, so nothing was compared", False
    if found == expected:
        counts = ", ".join(f"{kind} {found[kind]}" for kind in kinds)
        return f"{cell}: pass, drawn as listed: {counts}", True
    counts = "; ".join(f"{kind} {found[kind]} drawn, {expected[kind]} listed" for kind in kinds)
    return f"{cell}: FAIL device counts differ: {counts}", False


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails when a GDS draws a kind of device more or less often "
                                                 "than its netlist lists it, dummies included.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--netlists", help="folder of the CELL.spice netlists (default: netlist beside "
                                           "the GDS file's folder)")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            cell, found, expected = compare(path, args.netlists)
        except (gdsfile.LayoutError, CountError) as error:
            print(f"device count: ERROR {error}")
            failed = True
            continue
        line, passed = verdict(cell, found, expected)
        print(line)
        failed = failed or not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
