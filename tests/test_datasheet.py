"""The datasheet script on a small hand-made sign-off run: its choices, its numbers and its refusals."""

import importlib.util
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = Path("signoff/small.toml")
SCRIPT = ROOT / "doc" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

TT, SS, FF = "tt_27C_1v80", "ss_n40C_1v62_rchigh", "ff_105C_1v98_rclow"
SAMPLES = [1.5, -0.5, 2.25, -1.0]


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def collect(root):
    return {line.row.name: line for line in datasheet.collect(root, CONFIG, root / "results", root / "schematic")}


def row(minimum=None, maximum=None):
    return datasheet.Row(name="row", bench="bench", figure="figure", minimum=minimum, maximum=maximum,
                         unit="", statistic="", samples=0, about="", cell="")


# worst corner, with the values in both orders

@pytest.mark.parametrize("limits, values, worst", [
    ((None, 400), [("a", 3.6), ("b", 270.4)], "b"),
    ((0.2, None), [("a", 0.31), ("b", 0.25)], "b"),
    ((-0.2, 0.2), [("a", 0.15), ("b", -0.18)], "b"),
    ((0, 10), [("a", 9.0), ("b", 0.5)], "b"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_is_nearest_a_limit(limits, values, worst, reverse):
    ordered = list(reversed(values)) if reverse else values
    corner, value = datasheet.worst_corner(row(*limits), ordered)
    assert corner == worst
    assert value == dict(values)[worst]


def test_worst_corners_of_the_case(case):
    lines = collect(case)
    assert lines["tgate_ron_kohm"].worst == (SS, 400.01)
    assert lines["tgate_ron_min_kohm"].worst == (FF, 0.25)
    assert lines["npair_w4_l0p5_offset"].worst == (SS, -0.15)
    assert lines["npair_w4_l0p5_offset_sigma"].worst is None


# A value past its limit is reported as it is, and printed with the digits that show it past.
def test_value_past_a_limit_is_reported(case):
    line = collect(case)["tgate_ron_kohm"]
    assert datasheet.cells(line)[5] == f"400.01 ({SS})"
    assert datasheet.number(400.01, [400]) == "400.01"
    assert datasheet.number(3.61913, [400]) == "3.619"
    assert datasheet.number(0.0040999, [-0.0041, 0.0041]) == "0.0040999"
    assert datasheet.number(0.004100001, [-0.0041, 0.0041]) == "0.004100001"
    assert datasheet.number(-0.0) == "0"


# tables

def test_rows_of_the_case(case):
    lines = collect(case)
    assert list(lines) == ["tgate_ron_kohm", "tgate_ron_min_kohm", "npair_w4_l0p5_offset_sigma",
                           "npair_w4_l0p5_offset"]
    assert lines["tgate_ron_kohm"].schematic == 3.52488
    assert lines["tgate_ron_kohm"].extracted == 3.61913
    sigma = lines["npair_w4_l0p5_offset_sigma"]
    assert sigma.schematic == 1e-6
    assert sigma.extracted == pytest.approx(statistics.stdev(SAMPLES), rel=1e-12)
    assert sigma.samples == SAMPLES
    assert lines["npair_w4_l0p5_offset"].samples == SAMPLES
    assert lines["tgate_ron_kohm"].samples == []


def test_table_files(case):
    texts = datasheet.tables(list(collect(case).values()), "signoff/small.toml", "abc1234", "2001-02-03")
    assert set(texts) == {"tgate.rst", "pairs.rst"}
    lines = texts["pairs.rst"].splitlines()
    assert lines[0].startswith(".. ") and "doc/datasheet.py" in lines[0] and "do not edit" in lines[0]
    assert ".. list-table::" in lines
    header = [line.split("- ", 1)[1] for line in lines[lines.index("   :header-rows: 1") + 2:][:8]]
    assert header == list(datasheet.HEADER)
    assert lines[-1] == ("From the sign-off run of signoff/small.toml at commit abc1234 on 2001-02-03 "
                         "(SIGNOFF PASS); schematic figures from signoff sim at tt.")
    mean = statistics.fmean(SAMPLES)
    three_sigma = 3 * statistics.stdev(SAMPLES)
    # both rows of the sampled bench carry the spread of the same figure, the gate's none
    assert lines.count(f"     - {datasheet.number(mean)} ± {datasheet.number(three_sigma)}") == 2
    assert [line for line in texts["tgate.rst"].splitlines() if "±" in line] == ["     - Monte Carlo mean ± 3 sigma"]


# Monte Carlo

def test_monte_carlo_against_the_statistics_module():
    samples = [0.12, -0.31, 0.05, 0.44, -0.02, 0.19]
    mean, three_sigma = datasheet.monte_carlo(samples)
    assert mean == pytest.approx(statistics.mean(samples), rel=1e-12)
    assert three_sigma == pytest.approx(3 * statistics.stdev(samples), rel=1e-12)


def test_monte_carlo_of_the_case(case):
    mean, three_sigma = collect(case)["npair_w4_l0p5_offset_sigma"].monte_carlo
    assert mean == pytest.approx(statistics.mean(SAMPLES), rel=1e-12)
    assert three_sigma == pytest.approx(3 * statistics.stdev(SAMPLES), rel=1e-12)


def test_one_sample_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="no sigma"):
        datasheet.monte_carlo([1.0])


# refusals, each naming the file

def test_missing_values_file_is_refused(case):
    (case / "results" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv is missing"):
        collect(case)


@pytest.mark.parametrize("folder", [f"pairs/{SS}", f"pairs/{TT}_sample_3", f"tgate/{FF}"])
def test_missing_run_log_is_refused(case, folder):
    log = case / "results" / "spec" / folder / "run.log"
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"{folder}/run.log is missing"):
        collect(case)


def test_missing_schematic_run_log_is_refused(case):
    (case / "schematic" / "spec" / "tgate" / TT / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"schematic/spec/tgate/{TT}/run.log is missing"):
        collect(case)


def test_row_missing_from_values_is_refused(case):
    values = case / "results" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("tgate_ron_min_kohm,")]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv has no row tgate_ron_min_kohm"):
        collect(case)


def test_corner_missing_from_values_is_refused(case):
    values = case / "results" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if line != f"tgate_ron_kohm,{FF},1.16593,kohm,layout"]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv gives row tgate_ron_kohm"):
        collect(case)


