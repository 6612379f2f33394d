"""The testbenches connect each cell by position: every instance line must meet the
cell's declared pins in their order."""

from pathlib import Path

import pytest
from conftest import instances
from test_bias import PORTS as BIAS_CORE_PORTS

from moonlit import build
from moonlit.primitives import resistor_array

ROOT = Path(__file__).resolve().parent.parent
# The wrappers of the xschem benches' tests place a renamed real cell (NAME_core), and
# those tests hold their ports to the cell's; the MIM bench's stand-ins place no cell.
WRAPPERS = {"pair_shift.spice", "mirror_extra.spice", "mim_known.spice"}
# The netlisted benches whose nets carry the names of the cell's pins, held to the
# pins' order node by node like the decks of the tests.
NAMED = ["res_string", "res_string_long", "tgate"]
# The nets_* decks are inputs of the bench net check and place no cell of ours.
DECKS = [ROOT / "build" / "benches" / f"{name}.spice" for name in NAMED] + sorted(
    path for path in (ROOT / "tests" / "cases").glob("*.spice")
    if path.name not in WRAPPERS and not path.name.startswith("nets_"))
# The reference's benches place its blocks; tests/test_vref_schematic.py holds their pins.
SCHEMATICS = sorted(path for path in (ROOT / "xschem" / "benches").glob("*.sch")
                    if path.stem not in ("gain", "supply", "loop"))

# Pins that a deck ties to another net than its own name, by cell.
TIED = {
    "res_string_16_l2p9": {"t0": "0", "VSS": "0"},
    "res_string_8_l5p8": {"t0": "0", "VSS": "0"},
    "tgate_mux": {"VSS": "0"},
    "res_hand": {"t0": "0", "VSS": "0"},
    "bias_core": {"vss": "0"},
}


@pytest.fixture(scope="module")
def pins():
    # the hand check's deck places a 4-unit string that its test builds, and the bias
    # core's deck the subcircuit that its test writes
    return {"res_hand": resistor_array.pins(4, "string"), "bias_core": BIAS_CORE_PORTS,
            **{cell.name: cell.pins for cell in build.cells()}}


def expected_nodes(cell, pins):
    return [TIED.get(cell, {}).get(pin, pin.lower()) for pin in pins]


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_instance_lines_follow_declared_pins(deck, pins):
    assert deck.is_file(), f"{deck} is missing; run make first"
    found = instances(deck, pins)
    assert found, f"{deck.name} places no built cell"
    for cell, nodes in found:
        assert [node.lower() for node in nodes] == expected_nodes(cell, pins[cell]), f"{deck.name}: {cell}"


# The check itself: a swapped pair of nodes and a missing node must fail.
@pytest.mark.parametrize("line", [
    "xdut in out en_b en vdd 0 tgate_mux",
    "xdut in out en en_b vdd tgate_mux",
    "xdut 0 t2 t1 t3 t4 t5 t6 t7 t8 0 res_string_8_l5p8",
])
def test_a_wrong_instance_line_is_caught(tmp_path, pins, line):
    deck = tmp_path / "wrong.spice"
    deck.write_text(f"* wrong order\n{line}\n.end\n")
    (cell, nodes), = instances(deck, pins)
    assert [node.lower() for node in nodes] != expected_nodes(cell, pins[cell])


# A netlisted xschem bench names its own nets, so only the count of nodes can be held
# to the cell's declared pins; the symbols' pin order is checked in test_xschem_benches.
@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_netlisted_bench_lines_have_every_declared_pin(schematic, pins):
    deck = ROOT / "build" / "benches" / f"{schematic.stem}.spice"
    assert deck.is_file(), f"{deck} is missing; run make first"
    found = instances(deck, pins)
    assert found, f"{deck.name} places no built cell"
    for cell, nodes in found:
        assert len(nodes) == len(pins[cell]), f"{deck.name}: {cell} has {len(nodes)} nodes for {len(pins[cell])} pins"


def test_a_bench_line_short_of_a_node_is_caught(tmp_path, pins):
    deck = tmp_path / "short.spice"
    deck.write_text("* one node short\nxdut n1_d1 n1_d2 cmn g2n 0 npair_w4_l0p5\n.end\n")
    (cell, nodes), = instances(deck, pins)
    assert len(nodes) != len(pins[cell])
