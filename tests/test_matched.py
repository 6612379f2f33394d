"""Pairs and mirrors: placement about a common centre, what is refused, and the netlist
that goes with the drawing."""

from collections import Counter

import klayout.db as db
import pytest

from moonlit import tech
from moonlit.checks import centroid, ringcheck
from moonlit.primitives import matched
from moonlit.primitives.diff_pair import diff_pair
from moonlit.primitives.mirror import mirror


def centroids(slots):
    places = {}
    for position, device in enumerate(slots):
        places.setdefault(device, []).append(position)
    return {device: sum(found) / len(found) for device, found in places.items()}


# placement

@pytest.mark.parametrize("counts", [[2, 2], [1, 2, 4], [2, 1, 2], [4, 4, 8], [3, 2, 2], [2, 6], [8, 2]])
def test_one_row_centres_every_device(counts):
    slots = matched.one_row(counts)
    assert slots == slots[::-1]
    assert Counter(slots) == {index: count for index, count in enumerate(counts)}
    centre = (len(slots) - 1) / 2
    assert all(abs(place - centre) < 1e-9 for place in centroids(slots).values())


@pytest.mark.parametrize("counts", [[1, 1], [2, 1, 1], [1, 2, 3], [3, 3]])
def test_one_row_refuses_two_odd_counts(counts):
    with pytest.raises(ValueError, match="at most one count may be odd"):
        matched.one_row(counts)


def test_spread_keeps_the_counts():
    assert Counter(matched.spread([1, 2, 3])) == {0: 1, 1: 2, 2: 3}
    assert matched.spread([1, 1]) == [0, 1]


# refused arguments

@pytest.mark.parametrize("changes, message", [
    (dict(kind="nmos"), "^kind must be nfet or pfet"),
    (dict(units=3), "^units must be even"),
    (dict(units=1, pattern="AB/BA"), "^units must be even"),
    (dict(fingers=1), "^fingers must be even"),
    (dict(fingers=3), "^fingers must be even"),
    (dict(l=0.15), "^l 0.15 um is below 0.27 um"),
    (dict(l=0.265), "^l 0.265 um is below 0.27 um"),
    (dict(pattern="ABAB"), "^pattern must be one of ABBA, AB/BA"),
    (dict(pattern=None), "^pattern must be one of"),
    (dict(kit="nokit"), "nokit"),
])
def test_pair_refuses(changes, message):
    arguments = dict(kind="nfet", w=1.0, l=0.5, units=2, fingers=2, pattern="ABBA", dummies=1)
    with pytest.raises(ValueError, match=message):
        diff_pair(**{**arguments, **changes})


def test_pair_at_the_shortest_gate():
    assert diff_pair("nfet", w=1.0, l=0.27).spice()


@pytest.mark.parametrize("ratios, pattern, message", [
    ([1, 1], "ABBA", r"^ratios \[1, 1\] cannot share one centroid in one row"),
    ([2, 1, 1], "ABBA", r"^ratios \[2, 1, 1\] cannot share one centroid in one row"),
    ([1, 1], "AB/BA", r"^ratios \[1, 1\] cannot share one centroid in two rows"),
    ([2, 2, 4], "AB/BA", r"^pattern AB/BA holds a reference and one output"),
    ([2], "ABBA", "^ratios must hold a reference and 1 to 8 outputs"),
    ([2] * 10, "ABBA", "^ratios must hold a reference and 1 to 8 outputs"),
    ([2, 0], "ABBA", "^ratios must be positive whole numbers"),
    ([2, -2], "ABBA", "^ratios must be positive whole numbers"),
    ([2, 2.0], "ABBA", "^ratios must be positive whole numbers"),
    ([2, True], "ABBA", "^ratios must be positive whole numbers"),
    ([2, "2"], "ABBA", "^ratios must be positive whole numbers"),
    (2, "ABBA", "^ratios must be a list"),
    ("22", "ABBA", "^ratios must be a list"),
    (None, "ABBA", "^ratios must be a list"),
])
def test_mirror_refuses(ratios, pattern, message):
    with pytest.raises(ValueError, match=message):
        mirror("nfet", w=1.0, l=0.5, ratios=ratios, pattern=pattern)


# netlist

def devices_of(cell):
    found = Counter()
    for device in cell.devices.values():
        drain, gate, source, body = device.nodes
        found[(drain, gate, source, body)] += 1
        assert device.params == {"w": cell_size[0], "l": cell_size[1]}
    return found


