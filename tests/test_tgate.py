import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import figure, library

from moonlit.primitives.tgate import tgate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SIZES = dict(wn=2.5, wp=2.5, l=0.15, fingers_n=2, fingers_p=2)


def ron(run, body, vin):
    """On-resistance in ohm at one input voltage, 10 mV across the gate, tt, 27 C, 1.8 V."""
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "spiceinit", run / ".spiceinit")
    (run / "run.spice").write_text(f"""* tgate on-resistance at one point
.lib {library()} tt
.temp 27
vvdd vdd 0 1.8
vin in 0 {vin}
vsense out held 0
eout held offset in 0 1
voffset offset 0 -0.01
{body}
.control
op
let r = 0.01 / abs(i(vsense))
echo "ron_ohm = $&r"
.endc
.end
""")
    return figure(run, "ron_ohm")


def devices_alone(kinds):
    lines = []
    for kind in kinds:
        for finger in (1, 2):
            if kind == "nfet":
                lines.append(f"XN{finger} out vdd in 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15")
            else:
                lines.append(f"XP{finger} out 0 in vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def extracted():
    """The Magic extraction of the built tgate_mux, as signoff makes it for its benches."""
    gds = ROOT / "build" / "gds" / "tgate_mux.gds"
    assert gds.is_file(), f"{gds} is missing; run make first"
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "extract", "signoff/primitives.toml", "tgate_mux"], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "tgate_mux.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    return netlist.read_text()


def test_extracted_ron_matches_devices_alone(tmp_path, extracted):
    """At mid-rail, the bench's worst point, the extracted wiring adds about 3 %."""
    layout = ron(tmp_path / "layout", extracted + "\nxdut in out vdd 0 vdd 0 tgate_mux", 0.9)
    alone = ron(tmp_path / "alone", devices_alone(("nfet", "pfet")), 0.9)
    assert layout == pytest.approx(alone, rel=0.05)


@pytest.mark.parametrize("vin, carrier, other", [(0.45, "nfet", "pfet"), (1.35, "pfet", "nfet")])
def test_each_device_carries_its_own_end(tmp_path, extracted, vin, carrier, other):
    layout = ron(tmp_path / "layout", extracted + "\nxdut in out vdd 0 vdd 0 tgate_mux", vin)
    strong = ron(tmp_path / carrier, devices_alone((carrier,)), vin)
    weak = ron(tmp_path / other, devices_alone((other,)), vin)
    assert strong < 0.5 * weak
    assert layout < 0.5 * weak


@pytest.mark.parametrize("arguments, named", [
    (dict(inverter="yes"), "inverter"),
    (dict(wn=0.415), "wn"),
    (dict(l=0.145), "l"),
    (dict(fingers_p=0), "fingers_p"),
    (dict(inverter=True, inverter_wn=0.415), "inverter_wn"),
    (dict(kit="nokit"), "kit"),
])
def test_bad_arguments_are_refused(arguments, named):
    with pytest.raises(ValueError, match=named):
        tgate(**{**SIZES, **arguments})


def test_inverter_nets():
    with_inverter = tgate(**SIZES, inverter=True)
    nets = {device.name: device.nodes for device in with_inverter.devices.values()}
    assert nets["XMNI"] == ("en_b", "en", "VSS", "VSS")
    assert nets["XMPI"] == ("en_b", "en", "VDD", "VDD")
    assert sum(device.model.endswith("nfet_01v8") for device in with_inverter.devices.values()) == 3
