"""Writes every primitive symbol in xschem/ from the declared pins of the cell it stands for.

The script builds the cells of each symbol with moonlit.build and takes their pins, so the
symbol's netlist line follows the subcircuit's port order. The table below only places
each pin on a side of the box, and a pin that the table and the cell do not both name is
refused.
Run it from the top of a clone after a change of pins: python xschem/symbols.py
"""

import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# Run as a script, Python puts xschem/ on the path and not the clone, so moonlit is added.
sys.path.insert(0, str(FOLDER.parent))

from moonlit import build  # noqa: E402
from moonlit.vref import xschem_sizes  # noqa: E402

SIDES = ("top", "bottom", "left", "right")
DIRECTIONS = ("in", "out", "inout")
STUB = 20

# The pair and mirror symbols each stand for an nfet and a pfet cell, whose body pins
# are VSS and well, so the symbol names that pin body.
BODY = {"VSS": "body", "well": "body"}


def string_pins(units):
    taps = {f"t{number}": ("left", 10 * units - 20 * number) for number in range(units + 1)}
    return {**taps, "VSS": ("bottom", 0)}


# The box is (left, top, right, bottom). Each pin is (side, position along the side) or
# (side, position, direction), and its end lies 20 beyond that side. The bench schematics
# are wired to these ends, so a moved pin leaves a bench open or connects it elsewhere.
LAYOUTS = {
    "diff_pair.sym": {
        "cells": ["npair_w4_l0p5", "ppair_w4_l0p5", "vref_buffer_p_input", "vref_buffer_n_input"], "rename": BODY, "box": (-40, -40, 40, 40),
        "pins": {"d1": ("top", -20), "d2": ("top", 20), "g1": ("left", 0, "in"), "g2": ("right", 0, "in"),
                 "s": ("bottom", -20), "body": ("bottom", 20)},
    },
    "mirror_1out.sym": {
        "cells": ["nmirror_w2_l1_1to1", "pmirror_w2_l1_1to1", "vref_buffer_n_nmirror", "vref_buffer_n_pmirror"], "rename": BODY, "box": (-40, -40, 40, 40),
        "pins": {"d0": ("top", -20), "d1": ("top", 20), "s": ("bottom", -20), "body": ("bottom", 20)},
    },
    "mirror_2out.sym": {
        "cells": ["nmirror_w2_l1_1to2to4", "pmirror_w2_l1_1to2to4"], "rename": BODY, "box": (-60, -40, 60, 40),
        "pins": {"d0": ("top", -40), "d1": ("top", 0), "d2": ("top", 40), "s": ("bottom", -20),
                 "body": ("bottom", 20)},
    },
    "mirror_3out.sym": {
        "cells": ["vref_buffer_p_nmirror", "vref_buffer_p_pmirror"], "rename": BODY, "box": (-80, -40, 80, 40),
        "pins": {"d0": ("top", -60), "d1": ("top", -20), "d2": ("top", 20), "d3": ("top", 60),
                 "s": ("bottom", -20), "body": ("bottom", 20)},
    },
    "res_ends.sym": {
        "cells": ["vref_bias_resistor", "vref_buffer_p_rz", "vref_buffer_n_rz"], "box": (-30, -60, 30, 60),
        "pins": {"top": ("top", 0), "bottom": ("bottom", 0), "VSS": ("right", 0)},
    },
    "mim_1cap.sym": {
        "cells": ["mim_miller_w15p7_c4", "vref_buffer_p_cc"], "box": (-70, -40, 70, 40),
        "pins": {"top1": ("top", 0), "bot": ("bottom", -20), "VSS": ("bottom", 20)},
    },
    "mim_2cap.sym": {
        "cells": ["mim_pair_w8_c4_4"], "box": (-110, -40, 110, 40),
        "pins": {"top1": ("top", -20), "top2": ("top", 20), "bot1": ("bottom", -40), "bot2": ("bottom", 0),
                 "VSS": ("bottom", 40)},
    },
    "mim_3cap.sym": {
        "cells": ["mim_binary_w5_c1_2_4"], "box": (-150, -40, 150, 40),
        "pins": {"top1": ("top", -40), "top2": ("top", 0), "top3": ("top", 40), "bot1": ("bottom", -60),
                 "bot2": ("bottom", -20), "bot3": ("bottom", 20), "VSS": ("bottom", 60)},
    },
    "res_string_8.sym": {
        "cells": ["res_string_8_l5p8"], "box": (-40, -100, 40, 100), "pins": string_pins(8),
    },
    "res_string_16.sym": {
        "cells": ["res_string_16_l2p9"], "box": (-40, -180, 40, 180), "pins": string_pins(16),
    },
    "tgate.sym": {
        "cells": ["tgate_mux", "vref_mux_tgate"], "box": (-40, -40, 40, 40),
        "pins": {"in": ("left", 0), "out": ("right", 0), "en": ("top", -20, "in"), "en_b": ("bottom", -20, "in"),
                 "VDD": ("top", 20), "VSS": ("bottom", 20)},
    },
}


