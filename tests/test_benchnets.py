"""The bench net check: one-terminal nets, probe lines and decks it cannot read, on its own
and inside xschem/netlist.sh."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from moonlit.checks import benchnets
from moonlit.checks.benchnets import NetError, Scope

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "xschem" / "netlist.sh"
SCHEMATICS = sorted((ROOT / "xschem" / "benches").glob("*.sch"))

# The nets that each bench leaves on one terminal on purpose.
PROBES = {
    "mim": [],
    "mirrors": [],
    "pairs": [],
    "res_string": [f"t{tap}" for tap in range(1, 16)],
    "res_string_long": [f"t{tap}" for tap in range(1, 8)],
    "tgate": [],
    "gain": [],
    "supply": [],
    "loop": [],
}


def run(arguments, capsys):
    code = benchnets.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def netlist(schematic, deck, **environment):
    return subprocess.run([str(NETLIST), str(schematic), str(deck)], capture_output=True, text=True,
                          env={**os.environ, **environment})


def terminals(scope):
    return {scope.spelling[key]: len(places) for key, places in scope.terminals.items()}


# verdicts on whole decks

def test_a_misspelled_net_fails_naming_it(capsys):
    code, out = run([CASES / "nets_misspelled.spice"], capsys)
    assert code == 1
    failures = [line for line in out.splitlines() if "FAIL" in line]
    assert len(failures) == 1, out
    assert "divider.sch" in failures[0] and "net outp " in failures[0] and "c1 node 1" in failures[0]


def test_a_listed_probe_passes(capsys):
    code, out = run([CASES / "nets_probe.spice"], capsys)
    assert code == 0, out
    assert out.startswith("bench nets: pass divider.sch: 3 nets") and "probes sense" in out


def test_a_probe_of_three_terminals_fails(capsys):
    code, out = run([CASES / "nets_probe_two_terminals.spice"], capsys)
    assert code == 1
    assert "FAIL divider.sch: probe out " in out and "reaches 3 terminals" in out
    assert "probe sense" not in out


def test_a_probe_not_in_the_deck_fails(capsys):
    code, out = run([CASES / "nets_probe_stale.spice"], capsys)
    assert code == 1
    assert "probe tap " in out and "is not a net of the deck's top level" in out


def test_a_garbled_element_line_is_an_error(capsys):
    code, out = run([CASES / "nets_garbled.spice"], capsys)
    assert code == 1
    assert "ERROR" in out and "line 6" in out and "ebuf has no gain" in out


def test_a_missing_deck_is_an_error(tmp_path, capsys):
    code, out = run([tmp_path / "no_such_deck.spice"], capsys)
    assert code == 1
    assert "ERROR" in out and "no such deck" in out


def test_a_deck_without_elements_is_an_error(capsys):
    code, out = run([CASES / "nets_comments_only.spice"], capsys)
    assert code == 1
    assert "ERROR" in out and "no element line" in out


def test_the_schematic_named_in_messages(capsys):
    code, out = run([CASES / "nets_misspelled.spice", "--schematic", "xschem/benches/divider.sch"], capsys)
    assert code == 1 and "FAIL xschem/benches/divider.sch: net outp " in out


def test_ground_is_never_flagged(capsys):
    code, out = run([CASES / "nets_ground_once.spice"], capsys)
    assert code == 0, out


def test_ground_is_not_a_probe(tmp_path, capsys):
    deck = tmp_path / "bench.spice"
    deck.write_text((CASES / "nets_ground_once.spice").read_text().replace("vin in", "* probes: 0\nvin in"))
    code, out = run([deck], capsys)
    assert code == 1 and "probe 0 " in out and "is ground" in out


def test_a_port_open_inside_its_subcircuit_fails(capsys):
    code, out = run([CASES / "nets_open_port.spice"], capsys)
    assert code == 1
    assert "net c of subcircuit load_cell reaches one terminal only (port 3" in out


# counting

def test_continuations_and_calls_with_parameters_are_counted():
    scopes, schematic = benchnets.read(CASES / "nets_counted.spice")
    top, load = scopes
    assert schematic == "counted.sch"
    assert terminals(top) == {"in": 2, "out": 2, "mid": 2}
    assert load.name == "load_cell" and load.ports == ["a", "b", "c"]
    assert terminals(load) == {"a": 2, "b": 3, "c": 2}


def test_a_call_with_other_ports_than_its_subcircuit_is_an_error(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text((CASES / "nets_counted.spice").read_text().replace("xsense OUT mid 0", "xsense OUT mid"))
    with pytest.raises(NetError, match="xsense gives 2 nodes to load_cell, which has 3 ports"):
        benchnets.read(deck)


@pytest.mark.parametrize("line, nodes", [
    ("r1 a b 1k m=1", ["a", "b"]),
    ("c1 a 0 {cload}", ["a", "0"]),
    ("vin in 0 dc {0.5 * vdd} ac 0", ["in", "0"]),
    ("vin in 0", ["in", "0"]),
    ("ibias vdd n1 pulse(0 1u 0 1n 1n 5u 10u)", ["vdd", "n1"]),
    ("eout held offset in 0 1", ["held", "offset", "in", "0"]),
    ("eamp out 0 value={2*v(in)}", ["out", "0"]),
    ("gload out 0 cur = 'v(a) * 1m'", ["out", "0"]),
    ("esum out 0 poly(2) a 0 b 0 0 1 1", ["out", "0", "a", "0", "b", "0"]),
    ("fcopy out 0 vsense 2", ["out", "0"]),
    ("hsum out 0 POLY (2) va vb 0 1 1", ["out", "0"]),
    ("bsrc out 0 v={v(a) + 1}", ["out", "0"]),
    ("d1 a k diode_model area=2", ["a", "k"]),
    ("m1 d g s b nmos_model w=1 l=0.15", ["d", "g", "s", "b"]),
    ("q1 c b e npn_model", ["c", "b", "e"]),
    ("q2 c b e sub npn_model area=2", ["c", "b", "e", "sub"]),
    ("xdut in out sub_cell w=2 l={2*x}", ["in", "out"]),
    ("xdut in out sub_cell params: w=2", ["in", "out"]),
    ("xlonely sub_cell", []),
    ("k1 l1 l2 0.9", []),
    ("r2 a b 1k ; an inline comment", ["a", "b"]),
])
def test_element_nodes(line, nodes):
    words = benchnets.words_of(line, "case")
    assert benchnets.element_nodes(words, "case")[0] == nodes


@pytest.mark.parametrize("line, says", [
    ("r1 a", "r1 needs 2 nodes"),
    ("r1 a b", "r1 has no value"),
    ("eout held offset in 1", "eout has no gain"),
    ("eout held offset", "eout needs 4 nodes"),
    ("esum out 0 poly(2) a 0 b", "needs 4 control nodes"),
    ("fcopy out 0 vsense", "sensing source and a gain"),
    ("bsrc out 0 1", "needs v= or i="),
    ("m1 d g s nmos_model", "needs a model after its 4 nodes"),
    ("m1 d g s b nmos_model 2", "cannot parse"),
    ("q1 c b e mod 2", "3 or 4 nodes and a model"),
    ("xdut in {out} sub_cell", "cannot parse"),
    ("xdut in out sub_cell w=1 stray", "cannot parse"),
    ("xdut w=1", "names no subcircuit"),
    ("vin in 0 dc {vdd", "'}' is missing"),
    ("vin in 0 dc vdd}", "'}' closes nothing"),
    ("a1 in out adc_model", "letter a"),
])
def test_an_unreadable_element_is_an_error(line, says):
    with pytest.raises(NetError) as error:
        benchnets.element_nodes(benchnets.words_of(line, "case"), "case")
    assert says in str(error.value)


@pytest.mark.parametrize("text, says", [
    ("r1 a b 1k\n+ m=2\n", None),
    ("* probes: a\n+ b\n", "a continuation line that follows no statement"),
    (".control\nop\n", ".control without an .endc"),
    (".endc\n", ".endc without a .control"),
    (".subckt cell a b\nr1 a b 1k\n", ".subckt cell without an .ends"),
    (".ends\n", ".ends without a .subckt"),
    (".subckt cell a b\nr1 a b 1k\n.ends other\n", "does not close .subckt cell"),
    (".include cells.spice\n", "no included file"),
    (".include\n", "cannot parse"),
    ("**.subckt top a\n**.subckt top b\n", "a second commented .subckt line"),
    (".global vdd\n", "does not read .global"),
    ("* probes:\n", "a probe line that names no net"),
    ("* probes: a a\n", "probe a is listed twice"),
    ("* probes: {a}\n", "is not a net name"),
])
def test_deck_structure(tmp_path, text, says):
    deck = tmp_path / "bench.spice"
    deck.write_text(f"* title\nvin a 0 1\nrload a b 1k\nrback b 0 1k\n{text}")
    if says is None:
        benchnets.read(deck)
        return
    with pytest.raises(NetError) as error:
        benchnets.read(deck)
    assert says in str(error.value)


def test_nets_differ_only_in_case_are_one_net():
    scope = Scope(None)
    scope.add("OUT", ("r1", 1, 2))
    scope.add("out", ("r2", 1, 3))
    assert terminals(scope) == {"OUT": 2}


# inside netlist.sh

def test_a_misspelled_label_stops_the_netlist(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text("* an old deck\n")
    result = netlist(CASES / "bench_misspelled_net.sch", deck)
    assert result.returncode != 0
    assert "bench_misspelled_net.sch" in result.stderr and "net outp " in result.stderr
    assert not deck.exists()


def test_a_schematic_probe_line_reaches_the_deck(tmp_path):
    deck = tmp_path / "bench.spice"
    result = netlist(CASES / "bench_probe_net.sch", deck)
    assert result.returncode == 0, result.stderr
    assert "* probes: sense" in deck.read_text().splitlines()
    assert "probes sense" in result.stdout


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_every_bench_netlists_with_its_probe_list(tmp_path, schematic, capsys):
    deck = tmp_path / f"{schematic.stem}.spice"
    result = netlist(schematic, deck)
    assert result.returncode == 0, f"{result.stdout}\n{result.stderr}"
    scopes, _ = benchnets.read(deck)
    assert [name for name, _ in scopes[0].probes.values()] == PROBES[schematic.stem]
    assert benchnets.check(scopes)[0] == []


def test_netlisting_without_the_venv_fails(tmp_path):
    copy = tmp_path / "xschem" / "netlist.sh"
    copy.parent.mkdir()
    shutil.copy(NETLIST, copy)
    deck = tmp_path / "bench.spice"
    result = subprocess.run([str(copy), str(SCHEMATICS[0]), str(deck)], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"no {tmp_path}/.venv/bin/python" in result.stderr and "run make first" in result.stderr
    assert not deck.exists()


# An included file is read in where it stands: its subcircuits' ports count for the calls,
# its own open pins are the generated cells' and are not judged, and an element at its top
# level is refused, because the deck's nets would then depend on it.
def included_deck(tmp_path, included, calls="xcell a b cell\n"):
    (tmp_path / "cells.spice").write_text(included)
    deck = tmp_path / "bench.spice"
    deck.write_text(f"* title\nvin a 0 1\nrback b 0 1k\n{calls}.include cells.spice\n")
    return deck


def test_an_included_cell_with_an_open_pin_is_not_judged(tmp_path):
    deck = included_deck(tmp_path, "* cells\n.subckt cell p q unused\nr1 p q 1k\n.ends\n",
                         calls="xcell a b c cell\n* probes: c\n")
    problems, _, _ = benchnets.check(benchnets.read(deck)[0])
    assert problems == []


def test_a_call_against_an_included_cell_is_counted(tmp_path):
    deck = included_deck(tmp_path, "* cells\n.subckt cell p q r\nr1 p q 1k\nr2 q r 1k\n.ends\n")
    with pytest.raises(NetError, match="gives 2 nodes to cell, which has 3 ports"):
        benchnets.read(deck)


def test_an_element_at_the_top_of_an_included_file_is_refused(tmp_path):
    deck = included_deck(tmp_path, "* cells\nrstray a 0 1meg\n")
    with pytest.raises(NetError, match="an element at the top of an included file"):
        benchnets.read(deck)


def test_a_file_that_includes_itself_is_refused(tmp_path):
    deck = included_deck(tmp_path, "* cells\n.include cells.spice\n")
    with pytest.raises(NetError, match="includes itself"):
        benchnets.read(deck)


# A block netlisted on its own has its .subckt line commented out by xschem, and its pins
# are the top level's ports, each one terminal, also where the line is continued.
def test_the_commented_subckt_line_names_ports(tmp_path):
    deck = tmp_path / "block.spice"
    deck.write_text("** sch_path: block.sch\n**.subckt block in out\n*+ VSS\nr1 in out 1k\nr2 out VSS 1k\n")
    problems, _, _ = benchnets.check(benchnets.read(deck)[0])
    assert problems == []
    deck.write_text("** sch_path: block.sch\n**.subckt block in out\nr1 in out 1k\nr2 out VSS 1k\n")
    problems, _, _ = benchnets.check(benchnets.read(deck)[0])
    assert any("net VSS" in problem for problem in problems)
