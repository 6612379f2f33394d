import pytest

from moonlit import draw
from moonlit.cell import Cell


def test_cell_without_ports_writes_no_spice(tmp_path):
    cell = Cell("bare")
    cell.add_device("XR1", ("a", "b", "VSS"), "sky130_fd_pr__res_xhigh_po_0p69", w=0.69, l=2.9)
    path = tmp_path / "bare.spice"
    with pytest.raises(ValueError, match="no ports"):
        cell.write_spice(path)
    assert not path.exists()


def test_port_placed_twice_is_refused():
    cell = Cell("twice")
    cell.add_port("a", "met1", draw.box(0, 0, 1, 1))
    with pytest.raises(ValueError, match="twice"):
        cell.add_port("a", "met1", draw.box(2, 0, 3, 1))
    assert [port.name for port in cell.ports] == ["a"]
