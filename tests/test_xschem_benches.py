"""The xschem testbenches: netlisting, the decks' form, and each measurement against a known
answer from a cell wrapped with a planted offset or extra current."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import instances, library

from moonlit import build

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "xschem" / "netlist.sh"
EVERY_BENCH = sorted((ROOT / "xschem" / "benches").glob("*.sch"))
# The reference's own benches place its blocks, not the library's cells; tests/test_vref_schematic.py
# holds them.
REFERENCE = {"gain", "supply", "loop"}
SCHEMATICS = [path for path in EVERY_BENCH if path.stem not in REFERENCE]

# The devices under test of each bench, each placed exactly once.
DEVICES = {
    "pairs": ["npair_w4_l0p5", "npair_w2_l1", "npair_w2_l2_cross",
              "ppair_w4_l0p5", "ppair_w2_l1", "ppair_w2_l2_cross"],
    "mirrors": ["nmirror_w2_l1_1to1", "nmirror_w2_l1_1to2to4", "nmirror_w1_l8_cross",
                "pmirror_w2_l1_1to1", "pmirror_w2_l1_1to2to4", "pmirror_w1_l8_cross"],
    "mim": ["mim_miller_w15p7_c4", "mim_miller_w15p7_c4_d0", "mim_pair_w8_c4_4", "mim_binary_w5_c1_2_4"],
    "res_string": ["res_string_16_l2p9"],
    "res_string_long": ["res_string_8_l5p8"],
    "tgate": ["tgate_mux"],
}

# The pair and mirror symbols, each shared by nfet and pfet cells, name the body pin
# "body" whatever the cell calls it; a symbol without a "body" pin keeps the cell's names.
BODY = {"VSS", "well"}


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in build.cells()}


def netlist(schematic, deck, **environment):
    return subprocess.run([str(NETLIST), str(schematic), str(deck)], capture_output=True, text=True,
                          env={**os.environ, **environment})


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Every bench netlisted afresh into a folder of its own."""
    folder = tmp_path_factory.mktemp("benches")
    netlisted = {}
    for schematic in SCHEMATICS:
        deck = folder / f"{schematic.stem}.spice"
        result = netlist(schematic, deck)
        assert result.returncode == 0, f"{schematic.name} did not netlist:\n{result.stdout}\n{result.stderr}"
        netlisted[schematic.stem] = deck
    return netlisted


def test_every_bench_is_known():
    assert SCHEMATICS, "no schematic in xschem/benches"
    assert sorted(path.stem for path in EVERY_BENCH) == sorted([*DEVICES, *REFERENCE])


@pytest.mark.parametrize("bench", sorted(DEVICES))
def test_deck_has_a_title_its_devices_and_no_models(bench, decks, cells):
    lines = decks[bench].read_text().splitlines()
    assert lines and lines[0].startswith("*") and lines[0].strip("* "), f"{bench}: no title line"

    found = instances(decks[bench], cells)
    assert sorted(cell for cell, _ in found) == sorted(DEVICES[bench])
    for cell, nodes in found:
        assert len(nodes) == len(cells[cell].pins), f"{bench}: {cell} has {len(nodes)} nodes"
    strangers = [line for line in lines if line.split() and line[0] in "xX" and line.split()[-1] not in cells]
    assert not strangers, f"{bench}: instance lines of no built cell: {strangers}"

    models = [line for line in lines if re.match(r"\s*\.(inc|include|lib)\b", line, re.IGNORECASE)]
    assert not models, f"{bench}: the deck brings its own models: {models}"


def declared(pins, symbol_pins):
    """The cell's pins as a symbol with `symbol_pins` must name them."""
    if "body" not in symbol_pins:
        return list(pins)
    return ["body" if pin in BODY else pin for pin in pins]


def symbol_pins(symbol):
    """The pins of a project symbol in the order of its netlist line."""
    text = (ROOT / "xschem" / symbol).read_text()
    form = re.search(r'^format="([^"]*)"', text, re.MULTILINE)
    assert form, f"{symbol} has no format"
    words = form.group(1).split()
    assert words[0] == "@name" and words[-1] == "@cell", f"{symbol}: {form.group(1)}"
    return [word.removeprefix("@@") for word in words[1:-1]]


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_symbols_follow_the_declared_pins(schematic, cells):
    placed = re.findall(r"^C \{(\w+\.sym)\} \S+ \S+ \S+ \S+ \{name=\S+ cell=(\w+)\}", schematic.read_text(),
                        re.MULTILINE)
    assert sorted(cell for _, cell in placed) == sorted(DEVICES[schematic.stem])
    for symbol, cell in placed:
        pins = symbol_pins(symbol)
        assert pins == declared(cells[cell].pins, pins), f"{schematic.name}: {cell} on {symbol}"


def test_a_symbol_in_another_order_is_caught(cells):
    pins = symbol_pins("mirror_2out.sym")
    assert pins != declared(cells["npair_w4_l0p5"].pins, pins)


# A symbol of the cell's own pin names must not pass for another cell, nor with two
# pins swapped.
@pytest.mark.parametrize("symbol, cell, swap", [
    ("res_string_8.sym", "res_string_16_l2p9", None),
    ("tgate.sym", "tgate_mux_inv", None),
    ("tgate.sym", "tgate_mux", ("en", "en_b")),
    ("res_string_16.sym", "res_string_16_l2p9", ("t16", "VSS")),
])
def test_a_symbol_with_other_pins_is_caught(cells, symbol, cell, swap):
    pins = symbol_pins(symbol)
    if swap:
        first, second = pins.index(swap[0]), pins.index(swap[1])
        pins[first], pins[second] = pins[second], pins[first]
    assert pins != declared(cells[cell].pins, pins)


