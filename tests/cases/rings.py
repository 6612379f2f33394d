"""Guard ring cases for the ring check, drawn with our own devices and rings and broken with klayout.db."""

import random
from pathlib import Path

import klayout.db as db

from moonlit import devices, draw, rings, tech
from moonlit.cell import Cell
from moonlit.checks.ringcheck import CONTACT_GAP, REACH

WIDTH = 0.84
LENGTH = 0.15
CLEARANCE = 0.6
OUTER_CLEARANCE = 8.0
SLOT = 0.5
STRETCH = 3 * CONTACT_GAP
STRIP = 3.0
RING_LAYERS = ("tap", "psdm", "nsdm", "licon", "li", "mcon", "met1", "met1_pin", "met1_label")


def gate_centre(x=0.0, y=0.0):
    """Centre (um) of the gate of a device drawn by `_device` at (x, y)."""
    return x + devices.SD_LENGTH + LENGTH / 2, y + WIDTH / 2


# drawing and editing

def _write(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


def _device(cell, kind="nfet", x=0.0, y=0.0, prefix="M"):
    body = "VSS" if kind == "nfet" else "VDD"
    return devices.mos(cell, kind, x, y, WIDTH, LENGTH, nets=("D", "G", "S", body), prefix=prefix)


def _ringed(name, kind="nfet"):
    """One device at the origin in its own tight ring."""
    cell = Cell(name)
    _device(cell, kind)
    box = rings.around(cell, CLEARANCE)
    ring = rings.ptap_ring(cell, *box) if kind == "nfet" else rings.nwell_ring(cell, *box)
    return cell, ring


def _middle(low, high):
    return draw.snap((low + high) / 2)


def _grown(box, amount):
    x0, y0, x1, y1 = box
    return x0 - amount, y0 - amount, x1 + amount, y1 + amount


def _cut(cell, layer, box):
    """Clears `layer` inside the box (um), splitting the shapes that cross it."""
    shapes = cell.shapes(layer)
    kept = db.Region(shapes) - db.Region(draw.box(*box))
    shapes.clear()
    shapes.insert(kept)


def _delete(cell, layers, box, spare=None):
    """Deletes every shape of `layers` that lies wholly inside the box (um), except
    those wholly inside `spare`."""
    area = draw.box(*box)
    kept_area = draw.box(*spare) if spare else None
    for layer in layers:
        shapes = cell.shapes(layer)
        doomed = [shape for shape in shapes.each()
                  if shape.bbox().inside(area) and not (kept_area and shape.bbox().inside(kept_area))]
        for shape in doomed:
            shapes.erase(shape)


def _slot_across_right_side(ring):
    """A SLOT-wide box across the right side of the ring, at its middle."""
    x0, y0, x1, y1 = ring.inner
    middle = _middle(y0, y1)
    return x1 - 0.1, middle - SLOT / 2, ring.outer[2] + 0.2, middle + SLOT / 2


# must pass

def good_ptap(folder):
    cell, _ = _ringed("good_ptap")
    return _write(cell, folder)


def good_nwell(folder):
    cell, _ = _ringed("good_nwell", "pfet")
    return _write(cell, folder)


def good_resistor(folder):
    cell = Cell("good_resistor")
    width, length = 0.69, 2.9
    devices.res_xhigh_po(cell, 0.0, 0.0, width, length)
    head = devices.RES_HEAD
    poly = (0.0, -head, width, length + head)
    devices.res_implants(cell, *poly)
    draw.rect(cell, "psdm", *_grown(poly, tech.RES_PSDM_ENCLOSURE))
    rings.ptap_ring(cell, *rings.around(cell, CLEARANCE))
    return _write(cell, folder)


CAP_SIZE = 4.0


def _capacitor(name, ringed):
    """A cap_mim_m3_1 plate, capm over met3, centred on the gate place of the other cases."""
    cell = Cell(name)
    x, y = gate_centre()
    half = CAP_SIZE / 2
    draw.rect(cell, "met3", _middle(x, x) - half - 0.2, _middle(y, y) - half - 0.2,
              _middle(x, x) + half + 0.2, _middle(y, y) + half + 0.2)
    draw.rect(cell, "capm", _middle(x, x) - half, _middle(y, y) - half, _middle(x, x) + half, _middle(y, y) + half)
    if ringed:
        rings.ptap_ring(cell, *rings.around(cell, CLEARANCE))
    return cell


def good_capacitor(folder):
    return _write(_capacitor("good_capacitor", True), folder)


def capacitor_without_ring(folder):
    return _write(_capacitor("capacitor_without_ring", False), folder)


def shared_side(folder):
    """Two nfets side by side; the second ring's left side lies on the first ring's right side."""
    cell = Cell("shared_side")
    _device(cell, prefix="MA")
    left = rings.ptap_ring(cell, *rings.around(cell, CLEARANCE))
    x0, y0, x1, y1 = left.inner
    shift = left.outer[2] - x0
    _device(cell, x=shift, prefix="MB")
    rings.ptap_ring(cell, x0 + shift, y0, x1 + shift, y1, port="VSS_B")
    return _write(cell, folder)


def joined_strip(folder):
    """A contacted p-tap strip that butts onto the outside of the ring's right side."""
    cell, ring = _ringed("joined_strip")
    left = ring.outer[2]
    right = left + STRIP
    middle = _middle(ring.inner[1], ring.inner[3])
    half = rings.TAP_WIDTH / 2
    draw.rect(cell, "tap", left, middle - half, right, middle + half)
    implant = tech.rule("psd.5b")
    draw.rect(cell, "psdm", left, middle - half - implant, right + implant, middle + half + implant)

    enclosure = tech.rule("licon.7")
    draw.licon_row(cell, left + enclosure, middle - half + enclosure, right - enclosure, middle + half - enclosure)
    metal = rings.METAL_WIDTH / 2
    draw.rect(cell, "li", left, middle - metal, right - (half - metal), middle + metal)
    draw.rect(cell, "met1", left, middle - metal, right - (half - metal), middle + metal)
    draw.mcon_row(cell, left + enclosure, middle - half + enclosure, right - enclosure, middle + half - enclosure)
    return _write(cell, folder)


def nested(folder, inner_first):
    """An nfet in a tight ring inside a second ring OUTER_CLEARANCE away."""
    cell = Cell(f"nested_{'inner' if inner_first else 'outer'}_first")
    _device(cell)
    boxes = [(rings.around(cell, CLEARANCE), "VSS"), (rings.around(cell, OUTER_CLEARANCE), "SUB")]
    if not inner_first:
        boxes.reverse()
    for box, port in boxes:
        rings.ptap_ring(cell, *box, port=port)
    return _write(cell, folder)


def _reach(name, folder, distance, side="right"):
    """An nfet whose ring is tight on three sides, its inner edge on `side` `distance` from the diffusion."""
    cell = Cell(name)
    device = _device(cell)
    x0, y0, x1, y1 = rings.around(cell, CLEARANCE)
    if side == "right":
        x1 = device.diff[2] + distance
    else:
        y0 = device.diff[1] - distance
    rings.ptap_ring(cell, x0, y0, x1, y1)
    return _write(cell, folder)


def within_reach(folder):
    return _reach("within_reach", folder, REACH - 0.1)


def within_reach_below(folder):
    return _reach("within_reach_below", folder, REACH - 0.1, side="bottom")


def beyond_reach_below(folder):
    return _reach("beyond_reach_below", folder, REACH + 0.1, side="bottom")


# must fail

def missing_ring(folder):
    cell = Cell("missing_ring")
    _device(cell)
    return _write(cell, folder)


def tap_gap(folder):
    cell, ring = _ringed("tap_gap")
    _cut(cell, "tap", _slot_across_right_side(ring))
    return _write(cell, folder)


def ntap_gap(folder):
    cell, ring = _ringed("ntap_gap", "pfet")
    _cut(cell, "tap", _slot_across_right_side(ring))
    return _write(cell, folder)


def licon_gap(folder):
    """The licons of a STRETCH of the bottom side are deleted."""
    cell, ring = _ringed("licon_gap")
    x0, _, x1, _ = ring.inner
    start = _middle(x0, x1) - STRETCH / 2
    _delete(cell, ["licon"], (start, ring.outer[1], start + STRETCH, ring.inner[1]))
    return _write(cell, folder)


def li_gap(folder):
    cell, ring = _ringed("li_gap")
    _cut(cell, "li", _slot_across_right_side(ring))
    return _write(cell, folder)


def side_uncontacted(folder):
    """Every licon and mcon of the left side, corners included, is deleted."""
    cell, ring = _ringed("side_uncontacted")
    _delete(cell, ["licon", "mcon"], (ring.outer[0], ring.outer[1], ring.inner[0], ring.outer[3]))
    return _write(cell, folder)


def inner_ring_removed(folder):
    """An nfet that had its own tight ring, inside a larger ring, with the tight ring deleted."""
    cell = Cell("inner_ring_removed")
    _device(cell)
    inner_box = rings.around(cell, CLEARANCE)
    rings.ptap_ring(cell, *rings.around(cell, OUTER_CLEARANCE), port="SUB")
    inner = rings.ptap_ring(cell, *inner_box)
    _delete(cell, RING_LAYERS, _grown(inner.outer, 0.2), spare=_grown(inner.inner, -0.2))
    return _write(cell, folder)


def beyond_reach(folder):
    return _reach("beyond_reach", folder, REACH + 0.1)


def nwell_inside_ring(folder):
    """A pfet ring whose n-well covers only the inside of the ring, so its tap lies outside the well."""
    cell, ring = _ringed("nwell_inside_ring", "pfet")
    cell.shapes("nwell").clear()
    draw.rect(cell, "nwell", *ring.inner)
    return _write(cell, folder)


def nwell_to_ring_centre(folder):
    """A pfet ring whose n-well stops on the tap's centre line, so half of the tap lies outside it."""
    cell, ring = _ringed("nwell_to_ring_centre", "pfet")
    cell.shapes("nwell").clear()
    draw.rect(cell, "nwell", *ring.centre)
    return _write(cell, folder)


def pfet_without_nwell(folder):
    cell, _ = _ringed("pfet_without_nwell", "pfet")
    cell.shapes("nwell").clear()
    return _write(cell, folder)


# bad input

def ring_only(folder):
    cell = Cell("ring_only")
    rings.ptap_ring(cell, 0.0, 0.0, 3.0, 3.0)
    return _write(cell, folder)


def missing_file(folder):
    return Path(folder) / "absent.gds"


def empty_file(folder):
    path = Path(folder) / "empty.gds"
    path.write_bytes(b"")
    return path


def random_bytes(folder):
    path = Path(folder) / "random.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def truncated(folder):
    """The first half of a good GDS."""
    whole = good_ptap(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def two_tops(folder):
    cell, _ = _ringed("two_tops")
    spare = cell.layout.create_cell("spare")
    spare.shapes(cell.layer("tap")).insert(draw.box(20.0, 0.0, 21.0, 1.0))
    return _write(cell, folder)


def no_cells(folder):
    layout = db.Layout()
    layout.dbu = tech.DBU
    path = Path(folder) / "no_cells.gds"
    layout.write(str(path))
    return path


# Files that no layout check can read, with what gdsfile.read says of each.
UNREADABLE = [
    (missing_file, "no such file"),
    (empty_file, "the file is empty"),
    (random_bytes, "not a readable layout"),
    (truncated, "not a readable layout"),
    (two_tops, "2 top cells, where one is needed"),
    (no_cells, "0 top cells, where one is needed"),
]
