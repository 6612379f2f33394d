"""sky130A layers, grid and the periphery rule values the generators use.

Each rule value carries the name it has in the PDK's periphery rules, so drawing
code reads as the rule it keeps. Lengths are in um; `nm()` turns them into the
1 nm database units of every layout we write.
"""

import math
import numbers

KIT = "sky130A"
DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,    # min tap width
    "difftap.3": 0.27,    # min diff and tap spacing
    "psd.1": 0.38,        # min psdm width
    "psd.2": 0.38,        # min psdm spacing
    "psd.5a": 0.125,      # psdm enclosure of diff
    "psd.5b": 0.125,      # psdm enclosure of tap
    "difftap.8": 0.18,    # nwell enclosure of p diff
    "difftap.9": 0.34,    # n diff to nwell spacing
    "difftap.10": 0.18,   # nwell enclosure of n tap
    "nsd.5a": 0.125,      # nsdm enclosure of diff
    "nsd.5b": 0.125,      # nsdm enclosure of tap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,      # poly to diff spacing
    "poly.7": 0.25,       # diff extension beyond the gate
    "poly.8": 0.13,       # poly extension beyond diff
    "poly.9": 0.48,       # poly resistor to diff or unrelated poly
    # licon
    "licon.1": 0.17,      # square contact size
    "licon.1b": 0.19,     # poly resistor contact width
    "licon.1c": 2.0,      # poly resistor contact length
    "licon.2": 0.17,
    "licon.5a": 0.04,     # diff enclosure
    "licon.7": 0.12,      # tap enclosure in one direction
    "licon.8": 0.05,      # poly enclosure
    "licon.5c": 0.06,     # diff enclosure in one direction
    "licon.8a": 0.08,     # poly enclosure in one direction
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diff
    "licon.15": 0.1,      # npc enclosure of poly licon
    # li1
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,         # li enclosure of licon on two adjacent edges
    "li.6": 0.0561,       # min area, um2
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    # met1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,         # enclosure of mcon on two adjacent edges
    "m1.6": 0.083,        # min area, um2
    # via and met2
    "via.1a": 0.15,
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via on two adjacent edges
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via on two adjacent edges
    # via2, met3, via3 and met4
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.5": 0.085,      # met2 enclosure of via2 on two opposite edges
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.3d": 0.4,         # spacing of metal3 wider than 3 um
    "m3.4": 0.065,        # met3 enclosure of via2
    "m3.6": 0.24,         # min area, um2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.5": 0.09,       # met3 enclosure of via3 on two opposite edges
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,        # met4 enclosure of via3
    "m4.4a": 0.24,        # min area, um2
    "m4.5a": 0.4,         # spacing of metal4 wider than 3 um
    # MIM capacitor
    "capm.1": 1.0,
    "capm.2a": 0.84,      # capm spacing on one bottom plate
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "capm.5": 0.14,       # capm to via3 outside it
    "capm.8": 0.14,       # capm to via2
    "capm.2b": 1.2,       # capm spacing on different bottom plates
    "capm.11": 0.5,       # capm to unrelated metal
    # implants over poly resistors
    "npc.1": 0.27,
    "npc.2": 0.27,
    "urpm.1a": 1.27,
    "urpm.2": 0.84,
    "rpm.3": 0.2,         # urpm enclosure of the resistor poly
    "licon.2b": 0.35,     # spacing of poly resistor contacts
}

# Where Magic needs more than a rule, the value goes under its own name.
# Magic keeps metal3 of any other net 1.34 um from a capm (capm.2b plus capm.3), more
# than capm.11, so the MIM wiring keeps Magic's spacing.
MIM_METAL3_SPACE = 1.34
# Magic writes a poly resistor contact as slots 0.52 um apart, more than licon.2b, and we
# draw them there so that its slots and ours are the same.
RES_SLOT_SPACE = 0.52
# npc and psdm around the resistor poly, as Magic writes them
RES_NPC_ENCLOSURE = 0.095
RES_PSDM_ENCLOSURE = 0.11

# Largest sizes the generators draw. Beyond them a designer places more cells
# or more fingers.
MAX_RES_LENGTH = 100.0
MAX_RES_UNITS = 1000
MAX_DUMMIES = 4
MAX_FINGER_WIDTH = 100.0
MAX_FINGERS = 64

# The sides of a cap_mim_m3_1 unit that the kit's device takes, within capm.1 and capm.6.
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0

XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# The PDK allows 0.5 um, but Magic applies poly.1a (0.35 um) to the body less
# 0.08 um at each end, so a shorter unit fails its DRC.
XHIGH_PO_MIN_LENGTH = 0.51


def size(name, value, least, most, below="", above=""):
    """A length in um given as argument `name`: a finite number on the grid, from `least`
    to `most`; `below` and `above` say in the error where each bound comes from."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number in um, not {value!r}")
    value = float(value)
    if value < least - 1e-9:
        raise ValueError(f"{name} {value:g} um is below {least:g} um{below}")
    if value > most + 1e-9:
        raise ValueError(f"{name} {value:g} um is above {most:g} um{above}")
    if not on_grid(value):
        raise ValueError(f"{name} {value:g} um is off the {GRID} um grid")
    return value


def count(name, value, least, most):
    """A whole number given as argument `name`, from `least` to `most`."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number from {least} to {most}, not {value!r}")
    if not least <= value <= most:
        raise ValueError(f"{name} must be a whole number from {least} to {most}, not {value!r}")
    return int(value)


def nm(value):
    """A length in um as integer nm; refuses a value off the 5 nm grid."""
    scaled = round(value / DBU)
    if abs(scaled - value / DBU) > 1e-6 or scaled % round(GRID / DBU):
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return scaled


def on_grid(value):
    scaled = value / GRID
    return abs(scaled - round(scaled)) < 1e-6


def rule(name):
    return RULES[name]


def check_kit(kit):
    if not isinstance(kit, str) or kit != KIT:
        raise ValueError(f"kit {kit!r} is not known here; only {KIT!r} is")
