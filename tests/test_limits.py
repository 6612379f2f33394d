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
