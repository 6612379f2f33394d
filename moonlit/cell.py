"""The `Cell`: one klayout.db cell, its ports as labelled metal, and its SPICE subcircuit.

A generator fills both halves in the same call, so the layout and the netlist of
a primitive cannot drift apart. Writers refuse to write a cell that is
inconsistent (a port placed twice, a device listed twice, no port at all).
"""

from pathlib import Path

import klayout.db as db

from moonlit import tech


class Port:
    def __init__(self, name, layer, box):
        self.name = name
        self.layer = layer
        self.box = box


class Cell:
    def __init__(self, name):
        if not name or not name.replace("_", "").isalnum():
            raise ValueError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.ports = []
        self.devices = []
        self._layer_index = {}

    # layout
    def layer(self, name):
        if name not in self._layer_index:
            number, datatype = tech.LAYERS[name]
            self._layer_index[name] = self.layout.layer(number, datatype)
        return self._layer_index[name]

    def shapes(self, name):
        return self.cell.shapes(self.layer(name))

    def add_port(self, name, layer, box):
        """Labels `box` (nm) on `layer` as port `name`: a pin shape and a text at its centre."""
        if any(port.name == name for port in self.ports):
            raise ValueError(f"port {name} is placed twice in {self.name}")
        self.shapes(f"{layer}_pin").insert(box)
        centre = box.center()
        self.shapes(f"{layer}_label").insert(db.Text(name, db.Trans(centre.x, centre.y)))
        self.ports.append(Port(name, layer, box))

    def bbox_um(self):
        box = self.cell.bbox()
        return box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU

    # netlist
    def add_device(self, name, nodes, model, **params):
        if any(device[0] == name for device in self.devices):
            raise ValueError(f"device {name} is listed twice in {self.name}")
        self.devices.append((name, tuple(nodes), model, params))

    def spice(self):
        if not self.ports:
            raise ValueError(f"cell {self.name} has no ports")
        lines = [f"* {self.name}, written by moonlit with its layout",
                 f".subckt {self.name} {' '.join(port.name for port in self.ports)}"]
        for name, nodes, model, params in self.devices:
            values = " ".join(f"{key}={_number(value)}" for key, value in params.items())
            lines.append(f"{name} {' '.join(nodes)} {model} {values}".rstrip())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # writers
    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)

    def write_spice(self, path):
        text = self.spice()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def _number(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)
