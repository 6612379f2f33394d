"""The parts of the reference's design code: corners and spec rows, the sizes file as
groups, the resistor unit, and the worst picks of the margin table."""

import math
import dataclasses
import itertools

import pytest

from conftest import CASES
from moonlit.models import capmodel, ngspice
from moonlit.primitives.diff_pair import diff_pair
from moonlit.vref import corners, mostables, operating, sizes
from moonlit.vref import margins as margin

ROWS = CASES / "vref_limits_spec_rows.toml"


# spec rows

def test_spec_rows_of_the_limits_file():
    assert corners.spec("settling_vrefp")["max"] == 20
    assert corners.spec("phase_margin_vrefn")["min"] == 55
    row = corners.spec("both_limits", ROWS)
    assert (row["min"], row["max"]) == (-0.25, 0.25)
    assert corners.spec("upper_only", ROWS)["max"] == 6


@pytest.mark.parametrize("name, message", [
    ("absent", "holds 0 spec rows named absent, not one"),
    ("twice", "holds 2 spec rows named twice, not one"),
    ("no_limits", "spec row no_limits has neither min nor max"),
    ("text_limit", "spec row text_limit has max '6', not a finite number"),
    ("flag_limit", "spec row flag_limit has min True, not a finite number"),
])
def test_spec_refuses_a_missing_doubled_or_garbled_row(name, message):
    with pytest.raises(RuntimeError, match=message) as refusal:
        corners.spec(name, ROWS)
    assert str(ROWS) in str(refusal.value)


@pytest.mark.parametrize("name", ["infinite_limit", "nan_limit"])
def test_spec_refuses_a_limit_that_is_not_finite(name):
    with pytest.raises(RuntimeError, match="not a finite number"):
        corners.spec(name, ROWS)


def test_spec_refuses_a_missing_or_garbled_limits_file(tmp_path):
    with pytest.raises(RuntimeError, match="no vref limits"):
        corners.spec("area", tmp_path / "none.toml")
    with pytest.raises(RuntimeError, match="is not TOML"):
        corners.spec("area", CASES / "vref_limits_garbled.toml")


def test_margin_limit_refuses_a_sense_that_the_row_lacks():
    assert margin.limit("settling_vrefn", "max") == 20.0
    with pytest.raises(RuntimeError, match="settling_vrefn has no min"):
        margin.limit("settling_vrefn", "min")


# corners

@pytest.mark.parametrize("case, message", [
    ("vref_limits_garbled.toml", "is not TOML"),
    ("vref_limits_text_temperature.toml", "corner ss_n40C_1v62_rchigh has temp '-40', not a number"),
    ("vref_limits_nan_supply.toml", "corner ff_105C_1v98_rclow has vdd nan, not a number"),
    ("vref_limits_no_temperature.toml", "has no 'temp'"),
])
def test_corners_refuse_a_garbled_limits_file(case, message):
    with pytest.raises(RuntimeError, match=message) as refusal:
        corners.corners(CASES / case)
    assert case in str(refusal.value)


def test_crossings_are_the_full_product_of_the_ranges():
    found = corners.crossings()
    assert len(found) == 5 * 3 * 3 * 2 * 2 == 180
    assert len({corner.name for corner in found}) == len(found)
    assert {(corner.process, corner.temp, corner.vdd, corner.res, corner.cap) for corner in found} == set(
        itertools.product(corners.PROCESSES, corners.TEMPERATURES, corners.SUPPLIES, corners.PASSIVES,
                          corners.PASSIVES))
    named = {corner.name: corner for corner in found}
    assert named["ss_n40C_1v62_rhigh_clow"] == corners.Corner("ss_n40C_1v62_rhigh_clow", "ss", 1.62, -40.0,
                                                              "high", "low", True)
    assert named["fs_105C_1v98_rlow_chigh"].thermal == pytest.approx(corners.BOLTZMANN * 378.15 / corners.CHARGE)