@pytest.mark.parametrize("garbled", ["ron_max_kohm = 3.6l913", "ron_max_kohm = failed", "ron_min_kohm ="])
def test_garbled_figure_line_is_refused(case, garbled):
    log = case / "results" / "spec" / "tgate" / SS / "run.log"
    log.write_text(log.read_text() + garbled + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"tgate/{SS}/run.log line .* is not 'name = number'"):
        collect(case)


def test_figure_missing_from_a_log_is_refused(case):
    log = case / "results" / "spec" / "tgate" / TT / "run.log"
    log.write_text(log.read_text().replace("ron_min_kohm = 0.31\n", ""))
    with pytest.raises(datasheet.DatasheetError, match=f"tgate/{TT}/run.log prints no ron_min_kohm"):
        collect(case)


def test_log_that_disagrees_with_values_is_refused(case):
    log = case / "results" / "spec" / "tgate" / SS / "run.log"
    log.write_text(log.read_text().replace("ron_max_kohm = 400.01", "ron_max_kohm = 399.99"))
    with pytest.raises(datasheet.DatasheetError, match=f"tgate/{SS}/run.log prints ron_max_kohm = 399.99"):
        collect(case)


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "OPEN"])
def test_verdict_other_than_pass_is_refused(case, verdict):
    report = case / "results" / "report.json"
    report.write_text(report.read_text().replace('"PASS"', f'"{verdict}"'))
    with pytest.raises(datasheet.DatasheetError, match=rf"report\.json gives the verdict '{verdict}', not PASS"):
        collect(case)


def test_missing_report_is_refused(case):
    (case / "results" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match=r"report\.json is missing"):
        collect(case)


def test_input_changed_since_the_run_is_refused(case):
    report = case / "results" / "report.json"
    report.write_text(report.read_text().replace('"inputs": {}', '"inputs": {"signoff/small.toml": "0000"}'))
    with pytest.raises(datasheet.DatasheetError, match="signoff/small.toml has changed since the run"):
        collect(case)


# the plots' sweep files

def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "tgate_ron.txt"
    path.write_text(" v-sweep  v(in)  ron\n 4.5e-01 4.5e-01 2.4e-01\n 4.68e-01 4.68e-01 2.5e-01\n")
    assert datasheet.read_sweep(path, ["v(in)", "ron"]) == {"v(in)": [0.45, 0.468], "ron": [0.24, 0.25]}