cell_size = (2.0, 1.0)


@pytest.mark.parametrize("kind, body", [("nfet", "VSS"), ("pfet", "well")])
def test_pair_netlist(kind, body):
    cell = diff_pair(kind, w=2.0, l=1.0, units=4, fingers=2, pattern="ABBA", dummies=2)
    assert cell.pins == ["d1", "d2", "g1", "g2", "s", body]
    assert devices_of(cell) == {("d1", "g1", "s", body): 8, ("d2", "g2", "s", body): 8,
                                (body, body, body, body): 2 * 2 * 2}
    model = "sky130_fd_pr__nfet_01v8" if kind == "nfet" else "sky130_fd_pr__pfet_01v8"
    assert {device.model for device in cell.devices.values()} == {model}


def test_cross_pair_has_dummy_rows():
    cell = diff_pair("nfet", w=2.0, l=1.0, units=2, fingers=2, pattern="AB/BA", dummies=1)
    row = 2 * 2 + 2 * 2
    assert devices_of(cell) == {("d1", "g1", "s", "VSS"): 4, ("d2", "g2", "s", "VSS"): 4,
                                ("VSS", "VSS", "VSS", "VSS"): 2 * 2 * 2 + 2 * row}


def test_pair_without_dummies():
    cell = diff_pair("nfet", w=2.0, l=1.0, units=2, fingers=2, pattern="AB/BA", dummies=0)
    assert ("VSS", "VSS", "VSS", "VSS") not in devices_of(cell)


def test_mirror_netlist():
    cell = mirror("pfet", w=2.0, l=1.0, ratios=[1, 2, 4], fingers=2, dummies=1)
    assert cell.pins == ["d0", "d1", "d2", "s", "well"]
    assert devices_of(cell) == {("d0", "d0", "s", "well"): 2, ("d1", "d0", "s", "well"): 4,
                                ("d2", "d0", "s", "well"): 8, ("well", "well", "well", "well"): 4}


# drawing

@pytest.mark.parametrize("width", [0.45, 0.455, 0.5, 0.63, 0.635, 12.535, 13.585])
@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA"])
def test_dummy_ties_leave_no_li_notch(width, pattern):
    cell = diff_pair("nfet", w=width, l=0.27, units=2, fingers=2, pattern=pattern, dummies=1)
    li = db.Region(cell.cell.begin_shapes_rec(cell.layer("li"))).merged()
    assert li.space_check(round(tech.rule("li.3") / tech.DBU)).is_empty()


# groups of slots between tap strips

@pytest.mark.parametrize("slots, count, sizes", [
    (4, 1, [4]), (4, 2, [2, 2]), (4, 3, [1, 2, 1]), (5, 2, None), (5, 3, [2, 1, 2]), (6, 4, [1, 2, 2, 1]),
    (7, 3, [2, 3, 2]), (3, 4, None), (10, 4, [2, 3, 3, 2]),
])
def test_groups_mirror_about_the_centre(slots, count, sizes):
    assert matched.groups(slots, count) == sizes


@pytest.mark.parametrize("slots", range(1, 13))
def test_groups_always_read_the_same_from_both_ends(slots):
    for count in range(1, slots + 1):
        sizes = matched.groups(slots, count)
        if sizes is not None:
            assert sizes == sizes[::-1] and sum(sizes) == slots and max(sizes) - min(sizes) <= 2


# latch-up: every diffusion near a contacted tap of its own kind

TALL = [
    dict(kind="nfet", w=6.5, l=0.5, units=2, fingers=8, pattern="AB/BA", dummies=1),
    dict(kind="pfet", w=6.5, l=0.5, units=2, fingers=8, pattern="AB/BA", dummies=1),
    dict(kind="nfet", w=26, l=0.5, units=8, fingers=4, pattern="ABBA", dummies=1),
    dict(kind="nfet", w=8, l=2, units=4, fingers=8, pattern="AB/BA", dummies=2),
    dict(kind="pfet", w=40, l=0.5, units=2, fingers=30, pattern="AB/BA", dummies=0),
]