def test_every_crossing_has_its_models_tables_and_units():
    points = set(mostables.POINTS)
    libraries = {}
    for corner in corners.crossings():
        key = (corner.process, corner.res, corner.cap)
        if key not in libraries:
            libraries[key] = ngspice.corner_library(*key)
        assert (corner.process, int(corner.temp)) in points, corner.name
        assert operating.unit_ohm(corner) > 0 and operating.unit_ohm(corner.as_simulated()) > 0
        assert operating.mim_farad(1, corner) == pytest.approx(
            capmodel.unit_ff(operating.MIM_SIDE, operating.MIM_SIDE, corner.cap) * 1e-15)
    assert len(libraries) == 5 * 2 * 2


def test_as_simulated_leaves_everything_but_the_resistor_coefficients():
    corner = corners.Corner("ss_n40C_1v62_rchigh", "ss", 1.62, -40.0, "high", "high")
    simulated = corner.as_simulated()
    assert corner.resistor_tc and not simulated.resistor_tc
    before, after = dataclasses.asdict(corner), dataclasses.asdict(simulated)
    before.pop("resistor_tc")
    after.pop("resistor_tc")
    assert before == after
    assert simulated.as_simulated() == simulated


# the resistor unit at 105 C, a hand calculation from the model card

# Unit 0.69 um by 2.9 um: the body is sheet * 2.8408 / 0.634 and each head 188.2 / 2.044
# ohm at 25 C, moved by 12.5 % at the resistor corners. At 105 C (dT = 80 K) the body's
# tc1 is -1.47e-3 - 5e-7 * sheet and its tc2 2.7e-6; the heads take -4.3e-4 and -1.3e-5.
@pytest.mark.parametrize("res, sheet, head_scale", [("low", 1700.0, 0.875), ("nom", 2000.0, 1.0),
                                                    ("high", 2300.0, 1.125)])
def test_unit_ohm_at_105_c_by_hand(res, sheet, head_scale):
    corner = corners.Corner(f"tt_105C_{res}", "tt", 1.8, 105.0, res)
    delta = 80.0
    body = sheet * (2.9 - 0.0592) / (0.69 - 0.056)
    head = head_scale * 188.2 / (0.69 - 0.056 + 1.41)
    body_factor = 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2
    head_factor = 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2
    assert operating.body_factor(corner) == pytest.approx(body_factor, rel=1e-12)
    assert operating.body_factor(corner.as_simulated()) == 1.0
    assert operating.unit_ohm(corner) == pytest.approx(body * body_factor + 2 * head * head_factor, rel=1e-9)
    assert operating.unit_ohm(corner.as_simulated()) == pytest.approx(body + 2 * head * head_factor, rel=1e-9)


def test_unit_ohm_at_the_model_cards_own_temperature_ignores_the_coefficients():
    corner = corners.Corner("tt_25C", "tt", 1.8, 25.0)
    assert operating.unit_ohm(corner) == operating.unit_ohm(corner.as_simulated())


# groups

def nfet_group(**changes):
    arguments = {"w": 2.0, "l": 1.0, "fingers": 4, **changes}
    return sizes.group("nfet", ["stage"], **arguments)


def test_group_holds_its_arguments_in_the_generators_order():
    entry = sizes.group("mirror", ["bias_n", "tail"], dummies=1, pattern="ABBA", fingers=2, ratios=[5, 6],
                        l=4.0, w=2.0, kind="nfet")
    assert [name for name, _ in entry.arguments] == list(sizes.ARGUMENTS["mirror"])
    assert entry.values["ratios"] == (5, 6)
    assert entry.mos() == {"bias_n": sizes.Mos("nfet", 2.0, 4.0, 10), "tail": sizes.Mos("nfet", 2.0, 4.0, 12)}


@pytest.mark.parametrize("make, message", [
    (lambda: sizes.group("bjt", ["q1"], area=1.0), "generator must be one of .*, not 'bjt'"),
    (lambda: sizes.group("nfet", ["stage"], w=2.0, l=1.0), "missing fingers"),
    (lambda: nfet_group(gate="top"), "unknown gate"),
    (lambda: sizes.group("nfet", ["stage", "sink"], w=2.0, l=1.0, fingers=4), "names 1 devices, not 2"),
    (lambda: sizes.group("diff_pair", ["input"], kind="nfet", w=4.0, l=1.0, units=2, fingers=4, pattern="ABBA",
                         dummies=1), "names 2 devices, not 1"),
    (lambda: sizes.group("mirror", ["bias_n", "tail"], kind="nfet", w=2.0, l=4.0, ratios=[5, 6, 2], fingers=2,
                         pattern="ABBA", dummies=1), "names 3 devices, not 2"),
    (lambda: sizes.group("mim_array", ["cc"], w=10.0, l=10.0, counts=[6], dummies=0), "names no devices"),
])
def test_group_refuses_a_generator_or_argument_it_does_not_know(make, message):
    with pytest.raises(ValueError, match=message):
        make()


