"""MIM arrays: the generator's arguments and drawing, the MIM bench against planted
capacitors, the model card's hand equations against ngspice, and the rows' limits."""

import math
import re
import statistics
import string
import tomllib
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction

import klayout.db as db
import pytest
from conftest import CASES, ROOT, library
from test_matched_hand import bench, ngspice

from moonlit import build, tech
from moonlit.checks import devicecount, gdsfile, ringcheck
from moonlit.models import capmodel
from moonlit.primitives import mim_array as module
from moonlit.primitives.mim_array import mim_array, palindrome

CELLS = {cell.name: cell for cell in build.capacitors()}
# (cell, figure, w, units) of every capacitor on the bench
CAPACITORS = [("mim_miller_w15p7_c4", "c1", 15.7, 4), ("mim_miller_w15p7_c4_d0", "c1", 15.7, 4),
              ("mim_pair_w8_c4_4", "c1", 8, 4),
              ("mim_pair_w8_c4_4", "c2", 8, 4), ("mim_binary_w5_c1_2_4", "c1", 5, 1),
              ("mim_binary_w5_c1_2_4", "c2", 5, 2), ("mim_binary_w5_c1_2_4", "c3", 5, 4)]
# (figure, w, units of the reference, units of the other) of every ratio on the bench
RATIOS = [("mim_pair_w8_c4_4_err_pct", 8, 4, 4), ("mim_binary_w5_c1_2_4_err2_pct", 5, 1, 2),
          ("mim_binary_w5_c1_2_4_err3_pct", 5, 1, 4)]
SAMPLES = 40
LOW, HIGH = 0.67, 1.4


# arguments

@pytest.mark.parametrize("arguments, says", [
    ({"w": 1.995}, "w 1.995 um is below 2 um"),
    ({"w": 30.005}, "w 30.005 um is above 30 um"),
    ({"l": 1.995}, "l 1.995 um is below 2 um"),
    ({"l": 30.005}, "l 30.005 um is above 30 um"),
    ({"w": 5.002}, "off the 0.005 um grid"),
    ({"counts": "44"}, "counts must be a list of unit counts"),
    ({"counts": []}, "counts must name from 1 to 4 capacitors, not 0"),
    ({"counts": [2, 2, 2, 2, 2]}, "counts must name from 1 to 4 capacitors, not 5"),
    ({"counts": [4, 0]}, "counts[1] must be a positive whole number of units, not 0"),
    ({"counts": [4, -2]}, "counts[1] must be a positive whole number of units, not -2"),
    ({"counts": [2.5]}, "counts[0] must be a positive whole number of units, not 2.5"),
    ({"counts": [True]}, "counts[0] must be a positive whole number of units, not True"),
    ({"counts": [33, 32], "pattern": None}, "counts add up to 65 units, more than the 64"),
    ({"counts": [1, 1, 2, 4], "pattern": None}, "counts [1, 1, 2, 4] cannot be centred"),
    ({"counts": [4, 4], "pattern": "ABAB"}, "pattern ABAB cannot centre capacitor A"),
    ({"counts": [4, 4], "pattern": "ABCCBA"}, "pattern must be a string of the letters AB"),
    ({"counts": [4, 4], "pattern": "AA"}, "pattern AA has no column of capacitor B"),
    ({"counts": [4, 2], "pattern": "BAAB"}, "every column must hold the same number of units"),
    ({"counts": [4, 4], "pattern": ""}, "pattern must be a string"),
    ({"counts": [4, 4], "pattern": 4}, "pattern must be a string"),
    ({"bottom": "both"}, "bottom must be one of shared, each, not 'both'"),
    ({"dummies": 2}, "dummies must be a whole number from 0 to 1, not 2"),
    ({"kit": "nokit"}, "kit 'nokit' is not known here"),
])
def test_bad_arguments_are_refused(arguments, says):
    arguments = {"w": 5, "l": 5, "counts": [2, 2], "pattern": "ABBA", **arguments}
    with pytest.raises(ValueError, match=re.escape(says)):
        mim_array(**arguments)