def tap_reach(cell, kind):
    """Diffusion farther than 14.9 um from every licon on a tap of the body's kind, the
    reach that Magic grows from such contacts for LU.2 and LU.3."""
    def region(name):
        return db.Region(cell.cell.begin_shapes_rec(cell.layer(name))).merged()
    implant = region("psdm" if kind == "nfet" else "nsdm")
    contacts = region("licon") & region("tap") & implant
    grown = contacts.sized(round(14.9 / tech.DBU))
    return region("diff") - grown, contacts


@pytest.mark.parametrize("arguments", TALL, ids=lambda arguments: "-".join(str(value) for value in arguments.values()))
def test_tall_pairs_get_tap_strips(arguments):
    cell = diff_pair(**arguments)
    untapped, _ = tap_reach(cell, arguments["kind"])
    assert untapped.is_empty(), f"diffusion at {untapped.bbox()} has no tap within reach"
    taps = db.Region(cell.cell.begin_shapes_rec(cell.layer("tap"))).merged()
    assert sum(polygon.holes() for polygon in taps.each()) >= 2


def test_short_pairs_keep_one_ring():
    cell = diff_pair("nfet", w=2.0, l=1.0, units=4, fingers=2, pattern="AB/BA", dummies=1)
    taps = db.Region(cell.cell.begin_shapes_rec(cell.layer("tap"))).merged()
    assert sum(polygon.holes() for polygon in taps.each()) == 1


@pytest.mark.parametrize("pattern, fingers", [("AB/BA", 30), ("AB/BA", 32), ("ABBA", 32)])
def test_longest_units_just_inside_the_reach(pattern, fingers):
    assert diff_pair("nfet", w=40, l=0.5, units=2, fingers=fingers, pattern=pattern, dummies=0).devices


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_a_unit_too_long_for_its_taps_is_refused(kind, rule):
    with pytest.raises(ValueError, match=rf"^fingers 34 of l 0.5 um make a unit 26.80 um long, too long for {rule}"):
        diff_pair(kind, w=40, l=0.5, units=2, fingers=34, pattern="AB/BA", dummies=0)


def test_strips_keep_the_centroids(tmp_path, capsys):
    paths = []
    for arguments in TALL[:4]:
        cell = diff_pair(**arguments)
        paths.append(tmp_path / f"{cell.name}.gds")
        cell.write_gds(paths[-1])
    cell = mirror("pfet", w=26, l=0.5, ratios=[2, 4, 1], fingers=4, pattern="ABBA", dummies=2)
    paths.append(tmp_path / f"{cell.name}.gds")
    cell.write_gds(paths[-1])
    assert centroid.main([str(path) for path in paths]) == 0, capsys.readouterr().out


# mirrors with many outputs and long dummy rows

@pytest.mark.parametrize("ratios", [[1, 2, 2, 2, 2, 2, 2, 2], [1, 2, 2, 2, 2, 2, 2, 2, 2], [2] * 9])
@pytest.mark.parametrize("dummies", [0, 2])
def test_every_mirror_size_keeps_its_ring_near(tmp_path, ratios, dummies):
    cell = mirror("nfet", w=0.42, l=0.27, ratios=ratios, fingers=2, pattern="ABBA", dummies=dummies)
    path = tmp_path / "mirror.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    devices, problems = ringcheck.check(layout, layout.top_cell())
    assert devices and not problems


def test_long_cross_rows_get_their_dummy_rows():
    cell = diff_pair("nfet", w=0.42, l=0.27, units=2, fingers=34, pattern="AB/BA", dummies=1)
    row = 2 * 34 + 2 * 34
    assert devices_of_size(cell, 0.42, 0.27) == {("d1", "g1", "s", "VSS"): 68, ("d2", "g2", "s", "VSS"): 68,
                                                 ("VSS", "VSS", "VSS", "VSS"): 2 * 2 * 34 + 2 * row}


@pytest.mark.parametrize("changes, message", [
    (dict(fingers=66), "^fingers must be a whole number from 1 to 64, not 66"),
    (dict(units=4, fingers=34), "^units 4 of 34 fingers make a row longer than 128 fingers"),
])
def test_long_cross_rows_refused_with_the_callers_arguments(changes, message):
    arguments = dict(kind="nfet", w=0.42, l=0.27, units=2, fingers=34, pattern="AB/BA", dummies=1)
    with pytest.raises(ValueError, match=message):
        diff_pair(**{**arguments, **changes})


def devices_of_size(cell, width, length):
    found = Counter()
    for device in cell.devices.values():
        assert device.params == {"w": width, "l": length}
        found[device.nodes] += 1
    return found
