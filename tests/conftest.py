import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from moonlit import tech  # noqa: E402
from moonlit.primitives.resistor_array import resistor_array  # noqa: E402


class Built:
    """A resistor array written to GDS and SPICE, read back for checking."""

    def __init__(self, cell, folder):
        self.cell = cell
        self.gds = folder / "gds" / f"{cell.name}.gds"
        self.spice = folder / "netlist" / f"{cell.name}.spice"
        cell.write_gds(self.gds)
        cell.write_spice(self.spice)
        self.layout = db.Layout()
        self.layout.read(str(self.gds))
        self.top = self.layout.top_cell()

    def region(self, name):
        number, datatype = tech.LAYERS[name]
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(number, datatype)))

    def assert_labels_on_met1(self, ports):
        """The met1 labels are exactly `ports`, and each one sits on met1."""
        labels = self.texts("met1_label")
        assert sorted(label.string for label in labels) == sorted(ports)
        metal = self.region("met1").merged()
        for label in labels:
            spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
            assert (spot - metal).is_empty(), f"label {label.string} at {label.x}, {label.y} nm is off met1"

    def texts(self, name):
        number, datatype = tech.LAYERS[name]
        layer = self.layout.layer(number, datatype)
        return [shape.text for shape in self.top.shapes(layer).each() if shape.is_text()]


@pytest.fixture
def build(tmp_path):
    def make(**arguments):
        return Built(resistor_array(**arguments), tmp_path)
    return make


def library():
    """The PDK's combined model library; a missing PDK_ROOT fails the test."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no model library at {path}"
    return path


def subcircuit(text):
    """Ports and devices (name, nodes, model, params) of the one subcircuit in `text`."""
    ports, parts = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            parts.append((words[0], nodes[:-1], nodes[-1], {key: float(value) for key, value in params.items()}))
    return ports, parts


def instances(path, cells):
    """(cell, nodes) of every instance line of a built cell in the deck at `path`."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cells:
            found.append((words[-1], words[1:-1]))
    return found


def figure(run, name):
    """Runs run.spice in the folder `run` with batch ngspice and returns the figure it echoes as 'name = value'."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "run.spice"], cwd=run, capture_output=True, text=True)
    found = re.search(rf"^{name} = (\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, f"ngspice failed:\n{result.stdout}\n{result.stderr}"
    return float(found.group(1))


def res_unit_ohm(run, width, length, section):
    """One unit of a 4-unit res_xhigh_po string drawn by moonlit, in ohm, from ngspice
    at the model library's `section` (tt, ll for low resistance, hh for high)."""
    run.mkdir(parents=True, exist_ok=True)
    cell = resistor_array(units=4, width=width, length=length, dummies=1, connection="string",
                          name="res_hand")
    cell.write_spice(run / "cell.spice")
    (run / "models.spice").write_text(f".lib {library()} {section}\n")
    shutil.copy(CASES / "res_string_hand.spice", run / "run.spice")
    shutil.copy(CASES / "spiceinit", run / ".spiceinit")
    return figure(run, "unit_ohm")


@pytest.fixture(scope="session")
def res_units(tmp_path_factory):
    """res_unit_ohm for (width, length, section), each simulated once in a folder of its
    own and shared by the tests of one worker that read it."""
    found = {}

    def unit(width, length, section):
        key = (width, length, section)
        if key not in found:
            found[key] = res_unit_ohm(tmp_path_factory.mktemp("res_unit"), width, length, section)
        return found[key]
    return unit
