import re
from collections import Counter

import klayout.db as db
import pytest

from cases import rings as ring_cases
from moonlit import build, draw, rings, tech
from moonlit.checks import devicecount
from moonlit.cell import Cell
from moonlit.checks.devicecount import CountError

STRING = "res_string_8_l5p8"
STRING_FAIL = f"{STRING}: FAIL device counts differ: resistor 11 drawn, 12 listed"
TGATE = "tgate_mux"
NFET_LINE = "XMN_2 out en in VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15\n"
PFET_LINE = "XMP_2 out en_b in VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15\n"


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in build.cells()}


def write(cell, folder):
    """Writes the cell to folder/gds and folder/netlist, as the build does; returns the GDS path."""
    gds = folder / "gds" / f"{cell.name}.gds"
    cell.write_gds(gds)
    cell.write_spice(folder / "netlist" / f"{cell.name}.spice")
    return gds


def run(arguments, capsys):
    code = devicecount.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out.splitlines()


def netlist(gds):
    return gds.parent.parent / "netlist" / f"{gds.stem}.spice"


def edit_netlist(gds, old, new):
    path = netlist(gds)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_layout(gds, change):
    """Calls change(layout, top) on the GDS and writes it back."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    change(layout, top)
    layout.write(str(gds))


def index(layout, name):
    return layout.layer(*tech.LAYERS[name])


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(index(layout, name))).merged()


def units(gds):
    """Boxes (nm) of the resistor bodies of a GDS, left to right."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bodies = region(layout, top, "poly") & region(layout, top, "poly_res")
    return sorted((polygon.bbox() for polygon in bodies.each()), key=lambda box: box.left)


def erase_column(gds, box, layers=None):
    """Erases the shapes of `layers` (every layer when None) that lie within the x extent of the box."""
    def change(layout, top):
        for layer in layout.layer_indexes():
            if layers is not None and layer not in [index(layout, name) for name in layers]:
                continue
            shapes = top.shapes(layer)
            doomed = [shape for shape in shapes.each()
                      if shape.bbox().left >= box.left and shape.bbox().right <= box.right]
            for shape in doomed:
                shapes.erase(shape)
    edit_layout(gds, change)


def expected_pass(cell):
    counts = Counter(devicecount.model_kind(device.model) for device in cell.devices.values())
    listed = ", ".join(f"{kind} {counts[kind]}" for kind in devicecount.KINDS if counts[kind])
    return f"{cell.name}: pass, drawn as listed: {listed}"


# must pass

def test_every_built_cell_passes(cells, tmp_path, capsys):
    paths = [write(cell, tmp_path) for cell in cells.values()]
    code, lines = run(paths, capsys)
    assert lines == [expected_pass(cell) for cell in cells.values()]
    assert code == 0


