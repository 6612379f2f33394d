import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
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

    def texts(self, name):
        number, datatype = tech.LAYERS[name]
        layer = self.layout.layer(number, datatype)
        return [shape.text for shape in self.top.shapes(layer).each() if shape.is_text()]


@pytest.fixture
def build(tmp_path):
    def make(**arguments):
        return Built(resistor_array(**arguments), tmp_path)
    return make
