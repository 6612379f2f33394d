"""The second simulation of the bias and buffers: its netlist, Tian's probe, the figures it
reads, and the hand loop model against it at one hot corner (finding L17)."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from moonlit.vref import flatsim, margins, sizing
from moonlit.vref.corners import corners
from moonlit.vref.sizes import Mos

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vref.toml"
# The hand loop model must hold within this of the simulated phase margin
MODEL_TOLERANCE = 2.0


# Tian's probe against the hand calculation of a simple loop: an amplifier of gain A with output
# resistance Ro drives an input resistance Ri, so the loop gain is A Ri / (Ri + Ro).

def probe_runs(gain, ro, ri):
    """What the two runs of the probe read on that loop, with x the amplifier's output."""
    # voltage run: v(y) - v(x) = 1 and v(x) = -A v(y) - Ro v(y) / Ri
    vy = 1 / (1 + gain + ro / ri)
    vx = vy - 1
    # current run: 1 A into the joined node, which sits at v
    v = 1 / ((1 + gain) / ro + 1 / ri)
    into_y = v / ri
    return vx, vy, -into_y


@pytest.mark.parametrize("gain, ro, ri", [(1000.0, 10e3, 1e6), (50.0, 1e6, 10e3), (5.0, 1e3, 1e3),
                                          (1000 / complex(1, 3), 20e3, 200e3)])
def test_tian_equals_the_hand_loop_gain(gain, ro, ri):
    vx, vy, probe = probe_runs(gain, ro, ri)
    assert flatsim.tian(vx, vy, probe) == pytest.approx(gain * ri / (ri + ro), rel=1e-9)


def test_tian_tells_the_two_sides_apart():
    # swapping which side is driven gives another figure, so a probe put in backwards shows
    vx, vy, probe = probe_runs(1000.0, 1e6, 10e3)
    assert abs(flatsim.tian(vx, vy, probe) - 1000 * 10e3 / (10e3 + 1e6)) < 1e-6
    assert abs(flatsim.tian(vy, vx, probe) - 1000 * 10e3 / (10e3 + 1e6)) > 1


# The margin read off a sampled loop gain

def sampled(poles, gain=1000.0):
    frequency = np.logspace(0, 9, 1801)
    value = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return frequency, value


def hand_two_poles(gain, first, second):
    crossover = None
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / abs(complex(1, middle / first)) / abs(complex(1, middle / second))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


@pytest.mark.parametrize("first, second", [(1e3, 3e6), (1e3, 1e6), (100.0, 50e3)])
def test_margin_of_two_poles_against_the_hand_value(first, second):
    crossover, phase = flatsim.margin(*sampled((first, second)))
    hand_crossover, hand_phase = hand_two_poles(1000.0, first, second)
    assert crossover == pytest.approx(hand_crossover, rel=0.01)
    assert phase == pytest.approx(hand_phase, abs=0.2)


def test_margin_refuses_a_loop_below_one_at_the_start():
    with pytest.raises(RuntimeError, match="not above one"):
        flatsim.margin(*sampled((1e3,), gain=0.5))


def test_margin_refuses_a_loop_that_never_falls_to_one():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(RuntimeError, match="never falls"):
        flatsim.margin(frequency, 1000 * np.ones(50, dtype=complex))


# Reading ngspice's files

def test_complex_columns_read_pairs_of_real_and_imaginary(tmp_path):
    path = tmp_path / "voltage.txt"
    path.write_text(" 1e1 1 2 1e1 3 4\n 1e2 5 6 1e2 7 8\n")
    frequency, (first, second) = flatsim.complex_columns(path, 2)
    assert list(frequency) == [10, 100]
    assert list(first) == [1 + 2j, 5 + 6j]
    assert list(second) == [3 + 4j, 7 + 8j]


@pytest.mark.parametrize("text, message", [(" 1e1 1 2 1e1 3\n 1e2 5 6 1e2 7 8\n", "fields"),
                                           (" 1e1 1 x 1e1 3 4\n 1e2 5 6 1e2 7 8\n", "not a number"),
                                           (" 1e1 1 2 1e1 3 4\n", "fewer than two")])
def test_complex_columns_refuse_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "voltage.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        flatsim.complex_columns(path, 2)


def test_complex_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no"):
        flatsim.complex_columns(tmp_path / "voltage.txt", 2)


# Settling read off a waveform

