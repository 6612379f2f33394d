import pytest
from conftest import subcircuit

from moonlit import draw
from moonlit.cell import Cell

MODEL = "sky130_fd_pr__res_xhigh_po_0p69"


def test_cell_without_ports_writes_no_spice(tmp_path):
    cell = Cell("bare", pins=[])
    cell.add_device("XR1", ("a", "b", "VSS"), MODEL, w=0.69, l=2.9)
    path = tmp_path / "bare.spice"
    with pytest.raises(ValueError, match="no ports"):
        cell.write_spice(path)
    assert not path.exists()


def test_cell_without_pin_order_writes_no_spice(tmp_path):
    cell = Cell("drawing")
    cell.add_port("a", "met1", draw.box(0, 0, 1, 1))
    path = tmp_path / "drawing.spice"
    with pytest.raises(ValueError, match="no declared pin order"):
        cell.write_spice(path)
    assert not path.exists()


def test_port_placed_twice_is_refused():
    cell = Cell("twice", pins=["a"])
    cell.add_port("a", "met1", draw.box(0, 0, 1, 1))
    with pytest.raises(ValueError, match="twice"):
        cell.add_port("a", "met1", draw.box(2, 0, 3, 1))
    assert list(cell.ports) == ["a"]


def test_undeclared_port_is_refused():
    cell = Cell("undeclared", pins=["a", "b"])
    with pytest.raises(ValueError, match="not a declared pin"):
        cell.add_port("c", "met1", draw.box(0, 0, 1, 1))
    assert cell.ports == {}


def test_pin_without_port_is_refused(tmp_path):
    cell = Cell("unplaced", pins=["a", "b"])
    cell.add_port("a", "met1", draw.box(0, 0, 1, 1))
    with pytest.raises(ValueError, match="pin b .* no port"):
        cell.write_spice(tmp_path / "unplaced.spice")


@pytest.mark.parametrize("pins", [["a", "b", "a"], ["a", "a b"], ["a", ""], ["a", None]], ids=str)
def test_bad_pin_list_is_refused(pins):
    with pytest.raises(ValueError, match="pin"):
        Cell("bad_pins", pins=pins)


@pytest.mark.parametrize("name", ["", "a b", "a-b", None, 7], ids=repr)
def test_bad_cell_name_is_refused(name):
    with pytest.raises(ValueError, match="cell name"):
        Cell(name)


# Ports placed in one order and declared in another: the subcircuit follows the declaration.
@pytest.mark.parametrize("placed", [["VSS", "b", "a"], ["a", "b", "VSS"]], ids=str)
def test_subcircuit_follows_declared_order(placed):
    cell = Cell("ordered", pins=["b", "a", "VSS"])
    for index, name in enumerate(placed):
        cell.add_port(name, "met1", draw.box(2 * index, 0, 2 * index + 1, 1))
    ports, _ = subcircuit(cell.spice())
    assert ports == ["b", "a", "VSS"]


def test_device_listed_twice_is_refused():
    cell = Cell("twice_listed", pins=["a"])
    cell.add_device("XR1", ("a", "a", "a"), MODEL, w=0.69, l=2.9)
    with pytest.raises(ValueError, match="twice"):
        cell.add_device("XR1", ("a", "a", "a"), MODEL, w=0.69, l=2.9)
    assert list(cell.devices) == ["XR1"]


class Counted(str):
    """A name that counts how often it is compared for equality."""

    comparisons = 0

    def __eq__(self, other):
        Counted.comparisons += 1
        return str.__eq__(self, other)

    __hash__ = str.__hash__


# A search of every port and device on each call compares about n^2 / 2 names;
# lookups by name compare almost none.
def test_ports_and_devices_are_found_by_name():
    count = 2000
    names = [Counted(f"p{index}") for index in range(count)]
    cell = Cell("many", pins=names)
    Counted.comparisons = 0
    for index, name in enumerate(names):
        cell.add_port(name, "met1", draw.box(index, 0, index + 0.5, 0.5))
        cell.add_device(Counted(f"XR{index}"), (name, name, name), MODEL, w=0.69, l=2.9)
    assert Counted.comparisons < count
    assert len(cell.ports) == count and len(cell.devices) == count
