import re

import klayout.db as db
import pytest

from cases import rings as ring_cases
from moonlit import build, tech
from moonlit.checks import gdsfile, ringcheck
from moonlit.checks.ringcheck import CONTACT_GAP, REACH

NOT_IN_PTAP = "not inside a closed p-tap ring"
NOT_IN_NTAP = "not inside an n-well with a closed n-tap ring"
OUTSIDE_WELL = "its n-tap ring is not inside the n-well"
LICON_GAP = "its p-tap ring has a gap in its licon (not contacted all the way round)"
MCON_GAP = "its p-tap ring has a gap in its mcon (not contacted all the way round)"


def run(paths, capsys):
    code = ringcheck.main([str(path) for path in paths])
    return code, capsys.readouterr().out.splitlines()


def failure(cell, kind, reason):
    x, y = ring_cases.gate_centre()
    return f"{cell}: FAIL {kind} at ({x:.3f}, {y:.3f}) um: {reason}"


def merged(path, layers):
    """The merged overlap of `layers` in the top cell of a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = None
    for name in layers:
        region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
        result = region if result is None else result & region
    result.merge()
    return result


def hole_counts(region):
    return sorted(polygon.holes() for polygon in region.each())


# must pass

@pytest.mark.parametrize("case, count", [
    ("good_ptap", 1),
    ("good_nwell", 1),
    ("good_resistor", 1),
    ("good_capacitor", 1),
    ("shared_side", 2),
    ("joined_strip", 1),
    ("within_reach", 1),
    ("within_reach_below", 1),
])
def test_good_ring_passes(case, count, tmp_path, capsys):
    path = getattr(ring_cases, case)(tmp_path)
    found, problems = ringcheck.check(*gdsfile.read(path))
    assert problems == []
    assert len(found) == count
    assert run([path], capsys) == (0, [f"{case}: pass, {count} devices in closed rings"])


@pytest.mark.parametrize("inner_first", [True, False], ids=["inner_first", "outer_first"])
def test_innermost_of_nested_rings_is_taken(inner_first, tmp_path, capsys):
    path = ring_cases.nested(tmp_path, inner_first)
    assert hole_counts(merged(path, ["tap", "psdm"])) == [1, 1]
    code, lines = run([path], capsys)
    assert code == 0, lines
    assert lines == [f"{path.stem}: pass, 1 devices in closed rings"]


def test_shared_side_is_one_tap_with_two_holes(tmp_path):
    assert hole_counts(merged(ring_cases.shared_side(tmp_path), ["tap", "psdm"])) == [2]


def test_joined_strip_makes_one_tap_shape(tmp_path):
    ring = merged(ring_cases.good_ptap(tmp_path), ["tap", "psdm"])
    joined = merged(ring_cases.joined_strip(tmp_path), ["tap", "psdm"])
    assert hole_counts(joined) == [1]
    grown = (joined.bbox().right - ring.bbox().right) * tech.DBU
    assert grown == pytest.approx(ring_cases.STRIP)


# must fail

@pytest.mark.parametrize("case, kind, reasons", [
    ("missing_ring", "nfet", [NOT_IN_PTAP]),
    ("tap_gap", "nfet", [NOT_IN_PTAP]),
    ("ntap_gap", "pfet", [NOT_IN_NTAP]),
    ("nwell_inside_ring", "pfet", [OUTSIDE_WELL]),
    ("nwell_to_ring_centre", "pfet", [OUTSIDE_WELL]),
    ("licon_gap", "nfet", [LICON_GAP]),
    ("li_gap", "nfet", ["its p-tap ring has a gap in its li1"]),
    ("side_uncontacted", "nfet", [LICON_GAP, MCON_GAP]),
    ("beyond_reach", "nfet", [f"its p-tap ring lies {REACH + 0.1:.2f} um from the devices, "
                              f"more than {REACH} um (an inner ring missing)"]),
    ("beyond_reach_below", "nfet", [f"its p-tap ring lies {REACH + 0.1:.2f} um from the devices, "
                                    f"more than {REACH} um (an inner ring missing)"]),
    ("pfet_without_nwell", "pfet", ["not in an n-well"]),
    ("capacitor_without_ring", "capacitor", [NOT_IN_PTAP]),
])
def test_broken_ring_fails(case, kind, reasons, tmp_path, capsys):
    path = getattr(ring_cases, case)(tmp_path)
    assert run([path], capsys) == (1, [failure(case, kind, reason) for reason in reasons])


def test_inner_ring_removed_fails(tmp_path, capsys):
    path = ring_cases.inner_ring_removed(tmp_path)
    assert hole_counts(merged(path, ["tap", "psdm"])) == [1]
    code, lines = run([path], capsys)
    assert code == 1
    assert len(lines) == 1
    pattern = re.escape(failure("inner_ring_removed", "nfet", "its p-tap ring lies ")) + \
        r"(\d+\.\d\d)" + re.escape(f" um from the devices, more than {REACH} um (an inner ring missing)")
    found = re.fullmatch(pattern, lines[0])
    assert found, lines
    assert float(found.group(1)) >= ring_cases.OUTER_CLEARANCE


def test_licon_gap_is_longer_than_contact_gap(tmp_path):
    kept = merged(ring_cases.licon_gap(tmp_path), ["licon"])
    removed = merged(ring_cases.good_ptap(tmp_path), ["licon"]) - kept
    assert removed.count() >= 3

    stretch = removed.bbox()
    row = [polygon.bbox() for polygon in kept.each()
           if polygon.bbox().bottom == stretch.bottom and polygon.bbox().top == stretch.top]
    left = max(box.right for box in row if box.right <= stretch.left)
    right = min(box.left for box in row if box.left >= stretch.right)
    assert (right - left) * tech.DBU > CONTACT_GAP


# bad input

def test_cell_without_device_fails(tmp_path, capsys):
    path = ring_cases.ring_only(tmp_path)
    assert ringcheck.check(*gdsfile.read(path)) == ([], [])
    assert run([path], capsys) == (1, ["ring_only: FAIL no device found, so nothing was checked"])


def test_every_file_is_reported(tmp_path, capsys):
    paths = [ring_cases.good_ptap(tmp_path), ring_cases.tap_gap(tmp_path), ring_cases.missing_file(tmp_path)]
    code, lines = run(paths, capsys)
    assert code == 1
    assert lines == ["good_ptap: pass, 1 devices in closed rings",
                     failure("tap_gap", "nfet", NOT_IN_PTAP),
                     f"ring check: ERROR {paths[2]}: no such file"]
    assert run(paths[:1] + [ring_cases.good_nwell(tmp_path)], capsys)[0] == 0


# built cells

def test_every_built_cell_passes(tmp_path):
    results = {}
    expected = {}
    for cell in build.cells():
        path = tmp_path / f"{cell.name}.gds"
        cell.write_gds(path)
        found, problems = ringcheck.check(*gdsfile.read(path))
        results[cell.name] = (len(found), problems)
        expected[cell.name] = (len(cell.devices), [])
    assert results == expected