def test_a_name_that_stands_for_two_sizes_is_refused(tmp_path):
    entry = sizes.group("mirror", ["tail", "tail"], kind="nfet", w=2.0, l=4.0, ratios=[2, 4], fingers=2,
                        pattern="ABBA", dummies=1)
    with pytest.raises(ValueError, match="device tail stands for two sizes"):
        entry.mos()
    found = sizes.Sizes(tmp_path / "vref.toml", {"bias": {"one": nfet_group(), "two": nfet_group(fingers=6)}})
    with pytest.raises(RuntimeError, match="device stage of \\[bias\\] has two sizes"):
        found.mos("bias")


# the sizes file

def small_blocks():
    """A made-up set of groups and plain values in every block of the sizes file."""
    return {
        "ladder": {"unit_width": 0.69, "segments": [3, 1, 3],
                   "switch_n": sizes.group("nfet", ["switch_n"], w=4.0, l=0.5, fingers=3)},
        "bias": {"hold_series": 6,
                 "pmirror": sizes.group("mirror", ["core_p", "core_p", "out_p"], kind="pfet", w=2.0, l=4.0,
                                        ratios=[2, 2, 1], fingers=2, pattern="ABBA", dummies=1),
                 "resistor": sizes.group("resistor_array", units=12, width=0.69, length=2.9, dummies=1,
                                         connection="string")},
        "buffer_p": {"input": sizes.group("diff_pair", ["input", "input"], kind="nfet", w=4.0, l=1.0, units=2,
                                          fingers=4, pattern="AB/BA", dummies=2)},
        "buffer_n": {"cc": sizes.group("mim_array", w=10.0, l=10.0, counts=[5], dummies=0)},
        "mux": {"tgate": sizes.group("tgate", wn=1.0, wp=2.0, l=0.15, fingers_n=1, fingers_p=2)},
        "decoder": {"nor_p": sizes.group("pfet", ["nor_p"], w=2.0, l=0.5, fingers=1)},
    }


def written(folder, text, name="vref.toml"):
    path = folder / name
    path.write_text(text)
    return path


def test_sizes_file_reads_back_what_it_writes(tmp_path):
    blocks = small_blocks()
    path = written(tmp_path, sizes.text(blocks, "A made-up sizes file.\nLengths in um."))
    assert path.read_text().startswith("# A made-up sizes file.\n# Lengths in um.\n")
    found = sizes.load(path)
    assert found.blocks == blocks
    assert found.value("bias", "hold_series") == 6
    assert found.groups("bias") == {"pmirror": blocks["bias"]["pmirror"], "resistor": blocks["bias"]["resistor"]}
    assert found.mos("bias") == {"core_p": sizes.Mos("pfet", 2.0, 4.0, 4), "out_p": sizes.Mos("pfet", 2.0, 4.0, 2)}
    assert found.mos("buffer_p") == {"input": sizes.Mos("nfet", 4.0, 1.0, 8)}


def test_sizes_text_refuses_a_string_it_cannot_quote():
    blocks = small_blocks()
    blocks["bias"]["note"] = 'a "quoted" word'
    with pytest.raises(ValueError, match="no plain TOML string"):
        sizes.text(blocks, "header")


def test_sizes_text_writes_a_plain_string_that_reads_back(tmp_path):
    blocks = small_blocks()
    blocks["bias"]["note"] = "plain words_and/path-1.0"
    assert sizes.load(written(tmp_path, sizes.text(blocks, "header"))).value("bias", "note") == \
        "plain words_and/path-1.0"