@pytest.mark.parametrize("text, message", [
    (" v-sweep  v(in)  ron\n 4.5e-01 4.5e-01\n 4.6e-01 4.6e-01 2.5e-01\n", "line 2"),
    (" v-sweep  v(in)\n 4.5e-01 4.5e-01\n 4.6e-01 4.6e-01\n", "not ron"),
    (" v-sweep  v(in)  ron\n 4.5e-01 4.5e-01 nan\n 4.6e-01 4.6e-01 2.5e-01\n", "line 2"),
])
def test_garbled_sweep_file_is_refused(tmp_path, text, message):
    path = tmp_path / "tgate_ron.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_sweep(path, ["v(in)", "ron"])


def test_missing_sweep_file_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="tgate_ron.txt is missing"):
        datasheet.read_sweep(tmp_path / "tgate_ron.txt", ["v(in)", "ron"])


def test_hand_sigma_comes_from_the_about_text(case):
    lines = collect(case)
    assert datasheet.hand_sigma(lines["npair_w4_l0p5_offset_sigma"].row) == 1.401
    with pytest.raises(datasheet.DatasheetError, match="names no hand sigma"):
        datasheet.hand_sigma(lines["npair_w4_l0p5_offset"].row)


# the commit that the figures name

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=datasheet", "-c", "user.email=datasheet@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_uncommitted_change_is_refused(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "bench.txt").write_text("one\n")
    git(tmp_path, "add", "bench.txt")
    git(tmp_path, "commit", "-q", "-m", "bench")
    assert len(datasheet.committed_head(tmp_path)) >= 7
    (tmp_path / "untracked.txt").write_text("not tracked\n")
    datasheet.committed_head(tmp_path)
    (tmp_path / "bench.txt").write_text("two\n")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted changes"):
        datasheet.committed_head(tmp_path)


# the hand tables

def line_of(name, bench, figure, extracted, about="", cell="", statistic="", maximum=None):
    spec_row = datasheet.Row(name=name, bench=bench, figure=figure, minimum=None, maximum=maximum, unit="fF",
                             statistic=statistic, samples=40 if statistic else 0, about=about, cell=cell)
    return datasheet.Line(spec_row, extracted, extracted, None, {}, [])


@pytest.mark.parametrize("about, sigma, unit, slope", [
    ("input offset sigma (hand sigma 1.401 mV)", 1.401, "mV", None),
    ("ratio sigma (hand sigma 4.410 % at gm/Id 22.3 per volt)", 4.41, "%", 22.3),
    ("ratio of neighbours (hand sigma/mean 0.0455)", 0.0455, "", None),
])
def test_hand_sigma_and_gm_over_id_come_from_the_about_text(about, sigma, unit, slope):
    hand = datasheet.hand_of(line_of("r", "b", "f", 1.0, about).row)
    assert (hand.sigma, hand.unit, hand.gm_over_id) == (sigma, unit, slope)
    assert hand.text in about and float(hand.text) == sigma


def test_hand_table_keeps_the_digits_of_the_about_text():
    line = line_of("m", "mirrors", "f", 4.102, "(hand sigma 4.410 % at gm/Id 22.3 per volt)", statistic="sigma",
                   maximum=5.73)
    body = datasheet.hand_table([line], ("mirrors",), "c.toml", "abc1234", "2001-02-03").splitlines()
    assert "     - 22.3" in body and "     - 4.410 %" in body and "     - 0.93" in body


@pytest.mark.parametrize("about", ["ratio sigma", "ratio sigma (hand sigma mV)", "(hand 21.84 fF)"])
def test_about_text_without_a_hand_sigma_is_refused(about):
    with pytest.raises(datasheet.DatasheetError, match="names no hand sigma"):
        datasheet.hand_of(line_of("r", "b", "f", 1.0, about).row)


def test_hand_table_of_the_case(case):
    lines = list(collect(case).values())
    [(spec_row, hand, limit, extracted, ratio)] = datasheet.hand_rows(lines, ("pairs",))
    assert spec_row.name == "npair_w4_l0p5_offset_sigma" and limit == 2.5
    assert ratio == pytest.approx(statistics.stdev(SAMPLES) / 1.401, rel=1e-12)
    text = datasheet.hand_table(lines, ("pairs",), "signoff/small.toml", "abc1234", "2001-02-03")
    assert f"     - {ratio:.2f}" in text.splitlines()
    with pytest.raises(datasheet.DatasheetError, match="no sigma row of the benches tgate"):
        datasheet.hand_table(lines, ("tgate",), "signoff/small.toml", "abc1234", "2001-02-03")