def test_largest_array_and_sides_are_drawn():
    cell = mim_array(w=30, l=2, counts=[32, 32], pattern=None, dummies=0)
    assert len(cell.devices) == 64


# column order

@pytest.mark.parametrize("widths", [[1], [2], [2, 2], [1, 2, 4], [1, 2, 4, 8], [3, 2], [2, 4], [1, 2], [2, 6, 2]])
def test_palindrome_centres_every_capacitor(widths):
    order = palindrome(widths)
    assert order == order[::-1]
    centre = (len(order) - 1) / 2
    for index, width in enumerate(widths):
        places = [column for column, owner in enumerate(order) if owner == index]
        assert len(places) == width
        assert sum(places) / width == pytest.approx(centre)


def test_binary_set_has_no_capacitor_beside_itself():
    order = palindrome([1, 2, 4])
    assert order == [2, 1, 2, 0, 2, 1, 2]


def letters(order):
    return "".join(string.ascii_uppercase[owner] for owner in order)


@pytest.mark.parametrize("w, l, counts, rows, pattern", [
    (8, 8, [4, 4], 1, "ABBABAAB"),
    (8, 8, [8, 8], 2, "ABBABAAB"),
    (8, 8, [6, 6], 1, "ABABBBAAABAB"),
    (8, 8, [2, 2], 1, "BAAB"),
    (8, 8, [2, 4], 2, "BAB"),
    (5, 5, [1, 2, 4], 1, "CBCACBC"),
    (15.7, 15.7, [4], 2, "AA"),
    (15.7, 2, [4], 4, "A"),
])
def test_automatic_order(w, l, counts, rows, pattern):
    chosen = module.automatic(w, l, counts)
    assert (chosen[0], letters(chosen[1])) == (rows, pattern)
    assert module.columns(pattern, counts) == chosen


def test_old_order_of_the_pair_is_no_longer_chosen():
    old = module.columns("BAAB", [4, 4])
    assert module.automatic(8, 8, [4, 4]) != old
    assert module.rank(old[1], [2, 2]) == (1, 1)
    assert module.rank(module.automatic(8, 8, [4, 4])[1], [4, 4]) == (0, 2)


@pytest.mark.parametrize("counts", [[4, 4], [6, 6], [8, 8], [12, 12], [24, 24]])
def test_automatic_pair_sides_are_mirror_images(counts):
    rows, order = module.automatic(8, 8, counts)
    assert order[::-1] == [1 - owner for owner in order]
    own = module.own_neighbours(order, 2)
    assert own[0] == own[1] > 0
    module.columns(letters(order), counts)


@pytest.mark.parametrize("width", range(1, 13))
def test_anti_palindrome_only_for_even_widths_from_four(width):
    order = module.anti_palindrome(width)
    if width % 2 or width == 2:
        assert order is None
        return
    assert order[::-1] == [1 - owner for owner in order]
    assert module.columns(letters(order), [width, width])[1] == order
    if width == 4:
        assert [column for column, owner in enumerate(order) if owner == 0] == [0, 3, 5, 6]


@pytest.mark.parametrize("pattern, widths, spread, beside", [
    ("ABBABAAB", [4, 4], 0, 2),
    ("BAAB", [2, 2], 1, 1),
    ("ABBA", [2, 2], 1, 1),
    ("BABAABAB", [4, 4], Fraction(1, 2), 1),
    ("ABABBABA", [4, 4], Fraction(1, 2), 1),
    ("BBABBABB", [2, 6], 1, 3),
    ("BBBAABBB", [2, 6], Fraction(1, 3), 5),
    ("CBCACBC", [1, 2, 4], 0, 0),
    ("AAAA", [4], 0, 0),
])
def test_rank_of_an_order(pattern, widths, spread, beside):
    order = [string.ascii_uppercase.index(letter) for letter in pattern]
    assert module.rank(order, widths) == (spread, beside)


