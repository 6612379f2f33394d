"""Hand equations of the PDK's res_xhigh_po model card, for limits and for checking benches.

The body is the sheet resistance over the effective length and width, and each
head adds a fixed resistance that falls with width. The resistor corners move
the sheet by 15 % and the heads by 12.5 %. Mismatch is 4.64 %/sqrt(W L) on the
body and 6.3 %/sqrt(W) on each head.
"""

import math

SHEET = 2000.0
SHEET_CORNER = 300.0
HEAD = 188.2
HEAD_CORNER = 0.125
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
BODY_MISMATCH = 4.64e-2
HEAD_MISMATCH = 6.3e-2
CORNERS = {"low": -1, "nom": 0, "high": 1}


def _check(width, length):
    if width <= WIDTH_LOSS or length <= LENGTH_LOSS:
        raise ValueError(f"a unit of {width} by {length} um has no effective body")


def body(width, length, corner="nom"):
    _check(width, length)
    sheet = SHEET + CORNERS[corner] * SHEET_CORNER
    effective_width = width - WIDTH_LOSS - 0.0672 * max(0.69 - width, 0.0)
    return sheet * (length - LENGTH_LOSS) / effective_width


def head(width, corner="nom"):
    _check(width, 1.0)
    scale = 1.0 + CORNERS[corner] * HEAD_CORNER
    return scale * HEAD / (width - WIDTH_LOSS - 0.0672 * max(0.69 - width, 0.0) + 1.41)


def unit(width, length, corner="nom"):
    """Resistance of one unit in ohm at low voltage: body and both heads."""
    return body(width, length, corner) + 2 * head(width, corner)


def band(width, length):
    """The least and greatest unit resistance over the resistor corners, in ohm."""
    return unit(width, length, "low"), unit(width, length, "high")


def unit_sigma(width, length):
    """Relative sigma of one unit from its body and head mismatch."""
    _check(width, length)
    body_part = BODY_MISMATCH / math.sqrt(width * length) * body(width, length)
    head_part = HEAD_MISMATCH / math.sqrt(width) * head(width) * math.sqrt(2)
    return math.hypot(body_part, head_part) / unit(width, length)


def ratio_sigma(width, length):
    """Relative sigma of the ratio of two neighbouring units."""
    return math.sqrt(2) * unit_sigma(width, length)