def test_areas_come_from_the_report_in_the_cells_order():
    report = {"figures": {"b.area_um2": 12.5, "a.area_um2": 243.0187, "a.other": 1}}
    assert datasheet.areas(report, ["a", "b"]) == [("a", 243.0187), ("b", 12.5)]
    assert datasheet.areas(report, ["b", "a"]) == [("b", 12.5), ("a", 243.0187)]


@pytest.mark.parametrize("report, message", [
    ({}, "holds no figures"),
    ({"figures": {"a.area_um2": 1.0}}, "gives no area of b"),
    ({"figures": {"a.area_um2": 1.0, "b.area_um2": "12.5"}}, "gives the area of b as '12.5'"),
    ({"figures": {"a.area_um2": 1.0, "b.area_um2": -3.0}}, "gives the area of b as -3.0"),
    ({"figures": {"a.area_um2": 1.0, "b.area_um2": True}}, "gives the area of b as True"),
])
def test_missing_or_garbled_area_is_refused(report, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.areas(report, ["a", "b"])


def test_capacitor_sizes_of_the_built_arrays():
    sys.path.insert(0, str(ROOT))
    from moonlit import build
    sizes = datasheet.capacitor_sizes(build.capacitors())
    assert sizes["mim_binary_w5_c1_2_4"] == {1: (5.0, 5.0, 1), 2: (5.0, 5.0, 2), 3: (5.0, 5.0, 4)}
    assert sizes["mim_miller_w15p7_c4_d0"] == {1: (15.7, 15.7, 4)}


def test_capacitance_against_a_hand_calculation():
    # four 15.7 um units: 2.00 fF/um2 over (15.7 + 0.15) um squared, and a 0.4 um strip
    # 15.55 um long over met3 at 84.03 aF/um2 and 70.52 aF/um of each edge
    line = line_of("mim_miller_c_ff", "mim", "mim_miller_w15p7_c4_c1_ff", 2021.6, cell="mim_miller_w15p7_c4")
    [(_, card, strip, total, extracted)] = datasheet.capacitance_rows(
        [line], {"mim_miller_w15p7_c4": {1: (15.7, 15.7, 4)}})
    assert card == pytest.approx(4 * 2.00 * 15.85 ** 2, rel=1e-9)
    assert strip == pytest.approx(4 * 15.55 * (0.4 * 84.03 + 2 * 70.52) * 1e-3, rel=1e-9)
    assert total == card + strip and extracted == 2021.6
    with pytest.raises(datasheet.DatasheetError, match="names capacitor 1 of mim_miller_w15p7_c4, which is not built"):
        datasheet.capacitance_rows([line], {})


def test_bottom_plate_share_of_its_own_capacitor():
    lines = [line_of("c1", "mim", "pair_c1_ff", 500.0, cell="pair"),
             line_of("c2", "mim", "pair_c2_ff", 400.0, cell="pair"),
             line_of("b2", "mim", "pair_bot2_ff", 20.0, "(hand 19.81 fF)", "pair"),
             line_of("b1", "mim", "pair_bot1_ff", 10.0, "(hand 19.57 fF)", "pair"),
             line_of("m1", "mim", "miller_c1_ff", 2000.0, cell="miller"),
             line_of("mb", "mim", "miller_bot_ff", 22.0, "(hand 21.84 fF)", "miller")]
    found = {spec_row.name: (hand, share) for spec_row, hand, _, share in datasheet.bottom_rows(lines)}
    assert found == {"b2": (19.81, 20 / 400), "b1": (19.57, 10 / 500), "mb": (21.84, 22 / 2000)}


@pytest.mark.parametrize("lines, message", [
    ([line_of("b1", "mim", "pair_bot1_ff", 10.0, "(hand 1 fF)", "pair")], "has no capacitor row of pair"),
    ([line_of("c1", "mim", "pair_c1_ff", 500.0, cell="pair"),
      line_of("b1", "mim", "pair_bot1_ff", 10.0, "bottom plate", "pair")], "names no hand value in fF"),
    ([line_of("c1", "mim", "pair_c1_ff", 500.0, cell="pair")], "no bottom-plate row"),
])
def test_bottom_plate_without_its_capacitor_or_hand_is_refused(lines, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.bottom_rows(lines)
