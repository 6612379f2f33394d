import shutil
from pathlib import Path

import pytest
from conftest import figure, library

from moonlit import resmodel
from moonlit.primitives.resistor_array import resistor_array

CASES = Path(__file__).parent / "cases"


def models_line():
    return f".lib {library()} tt\n"


def test_middle_unit_matches_model_card(tmp_path):
    cell = resistor_array(units=16, width=0.69, length=2.9, dummies=1, connection="string",
                          name="res_string_16_l2p9")
    run = tmp_path / "run"
    cell.write_spice(run / "cell.spice")
    (run / "models.spice").write_text(models_line())
    shutil.copy(CASES / "res_string_hand.spice", run / "run.spice")
    shutil.copy(CASES / "spiceinit", run / ".spiceinit")

    simulated = figure(run, "unit_ohm")

    assert simulated == pytest.approx(resmodel.unit(0.69, 2.9), rel=0.005)
    assert abs(resmodel.body(0.69, 2.9) / simulated - 1) > 0.01
