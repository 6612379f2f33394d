import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import figure, library

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
INSTANCE = "xdut in out vdd 0 vdd 0 tgate_mux"

# The extraction is written to build/extracted, so one worker runs every test that reads it.
pytestmark = pytest.mark.xdist_group("tgate_extracted")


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
                lines.append(f"XN{finger} out vdd in 0 {NFET} w=2.5 l=0.15")
            else:
                lines.append(f"XP{finger} out 0 in vdd {PFET} w=2.5 l=0.15")
    return "\n".join(lines)


def without(netlist, model):
    """The extracted netlist with the device lines of `model` taken out; the layout
    has two fingers of each device, and a continued line would be cut in half."""
    kept, removed = [], 0
    for line in netlist.splitlines():
        words = line.split()
        assert not line.startswith("+"), f"continued line in the extracted netlist: {line}"
        if words and words[0][0] in "xX" and model in words:
            removed += 1
        else:
            kept.append(line)
    assert removed == 2, f"{removed} {model} lines in the extracted tgate_mux, not 2"
    return "\n".join(kept)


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
    layout = ron(tmp_path / "layout", f"{extracted}\n{INSTANCE}", 0.9)
    alone = ron(tmp_path / "alone", devices_alone(("nfet", "pfet")), 0.9)
    assert layout == pytest.approx(alone, rel=0.05)


# The layout's own devices: with the far end's device taken out of the extracted
# netlist Ron hardly moves, and with the near end's device taken out it rises.
@pytest.mark.parametrize("vin, carrier, other", [(0.45, NFET, PFET), (1.35, PFET, NFET)])
def test_each_layout_device_carries_its_own_end(tmp_path, extracted, vin, carrier, other):
    layout = ron(tmp_path / "layout", f"{extracted}\n{INSTANCE}", vin)
    carrier_alone = ron(tmp_path / "carrier", f"{without(extracted, other)}\n{INSTANCE}", vin)
    other_alone = ron(tmp_path / "other", f"{without(extracted, carrier)}\n{INSTANCE}", vin)
    assert carrier_alone == pytest.approx(layout, rel=0.10)
    assert other_alone > 2 * layout
