import importlib.util
from pathlib import Path

import pytest
from conftest import library

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tgate_crossings.py"
BENCH = ROOT / "build" / "benches" / "tgate.spice"
spec = importlib.util.spec_from_file_location("tgate_crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SLOW = (("ss", -40, 1.62), 270.4, 0.0016)
LEAKY = (("ff", 105, 1.62), 2.2, 0.0070)
TYPICAL = (("tt", 27, 1.8), 3.6, 0.0019)


# the deck of one crossing

def test_deck_is_the_bench_with_the_crossing_after_its_title(tmp_path):
    assert BENCH.is_file(), f"{BENCH} is missing; run make first"
    bench = BENCH.read_text()
    netlist = tmp_path / "tgate_mux.spice"
    library = tmp_path / "sky130.lib.spice"
    lines = crossings.deck(bench, ("sf", -40, 1.98), library, netlist).splitlines()
    title, *rest = bench.splitlines()
    assert lines[:5] == [title, f".lib {library} sf", ".temp -40", ".param vdd=1.98",
                         f".include {netlist}"]
    assert lines[5:] == rest


def test_deck_of_an_empty_bench_is_refused():
    with pytest.raises(RuntimeError, match="nothing after its title"):
        crossings.deck("* a title alone\n", ("tt", 27, 1.8), Path("models"), Path("cell"))


def test_bench_is_the_netlisted_deck():
    assert crossings.BENCH == BENCH


def test_missing_bench_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "BENCH", tmp_path / "tgate.spice")
    with pytest.raises(RuntimeError, match="run make first"):
        crossings.inputs()


def test_missing_netlist_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "NETLIST", tmp_path / "tgate_mux.spice")
    with pytest.raises(RuntimeError, match="run make first"):
        crossings.inputs()


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        crossings.inputs()


# One crossing through ngspice, at both supplies: the deck runs and its supply
# reaches the gate, whose Ron falls as the drive rises.
def test_supply_reaches_the_gate(tmp_path):
    netlist = ROOT / "build" / "netlist" / "tgate_mux.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    assert BENCH.is_file(), f"{BENCH} is missing; run make first"
    bench = BENCH.read_text()
    _, low_supply, _ = crossings.run(("tt", 27, 1.62), library(), netlist, bench, tmp_path)
    _, high_supply, _ = crossings.run(("tt", 27, 1.98), library(), netlist, bench, tmp_path)
    assert low_supply > 2 * high_supply


# reading ngspice's output

def test_parse_reads_both_figures():
    assert crossings.parse("x\nron_max_kohm = 270.4\nleak_na = 0.007\n", "run") == (270.4, 0.007)


@pytest.mark.parametrize("output, reason", [
    ("ron_max_kohm = 270.4\n", "no leak_na"),
    ("", "no leak_na, ron_max_kohm"),
    ("ron_max_kohm = \nleak_na = 0.007\n", "not a number"),
    ("ron_max_kohm = nan-ish\nleak_na = 0.007\n", "not a number"),
    ("ron_max_kohm = nan\nleak_na = 0.007\n", "not a finite number"),
    ("ron_max_kohm = 1\nron_max_kohm = 2\nleak_na = 0.007\n", "printed twice"),
])
def test_parse_refuses_garbled_output(output, reason):
    with pytest.raises(RuntimeError, match=reason):
        crossings.parse(output, "run")


# the summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_worst_crossing_of_each_figure(order):
    lines = crossings.summary([SLOW, TYPICAL, LEAKY][::order]).splitlines()
    assert lines[-2] == "worst ron_max_kohm = 270.40 at ss, -40 C, 1.62 V"
    assert lines[-1] == "worst leak_na = 0.0070 at ff, 105 C, 1.62 V"
    assert len(lines) == 1 + 3 + 2


def test_summary_of_nothing_is_an_error():
    with pytest.raises(RuntimeError, match="no crossing"):
        crossings.summary([])
