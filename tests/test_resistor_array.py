import klayout.db as db
import pytest
from conftest import subcircuit

from moonlit import devices, tech
from moonlit.primitives.resistor_array import resistor_array

NOMINAL = dict(units=4, width=0.69, length=2.9, dummies=1, connection="string")

ARRAYS = [
    dict(units=4, width=0.69, length=2.9, dummies=1, connection="string"),
    dict(units=3, width=1.41, length=5.8, dummies=2, connection="string"),
    dict(units=1, width=0.69, length=0.51, dummies=0, connection="string"),
    dict(units=4, width=0.69, length=2.9, dummies=1, connection="independent"),
    dict(units=2, width=2.85, length=1.0, dummies=0, connection="independent"),
]


def array_id(arguments):
    return "{connection}_{units}_w{width}_l{length}_d{dummies}".format(**arguments)


def write(folder, **changes):
    cell = resistor_array(**{**NOMINAL, **changes})
    cell.write_gds(folder / f"{cell.name}.gds")
    cell.write_spice(folder / f"{cell.name}.spice")


# bad input

REFUSED = [
    (dict(width=0.695), "width"),
    (dict(width=0.685), "width"),
    (dict(width=0.7), "width"),
    (dict(length=0.505), "length"),
    (dict(length=0.5), "length"),
    (dict(length=2.901), "length"),
    (dict(length=2.9025), "length"),
    (dict(units=0), "units"),
    (dict(units=-1), "units"),
    (dict(units=2.5), "units"),
    (dict(dummies=-1), "dummies"),
    (dict(connection="ladder"), "connection"),
    (dict(kit="nokit"), "kit"),
]

ACCEPTED = [dict(width=0.69), dict(length=0.51), dict(length=2.9), dict(units=1), dict(dummies=0)]


@pytest.mark.parametrize("changes, argument", REFUSED, ids=[str(case[0]) for case in REFUSED])
def test_bad_input_is_refused_before_writing(tmp_path, monkeypatch, changes, argument):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match=rf"\b{argument}\b"):
        write(tmp_path, **changes)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("changes", ACCEPTED, ids=str)
def test_limit_itself_is_accepted(tmp_path, changes):
    write(tmp_path, **changes)
    assert sorted(path.suffix for path in tmp_path.iterdir()) == [".gds", ".spice"]


# netlist against layout

@pytest.mark.parametrize("arguments", ARRAYS, ids=array_id)
def test_netlist_lists_every_unit_and_dummy(build, arguments):
    built = build(**arguments)
    _, parts = subcircuit(built.spice.read_text())
    units, dummies = arguments["units"], arguments["dummies"]

    assert len(parts) == units + 2 * dummies
    assert sum(all(node == "VSS" for node in nodes) for _, nodes, _, _ in parts) == 2 * dummies
    for name, nodes, model, params in parts:
        assert model == devices.res_model(arguments["width"]), name
        assert params["w"] == pytest.approx(arguments["width"]), name
        assert params["l"] == pytest.approx(arguments["length"]), name


@pytest.mark.parametrize("arguments", ARRAYS, ids=array_id)
def test_ports_match_layout_labels(build, arguments):
    built = build(**arguments)
    ports, _ = subcircuit(built.spice.read_text())
    units = arguments["units"]
    if arguments["connection"] == "string":
        expected = [f"t{number}" for number in range(units + 1)] + ["VSS"]
    else:
        expected = [f"{end}{number}" for number in range(1, units + 1) for end in "ab"] + ["VSS"]
    assert ports == expected

    built.assert_labels_on_met1(ports)


@pytest.mark.parametrize("arguments", ARRAYS, ids=array_id)
def test_poly_res_shapes_have_drawn_size(build, arguments):
    built = build(**arguments)
    bodies = list(built.region("poly_res").each())
    assert len(bodies) == arguments["units"] + 2 * arguments["dummies"]
    for body in bodies:
        assert body.is_box()
        box = body.bbox()
        assert box.width() == tech.nm(arguments["width"])
        assert box.height() == tech.nm(arguments["length"])


# ring

@pytest.mark.parametrize("arguments", ARRAYS, ids=array_id)
def test_tap_ring_encloses_all_poly(build, arguments):
    built = build(**arguments)
    tap = list(built.region("tap").merged().each())
    assert len(tap) == 1
    assert tap[0].holes() == 1
    hole = db.Region(db.Polygon(list(tap[0].each_point_hole(0))))
    poly = built.region("poly")
    assert not poly.is_empty()
    assert (poly - hole).is_empty()