# (better, worse) candidates as automatic makes them: (spread, beside, squareness), rows, order
RIVALS = {
    "spread_before_beside": (((Fraction(0), 2, 2.19), 1, [0, 1, 1, 0, 1, 0, 0, 1]),
                             ((Fraction(1), 1, 0.81), 2, [1, 0, 0, 1])),
    "beside_before_squareness": (((Fraction(1, 2), 1, 2.0), 1, [1, 0, 1, 0, 0, 1, 0, 1]),
                                 ((Fraction(1, 2), 2, 0.1), 2, [1, 0, 0, 1])),
    "squareness_last": (((Fraction(0), 0, 0.065), 2, [0, 0]), ((Fraction(0), 0, 1.32), 4, [0])),
    "spread_just_less": (((Fraction(1, 3), 5, 1.0), 1, [1, 1, 1, 0, 0, 1, 1, 1]),
                         ((Fraction(1, 3) + Fraction(1, 1000), 0, 0.0), 1, [1, 1, 0, 1, 1, 0, 1, 1])),
}


@pytest.mark.parametrize("better, worse", RIVALS.values(), ids=RIVALS.keys())
def test_best_takes_the_better_in_either_order(better, worse):
    assert module.best([better, worse]) == module.best([worse, better]) == better[1:]


# drawing

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    paths = {}
    for name, cell in CELLS.items():
        cell.write_gds(folder / "gds" / f"{name}.gds")
        cell.write_spice(folder / "netlist" / f"{name}.spice")
        paths[name] = folder / "gds" / f"{name}.gds"
    return paths


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_unit_is_listed_and_in_its_ring(written, name):
    layout, top = gdsfile.read(written[name])
    _, problems = ringcheck.check(layout, top)
    assert problems == []
    cell, found, expected = devicecount.compare(written[name])
    assert found == expected and found["capacitor"] == len(CELLS[name].devices)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_units_and_ports(written, name):
    cell = CELLS[name]
    for device in cell.devices.values():
        assert device.params == {"w": device.params["w"], "l": device.params["l"]}
        assert device.model == "sky130_fd_pr__cap_mim_m3_1"
    layers = {port.name: port.layer for port in cell.ports.values()}
    for pin in cell.pins:
        expected = "met4" if pin.startswith("top") else "met3" if pin.startswith("bot") else "met1"
        assert layers[pin] == expected, pin
    layout, top = gdsfile.read(written[name])
    capm = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in capm.merged().each())}
    width = round(cell.devices["XC1"].params["w"] / tech.DBU)
    assert sizes == {(width, width)}


def test_units_of_a_capacitor_match_its_counts():
    for name, counts in (("mim_miller_w15p7_c4", [4]), ("mim_miller_w15p7_c4_d0", [4]), ("mim_pair_w8_c4_4", [4, 4]),
                         ("mim_binary_w5_c1_2_4", [1, 2, 4])):
        tops = [device.nodes[0] for device in CELLS[name].devices.values() if device.nodes[0] != "VSS"]
        assert [tops.count(f"top{number}") for number in range(1, len(counts) + 1)] == counts



def test_pair_is_built_in_the_automatic_order():
    tops = [device.nodes[0] for name, device in CELLS["mim_pair_w8_c4_4"].devices.items() if name.startswith("XC")]
    assert "".join("AB"[int(top[-1]) - 1] for top in tops) == "ABBABAAB"

# the bench against planted capacitors

def known(values):
    text = (CASES / "mim_known.spice").read_text()
    settings = "".join(f".param {name}={value}\n" for name, value in values.items())
    return settings + text


def run_bench(folder, netlists, section="tt", extra=""):
    deck = (f"* MIM bench\n.lib {library()} {section}\n.temp 27\n.param vdd=1.8\n{extra}{netlists}\n"
            + bench("mim"))
    return {name: float(value) for name, value in ngspice(folder, deck)}


PLANTED = {"c_miller": "1000f", "b_miller": "7f", "c_miller0": "990f", "b_miller0": "6f", "c_pair1": "500f", "c_pair2": "510f", "b_pair1": "3f",
           "b_pair2": "4f", "c_binary1": "50f", "c_binary2": "101f", "c_binary3": "196f", "b_binary1": "1f",
           "b_binary2": "2f", "b_binary3": "3f"}


