import klayout.db as db
import pytest
from conftest import Built, subcircuit

from moonlit import devices, tech
from moonlit.cell import Cell
from moonlit.primitives.mos import nfet, pfet

GENERATORS = {"nfet": nfet, "pfet": pfet}
BODY = {"nfet": "VSS", "pfet": "VDD"}
NOMINAL = dict(w=1.0, l=0.5, fingers=1)

DEVICES = [
    ("nfet", dict(w=2.0, l=0.5, fingers=4, gate="bottom")),
    ("pfet", dict(w=0.84, l=0.15, fingers=1)),
    ("pfet", dict(w=4.0, l=1.0, fingers=3)),
]


def device_id(case):
    kind, arguments = case
    return "{kind}_w{w}_l{l}_f{fingers}".format(kind=kind, **arguments)


def write(folder, kind, **changes):
    cell = GENERATORS[kind](**{**NOMINAL, **changes})
    cell.write_gds(folder / f"{cell.name}.gds")
    cell.write_spice(folder / f"{cell.name}.spice")


@pytest.fixture
def built(tmp_path):
    def make(kind, arguments):
        return Built(GENERATORS[kind](**arguments), tmp_path)
    return make


def hole_of(region):
    """The one hole of the one merged polygon in `region`, as a Region."""
    polygons = list(region.merged().each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    return db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))


# size checks

# ngspice takes a bin as lmin <= l < lmax, so 20.195 um is the longest gate it runs.
REFUSED = [
    (dict(l=0.145), "l"),
    (dict(w=0.415), "w"),
    (dict(l=20.2, w=1.0), "l"),
    (dict(l=20.205, w=1.0), "l"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=-1), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(w=0.421), "w"),
    (dict(l=0.421), "l"),
    (dict(gate="left"), "gate"),
    (dict(kit="nokit"), "kit"),
]

ACCEPTED = [dict(l=0.15), dict(w=0.42), dict(l=20.195, w=1.0), dict(fingers=1)]


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("changes, argument", REFUSED, ids=[str(case[0]) for case in REFUSED])
def test_bad_size_is_refused_before_writing(tmp_path, monkeypatch, kind, changes, argument):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match=rf"^{argument}\b"):
        write(tmp_path, kind, **changes)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("changes", ACCEPTED, ids=str)
def test_limit_itself_is_accepted(tmp_path, kind, changes):
    write(tmp_path, kind, **changes)
    assert sorted(path.suffix for path in tmp_path.iterdir()) == [".gds", ".spice"]


def test_unknown_kind_is_refused_before_drawing():
    cell = Cell("unknown_kind")
    with pytest.raises(ValueError, match=r"\bkind\b"):
        devices.mos(cell, "nmos", 0.0, 0.0, 1.0, 0.5)
    assert cell.cell.bbox().empty()
    assert cell.devices == {}


# netlist against layout

@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_netlist_lists_every_finger(built, case):
    kind, arguments = case
    _, parts = subcircuit(built(kind, arguments).spice.read_text())

    assert len(parts) == arguments["fingers"]
    for name, nodes, model, params in parts:
        assert nodes == ["D", "G", "S", BODY[kind]], name
        assert model == f"sky130_fd_pr__{kind}_01v8", name
        assert params["w"] == pytest.approx(arguments["w"]), name
        assert params["l"] == pytest.approx(arguments["l"]), name


@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_gates_have_drawn_size(built, case):
    kind, arguments = case
    layout = built(kind, arguments)
    gates = list((layout.region("poly") & layout.region("diff")).merged().each())

    assert len(gates) == arguments["fingers"]
    for gate in gates:
        assert gate.is_box()
        assert gate.bbox().width() == tech.nm(arguments["l"])
        assert gate.bbox().height() == tech.nm(arguments["w"])


@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_ports_match_layout_labels(built, case):
    kind, arguments = case
    layout = built(kind, arguments)
    ports, _ = subcircuit(layout.spice.read_text())
    assert ports == ["D", "G", "S", BODY[kind]]

    layout.assert_labels_on_met1(ports)


# rings

@pytest.mark.parametrize("case", [case for case in DEVICES if case[0] == "nfet"], ids=device_id)
def test_nfet_ring_surrounds_diffusion(built, case):
    layout = built(*case)
    diff = layout.region("diff")
    assert not diff.is_empty()
    assert (diff - hole_of(layout.region("tap"))).is_empty()
    assert layout.region("nwell").is_empty()


@pytest.mark.parametrize("case", [case for case in DEVICES if case[0] == "pfet"], ids=device_id)
def test_pfet_ring_and_well_surround_diffusion(built, case):
    layout = built(*case)
    diff = layout.region("diff")
    tap = layout.region("tap")
    nwell = layout.region("nwell").merged()
    assert not diff.is_empty()
    assert (diff.sized(tech.nm(tech.rule("difftap.8"))) - nwell).is_empty()
    assert (diff - hole_of(tap)).is_empty()
    assert (tap - nwell).is_empty()


# implants

@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_implants_match_device_and_ring(built, case):
    kind, arguments = case
    layout = built(kind, arguments)
    device, ring = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    diff = layout.region("diff")
    tap = layout.region("tap")

    assert (diff - layout.region(device)).is_empty()
    assert layout.region(ring).interacting(diff).is_empty()
    assert (tap - layout.region(ring)).is_empty()
