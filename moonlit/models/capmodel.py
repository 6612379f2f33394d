"""Hand equations of the PDK's cap_mim_m3_1 model card, for limits and for checking benches.

The combined models give a unit of w by l the capacitance sw_cap_mim_ca (w + dw)(l + dw),
an area term, a perimeter term dw (w + l) and a small corner term dw^2. The capacitor
corners move both sw_cap_mim_ca and dw. Under mismatch each instance moves by
sw_mm_cmim / sqrt((w + dw)(l + dw)) of its value. Magic adds, on top of the model, the
coupling of the met4 strip over each capm to the met3 below it, which the capm screens
in the real stack, and the bottom plate's capacitance to the substrate.
"""

import math

# F/um2 and um, from parameters_cap_{low,nom,high}.spice of the combined models
AREA = {"low": 1.78e-15, "nom": 2.00e-15, "high": 2.23e-15}
GROWTH = {"low": 0.055, "nom": 0.15, "high": 0.245}
# relative sigma times um, sw_mm_cmim of models_global.spice
MISMATCH = 4.7e-3

# aF/um2 and aF/um, Magic's sky130A extraction: metal4 over metal3 and its sideoverlap
# both ways, and metal3 to the substrate
M4_M3_AREA = 84.03
M4_M3_EDGE = 70.52
M3_SUBSTRATE_AREA = 12.37
M3_SUBSTRATE_EDGE = 40.99

# The strip's width and its inset from the capm's ends, as moonlit/devices.py draws it
STRIP = 0.4
STRIP_INSET = 0.075


def _side(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{name} must be a positive length in um, not {value!r}")
    return float(value)


def _corner(corner):
    if corner not in AREA:
        raise ValueError(f"corner must be one of {', '.join(AREA)}, not {corner!r}")
    return corner


def _units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a positive whole number, not {units!r}")
    return units


def terms_ff(w, l, corner="nom"):
    """(area, perimeter, corner) terms of one unit, in fF."""
    w, l = _side("w", w), _side("l", l)
    area, growth = AREA[_corner(corner)], GROWTH[corner]
    return area * w * l * 1e15, area * growth * (w + l) * 1e15, area * growth ** 2 * 1e15


def unit_ff(w, l, corner="nom"):
    """One unit of the model card, in fF."""
    return sum(terms_ff(w, l, corner))


def capacitor_ff(w, l, units, corner="nom"):
    return _units(units) * unit_ff(w, l, corner)


def strip_ff(l, units):
    """Magic's met4-to-met3 coupling under the top strips of `units` units of length l, in fF."""
    length = _side("l", l) - 2 * STRIP_INSET
    return _units(units) * length * (STRIP * M4_M3_AREA + 2 * M4_M3_EDGE) * 1e-3


def band_ff(w, l, units, wiring=0.01):
    """The least and greatest extracted value over the capacitor corners, in fF: the model
    card at the low and high corners with the strip coupling, widened by `wiring` for the
    legs and buses."""
    extra = strip_ff(l, units)
    return ((1 - wiring) * (capacitor_ff(w, l, units, "low") + extra),
            (1 + wiring) * (capacitor_ff(w, l, units, "high") + extra))


def unit_sigma(w, l):
    """Relative sigma of one unit's capacitance."""
    w, l = _side("w", w), _side("l", l)
    growth = GROWTH["nom"]
    return MISMATCH / math.sqrt((w + growth) * (l + growth))


def ratio_sigma_pct(w, l, units_a, units_b):
    """Sigma of the ratio of a capacitor of units_b units to one of units_a, in percent."""
    return 100 * unit_sigma(w, l) * math.sqrt(1 / _units(units_a) + 1 / _units(units_b))


def substrate_ff(area, perimeter):
    """Magic's capacitance of met3 of `area` um2 and `perimeter` um to the substrate, in fF."""
    for name, value in (("area", area), ("perimeter", perimeter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{name} must be a non-negative number, not {value!r}")
    return (M3_SUBSTRATE_AREA * area + M3_SUBSTRATE_EDGE * perimeter) * 1e-3


# aF/um2 and aF/um, Magic's metal4 to the substrate
M4_SUBSTRATE_AREA = 8.42
M4_SUBSTRATE_EDGE = 36.68


def bus_substrate_ff(area, perimeter):
    """Magic's capacitance of met4 of `area` um2 and `perimeter` um to the substrate, in fF."""
    for name, value in (("area", area), ("perimeter", perimeter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{name} must be a non-negative number, not {value!r}")
    return (M4_SUBSTRATE_AREA * area + M4_SUBSTRATE_EDGE * perimeter) * 1e-3