def test_sizes_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="no sizes file at .*none.toml"):
        sizes.load(tmp_path / "none.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[buffer_p]", "[buffer_p", 1), "is not TOML"),
    (lambda text: text.replace("[buffer_n]", "[buffer_m]", 1), "has no \\[buffer_n\\]"),
    (lambda text: text.replace('generator = "nfet"', 'generator = "bjt"', 1),
     "\\[ladder\\] switch_n: generator must be one of .*, not 'bjt'"),
    (lambda text: text.replace("fingers = 3, ", "", 1),
     "\\[ladder\\] switch_n: nfet takes w, l, fingers: missing fingers"),
    (lambda text: text.replace("units = 12, ", "units = 12, pitch = 1.0, ", 1),
     "\\[bias\\] resistor: resistor_array takes .*: unknown pitch"),
    (lambda text: text.replace('devices = ["core_p", "core_p", "out_p"]', 'devices = ["core_p", "out_p"]', 1),
     "\\[bias\\] pmirror: a mirror group names 3 devices, not 2"),
])
def test_sizes_load_refuses_a_garbled_file(tmp_path, edit, message):
    original = sizes.text(small_blocks(), "header")
    text = edit(original)
    assert text != original
    path = written(tmp_path, text)
    with pytest.raises(RuntimeError, match=message) as refusal:
        sizes.load(path)
    assert str(path) in str(refusal.value)


# drawable: the least-scaled call that draws a group's fingers

def mirror_of(counts):
    return sizes.drawable("mirror", "nfet", 2.0, 4.0, [(f"m{index}", count) for index, count in enumerate(counts)])


def test_drawable_doubles_a_mirror_of_odd_units():
    entry = mirror_of([2, 2, 2, 2])
    assert entry.values["ratios"] == (2, 2, 2, 2) and entry.values["fingers"] == 2
    assert [device.fingers for device in entry.mos().values()] == [4, 4, 4, 4]


def test_drawable_keeps_a_mirror_that_draws_as_it_is():
    entry = mirror_of([10, 12, 4, 4])
    assert entry.values["ratios"] == (5, 6, 2, 2) and entry.values["fingers"] == 2
    assert [device.fingers for device in entry.mos().values()] == [10, 12, 4, 4]


def test_drawable_doubles_a_pair_of_six_a_side():
    entry = sizes.drawable("diff_pair", "pfet", 5.0, 0.5, [("input", 6)])
    assert (entry.values["units"], entry.values["fingers"]) == (2, 6)
    assert entry.devices == ("input", "input")
    assert entry.mos() == {"input": sizes.Mos("pfet", 5.0, 0.5, 12)}


def test_drawable_keeps_a_single_device():
    entry = sizes.drawable("nfet", "nfet", 2.0, 1.0, [("sink", 7)])
    assert entry == sizes.group("nfet", ["sink"], w=2.0, l=1.0, fingers=7)


def test_drawable_refuses_a_gate_that_no_scale_draws_with_the_generators_message():
    with pytest.raises(ValueError) as generator:
        diff_pair("nfet", 2.0, 0.15, units=2, fingers=2)
    assert "the shortest gate that holds its own poly contact" in str(generator.value)
    with pytest.raises(sizes.Refused) as refusal:
        sizes.drawable("diff_pair", "nfet", 2.0, 0.15, [("input", 4)], where="buffer_p input")
    message = str(refusal.value)
    assert message.startswith(f"buffer_p input: scaling the group up to {sizes.LARGEST_SCALE} times draws none; "
                              "diff_pair(kind='nfet', w=2.0, l=0.15, units=2, fingers=2")
    assert str(generator.value) in message


def test_drawable_quotes_every_reason_once():
    # six a side is refused unscaled for its odd fingers, and every even split then for its gate
    with pytest.raises(sizes.Refused) as refusal:
        sizes.drawable("diff_pair", "nfet", 2.0, 0.15, [("input", 6)], where="buffer_p input")
    message = str(refusal.value)
    assert "units=2, fingers=3, pattern='ABBA', dummies=1) refuses: fingers must be even" in message
    assert message.count("shortest gate") == 1
    assert len(message.split("; ")) == len(set(message.split("; ")))


def test_drawable_scales_a_mirror_four_times_where_twice_is_refused():
    # [3, 5] doubled still holds two odd counts in one row; three times has no even unit
    entry = mirror_of([3, 5])
    assert entry.values["ratios"] == (6, 10) and entry.values["fingers"] == 2