def test_settling_of_an_exponential_against_the_hand_value():
    time = np.linspace(0, 100e-6, 200001)
    constant = 2e-6
    value = np.where(time < 10e-6, 0.0, 0.5 * (1 - np.exp(-(time - 10e-6) / constant)))
    settled, final = flatsim.settling_times(time, value, 10e-6, 100e-6)
    assert final == pytest.approx(0.5, abs=1e-9)
    assert settled == pytest.approx(constant * math.log(0.5 / flatsim.SETTLE_BAND), rel=1e-3)


def test_settling_refuses_an_output_still_moving_at_the_end():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time < 99.95e-6, time * 1e3, 1.0)
    with pytest.raises(RuntimeError, match="still outside"):
        flatsim.settling_times(time, value, 0.0, 100e-6)


# The netlist

def small_design():
    device = Mos("nfet", 2.0, 4.0, 2)
    pfet = Mos("pfet", 2.0, 4.0, 3)
    bias = {name: (pfet if name.endswith("_p") or name in ("start_hold", "start_set") else device)
            for name in ("core_p", "core_n", "core_nk", "out_p", "start_inject", "start_enable", "start_reset",
                         "start_hold", "start_set", "start_inverter_n", "start_inverter_p", "pd_n", "pd_p",
                         "inverter_n", "inverter_p")}
    names_p = ("bias_n", "branch_p", "bias_p", "branch_cp", "bias_cp", "branch_cn", "bias_cn", "tail", "input",
               "source", "cascode_p", "cascode_n", "mirror_n", "stage", "sink", "pd_n", "pd_p", "pd_out",
               "inverter_n", "inverter_p")
    names_n = ("bias_n", "branch_p", "bias_p", "tail", "input", "mirror_n", "stage", "load", "pd_n", "pd_p",
               "pd_out", "inverter_n", "inverter_p")
    return flatsim.Design(bias=bias, buffer_p={name: device for name in names_p},
                          buffer_n={name: device for name in names_n},
                          segments=[116, 13, 11, 10, 9, 8, 7, 6, 104, 6, 7, 8, 9, 10, 11, 13, 116],
                          unit_width=0.69, unit_length=2.9, bias_units=81, hold_series=6,
                          cc_units={"p": 6, "n": 5}, rz_units={"p": 12, "n": 9}, mim_side=10.0,
                          switch_n=Mos("nfet", 4.0, 0.5, 3), switch_p=Mos("pfet", 4.0, 0.5, 10))


def test_the_netlist_holds_every_finger_and_unit():
    design = small_design()
    text = flatsim.circuit(design)
    stems = flatsim.devices_of(text)
    assert stems["p_input_a"] == (flatsim.NFET, 2) and stems["p_input_b"] == (flatsim.NFET, 2)
    assert stems["b_core_p"] == (flatsim.PFET, 3)
    assert [f"b_start_hold{index}" in stems for index in range(1, 7)] == [True] * 6
    resistors = [line for line in text.splitlines() if flatsim.RESISTOR in line]
    assert len(resistors) == sum(design.segments) + 81 + 12 + 9
    capacitors = [line for line in text.splitlines() if flatsim.MIM in line]
    assert len(capacitors) == 6 + 5
    assert " m=" not in text


def test_the_taps_sit_at_the_segment_boundaries():
    taps = flatsim.tap_nodes([116, 13, 11, 10, 9, 8, 7, 6, 104, 6, 7, 8, 9, 10, 11, 13, 116])
    assert taps[116] == "p0" and taps[116 + 13] == "p1"
    assert taps[116 + 13 + 11 + 10 + 9 + 8 + 7 + 6] == "p7"
    assert taps[464 - 116] == "n0" and taps[464 - 116 - 13] == "n1"
    assert len(taps) == 16


def test_scaled_length_scales_the_body_only():
    assert flatsim.scaled_length(2.9, 1.0) == pytest.approx(2.9)
    body = 2.9 - flatsim.LENGTH_OFFSET
    assert flatsim.scaled_length(2.9, 0.8) - flatsim.LENGTH_OFFSET == pytest.approx(0.8 * body)


# The least headroom of an operating point

def op_of(*margins_and_stems):
    devices = {}
    for vds, stem in margins_and_stems:
        devices[stem] = {"vds": vds, "id": 1e-9, "gm": 1e-7}
    return {"devices": devices}


