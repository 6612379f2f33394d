"""Arguments of every generator: bad values are refused with the caller's own argument
name, sizes stop at a stated bound, and default names tell every layout apart."""

import math

import pytest

from moonlit import build, tech
from moonlit.primitives import mos
from moonlit.primitives.diff_pair import diff_pair
from moonlit.primitives.mirror import mirror
from moonlit.primitives.resistor_array import resistor_array
from moonlit.primitives.tgate import tgate

GENERATORS = {
    "resistor_array": (resistor_array, dict(units=4, width=0.69, length=2.9, dummies=1, connection="string")),
    "nfet": (mos.nfet, dict(w=1.0, l=0.5, fingers=2, gate="top")),
    "pfet": (mos.pfet, dict(w=1.0, l=0.5, fingers=2, gate="top")),
    "tgate": (tgate, dict(wn=0.84, wp=0.84, l=0.15, fingers_n=1, fingers_p=1)),
    "tgate_inv": (tgate, dict(wn=0.84, wp=0.84, l=0.15, fingers_n=1, fingers_p=1, inverter=True,
                              inverter_wn=0.42, inverter_wp=0.84, inverter_l=0.15)),
    "diff_pair": (diff_pair, dict(kind="nfet", w=1.0, l=0.5, units=2, fingers=2, pattern="ABBA", dummies=1)),
    "mirror": (mirror, dict(kind="pfet", w=1.0, l=0.5, ratios=[2, 2], fingers=2, pattern="ABBA", dummies=1)),
}

SIZES = [(generator, argument) for generator, (_, nominal) in GENERATORS.items()
         for argument, value in nominal.items() if isinstance(value, (int, float)) and not isinstance(value, bool)]
JUNK = ["1", None, math.nan, math.inf, -math.inf, True, [1.0], 1j]

# None asks for the default inverter size
CASES = [(generator, argument, value) for generator, argument in SIZES for value in JUNK
         if not (value is None and argument.startswith("inverter_"))]


def call(generator, **changes):
    function, nominal = GENERATORS[generator]
    return function(**{**nominal, **changes})


# bad values

@pytest.mark.parametrize("generator, argument, value", CASES,
                         ids=[f"{generator}-{argument}-{value!r}" for generator, argument, value in CASES])
def test_junk_size_names_its_argument(generator, argument, value):
    with pytest.raises(ValueError, match=rf"^{argument}\b"):
        call(generator, **{argument: value})


@pytest.mark.parametrize("changes, argument", [
    (dict(wn=0.3), "wn"),
    (dict(wp=0.3), "wp"),
    (dict(l=0.1), "l"),
    (dict(fingers_n=0), "fingers_n"),
    (dict(fingers_p=-3), "fingers_p"),
    (dict(inverter=True, inverter_wn=0.3), "inverter_wn"),
    (dict(inverter=True, inverter_wp=0.3), "inverter_wp"),
    (dict(inverter=True, inverter_l=0.1), "inverter_l"),
])
def test_tgate_names_its_own_argument(changes, argument):
    with pytest.raises(ValueError, match=rf"^{argument}\b"):
        call("tgate", **changes)


@pytest.mark.parametrize("argument, value", [("inverter_wn", 0.42), ("inverter_wp", 0.84), ("inverter_l", 0.15)])
def test_inverter_size_without_inverter_is_refused(argument, value):
    with pytest.raises(ValueError, match=rf"^{argument} is given, but the gate has no inverter"):
        call("tgate", **{argument: value})


def test_inverter_sizes_default_with_inverter():
    cell = tgate(wn=0.84, wp=0.84, inverter=True)
    assert cell.devices["XMNI"].params == {"w": 0.42, "l": 0.15}
    assert cell.devices["XMPI"].params == {"w": 0.84, "l": 0.15}


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("name", ["", "two words", 12, "x/y"], ids=repr)
def test_bad_name_is_refused(generator, name):
    with pytest.raises(ValueError, match="cell name"):
        call(generator, name=name)


# bounds a designer would recognise: the bound itself is drawn, one step past it is refused