@pytest.mark.parametrize("count", [0, 2.5, True, -2])
def test_drawable_refuses_a_count_that_is_not_a_positive_whole_number(count):
    with pytest.raises(sizes.Refused, match="positive whole numbers"):
        sizes.drawable("nfet", "nfet", 2.0, 1.0, [("sink", count)], where="buffer_p sink")


def test_checked_quotes_the_generators_message():
    with pytest.raises(sizes.Refused, match="ladder switch_n: nfet\\(w=4.0, l=0.5, fingers=65\\) refuses: "
                                            "fingers must be a whole number from 1 to 64, not 65"):
        sizes.checked(sizes.group("nfet", ["switch_n"], w=4.0, l=0.5, fingers=65), "ladder switch_n")


# worst picks, in both orders

@pytest.mark.parametrize("sense, expected", [("min", 1.0), ("max", 3.0), ("magnitude", -4.0)])
def test_pick_takes_the_worst_in_either_order(sense, expected):
    entries = [(2.0, "b"), (1.0, "a"), (3.0, "c"), (-4.0, "d")]
    if sense != "magnitude":
        entries = entries[:3]
    assert margin.pick(entries, sense)[0] == expected
    assert margin.pick(entries[::-1], sense)[0] == expected


@pytest.mark.parametrize("sense", ["min", "max", "magnitude"])
def test_pick_takes_the_first_of_equal_ones(sense):
    assert margin.pick([(2.0, "first"), (2.0, "second")], sense)[1] == "first"


def test_pick_of_magnitude_takes_the_first_of_opposite_signs():
    assert margin.pick([(-2.0, "first"), (2.0, "second")], "magnitude")[1] == "first"
    assert margin.pick([(2.0, "first"), (-2.0, "second")], "magnitude")[1] == "first"


def test_pick_refuses_nothing_and_an_unknown_sense():
    with pytest.raises(ValueError, match="no figures"):
        margin.pick([], "max")
    with pytest.raises(ValueError, match="unknown sense"):
        margin.pick([(1.0, "a")], "largest")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_pick_refuses_a_figure_that_is_not_finite_wherever_it_stands(bad):
    for entries in ([(bad, "x"), (1.0, "a")], [(1.0, "a"), (bad, "x")]):
        with pytest.raises(ValueError, match="not finite"):
            margin.pick(entries, "max")


@pytest.fixture
def planted_margins(monkeypatch):
    """margin_at replaced by planted margins of each corner at codes 0 and 7."""
    planted = {("a", 0): 63.0, ("a", 7): 61.0, ("b", 0): 58.0, ("b", 7): 64.0, ("c", 0): 62.0, ("c", 7): 65.0}
    calls = []

    def margin_at(counts, side, corner, code, cc_units=None, rz_units=None):
        calls.append((corner.name, code))
        return 1e5, planted[(corner.name, code)]

    monkeypatch.setattr(margin, "margin_at", margin_at)
    return calls


def plain(name):
    return corners.Corner(name, "tt", 1.8, 27.0)


def test_least_margin_in_either_order(planted_margins):
    every = [plain(name) for name in "abc"]
    margin_value, corner, code = margin.least_margin(None, "p", list(every))
    assert (margin_value, corner.name, code) == (58.0, "b", 0)
    margin_value, corner, code = margin.least_margin(None, "p", list(every[::-1]))
    assert (margin_value, corner.name, code) == (58.0, "b", 0)


def test_least_margin_stops_at_the_goal_and_puts_that_corner_first(planted_margins):
    every = [plain(name) for name in "abc"]
    margin_value, corner, code = margin.least_margin(None, "p", every, goal=60.0)
    assert (margin_value, corner.name, code) == (58.0, "b", 0)
    assert [entry.name for entry in every] == ["b", "a", "c"]
    assert ("c", 0) not in planted_margins
    # with every margin above the goal, the least of all
    every = [plain("a"), plain("c")]
    assert margin.least_margin(None, "p", every, goal=60.0)[0] == 61.0
    assert [entry.name for entry in every] == ["a", "c"]

