"""The tgate testbench's own measurements, on stand-ins whose answers are known and on the gate's netlist."""

import shutil
from pathlib import Path

import pytest
from conftest import figure, library

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "build" / "benches" / "tgate.spice"
VDD = 1.8


def run_bench(tmp_path, stand_in):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "spiceinit", run / ".spiceinit")
    assert BENCH.is_file(), f"{BENCH} is missing; run make first"
    deck = BENCH.read_text()
    title, rest = deck.split("\n", 1)
    (run / "run.spice").write_text(f"{title}\n.param vdd={VDD}\n{stand_in}\n{rest}")
    return figure(run, "ron_max_kohm"), figure(run, "leak_na")


# Ron rises with the input in one stand-in and falls in the other: the bench must
# report the greatest, at the high end of the sweep in the first and the low end in the second.
@pytest.mark.parametrize("resistance, expected", [
    ("1k * (1 + v(in))", 1.0 * (1 + 0.75 * VDD)),
    ("1k * (3 - v(in))", 1.0 * (3 - 0.25 * VDD)),
])
def test_worst_ron_is_the_greatest_over_the_sweep(tmp_path, resistance, expected):
    stand_in = (".subckt tgate_mux in out en en_b vdd vss\n"
                f"b1 in out i = v(in, out) / ({resistance})\n"
                ".ends tgate_mux")
    ron, _ = run_bench(tmp_path, stand_in)
    assert ron == pytest.approx(expected, rel=1e-3)


# A diode leaks far more forward than reverse: whichever way round it is drawn,
# the bench must report its forward current at 0.5 VDD.
@pytest.mark.parametrize("anode, cathode", [("in", "out"), ("out", "in")])
def test_leakage_is_the_greater_of_both_directions(tmp_path, anode, cathode):
    stand_in = (".model leaky d is=1e-24\n"
                ".subckt tgate_mux in out en en_b vdd vss\n"
                f"d1 {anode} {cathode} leaky\n"
                "r1 in out 1e12\n"
                ".ends tgate_mux")
    _, leak = run_bench(tmp_path, stand_in)
    forward = 1e-24 * 1e9 * (2.718281828 ** (0.5 * VDD / 0.025865) - 1)
    assert leak == pytest.approx(forward, rel=0.05)


# With ngspice's default gmin each junction of the off gate would conduct about
# 1 pA, and the bench would read 0.0016 nA or more at tt whatever the devices leak.
def test_leakage_at_tt_is_the_devices_and_not_gmin(tmp_path):
    netlist = ROOT / "build" / "netlist" / "tgate_mux.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    _, leak = run_bench(tmp_path, f".lib {library()} tt\n{netlist.read_text()}")
    assert 0 < leak < 0.0005