class SymbolError(ValueError):
    pass


def number(value):
    return f"{value:g}"


def symbol_pins(name, cells, rename=None):
    """The pins of the symbol, in the port order that every one of its cells declares."""
    rename = rename or {}
    orders = [[rename.get(pin, pin) for pin in cell.pins] for cell in cells]
    for cell, order in zip(cells[1:], orders[1:]):
        if order != orders[0]:
            raise SymbolError(f"{name}: {cell.name} declares {' '.join(cell.pins)}, which does not follow "
                              f"{cells[0].name}'s {' '.join(cells[0].pins)}")
    return orders[0]


def placements(name, pins, layout):
    """Each pin's side, end point and direction, refusing a pin that the table and the cell
    do not both name and two pins that end on one point."""
    placed = layout["pins"]
    for pin in pins:
        if pin not in placed:
            raise SymbolError(f"{name}: pin {pin} of the cell is not placed in the layout table")
    for pin in placed:
        if pin not in pins:
            raise SymbolError(f"{name}: pin {pin} is placed in the layout table but the cell has no such pin")

    left, top, right, bottom = layout["box"]
    ends = {}
    found = []
    for pin in pins:
        side, position, *rest = placed[pin]
        direction = rest[0] if rest else "inout"
        if side not in SIDES:
            raise SymbolError(f"{name}: pin {pin} has side {side!r}, not one of {', '.join(SIDES)}")
        if direction not in DIRECTIONS:
            raise SymbolError(f"{name}: pin {pin} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        end = {"top": (position, top - STUB), "bottom": (position, bottom + STUB),
               "left": (left - STUB, position), "right": (right + STUB, position)}[side]
        if end in ends:
            raise SymbolError(f"{name}: pins {ends[end]} and {pin} both end at {end[0]} {end[1]}")
        ends[end] = pin
        found.append((pin, side, end, direction))
    return found


def symbol(name, cells, layout):
    """The text of the symbol of `cells` laid out by `layout`."""
    pins = symbol_pins(name, cells, layout.get("rename"))
    left, top, right, bottom = layout["box"]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=primitive",
             f'format="@name {" ".join("@@" + pin for pin in pins)} @cell"',
             f'template="name=x1 cell={cells[0].name}"}}', "V {}", "S {}", "E {}",
             f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}",
             f"L 4 {right} {bottom} {left} {bottom} {{}}", f"L 4 {left} {bottom} {left} {top} {{}}"]

    stubs, boxes, texts = [], [], []
    for pin, side, (x, y), direction in placements(name, pins, layout):
        edge = {"top": (x, top), "bottom": (x, bottom), "left": (left, y), "right": (right, y)}[side]
        stubs.append(f"L 4 {edge[0]} {edge[1]} {x} {y} {{}}")
        boxes.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={pin} dir={direction}}}")
        label = {"top": (x, top + 5, 0, "hcenter=true"), "bottom": (x, bottom - 15, 0, "hcenter=true"),
                 "left": (left + 5, y - 5, 0, ""), "right": (right - 5, y - 5, 1, "")}[side]
        texts.append(f"T {{{pin}}} {label[0]} {label[1]} 0 {label[2]} 0.15 0.15 {{{label[3]}}}")

    lines += stubs + boxes + texts
    lines += [f"T {{@name}} {right + 5} {top - 20} 0 0 0.2 0.2 {{}}",
              f"T {{@cell}} {right + 5} {top - 5} 0 0 0.2 0.2 {{}}",
              f"T {{generated by xschem/symbols.py}} {left} {bottom + STUB + 5} 0 0 0.1 0.1 {{}}"]
    return "\n".join(lines) + "\n"


def symbols(layouts=None, built=None):
    """Every symbol's name and text, each from the cells that moonlit.build makes."""
    layouts = LAYOUTS if layouts is None else layouts
    if built is None:
        built = {cell.name: cell for cell in build.cells() + xschem_sizes.cells()}
    texts = {}
    for name, layout in layouts.items():
        missing = [cell for cell in layout["cells"] if cell not in built]
        if missing:
            raise SymbolError(f"{name}: cell {missing[0]} is not among the cells that moonlit.build makes")
        texts[name] = symbol(name, [built[cell] for cell in layout["cells"]], layout)
    return texts


def differences(folder, texts=None):
    """The symbols in `folder` that are missing or differ from a fresh run."""
    texts = symbols() if texts is None else texts
    found = []
    for name, text in texts.items():
        path = Path(folder) / name
        if not path.is_file():
            found.append(f"{name} is missing")
        elif path.read_text() != text:
            found.append(f"{name} differs from a fresh run of xschem/symbols.py")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the primitive symbols from the cells' declared pins.")
    parser.add_argument("--out", default=str(FOLDER), help="folder for the symbols (default: xschem/)")
    args = parser.parse_args(argv)
    try:
        texts = symbols()
    except SymbolError as error:
        sys.exit(f"xschem/symbols.py: {error}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
