"""The pairs' and mirrors' rows against the hand equations of the kit's mismatch: every
limit is the hand sigma with its margin, and 40 copies of each schematic cell under the
kit's mismatch, measured in a closed loop of their own, land within reach of the hand sigma."""

import math
import re
import shutil
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import CASES, ROOT, library

from moonlit import build
from moonlit.models import matching

SAMPLES = 40
# A 40-sample sigma spreads by about 11 %; these bounds are three times that and still
# catch a hand equation off by a factor of two either way.
LOW, HIGH = 0.67, 1.4
SYSTEMATIC = 0.1
MIRROR_CURRENT = {"nmirror_w2_l1_1to1": 1e-6, "nmirror_w2_l1_1to2to4": 1e-6, "nmirror_w1_l8_cross": 100e-9,
                  "pmirror_w2_l1_1to1": 1e-6, "pmirror_w2_l1_1to2to4": 1e-6, "pmirror_w1_l8_cross": 100e-9}


def matched_cells():
    return {cell.name: cell for cell in build.matched()}


CELLS = matched_cells()
PAIRS = [name for name in CELLS if "pair" in name]
MIRRORS = [name for name in CELLS if "mirror" in name]
OUTPUTS = [(name, int(pin[1:])) for name in MIRRORS for pin in CELLS[name].pins if re.fullmatch(r"d[1-9]", pin)]


def sizes(name):
    """kind, w, l and the finger count of each drain, from the cell's netlist."""
    cell = CELLS[name]
    fingers = {}
    for device in cell.devices.values():
        drain = device.nodes[0]
        if drain.startswith("d"):
            fingers[drain] = fingers.get(drain, 0) + 1
            w, l = device.params["w"], device.params["l"]
            kind = "nfet" if device.model.endswith("nfet_01v8") else "pfet"
    return kind, w, l, fingers


def pair_sigma(name):
    kind, w, l, fingers = sizes(name)
    assert fingers["d1"] == fingers["d2"]
    return matching.offset_sigma_mv(kind, w, l, fingers["d1"])


def ngspice(folder, text):
    """Every "name = value" line that ngspice prints for the deck `text`, in order."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    (folder / "run.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr}"
    return found


def run_deck(folder, deck, header):
    return {name: float(value) for name, value in ngspice(folder, header + deck)}


def header(section, seed=None, cells=None):
    if cells is None:
        cells = "".join(f".include {ROOT / 'build' / 'netlist' / name}.spice\n" for name in CELLS)
    lines = [f".lib {library()} {section}", ".temp 27", ".param vdd=1.8", cells]
    if seed is not None:
        lines.insert(0, f".option seed={seed}")
    return "* matched cells against the hand equations\n" + "\n".join(lines) + "\n"


def bench(name):
    path = ROOT / "build" / "benches" / f"{name}.spice"
    assert path.is_file(), f"{path} is not built; run make"
    lines = path.read_text().splitlines()
    return "\n".join(line for line in lines[1:] if not line.startswith("**")) + "\n"


def gm_over_id(folder, names):
    """gm/Id of each mirror's reference at its bench current, from two .op points 1 % apart,
    every mirror of `names` in one run with nodes of its own."""
    lines, prints = [".param scale=1", "vdd vdd 0 1.8"], []
    for index, name in enumerate(names):
        kind, _, _, _ = sizes(name)
        cell = CELLS[name]
        current = MIRROR_CURRENT[name]
        tag = f"m{index}"
        rails = {"s": "vdd" if kind == "pfet" else "0", "VSS": "0", "well": "vdd"}
        nodes = " ".join(rails.get(pin, f"{tag}_{pin}") for pin in cell.pins)
        if kind == "nfet":
            lines.append(f"i{tag} vdd {tag}_d0 {{{current}*scale}}")
        else:
            lines.append(f"i{tag} {tag}_d0 0 {{{current}*scale}}")
        lines += [f"v{tag}_{pin} {tag}_{pin} 0 0.9" for pin in cell.pins if re.fullmatch(r"d[1-9]", pin)]
        lines.append(f"x{tag} {nodes} {name}")
        prints.append((name, f"ln(1.01) / abs(op2.v({tag}_d0) - op1.v({tag}_d0))"))
    control = [".control", "op", "alterparam scale=1.01", "reset", "op"]
    for index, (name, expression) in enumerate(prints):
        control += [f"let slope{index} = {expression}", f'echo "{name} = $&slope{index}"']
    deck = "\n".join(lines + control + [".endc", ".end"]) + "\n"
    return run_deck(folder, deck, header("tt"))


@pytest.fixture(scope="module")
def specs():
    with (ROOT / "signoff" / "primitives.toml").open("rb") as file:
        return {row["name"]: row for row in tomllib.load(file)["spec"]}


@pytest.fixture(scope="module")
def slopes(tmp_path_factory):
    found = gm_over_id(tmp_path_factory.mktemp("gm_over_id"), MIRRORS)
    assert sorted(found) == sorted(MIRRORS)
    return found


def active_cells():
    """The cells' subcircuits without their dummies, whose terminals all sit on one net."""
    text = []
    for name, cell in CELLS.items():
        lines = [line for line in cell.spice().splitlines()
                 if not (line.startswith("X") and len(set(line.split()[1:5])) == 1)]
        text.append("\n".join(lines))
    return "\n".join(text) + "\n"


