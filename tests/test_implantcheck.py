import functools
import re

import klayout.db as db
import pytest

from cases import rings as ring_cases
from moonlit import build, tech
from moonlit.checks import gdsfile, implantcheck

NFET = "nfet_w2_l0p5_f4"
PFET = "pfet_w4_l1_f3"
SHORT = 0.120
RULE = 0.125


def run(paths, capsys):
    code = implantcheck.main([str(path) for path in paths])
    return code, capsys.readouterr().out.splitlines()


@functools.cache
def cells():
    """Every signed-off cell, built once for the module's tests, which only write them."""
    return {cell.name: cell for cell in build.cells()}


def built(folder, name):
    cell = cells()[name]
    path = folder / f"{name}.gds"
    cell.write_gds(path)
    return path


def nm(value):
    return round(value / tech.DBU)


def um(value):
    return value * tech.DBU


class Copy:
    """A built layout read back for editing; `save` writes it under a new file name."""

    def __init__(self, folder, name):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.read(str(built(folder, name)))
        self.top = self.layout.top_cell()
        self.name = name

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layer(name))).merged()

    def replace(self, name, region):
        shapes = self.top.shapes(self.layer(name))
        shapes.clear()
        shapes.insert(region)

    def under(self, kind, implant):
        """The merged `kind` shape (diff or tap) that lies under `implant`, and the implant shape over it."""
        shape = self.region(kind) & self.region(implant)
        shape.merge()
        assert shape.count() == 1
        over = self.region(implant).overlapping(shape)
        assert over.count() == 1
        return shape, over

    def shift(self, kind, implant, grow, move):
        """Grows the implant over the one `kind` shape by `grow` um on every side, then moves it
        by `move` um along x, which leaves the enclosure on one side at the rule plus grow less move."""
        shape, over = self.under(kind, implant)
        rest = self.region(implant) - over
        edited = over.sized(nm(grow)).moved(nm(move), 0)
        self.replace(implant, rest + edited)
        return shape, edited

    def save(self, case):
        path = self.folder / f"{case}.gds"
        self.layout.write(str(path))
        return path


def side_enclosures(shape, implant):
    """Enclosure (um) of the shape's outer left and right edges by the implant."""
    outer, inner = shape.bbox(), implant.bbox()
    return round(um(outer.left - inner.left), 3), round(um(inner.right - outer.right), 3)


# built cells

def test_every_built_cell_passes(tmp_path, capsys):
    paths = []
    for cell in build.cells():
        path = tmp_path / f"{cell.name}.gds"
        cell.write_gds(path)
        paths.append(path)
        diffs, taps, problems = implantcheck.check(*gdsfile.read(path))
        assert problems == [], cell.name
        assert taps >= 1, cell.name
        assert (diffs > 0) == any("fet" in device.model for device in cell.devices.values()), cell.name
    code, lines = run(paths, capsys)
    assert code == 0, lines
    assert len(lines) == len(paths)
    assert all(re.fullmatch(r"\w+: pass, \d+ diff and [1-9]\d* tap shapes enclosed by their implants", line)
               for line in lines), lines


@pytest.mark.parametrize("name, diffs, taps", [
    (NFET, 1, 1),
    (PFET, 1, 1),
    ("res_string_16_l2p9", 0, 1),
    ("tgate_mux", 2, 2),
])
def test_shapes_are_counted(name, diffs, taps, tmp_path, capsys):
    path = built(tmp_path, name)
    assert run([path], capsys) == (0, [f"{name}: pass, {diffs} diff and {taps} tap shapes enclosed by their implants"])


def test_built_enclosure_is_the_rule(tmp_path):
    layout = Copy(tmp_path, NFET)
    shape, over = layout.under("diff", "nsdm")
    assert side_enclosures(shape, over) == (RULE, RULE)


# the finding: nsdm of the nfet moved by 25 nm

def test_nsdm_moved_25nm_fails(tmp_path, capsys):
    layout = Copy(tmp_path, NFET)
    shape, edited = layout.shift("diff", "nsdm", 0.0, 0.025)
    assert side_enclosures(shape, edited) == (0.100, 0.150)
    path = layout.save("nsdm_moved")
    box = shape.bbox()
    x, y = um(box.left) - 0.050, um(box.center().y)
    assert run([path], capsys) == (1, [f"{NFET}: FAIL nsd.5a at ({x:.3f}, {y:.3f}) um: "
                                       f"nsdm encloses the diff by 0.100 um, less than 0.125 um"])


# just past the rule and at it

IMPLANTS = [
    (NFET, "diff", "nsdm", "nsd.5a"),
    (PFET, "diff", "psdm", "psd.5a"),
    (NFET, "tap", "psdm", "psd.5b"),
    (PFET, "tap", "nsdm", "nsd.5b"),
]


@pytest.mark.parametrize("name, kind, implant, rule", IMPLANTS, ids=[case[3] for case in IMPLANTS])
@pytest.mark.parametrize("direction", [1, -1], ids=["left_short", "right_short"])
def test_enclosure_at_rule_passes(name, kind, implant, rule, direction, tmp_path, capsys):
    layout = Copy(tmp_path, name)
    shape, edited = layout.shift(kind, implant, 0.025, direction * 0.025)
    assert min(side_enclosures(shape, edited)) == RULE
    code, lines = run([layout.save(f"{rule}_at_rule")], capsys)
    assert code == 0, lines
    assert lines[0].startswith(f"{name}: pass")