def test_stand_ins_have_the_cells_ports():
    taken = re.findall(r"^\.subckt (\w+) (.*)$", (CASES / "mim_known.spice").read_text(), re.MULTILINE)
    assert {name: ports.split() for name, ports in taken} == {name: cell.pins for name, cell in CELLS.items()}


@pytest.mark.parametrize("swap", [False, True], ids=["c2_larger", "c1_larger"])
def test_bench_reads_planted_capacitors(tmp_path, swap):
    values = dict(PLANTED)
    if swap:
        values["c_pair1"], values["c_pair2"] = values["c_pair2"], values["c_pair1"]
        values["c_binary2"], values["c_binary3"] = "99f", "204f"
    found = run_bench(tmp_path, known(values))
    c1, c2 = (510, 500) if swap else (500, 510)
    expected = {
        "mim_miller_w15p7_c4_c1_ff": 1000, "mim_miller_w15p7_c4_bot_ff": 7,
        "mim_miller_w15p7_c4_d0_c1_ff": 990, "mim_miller_w15p7_c4_d0_bot_ff": 6,
        "mim_pair_w8_c4_4_c1_ff": c1, "mim_pair_w8_c4_4_c2_ff": c2, "mim_pair_w8_c4_4_err_pct": 100 * (c2 / c1 - 1),
        "mim_pair_w8_c4_4_bot1_ff": 3, "mim_pair_w8_c4_4_bot2_ff": 4,
        "mim_binary_w5_c1_2_4_c1_ff": 50, "mim_binary_w5_c1_2_4_bot1_ff": 1, "mim_binary_w5_c1_2_4_bot2_ff": 2,
        "mim_binary_w5_c1_2_4_bot3_ff": 3,
    }
    b2, b3 = (99, 204) if swap else (101, 196)
    expected.update({"mim_binary_w5_c1_2_4_c2_ff": b2, "mim_binary_w5_c1_2_4_c3_ff": b3,
                     "mim_binary_w5_c1_2_4_err2_pct": 100 * (b2 / 100 - 1),
                     "mim_binary_w5_c1_2_4_err3_pct": 100 * (b3 / 200 - 1)})
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_bench_without_a_cell_fails(tmp_path):
    netlists = known(PLANTED)
    netlists = netlists[:netlists.index(".subckt mim_binary_w5_c1_2_4")]
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_bench(tmp_path, netlists)


# hand equations of the model card

def schematic_cells():
    return "".join(f".include {ROOT / 'build' / 'netlist' / name}.spice\n" for name in CELLS)


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_corners")

    def one(section):
        return section, run_bench(folder / section, schematic_cells(), section)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, ["tt", "ll", "hh"]))


# At tt the perimeter term is 1.9 % of the 15.7 um unit and 6 % of the 5 um one, so 0.1 %
# holds the equations to the model and still sees that term left out.
@pytest.mark.xdist_group("mim_corners")
@pytest.mark.parametrize("name, figure, w, units", CAPACITORS)
@pytest.mark.parametrize("section, corner", [("tt", "nom"), ("ll", "low"), ("hh", "high")])
def test_schematic_capacitance_is_the_model_card(corners, name, figure, w, units, section, corner):
    simulated = corners[section][f"{name}_{figure}_ff"]
    hand = capmodel.capacitor_ff(w, w, units, corner)
    assert simulated == pytest.approx(hand, rel=1e-3)
    if section == "tt":
        area_only = units * capmodel.terms_ff(w, w, corner)[0]
        assert abs(simulated - area_only) > 10 * 1e-3 * simulated


@pytest.mark.xdist_group("mim_corners")
def test_schematic_has_no_bottom_plate_parasitic(corners):
    for name, value in corners["tt"].items():
        if re.fullmatch(r"mim_\w+_bot\d?_ff", name):
            assert abs(value) < 1e-6, name


def test_hand_terms():
    area, perimeter, corner = capmodel.terms_ff(15.7, 15.7)
    assert area == pytest.approx(2e-15 * 15.7 ** 2 * 1e15)
    assert perimeter == pytest.approx(2e-15 * 0.15 * 31.4 * 1e15)
    assert corner == pytest.approx(2e-15 * 0.0225 * 1e15)
    assert capmodel.capacitor_ff(15.7, 15.7, 4) == pytest.approx(2009.78, abs=0.01)
    assert capmodel.strip_ff(15.7, 4) == pytest.approx(4 * 15.55 * (0.4 * 84.03 + 2 * 70.52) * 1e-3)