def copies_deck(count, names):
    """Every pair and mirror of `names` `count` times over, each copy with its own sources: a pair in a
    closed loop that moves g2 until both drain currents are equal, a mirror with every
    output held at the reference drain's voltage."""
    lines = ["vvdd vdd 0 {vdd}", "vcmn cmn 0 {0.5*vdd}", "vcmp cmp 0 {0.35*vdd}",
             "vdn dn 0 {0.8*vdd}", "vdp dp 0 {0.1*vdd}"]
    prints = []
    for copy in range(count):
        for name in [name for name in PAIRS if name in names]:
            kind = sizes(name)[0]
            tag = f"{name}_{copy}"
            if kind == "nfet":
                lines += [f"v{tag}_1 dn {tag}_d1 0", f"v{tag}_2 dn {tag}_d2 0", f"i{tag} {tag}_s 0 120n",
                          f"x{tag} {tag}_d1 {tag}_d2 cmn {tag}_g2 {tag}_s 0 {name}"]
                common, sign = "cmn", ""
            else:
                well = f"{tag}_s" if name == "ppair_w4_l0p5" else "vdd"
                lines += [f"v{tag}_1 {tag}_d1 dp 0", f"v{tag}_2 {tag}_d2 dp 0", f"i{tag} vdd {tag}_s 120n",
                          f"x{tag} {tag}_d1 {tag}_d2 cmp {tag}_g2 {tag}_s {well} {name}"]
                common, sign = "cmp", "-"
            # 1 V per nA around the loop, against some 1.5 uS of gm: a gain near 1500
            lines += [f"h{tag}_1 {tag}_m {common} v{tag}_1 {sign}1e9",
                      f"h{tag}_2 {tag}_g2 {tag}_m v{tag}_2 {'-' if not sign else ''}1e9"]
            prints.append((f"{name}_offset_mv", f"1000 * (v({tag}_g2) - v({common}))"))
        for name in [name for name in MIRRORS if name in names]:
            kind, _, _, fingers = sizes(name)
            tag = f"{name}_{copy}"
            current = MIRROR_CURRENT[name]
            rail = "0" if kind == "nfet" else "vdd"
            outputs = [pin for pin in CELLS[name].pins if re.fullmatch(r"d[1-9]", pin)]
            if kind == "nfet":
                lines += [f"i{tag} vdd {tag}_r {current}", f"v{tag}_d0 {tag}_r {tag}_d0 0"]
            else:
                lines += [f"i{tag} {tag}_r 0 {current}", f"v{tag}_d0 {tag}_d0 {tag}_r 0"]
            for pin in outputs:
                lines.append(f"e{tag}_{pin} {tag}_h{pin} 0 {tag}_d0 0 1")
                lines.append(f"v{tag}_{pin} {tag}_h{pin} {tag}_{pin} 0" if kind == "nfet"
                             else f"v{tag}_{pin} {tag}_{pin} {tag}_h{pin} 0")
            nodes = " ".join(f"{tag}_{pin}" for pin in ["d0"] + outputs)
            lines.append(f"x{tag} {nodes} {rail} {rail} {name}")
            for pin in outputs:
                ratio = fingers[pin] / fingers["d0"]
                prints.append((f"{name}_err{pin[1:]}_pct",
                               f"100 * ((i(v{tag}_{pin}) / i(v{tag}_d0)) / {ratio} - 1)"))
    control = [".control", "op"]
    for index, (figure, expression) in enumerate(prints):
        control += [f"let value{index} = {expression}", f'echo "{figure} = $&value{index}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def monte_carlo(folder, mismatch=1):
    """Every pair's offset and every mirror output's error over 40 copies of each cell under
    the kit's mismatch (tt_mm, its sigmas times `mismatch`), pairs and mirrors in two runs
    side by side: each instance draws its own threshold shifts."""

    def one(job):
        seed, names = job
        text = header("tt_mm", seed, active_cells()).replace(".temp 27", f".param mismatch_factor={mismatch}\n.temp 27")
        return ngspice(folder / f"seed{seed}", text + copies_deck(SAMPLES, names))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, [(1, PAIRS), (2, MIRRORS)]))
    merged = {}
    for found in results:
        for figure, value in found:
            merged.setdefault(figure, []).append(float(value))
    return merged


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    return monte_carlo(tmp_path_factory.mktemp("monte_carlo"))


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    return monte_carlo(tmp_path_factory.mktemp("monte_carlo_doubled"), mismatch=2)