@pytest.mark.parametrize("name, kind, implant, rule", IMPLANTS, ids=[case[3] for case in IMPLANTS])
@pytest.mark.parametrize("direction", [1, -1], ids=["left_short", "right_short"])
def test_enclosure_just_short_fails(name, kind, implant, rule, direction, tmp_path, capsys):
    layout = Copy(tmp_path, name)
    shape, edited = layout.shift(kind, implant, 0.020, direction * 0.025)
    assert min(side_enclosures(shape, edited)) == SHORT
    code, lines = run([layout.save(f"{rule}_short")], capsys)
    assert code == 1
    pattern = (re.escape(f"{name}: FAIL {rule} at (") + r"-?\d+\.\d{3}, -?\d+\.\d{3}" +
               re.escape(f") um: {implant} encloses the {kind} by {SHORT:.3f} um, less than {RULE:.3f} um"))
    assert lines and all(re.fullmatch(pattern, line) for line in lines), lines


def test_ring_short_by_moving_fails_on_both_sides(tmp_path, capsys):
    # A ring's implant moved to the right is short on the outer edge of its left side
    # and on the inner edge of its right side.
    layout = Copy(tmp_path, NFET)
    layout.shift("tap", "psdm", 0.0, 0.005)
    code, lines = run([layout.save("ring_moved")], capsys)
    assert code == 1
    assert len(lines) == 2
    assert all(line.endswith("psdm encloses the tap by 0.120 um, less than 0.125 um") for line in lines), lines


# implant missing, doubled or off the shape

def test_diff_outside_its_implant_fails(tmp_path, capsys):
    layout = Copy(tmp_path, NFET)
    shape, _ = layout.shift("diff", "nsdm", 0.0, 0.3)
    code, lines = run([layout.save("nsdm_off")], capsys)
    assert code == 1
    box = shape.bbox()
    x, y = um(box.left) + 0.0875, um(box.center().y)
    assert lines == [f"{NFET}: FAIL nsd.5a at ({x:.3f}, {y:.3f}) um: part of the diff lies outside nsdm"]


def without_implant(layout, over):
    layout.replace("nsdm", db.Region())


def under_both(layout, over):
    layout.replace("psdm", layout.region("psdm") + over)


@pytest.mark.parametrize("change, words", [(without_implant, "neither nsdm nor psdm"), (under_both, "both nsdm and psdm")],
                         ids=["without_implant", "under_both"])
def test_diff_under_one_implant_only(change, words, tmp_path, capsys):
    layout = Copy(tmp_path, NFET)
    shape, over = layout.under("diff", "nsdm")
    change(layout, over)
    code, lines = run([layout.save(change.__name__)], capsys)
    centre = shape.bbox().center()
    assert (code, lines) == (1, [f"{NFET}: FAIL diff at ({um(centre.x):.3f}, {um(centre.y):.3f}) um "
                                 f"lies under {words}"])


def test_butting_tap_is_refused(tmp_path, capsys):
    layout = Copy(tmp_path, NFET)
    shape, _ = layout.under("diff", "nsdm")
    box = shape.bbox()
    butting = db.Box(box.left - nm(0.3), box.bottom, box.left, box.top)
    layout.replace("tap", layout.region("tap") + db.Region(butting))
    layout.replace("psdm", layout.region("psdm") + db.Region(butting).sized(nm(RULE)))
    code, lines = run([layout.save("butting")], capsys)
    assert code == 1
    assert len(lines) == 2
    assert lines[0].startswith(f"{NFET}: FAIL diff at ")
    assert lines[1].startswith(f"{NFET}: FAIL tap at ")
    assert all(line.endswith("butting diff and tap are not handled by this check") for line in lines)


# bad input

def test_cell_without_diff_or_tap_fails(tmp_path, capsys):
    layout = Copy(tmp_path, NFET)
    layout.replace("diff", db.Region())
    layout.replace("tap", db.Region())
    path = layout.save("no_diff_or_tap")
    assert implantcheck.check(*gdsfile.read(path)) == (0, 0, [])
    assert run([path], capsys) == (1, [f"{NFET}: FAIL no diff or tap found, so nothing was checked"])


def test_every_file_is_reported(tmp_path, capsys):
    good = built(tmp_path, PFET)
    layout = Copy(tmp_path, NFET)
    layout.shift("diff", "nsdm", 0.0, 0.025)
    paths = [good, layout.save("nsdm_moved"), ring_cases.missing_file(tmp_path)]
    code, lines = run(paths, capsys)
    assert code == 1
    assert len(lines) == 3
    assert lines[0] == f"{PFET}: pass, 1 diff and 1 tap shapes enclosed by their implants"
    assert lines[1].startswith(f"{NFET}: FAIL nsd.5a at ")
    assert lines[2] == f"implant check: ERROR {paths[2]}: no such file"
