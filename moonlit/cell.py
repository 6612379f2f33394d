"""The `Cell`: one klayout.db cell, its ports as labelled metal, and its SPICE subcircuit.

A generator fills both halves in the same call, so the layout and the netlist of
a primitive cannot drift apart. The pin order of the subcircuit is declared once,
when the cell is made, and testbenches connect in that order. Writers refuse a
cell that is inconsistent (a port placed twice or not declared, a pin without a
port, a device listed twice).
"""

from pathlib import Path

import klayout.db as db

from moonlit import tech


class Port:
    def __init__(self, name, layer, box):
        self.name = name
        self.layer = layer
        self.box = box


class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params


def _check_name(what, name):
    if not isinstance(name, str) or not name or not name.replace("_", "").isalnum() or not name.isascii():
        raise ValueError(f"{what} {name!r} must be letters, digits and underscores")


class Cell:
    def __init__(self, name, pins=None):
        """`pins` is the subcircuit's port order. A cell without it can be written as
        GDS but not as SPICE, which suits drawings made only for the layout checks."""
        _check_name("cell name", name)
        self.name = name
        self.pins = None
        self._declared = set()
        if pins is not None:
            pins = list(pins)
            for pin in pins:
                _check_name("pin", pin)
            seen = set()
            for pin in pins:
                if pin in seen:
                    raise ValueError(f"pin {pin} is declared twice in {name}")
                seen.add(pin)
            self.pins = pins
            self._declared = seen
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self.devices = {}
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
        if name in self.ports:
            raise ValueError(f"port {name} is placed twice in {self.name}")
        if self.pins is not None and name not in self._declared:
            raise ValueError(f"port {name} is not a declared pin of {self.name}")
        self.shapes(f"{layer}_pin").insert(box)
        centre = box.center()
        self.shapes(f"{layer}_label").insert(db.Text(name, db.Trans(centre.x, centre.y)))
        self.ports[name] = Port(name, layer, box)

    def bbox_um(self):
        box = self.cell.bbox()
        return box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU

    # netlist
    def add_device(self, name, nodes, model, **params):
        if name in self.devices:
            raise ValueError(f"device {name} is listed twice in {self.name}")
        self.devices[name] = Device(name, tuple(nodes), model, params)

    def spice(self):
        if self.pins is None:
            raise ValueError(f"cell {self.name} has no declared pin order")
        if not self.pins:
            raise ValueError(f"cell {self.name} has no ports")
        missing = [pin for pin in self.pins if pin not in self.ports]
        if missing:
            raise ValueError(f"pin {missing[0]} of {self.name} has no port in the layout")
        lines = [f"* {self.name}, written by moonlit with its layout",
                 f".subckt {self.name} {' '.join(self.pins)}"]
        for device in self.devices.values():
            values = " ".join(f"{key}={_number(value)}" for key, value in device.params.items())
            lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {values}".rstrip())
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