@pytest.mark.parametrize("generator, argument, bound, past", [
    ("resistor_array", "units", tech.MAX_RES_UNITS, tech.MAX_RES_UNITS + 1),
    ("resistor_array", "dummies", tech.MAX_DUMMIES, tech.MAX_DUMMIES + 1),
    ("resistor_array", "length", tech.MAX_RES_LENGTH, tech.MAX_RES_LENGTH + tech.GRID),
    ("nfet", "w", tech.MAX_FINGER_WIDTH, tech.MAX_FINGER_WIDTH + tech.GRID),
    ("pfet", "fingers", tech.MAX_FINGERS, tech.MAX_FINGERS + 1),
    ("tgate", "wp", tech.MAX_FINGER_WIDTH, tech.MAX_FINGER_WIDTH + tech.GRID),
    ("tgate", "fingers_n", tech.MAX_FINGERS, tech.MAX_FINGERS + 1),
    ("diff_pair", "units", 32, 34),
    ("diff_pair", "dummies", tech.MAX_DUMMIES, tech.MAX_DUMMIES + 1),
    ("mirror", "w", tech.MAX_FINGER_WIDTH, tech.MAX_FINGER_WIDTH + tech.GRID),
])
def test_upper_bound(generator, argument, bound, past):
    small = {"units": 1} if argument in ("dummies", "length") and generator == "resistor_array" else {}
    cell = call(generator, **small, **{argument: bound})
    assert cell.spice()
    with pytest.raises(ValueError, match=rf"^{argument}\b.*{bound:g}"):
        call(generator, **small, **{argument: past})


@pytest.mark.parametrize("length", [10000.0, 1000.0])
def test_long_resistor_is_refused_with_its_bound(length):
    with pytest.raises(ValueError, match=r"^length .* above 100 um, the longest unit we draw"):
        call("resistor_array", length=length)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_wide_finger_is_refused_with_its_bound(kind):
    with pytest.raises(ValueError, match=r"^w 1000 um is above 100 um, the widest finger we draw"):
        call(kind, w=1000.0)


# default names

NAMED_APART = [
    ("resistor_array", dict(dummies=1), dict(dummies=2)),
    ("resistor_array", dict(connection="string"), dict(connection="independent")),
    ("resistor_array", dict(width=0.69), dict(width=1.41)),
    ("nfet", dict(gate="top"), dict(gate="bottom")),
    ("pfet", dict(fingers=2), dict(fingers=3)),
    ("tgate", dict(fingers_n=1), dict(fingers_n=2)),
    ("tgate", dict(fingers_p=1), dict(fingers_p=2)),
    ("tgate_inv", dict(inverter_wn=0.42), dict(inverter_wn=0.84)),
    ("tgate_inv", dict(inverter_wp=0.84), dict(inverter_wp=1.0)),
    ("tgate_inv", dict(inverter_l=0.15), dict(inverter_l=0.5)),
    ("tgate", dict(), dict(inverter=True)),
    ("diff_pair", dict(kind="nfet"), dict(kind="pfet")),
    ("diff_pair", dict(units=2), dict(units=4)),
    ("diff_pair", dict(pattern="ABBA"), dict(pattern="AB/BA")),
    ("diff_pair", dict(dummies=1), dict(dummies=2)),
    ("mirror", dict(ratios=[2, 2]), dict(ratios=[2, 4])),
    ("mirror", dict(ratios=[1, 2, 4]), dict(ratios=[1, 4, 2])),
    ("mirror", dict(fingers=2), dict(fingers=4)),
    ("mirror", dict(pattern="ABBA"), dict(pattern="AB/BA")),
]


@pytest.mark.parametrize("generator, first, second", NAMED_APART,
                         ids=[f"{case[0]}-{list(case[2])[0] if case[2] else 'none'}" for case in NAMED_APART])
def test_default_names_differ_where_layouts_differ(generator, first, second):
    one = call(generator, **first)
    other = call(generator, **second)
    assert one.name != other.name


def test_build_refuses_two_cells_of_one_name(tmp_path, monkeypatch):
    twins = [mos.nfet(w=1.0, l=0.5, name="twin"), mos.nfet(w=2.0, l=0.5, name="twin")]
    monkeypatch.setattr(build, "cells", lambda: twins)
    with pytest.raises(ValueError, match="two cells are named twin"):
        build.main(["--out", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def test_built_cells_have_distinct_names():
    names = [cell.name for cell in build.cells()]
    assert len(set(names)) == len(names)
    build.check_names(build.cells())