@pytest.mark.parametrize("call", [lambda: capmodel.unit_ff(0, 5), lambda: capmodel.unit_ff(5, -1),
                                  lambda: capmodel.unit_ff(5, 5, "nokit"), lambda: capmodel.capacitor_ff(5, 5, 0),
                                  lambda: capmodel.capacitor_ff(5, 5, 1.5), lambda: capmodel.substrate_ff(-1, 0),
                                  lambda: capmodel.ratio_sigma_pct(5, 5, 1, True)])
def test_hand_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


# Monte Carlo against the hand sigma

def copies_deck(count):
    """`count` copies of the pair and the binary set, every top driven and every bottom
    plate read on a source of its own; the schematic cells have no coupling between them."""
    lines = []
    prints = []
    for copy in range(count):
        for name, tops in (("mim_pair_w8_c4_4", 2), ("mim_binary_w5_c1_2_4", 3)):
            tag = f"{name}_{copy}"
            lines.append(f"vt{tag} t{tag} 0 dc 0 ac 1")
            for number in range(1, tops + 1):
                lines.append(f"vb{tag}_{number} b{tag}_{number} 0 dc 0 ac 0")
            nodes = " ".join([f"t{tag}"] * tops + [f"b{tag}_{number}" for number in range(1, tops + 1)])
            lines.append(f"x{tag} {nodes} 0 {name}")
            capacitance = [f"imag(i(vb{tag}_{number}))" for number in range(1, tops + 1)]
            if tops == 2:
                prints.append(("mim_pair_w8_c4_4_err_pct", f"100 * ({capacitance[1]} / {capacitance[0]} - 1)"))
            else:
                prints.append(("mim_binary_w5_c1_2_4_err2_pct", f"100 * ({capacitance[1]} / (2 * {capacitance[0]}) - 1)"))
                prints.append(("mim_binary_w5_c1_2_4_err3_pct", f"100 * ({capacitance[2]} / (4 * {capacitance[0]}) - 1)"))
    control = [".control", "ac lin 1 1meg 1meg"]
    for index, (figure, expression) in enumerate(prints):
        control += [f"let value{index} = real({expression})", f'echo "{figure} = $&value{index}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def monte_carlo(folder, mismatch=1):
    header = (f"* MIM arrays under the kit's mismatch\n.option seed=1\n.lib {library()} tt_mm\n"
              f".param mismatch_factor={mismatch}\n.temp 27\n{schematic_cells()}")
    merged = {}
    for figure, value in ngspice(folder, header + copies_deck(SAMPLES)):
        merged.setdefault(figure, []).append(float(value))
    return merged


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    return monte_carlo(tmp_path_factory.mktemp("mim_mc"))


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    return monte_carlo(tmp_path_factory.mktemp("mim_mc_doubled"), mismatch=2)


@pytest.mark.xdist_group("mim_samples")
@pytest.mark.parametrize("figure, w, reference, other", RATIOS)
def test_ratio_sigma_near_hand(samples, figure, w, reference, other):
    values = samples[figure]
    assert len(values) == SAMPLES
    ratio = statistics.stdev(values) / capmodel.ratio_sigma_pct(w, w, reference, other)
    assert LOW < ratio < HIGH, f"{figure}: Monte Carlo sigma is {ratio:.2f} of the hand sigma"


@pytest.mark.xdist_group("mim_doubled")
@pytest.mark.parametrize("figure, w, reference, other", RATIOS)
def test_doubled_mismatch_fails_the_row(doubled, specs, figure, w, reference, other):
    row = next(row for row in specs.values() if row["figure"] == f"mim.{figure}" and row.get("statistic"))
    assert statistics.stdev(doubled[figure]) > row["max"]


# limits

@pytest.fixture(scope="module")
def specs():
    with (ROOT / "signoff" / "primitives.toml").open("rb") as file:
        return {row["name"]: row for row in tomllib.load(file)["spec"]}


@pytest.mark.parametrize("name, figure, w, units", CAPACITORS)
def test_capacitance_band_is_the_hand_band(specs, name, figure, w, units):
    row = next(row for row in specs.values() if row["figure"] == f"mim.{name}_{figure}_ff")
    low, high = capmodel.band_ff(w, w, units)
    assert row["min"] == pytest.approx(low, abs=0.05)
    assert row["max"] == pytest.approx(high, abs=0.05)


@pytest.mark.parametrize("figure, w, reference, other", RATIOS)
def test_ratio_limits_come_from_the_hand_sigma(specs, figure, w, reference, other):
    sigma = capmodel.ratio_sigma_pct(w, w, reference, other)
    rows = [row for row in specs.values() if row["figure"] == f"mim.{figure}"]
    spread = next(row for row in rows if row.get("statistic") == "sigma")
    systematic = next(row for row in rows if "statistic" not in row)
    assert spread["max"] == pytest.approx(1.3 * sigma, abs=0.0006) and spread["samples"] == SAMPLES
    assert systematic["max"] == pytest.approx(0.1 * sigma, abs=0.00006)
    assert systematic["min"] == -systematic["max"]


def bottom_metal(path, port):
    """(met3 area and perimeter, met4 area and perimeter) of the net labelled `port`, in um2
    and um, traced through met3, via3 beside the capm and met4."""
    layout, top = gdsfile.read(path)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: extractor.make_layer(layout.find_layer(*tech.LAYERS[name]), name)
             for name in ("met3", "via3", "met4", "capm")}
    side = drawn["via3"] - drawn["capm"]
    extractor.register(side, "via3_side")
    for name in ("met3", "met4"):
        extractor.connect(drawn[name])
        extractor.connect(drawn[name], extractor.make_text_layer(layout.find_layer(*tech.LAYERS[f"{name}_label"]),
                                                                 f"{name}_label"))
    extractor.connect(side)
    extractor.connect(drawn["met3"], side)
    extractor.connect(side, drawn["met4"])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    nets = [net for net in circuit.each_net() if port in (net.name or "").split(",")]
    assert len(nets) == 1, f"{port}: {[net.name for net in circuit.each_net()]}"
    found = []
    for name in ("met3", "met4"):
        region = extractor.shapes_of_net(nets[0], drawn[name], True).merged()
        found.append((region.area() * tech.DBU ** 2, region.perimeter() * tech.DBU))
    return found


