"""Single nfet_01v8 and pfet_01v8 cells, each in its own closed guard ring."""

from moonlit import devices, draw, rings, tech
from moonlit.cell import Cell

RING_CLEARANCE = 0.6


def nfet(w, l, fingers=1, gate="top", name=None, kit=tech.KIT):
    return _single("nfet", w, l, fingers, gate, name, kit)


def pfet(w, l, fingers=1, gate="top", name=None, kit=tech.KIT):
    return _single("pfet", w, l, fingers, gate, name, kit)


def default_name(kind, w, l, fingers, gate):
    return f"{kind}_w{w:g}_l{l:g}_f{fingers}_{gate}".replace(".", "p")


def _single(kind, w, l, fingers, gate, name, kit):
    tech.check_kit(kit)
    w, l, fingers = devices.check_mos_size(kind, w, l, fingers)
    if gate not in ("top", "bottom"):
        raise ValueError(f"gate must be top or bottom, not {gate!r}")
    if name is None:
        name = default_name(kind, w, l, fingers, gate)
    body = "VSS" if kind == "nfet" else "VDD"
    cell = Cell(name, pins=["D", "G", "S", body])
    device = devices.mos(cell, kind, 0.0, 0.0, w, l, fingers, gate, nets=("D", "G", "S", body))
    inner = rings.around(cell, RING_CLEARANCE)
    if kind == "nfet":
        rings.ptap_ring(cell, *inner, port=body)
    else:
        rings.nwell_ring(cell, *inner, port=body)
    for port, box in (("D", device.drain), ("G", device.gate), ("S", device.source)):
        cell.add_port(port, "met1", draw.box(*box))
    return cell
