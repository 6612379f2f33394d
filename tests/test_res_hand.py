import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from moonlit import resmodel
from moonlit.primitives.resistor_array import resistor_array

CASES = Path(__file__).parent / "cases"


def models_line():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    return f".lib {library} tt\n"


def simulated_unit(run):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "run.spice"], cwd=run, capture_output=True, text=True)
    found = re.search(r"^unit_ohm = (\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, f"ngspice failed:\n{result.stdout}\n{result.stderr}"
    return float(found.group(1))


def test_middle_unit_matches_model_card(tmp_path):
    cell = resistor_array(units=16, width=0.69, length=2.9, dummies=1, connection="string",
                          name="res_string_16_l2p9")
    run = tmp_path / "run"
    cell.write_spice(run / "cell.spice")
    (run / "models.spice").write_text(models_line())
    shutil.copy(CASES / "res_string_hand.spice", run / "run.spice")
    shutil.copy(CASES / "spiceinit", run / ".spiceinit")

    simulated = simulated_unit(run)

    assert simulated == pytest.approx(resmodel.unit(0.69, 2.9), rel=0.005)
    assert abs(resmodel.body(0.69, 2.9) / simulated - 1) > 0.01