def test_least_headroom_picks_the_least_in_both_orders():
    corner = corners()[0]
    first = op_of((0.3, "p_tail"), (0.2, "n_tail"))
    second = op_of((0.2, "n_tail"), (0.3, "p_tail"))
    assert flatsim.least_headroom(first, corner)[1] == "n_tail"
    assert flatsim.least_headroom(second, corner)[1] == "n_tail"


def test_least_headroom_leaves_out_logic_and_refuses_nothing_judged():
    corner = corners()[0]
    assert flatsim.least_headroom(op_of((0.0, "p_pd_out"), (0.3, "p_tail")), corner)[1] == "p_tail"
    with pytest.raises(RuntimeError, match="no judged device"):
        flatsim.least_headroom(op_of((0.1, "b_start_set")), corner)


# The figures file

def test_figures_file_round_trip(tmp_path):
    rows = [("loop", "tt_27C_1v80", "simulated", 7, "phase_margin_vrefp", 61.25, "")]
    flatsim.write_figures(tmp_path / "figures.csv", rows, "sizes text", "abc1234")
    commit, found = flatsim.read_figures(tmp_path / "figures.csv", "sizes text")
    assert commit == "abc1234"
    assert found == [("loop", "tt_27C_1v80", "simulated", "7", "phase_margin_vrefp", 61.25, "")]


def test_figures_file_refuses_other_sizes(tmp_path):
    flatsim.write_figures(tmp_path / "figures.csv", [], "sizes text", "abc1234")
    with pytest.raises(RuntimeError, match="other sizes"):
        flatsim.read_figures(tmp_path / "figures.csv", "other sizes text")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# generated", "# written"), "generator line"),
    (lambda text: text.replace("analysis,", "kind,"), "header"),
    (lambda text: text.replace("61.25", "sixty"), "not a number"),
    (lambda text: text.replace(",61.25,", ",61.25,,"), "fields"),
    (lambda text: text.replace("61.25", "nan"), "not finite"),
])
def test_figures_file_refuses_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "figures.csv"
    flatsim.write_figures(path, [("loop", "tt_27C_1v80", "simulated", 7, "phase_margin_vrefp", 61.25, "")],
                          "sizes text", "abc1234")
    path.write_text(change(path.read_text()))
    with pytest.raises(RuntimeError, match=message):
        flatsim.read_figures(path)


def test_figures_file_refuses_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="no simulated figures"):
        flatsim.read_figures(tmp_path / "figures.csv")


# The hand loop model against the second simulation at one hot corner

@pytest.mark.xdist_group("flatsim")
def test_hand_loop_model_holds_within_two_degrees_at_a_hot_corner(tmp_path):
    corner = {corner.name: corner for corner in corners()}["ff_105C_1v98_rclow"]
    design = flatsim.from_sizes(SIZES)
    counts = sizing.load_counts(SIZES)
    simulated = flatsim.run_loop(design, corner, 7, tmp_path / "loop")
    for side in ("p", "n"):
        crossover, phase = simulated[side]
        hand_crossover, hand_phase = margins.margin_at(counts, side, corner.as_simulated(), 7)
        assert abs(hand_phase - phase) <= MODEL_TOLERANCE, (side, hand_phase, phase)
        assert hand_crossover == pytest.approx(crossover, rel=0.15)


# The figures stay in force when only the multiplexer's or decoder's sizes change, which
# the flat netlist stands in for, and fall when a table that it reads changes.
SIZES_TEXT = "[ladder]\nsegments = [1, 2]\n\n[buffer_p]\nsink = 36\n\n[mux]\ntgate = 1\n\n[decoder]\nnor_p = 2\n"


@pytest.mark.parametrize("changed, in_force", [
    (SIZES_TEXT.replace("tgate = 1", "tgate = 2"), True),
    (SIZES_TEXT.replace("nor_p = 2", "nor_p = 3"), True),
    (SIZES_TEXT.split("\n[mux]")[0] + "\n", True),
    (SIZES_TEXT.replace("sink = 36", "sink = 35"), False),
    (SIZES_TEXT.replace("segments = [1, 2]", "segments = [2, 1]"), False),
])
def test_figures_follow_only_the_tables_that_the_flat_netlist_reads(tmp_path, changed, in_force):
    flatsim.write_figures(tmp_path / "figures.csv", [], SIZES_TEXT, "abc1234")
    if in_force:
        flatsim.read_figures(tmp_path / "figures.csv", changed)
    else:
        with pytest.raises(RuntimeError, match="other sizes"):
            flatsim.read_figures(tmp_path / "figures.csv", changed)