# limits

@pytest.mark.parametrize("name", PAIRS)
def test_pair_limits_come_from_the_hand_sigma(specs, name):
    sigma = pair_sigma(name)
    assert specs[f"{name}_offset_sigma"]["max"] == pytest.approx(matching.MARGIN * sigma, abs=0.006)
    row = specs[f"{name}_offset"]
    assert row["max"] == pytest.approx(SYSTEMATIC * sigma, abs=0.006)
    assert row["min"] == -row["max"]


@pytest.mark.xdist_group("matched_hand_samples")
@pytest.mark.parametrize("name, output", OUTPUTS)
def test_mirror_limits_come_from_the_hand_sigma(specs, slopes, name, output):
    kind, w, l, fingers = sizes(name)
    sigma = matching.ratio_sigma_pct(kind, w, l, fingers["d0"], fingers[f"d{output}"], slopes[name])
    assert specs[f"{name}_err{output}_sigma"]["max"] == pytest.approx(matching.MARGIN * sigma, rel=0.01)
    row = specs[f"{name}_err{output}"]
    assert row["max"] == pytest.approx(SYSTEMATIC * sigma, rel=0.02, abs=0.006)
    assert row["min"] == -row["max"]


@pytest.mark.xdist_group("matched_hand_samples")
def test_gm_over_id_of_a_mirror_by_hand(slopes):
    # below the weak-inversion bound 1/(n UT) with n about 1.3 at 27 C, and above the
    # strong-inversion 2/(Vgs - Vt) of a device some 0.4 V past threshold
    for name, slope in slopes.items():
        assert 5 < slope < 1 / (1.3 * 0.02585), name


# Monte Carlo against the hand sigma

@pytest.mark.xdist_group("matched_hand_samples")
@pytest.mark.parametrize("name", PAIRS)
def test_pair_offset_sigma_near_hand(samples, name):
    values = samples[f"{name}_offset_mv"]
    assert len(values) == SAMPLES
    ratio = statistics.stdev(values) / pair_sigma(name)
    assert LOW < ratio < HIGH, f"{name}: Monte Carlo sigma is {ratio:.2f} of the hand sigma"


@pytest.mark.xdist_group("matched_hand_samples")
@pytest.mark.parametrize("name, output", OUTPUTS)
def test_mirror_ratio_sigma_near_hand(samples, slopes, name, output):
    kind, w, l, fingers = sizes(name)
    values = samples[f"{name}_err{output}_pct"]
    assert len(values) == SAMPLES
    hand = matching.ratio_sigma_pct(kind, w, l, fingers["d0"], fingers[f"d{output}"], slopes[name])
    ratio = statistics.stdev(values) / hand
    assert LOW < ratio < HIGH, f"{name} d{output}: Monte Carlo sigma is {ratio:.2f} of the hand sigma"


def test_mirror_currents_are_the_benches():
    deck = bench("mirrors")
    for name, current in MIRROR_CURRENT.items():
        instance = re.search(rf"^x\S*\s+(\S+).*\s{name}$", deck, re.MULTILINE)
        assert instance, f"no instance of {name} in the mirrors bench"
        reference = instance.group(1)
        sense = re.search(rf"^v\S+\s+(\S+)\s+{reference}\s+0$|^v\S+\s+{reference}\s+(\S+)\s+0$", deck, re.MULTILINE)
        assert sense, f"no sense source on {reference}"
        node = sense.group(1) or sense.group(2)
        source = re.search(rf"^i\S+\s+(?:\S+\s+{node}|{node}\s+\S+)\s+(\S+)$", deck, re.MULTILINE)
        assert source, f"no reference current into {node}"
        value = float(source.group(1).replace("u", "e-6").replace("n", "e-9"))
        assert math.isclose(value, current, rel_tol=1e-9), name


def test_doubled_mismatch_fails_every_sigma_row(doubled, specs):
    rows = [row for row in specs.values() if row.get("statistic") == "sigma" and
            row["figure"].split(".")[1].startswith(("npair", "ppair", "nmirror", "pmirror"))]
    assert len(rows) == len(PAIRS) + len(OUTPUTS)
    for row in rows:
        values = doubled[row["figure"].split(".")[1]]
        assert len(values) == SAMPLES
        assert statistics.stdev(values) > row["max"], row["name"]
