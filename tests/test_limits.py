import re
import tomllib
from pathlib import Path

import pytest

from moonlit.models import resmodel

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff" / "primitives.toml"
STRING_UNITS = 16
VOLTAGE_MARGIN = 0.01


@pytest.fixture(scope="module")
def specs():
    with SIGNOFF.open("rb") as file:
        rows = tomllib.load(file)["spec"]
    return {row["name"]: row for row in rows}


@pytest.mark.parametrize("name, length", [("res_unit_kohm", 2.9), ("res_long_unit_kohm", 5.8)])
def test_unit_band(specs, name, length):
    low, high = resmodel.band(0.69, length)
    row = specs[name]
    assert row["min"] == pytest.approx(low * (1 - VOLTAGE_MARGIN) / 1000, abs=0.01)
    assert row["max"] == pytest.approx(high * (1 + VOLTAGE_MARGIN) / 1000, abs=0.01)


def test_end_band(specs):
    low, high = resmodel.band(0.69, 2.9)
    row = specs["res_end_kohm"]
    assert row["min"] == pytest.approx(STRING_UNITS * low * (1 - VOLTAGE_MARGIN) / 1000, abs=0.1)
    assert row["max"] == pytest.approx(STRING_UNITS * high * (1 + VOLTAGE_MARGIN) / 1000, abs=0.1)


@pytest.mark.parametrize("name, length", [("res_ratio_sigma", 2.9), ("res_long_ratio_sigma", 5.8)])
def test_ratio_sigma(specs, name, length):
    assert specs[name]["max"] == pytest.approx(1.3 * resmodel.ratio_sigma(0.69, length), abs=0.001)


# The datasheet's hand tables read the hand sigma from each sigma row's about text, so
# every sigma row must name one, 1.3 times which is its limit.
MARGIN = 1.3
HAND = re.compile(r"\(hand sigma(?:/mean)? ([-+]?\d+\.?\d*)")


def hand_in(about):
    match = HAND.search(about)
    assert match, f"no hand sigma in {about!r}"
    return float(match[1])


def sigma_rows():
    with SIGNOFF.open("rb") as file:
        return [row for row in tomllib.load(file)["spec"] if row.get("statistic")]


@pytest.mark.parametrize("row", sigma_rows(), ids=lambda row: row["name"])
def test_about_text_names_the_hand_sigma_of_the_limit(row):
    assert row["max"] == pytest.approx(MARGIN * hand_in(row["about"]), rel=0.01, abs=0.006)


@pytest.mark.parametrize("about", ["sigma of the ratio", "sigma (hand sigma x mV)", "(hand 21.84 fF)"])
def test_about_text_without_a_hand_sigma_fails(about):
    with pytest.raises(AssertionError):
        hand_in(about)