def test_netlist_folder_can_be_named(cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    moved = tmp_path / "elsewhere" / f"{TGATE}.spice"
    moved.parent.mkdir()
    netlist(gds).rename(moved)
    assert run([gds, "--netlists", moved.parent], capsys) == (0, [expected_pass(cells[TGATE])])
    assert run([gds], capsys) == (1, [f"device count: ERROR {netlist(gds)}: no such netlist"])


@pytest.mark.parametrize("old, new", [
    (NFET_LINE, NFET_LINE.replace(" w=", "\n+ w=")),
    (PFET_LINE, PFET_LINE.replace(" sky130", "\n+ sky130")),
    (PFET_LINE, PFET_LINE.replace(" VDD ", "\n+VDD\n+ ")),
    (f".ends {TGATE}", f".ENDS {TGATE.upper()}"),
], ids=["parameters", "model", "nodes_and_model", "upper_case_ends"])
def test_netlist_forms_are_read(old, new, cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    edit_netlist(gds, old, new)
    assert run([gds], capsys) == (0, [expected_pass(cells[TGATE])])


# a device missing from the layout

@pytest.mark.parametrize("layers", [("poly", "poly_res"), None], ids=["poly_and_poly_res", "all_shapes"])
@pytest.mark.parametrize("unit", [0, -1, 4], ids=["left_dummy", "right_dummy", "active_unit"])
def test_string_unit_removed_fails(unit, layers, cells, tmp_path, capsys):
    gds = write(cells[STRING], tmp_path)
    assert run([gds], capsys)[0] == 0
    box = units(gds)[unit]
    if unit == -1:
        assert (box.left * tech.DBU, box.right * tech.DBU) == pytest.approx((13.09, 13.78))
    erase_column(gds, box, layers)
    assert len(units(gds)) == 11
    assert run([gds], capsys) == (1, [STRING_FAIL])


@pytest.mark.parametrize("finger", [0, -1], ids=["first", "last"])
def test_nfet_finger_removed_fails(finger, cells, tmp_path, capsys):
    gds = write(cells["nfet_w2_l0p5_f4"], tmp_path)

    def change(layout, top):
        gates = region(layout, top, "poly") & region(layout, top, "diff")
        gate = sorted(gates.each(), key=lambda polygon: polygon.bbox().left)[finger]
        shapes = top.shapes(index(layout, "poly"))
        kept = db.Region(shapes) - db.Region(gate)
        shapes.clear()
        shapes.insert(kept)

    edit_layout(gds, change)
    assert run([gds], capsys) == (1, ["nfet_w2_l0p5_f4: FAIL device counts differ: nfet 3 drawn, 4 listed"])


# drawn and listed counts unequal, in both orders

@pytest.mark.parametrize("old, new, counts", [
    (NFET_LINE, NFET_LINE + NFET_LINE.replace("XMN_2", "XMN_3"), "nfet 2 drawn, 3 listed; pfet 2 drawn, 2 listed"),
    (NFET_LINE, "", "nfet 2 drawn, 1 listed; pfet 2 drawn, 2 listed"),
    (PFET_LINE + ".ends", ".ends", "nfet 2 drawn, 2 listed; pfet 2 drawn, 1 listed"),
    (PFET_LINE, PFET_LINE.replace("pfet", "nfet"), "nfet 2 drawn, 3 listed; pfet 2 drawn, 1 listed"),
], ids=["one_more_listed", "one_more_drawn", "last_line_dropped", "pfet_listed_as_nfet"])
def test_netlist_differs_fails(old, new, counts, cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    edit_netlist(gds, old, new)
    assert run([gds], capsys) == (1, [f"{TGATE}: FAIL device counts differ: {counts}"])


def test_pfet_without_psdm_is_drawn_as_nfet(cells, tmp_path, capsys):
    gds = write(cells["pfet_w0p84_l0p15"], tmp_path)
    edit_layout(gds, lambda layout, top: top.shapes(index(layout, "psdm")).clear())
    assert run([gds], capsys) == (1, ["pfet_w0p84_l0p15: FAIL device counts differ: "
                                      "nfet 1 drawn, 0 listed; pfet 0 drawn, 1 listed"])


def test_kind_drawn_but_never_listed_fails(cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    edit_netlist(gds, PFET_LINE, "")
    edit_netlist(gds, PFET_LINE.replace("XMP_2", "XMP_1"), "")
    assert run([gds], capsys) == (1, [f"{TGATE}: FAIL device counts differ: "
                                      "nfet 2 drawn, 2 listed; pfet 2 drawn, 0 listed"])


def mim_pair():
    """Two cap_mim_m3_1 plates side by side, each listed."""
    cell = Cell("mim_pair", pins=["top", "bottom"])
    for number, x in enumerate((0.0, 6.0), start=1):
        draw.rect(cell, "met3", x - 0.2, -0.2, x + 4.2, 4.2)
        draw.rect(cell, "capm", x, 0.0, x + 4.0, 4.0)
        cell.add_device(f"XC{number}", ("top", "bottom"), "sky130_fd_pr__cap_mim_m3_1", w=4.0, l=4.0)
    draw.rect(cell, "met1", -0.2, -1.0, 10.2, -0.5)
    cell.add_port("bottom", "met1", draw.box(-0.2, -1.0, 10.2, -0.5))
    cell.add_port("top", "met1", draw.box(-0.2, 4.5, 10.2, 5.0))
    return cell


def test_capacitor_removed_fails(tmp_path, capsys):
    gds = write(mim_pair(), tmp_path)
    assert run([gds], capsys) == (0, ["mim_pair: pass, drawn as listed: capacitor 2"])
    erase_column(gds, db.Box(5000, -1000, 11000, 5000), ["capm"])
    assert run([gds], capsys) == (1, ["mim_pair: FAIL device counts differ: capacitor 1 drawn, 2 listed"])


def test_nothing_drawn_fails(cells, tmp_path, capsys):
    gds = write(cells[STRING], tmp_path)
    edit_layout(gds, lambda layout, top: top.shapes(index(layout, "poly_res")).clear())
    assert run([gds], capsys) == (1, [f"{STRING}: FAIL device counts differ: resistor 0 drawn, 12 listed"])


def test_no_device_fails(tmp_path, capsys):
    cell = Cell("ring_only", pins=["VSS"])
    rings.ptap_ring(cell, 0.0, 0.0, 3.0, 3.0)
    gds = write(cell, tmp_path)
    assert run([gds], capsys) == (1, ["ring_only: FAIL no device drawn or listed, so nothing was compared"])


# bad input

@pytest.mark.parametrize("case, message", ring_cases.UNREADABLE, ids=[case.__name__ for case, _ in ring_cases.UNREADABLE])
def test_unreadable_layout_is_an_error(case, message, cells, tmp_path, capsys):
    path = case(tmp_path)
    good = write(cells[TGATE], tmp_path)
    code, lines = run([path, good], capsys)
    assert code == 1
    assert len(lines) == 2
    assert lines[0].startswith(f"device count: ERROR {path}: {message}")
    assert lines[1] == expected_pass(cells[TGATE])


@pytest.mark.parametrize("old, new, message", [
    (NFET_LINE, NFET_LINE.replace("w=2.5", "w = 2.5"), "line 4: cannot parse 'XMN_2 out en in VSS"),
    (NFET_LINE, NFET_LINE.replace("in VSS", "in w=1 VSS"), "line 4: cannot parse 'XMN_2 out en in w=1 VSS"),
    (NFET_LINE, "XMN_2 sky130_fd_pr__nfet_01v8 w=2.5\n", "line 4: cannot parse 'XMN_2 sky130_fd_pr__nfet_01v8"),
    (NFET_LINE, NFET_LINE.replace("out", "out;"), "line 4: cannot parse 'XMN_2 out;"),
    (NFET_LINE, "R1 out in 1k\n", "line 4: cannot parse 'R1 out in 1k'"),
    (NFET_LINE, ".include models.spice\n", "line 4: cannot parse '.include models.spice'"),
    (NFET_LINE, "* a comment\n+ w=2.5\n", "line 5: a continuation line that follows no statement"),
    (NFET_LINE, NFET_LINE.replace("nfet_01v8", "nfet_01v8_lvt"),
     "line 4: model sky130_fd_pr__nfet_01v8_lvt of XMN_2 is not a known kind"),
    (NFET_LINE, NFET_LINE.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po"),
     "line 4: model sky130_fd_pr__res_high_po of XMN_2 is not a known kind"),
    (NFET_LINE, NFET_LINE + NFET_LINE, "line 5: device XMN_2 is listed twice"),
    (f".ends {TGATE}", f".ends {TGATE}\n{NFET_LINE}", "line 8: device XMN_2 lies outside the .subckt"),
    (f".ends {TGATE}", f".ends {TGATE}\n.subckt spare a\n.ends spare",
     "line 8: a second .subckt, where one is needed"),
    (f".ends {TGATE}", ".ends spare", "line 7: cannot parse '.ends spare'"),
    (f".ends {TGATE}\n", "", f".subckt {TGATE} has no .ends"),
    (TGATE, "spare", f".subckt spare, where {TGATE} is needed"),
], ids=["spaced_parameter", "node_after_parameter", "no_node", "comment_character", "other_element",
        "other_card", "orphan_continuation", "unknown_model", "unknown_resistor", "listed_twice", "after_ends",
        "two_subckt", "ends_other_name", "no_ends", "other_name"])
def test_unreadable_netlist_is_an_error(old, new, message, cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    edit_netlist(gds, old, new)
    with pytest.raises(CountError, match=re.escape(message)):
        devicecount.compare(gds)
    code, lines = run([gds], capsys)
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"device count: ERROR {netlist(gds)}")
    assert message in lines[0]


@pytest.mark.parametrize("content, message", [
    (None, "no such netlist"),
    (b"", "no .subckt, where one is needed"),
    (b"* only a comment\n", "no .subckt, where one is needed"),
    (b"\xff\xfe\x00garbled", "not a text file"),
], ids=["missing", "empty", "comment_only", "not_text"])
def test_missing_or_empty_netlist_is_an_error(content, message, cells, tmp_path, capsys):
    gds = write(cells[TGATE], tmp_path)
    path = netlist(gds)
    if content is None:
        path.unlink()
    else:
        path.write_bytes(content)
    assert run([gds], capsys) == (1, [f"device count: ERROR {path}: {message}"])
