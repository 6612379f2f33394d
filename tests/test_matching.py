import math
import os
import re
from pathlib import Path

import pytest

from moonlit.models import matching


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / name
    assert path.is_file(), f"no {path}"
    return path.read_text()


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_constants_are_the_kits(kind):
    parameter = matching.PARAMETERS[kind]
    found = re.search(rf"^\+\s*{parameter}\s*=\s*([-+\d.eE]+)", kit_file("models_global.spice"), re.MULTILINE)
    assert found, f"{parameter} is not in models_global.spice"
    assert float(found.group(1)) == matching.VTH_MISMATCH[kind]


def test_nfet_small_device_factor_is_the_kits():
    text = kit_file("models_fet.spice")
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    body = text[start:text.index(".model", start)]
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in body
    start = text.index(".subckt  sky130_fd_pr__pfet_01v8  d g s b")
    body = text[start:text.index(".model", start)]
    assert "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}" in body


def test_offset_by_hand():
    # nfet, 8 fingers of 4 by 0.5 um a side: 3.356 mV um / sqrt(2 um2) times the small-device
    # factor 1.12 * 1.02625 * 1.027, over sqrt(8), times sqrt(2)
    finger = 3.356 / math.sqrt(2.0) * 1.12 * 1.02625 * 1.027
    assert matching.offset_sigma_mv("nfet", 4.0, 0.5, 8) == pytest.approx(finger / math.sqrt(8) * math.sqrt(2),
                                                                          rel=1e-9)
    assert matching.offset_sigma_mv("pfet", 2.0, 2.0, 4) == pytest.approx(5.856 / 2 / 2 * math.sqrt(2), rel=1e-9)


def test_ratio_by_hand():
    # 1 uA mirror at gm/Id 10 per volt, reference of 2 and output of 4 pfet fingers of 2 by 1 um
    finger = 5.856e-3 / math.sqrt(2)
    expected = 100 * 10 * math.sqrt(finger ** 2 / 2 + finger ** 2 / 4)
    assert matching.ratio_sigma_pct("pfet", 2.0, 1.0, 2, 4, 10.0) == pytest.approx(expected, rel=1e-9)


def test_more_fingers_less_sigma():
    assert matching.device_sigma("pfet", 1.0, 1.0, 4) == pytest.approx(matching.device_sigma("pfet", 1.0, 1.0, 1) / 2)


@pytest.mark.parametrize("call, message", [
    (lambda: matching.finger_sigma("nokit", 1.0, 1.0), "^kind"),
    (lambda: matching.finger_sigma("nfet", 0.0, 1.0), "^w"),
    (lambda: matching.finger_sigma("nfet", 1.0, -1.0), "^l"),
    (lambda: matching.finger_sigma("nfet", 1.0, None), "^l"),
    (lambda: matching.device_sigma("nfet", 1.0, 1.0, 0), "^fingers"),
    (lambda: matching.device_sigma("nfet", 1.0, 1.0, 2.0), "^fingers"),
    (lambda: matching.ratio_sigma_pct("nfet", 1.0, 1.0, 2, 2, 45.0), "^gm_over_id"),
    (lambda: matching.ratio_sigma_pct("nfet", 1.0, 1.0, 2, 2, 0.0), "^gm_over_id"),
    (lambda: matching.ratio_sigma_pct("nfet", 1.0, 1.0, 2, 2, "10"), "^gm_over_id"),
])
def test_bad_input_is_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_gm_over_id_just_inside_its_bound():
    assert matching.ratio_sigma_pct("nfet", 1.0, 1.0, 2, 2, 44.9) > 0