BOTTOMS = [("mim_miller_w15p7_c4", "bot"), ("mim_miller_w15p7_c4_d0", "bot"), ("mim_pair_w8_c4_4", "bot1"), ("mim_pair_w8_c4_4", "bot2"),
           ("mim_binary_w5_c1_2_4", "bot1"), ("mim_binary_w5_c1_2_4", "bot2"), ("mim_binary_w5_c1_2_4", "bot3")]


@pytest.mark.parametrize("name, port", BOTTOMS)
def test_bottom_plate_limit_is_the_hand_value(written, specs, name, port):
    (area3, edge3), (area4, edge4) = bottom_metal(written[name], port)
    hand = capmodel.substrate_ff(area3, edge3) + capmodel.bus_substrate_ff(area4, edge4)
    row = next(row for row in specs.values() if row["figure"] == f"mim.{name}_{port}_ff")
    assert row["max"] == pytest.approx(1.3 * hand, abs=0.01)
    assert "min" not in row


# The sheet lies under two columns of two 15.7 um units, with the 0.14 um enclosure. Its
# leg down to the port passes the dummy row (some 8 um2), or only the row gap without one.
@pytest.mark.parametrize("name, low, high", [("mim_miller_w15p7_c4", 5, 10), ("mim_miller_w15p7_c4_d0", 0.5, 3)])
def test_shared_bottom_plate_has_no_met4(written, name, low, high):
    (area3, _), (area4, _) = bottom_metal(written[name], "bot")
    sheet = (2 * 15.7 + module.COLUMN_GAP + 0.28) * (2 * 15.7 + module.ROW_GAP + 0.28)
    assert area4 == 0 and sheet + low < area3 < sheet + high