# Each broken schematic must stop the netlist and leave no deck behind, not even an old one.
@pytest.mark.parametrize("case, says", [
    ("bench_missing_symbol.sch", "IS MISSING"),
    ("bench_open_pin.sch", "a net without a label"),
    ("bench_garbled.sch", "malformed"),
    ("no_such_bench.sch", "no schematic"),
])
def test_a_broken_schematic_fails(tmp_path, case, says):
    deck = tmp_path / "bench.spice"
    deck.write_text("* an old deck\n")
    result = netlist(CASES / case, deck)
    assert result.returncode != 0
    assert says in result.stderr
    assert not deck.exists()


def test_netlisting_without_the_kit_fails(tmp_path):
    deck = tmp_path / "bench.spice"
    result = netlist(SCHEMATICS[0], deck, PDK_ROOT="")
    assert result.returncode != 0 and "PDK_ROOT" in result.stderr
    assert not deck.exists()


def test_netlisting_without_xschem_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname"):
        (tools / tool).symlink_to(shutil.which(tool))
    deck = tmp_path / "bench.spice"
    result = netlist(SCHEMATICS[0], deck, PATH=str(tools))
    assert result.returncode != 0 and "xschem is not on PATH" in result.stderr
    assert not deck.exists()


def figures(output):
    """Every 'name = number' line of an ngspice run; a name without a number is left out."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S*)\s*$", output, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def wrapped(cells, names, wrapper):
    """The netlists of `names`, each real cell renamed NAME_core where `wrapper` takes its name."""
    taken = re.findall(r"^\.subckt (\w+) (.*)$", wrapper, re.MULTILINE | re.IGNORECASE)
    for name, ports in taken:
        assert ports.split() == cells[name].pins, f"the wrapper of {name} has other ports"
    texts = []
    for name in names:
        text = cells[name].spice()
        if name in dict(taken):
            text = re.sub(rf"^(\.(subckt|ends)) {name}\b", rf"\1 {name}_core", text, flags=re.MULTILINE | re.IGNORECASE)
        texts.append(text)
    return "\n".join(texts + [wrapper])


def simulate(folder, deck, netlists, parameters):
    """Runs the bench at tt, 27 C and 1.8 V with one ngspice thread; returns its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir()
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    title, rest = deck.read_text().split("\n", 1)
    settings = "\n".join(f".param {name}={value}" for name, value in parameters.items())
    (folder / "run.spice").write_text(f"{title}\n.lib {library()} tt\n.temp 27\n.param vdd=1.8\n{settings}\n"
                                      f"{netlists}\n{rest}")
    result = subprocess.run([ngspice, "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"ngspice failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    return figures(result.stdout), result.stdout


# The offset is v(g2) - v(g1) at equal drain currents, so a source of +3 mV from g1 to the
# gate of side 1 reads +3 mV for either kind. The other shifts are off the sweep's 0.05 mV
# grid, of the other sign, near the sweep's 30 mV end and just past it.
@pytest.mark.parametrize("shift_n, shift_p", [(3.0, 3.0), (-7.31, 29.47), (31.0, -31.0)])
def test_pair_offset_reads_a_planted_shift(tmp_path, decks, cells, shift_n, shift_p):
    wrapper = (CASES / "pair_shift.spice").read_text()
    netlists = wrapped(cells, DEVICES["pairs"], wrapper)
    found, output = simulate(tmp_path / "run", decks["pairs"], netlists,
                             {"shift_n": f"{shift_n}m", "shift_p": f"{shift_p}m"})
    for cell, shift in (("npair_w4_l0p5", shift_n), ("ppair_w4_l0p5", shift_p)):
        name = f"{cell}_offset_mv"
        if abs(shift) < 30:
            assert found.get(name) == pytest.approx(shift, abs=0.1), f"{name}\n{output}"
        else:
            assert name not in found, f"{name} read {found.get(name)} beyond the sweep"
    for cell in ("npair_w2_l1", "npair_w2_l2_cross", "ppair_w2_l1", "ppair_w2_l2_cross"):
        assert found.get(f"{cell}_offset_mv") == pytest.approx(0, abs=0.1), cell


# A current-controlled source adds a known fraction of an output's own current at that
# output: +1 % of I2 into the nfet mirror's d2 and of I1 out of the pfet mirror's d1 must read
# +1 %, and -2 % and +0.5 % must read so, while the other outputs stay at 0.
@pytest.mark.parametrize("extra_n, extra_p", [(1.0, 1.0), (-2.0, 0.5)])
def test_mirror_error_reads_a_planted_current(tmp_path, decks, cells, extra_n, extra_p):
    wrapper = (CASES / "mirror_extra.spice").read_text()
    netlists = wrapped(cells, DEVICES["mirrors"], wrapper)
    found, output = simulate(tmp_path / "run", decks["mirrors"], netlists,
                             {"extra_n": extra_n / 100, "extra_p": extra_p / 100})
    expected = {name: 0.0 for name in ("nmirror_w2_l1_1to1_err1_pct", "nmirror_w2_l1_1to2to4_err1_pct",
                                       "nmirror_w1_l8_cross_err1_pct", "pmirror_w2_l1_1to1_err1_pct",
                                       "pmirror_w2_l1_1to2to4_err1_pct", "pmirror_w2_l1_1to2to4_err2_pct")}
    expected["nmirror_w2_l1_1to2to4_err2_pct"] = extra_n
    expected["pmirror_w1_l8_cross_err1_pct"] = extra_p
    assert set(found) == set(expected), output
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.05), name
