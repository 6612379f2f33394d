"""The generated tables and plots of the primitive library's datasheet.

Run from the top of a clean, committed clone, after make and after a full
`signoff run signoff/primitives.toml`, with `python doc/datasheet.py`. It reads every
spec row of the configuration, the run's values.csv, report.json and run logs, runs each
bench's schematic at tt through `signoff sim`, and writes one table for each primitive
into doc/rows and four plots into doc/plots. It reports figures and judges none, and any
input that is missing or cannot be read stops it.
"""

import csv
import datetime
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/primitives.toml")
RESULTS = Path("build/signoff/primitives")
SCHEMATIC = Path("build/datasheet/schematic")
ROWS = Path("doc/rows")
PLOTS = Path("doc/plots")
CORES = 2

# each primitive's file and the benches that it tabulates
FILES = {
    "resistor.rst": ("string", "string_long"),
    "tgate.rst": ("tgate",),
    "pairs.rst": ("pairs",),
    "mirrors.rst": ("mirrors",),
    "mim.rst": ("mim",),
}
HEADER = ("Row", "Min", "Max", "Schematic tt", "Extracted tt", "Extracted worst corner",
          "Monte Carlo mean ± 3 sigma", "Unit")
SIGNIFICANT = 4
DASH = "—"
SPREADS = ("sigma", "sigma/mean")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

# the plots' inputs, which the tgate and mirrors benches write into their run folders
TGATE_SWEEP = "tgate_ron.txt"
MIRROR_SWEEPS = {"nmirror_w2_l1_1to1": ("nmirror_w2_l1_1to1_sweep.txt", "v(nm1_d1)"),
                 "pmirror_w2_l1_1to1": ("pmirror_w2_l1_1to1_sweep.txt", "v(pm1_d1)")}
CLIP = 25
HAND_SIGMA = re.compile(rf"\(hand sigma(?:/mean)? ({NUMBER})(?: (mV|%))?(?: at gm/Id ({NUMBER}) per volt)?\)")
HAND_VALUE = re.compile(rf"\(hand ({NUMBER}) fF\)")
CAPACITOR = re.compile(r"_c(\d+)_ff$")
BOTTOM = re.compile(r"_bot(\d*)_ff$")

# the hand tables beside each primitive's rows: the sigma rows of these benches
HAND_FILES = {
    "resistor_hand.rst": ("string", "string_long"),
    "pairs_hand.rst": ("pairs",),
    "mirrors_hand.rst": ("mirrors",),
    "mim_hand.rst": ("mim",),
}


class DatasheetError(Exception):
    """An input that is missing or cannot be read; the datasheet is not written."""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    statistic: str
    samples: int
    about: str
    cell: str
    corners: list = field(default_factory=list)

    @property
    def limits(self):
        return [limit for limit in (self.minimum, self.maximum) if limit is not None]

    @property
    def spread(self):
        return self.statistic in SPREADS


@dataclass
class Line:
    row: Row
    schematic: float
    extracted: float
    worst: tuple | None
    corners: dict
    samples: list

    @property
    def monte_carlo(self):
        return monte_carlo(self.samples) if self.samples else None


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def load_config(root, config):
    """The corners, the benches and the spec rows of `config` and the files it includes."""
    merged = {"corner": [], "bench": [], "spec": []}
    pending = [Path(root) / config]
    while pending:
        path = pending.pop(0)
        entries = load_toml(path)
        included = entries.get("include", [])
        pending += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
        for key in merged:
            merged[key] += entries.get(key, [])

    corners = {corner["name"]: corner for corner in merged["corner"]}
    typical = [name for name, corner in corners.items() if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{config} must hold exactly one corner of process tt, not {len(typical)}")
    benches = [bench["name"] for bench in merged["bench"]]

    rows = []
    for entry in merged["spec"]:
        name = entry.get("name", "?")
        bench, dot, figure = entry.get("figure", "").partition(".")
        if not dot or bench not in benches:
            raise DatasheetError(f"{config}: row {name} has figure {entry.get('figure')!r}, not BENCH.NAME of a bench")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{config}: row {name} has neither min nor max")
        if "at" in entry:
            raise DatasheetError(f"{config}: row {name} sweeps 'at', which the datasheet does not tabulate")
        statistic = entry.get("statistic", "")
        samples = entry.get("samples", 0)
        if bool(statistic) != bool(samples) or (statistic and statistic not in SPREADS):
            raise DatasheetError(f"{config}: row {name} has statistic {statistic!r} and {samples} samples; "
                                 f"the datasheet tabulates {' or '.join(SPREADS)} over samples")
        rows.append(Row(name=name, bench=bench, figure=figure, minimum=entry.get("min"), maximum=entry.get("max"),
                        unit=entry.get("unit", ""), statistic=statistic, samples=samples,
                        about=entry.get("about", ""), cell=entry.get("cell", ""),
                        corners=list(entry.get("corners", corners))))
    if not rows:
        raise DatasheetError(f"{config} holds no spec row")
    return corners, typical[0], benches, rows


# the sign-off run

def check_report(results, root):
    """The run's report, whose verdict must be PASS, and every input it lists must be as
    it was then."""
    path = Path(results) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run signoff run {CONFIG} first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if report.get("verdict") != "PASS":
        raise DatasheetError(f"{path} gives the verdict {report.get('verdict')!r}, not PASS; "
                             "the datasheet takes only a signed-off run")
    if not isinstance(report.get("inputs"), dict):
        raise DatasheetError(f"{path} lists no inputs")
    for name, digest in report["inputs"].items():
        source = Path(root) / name
        if not source.is_file():
            raise DatasheetError(f"{path} names the input {name}, which is missing now")
        if hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} has changed since the run of {path}; run make and signoff again")
    return report


def read_values(results):
    """{row: [(where, value)]} of the run's values.csv, every value from the extracted netlists."""
    path = Path(results) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run signoff run {CONFIG} first") from None
    reader = csv.DictReader(text.splitlines())
    wanted = {"row", "where", "value", "netlist"}
    if not wanted <= set(reader.fieldnames or []):
        raise DatasheetError(f"{path} has the columns {reader.fieldnames}, not {sorted(wanted)}")
    values = {}
    for number, entry in enumerate(reader, start=2):
        if not re.fullmatch(NUMBER, entry["value"] or ""):
            raise DatasheetError(f"{path} line {number}: {entry['value']!r} is not a number")
        if entry["netlist"] != "layout":
            raise DatasheetError(f"{path} line {number}: row {entry['row']} is from the {entry['netlist']} netlist, "
                                 "not the layout's")
        values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return values


def parse_figures(text, where):
    """{name: value} of every 'name = number' line of a run's log; any other such line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        value = match[2].strip()
        if not re.fullmatch(NUMBER, value):
            raise DatasheetError(f"{where} line {number}: {line.strip()!r} is not 'name = number'")
        figures[match[1].lower()] = float(value)
    return figures


def run_figures(folder):
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    return parse_figures(text, path)


def figure_of(figures, row, folder):
    if row.figure.lower() not in figures:
        raise DatasheetError(f"{Path(folder) / 'run.log'} prints no {row.figure}, the figure of row {row.name}")
    return figures[row.figure.lower()]


# statistics and choices

def monte_carlo(samples):
    """The samples' mean and three times their sigma, as signoff takes sigma."""
    if len(samples) < 2:
        raise DatasheetError(f"{len(samples)} samples give no sigma")
    return statistics.fmean(samples), 3 * statistics.stdev(samples)


def spread_of(samples, statistic):
    mean, three_sigma = monte_carlo(samples)
    sigma = three_sigma / 3
    return sigma if statistic == "sigma" else sigma / abs(mean)


def worst_corner(row, values):
    """(corner, value) nearest a limit: the greatest for a max, the least for a min, and
    for a band the least margin to either end as a fraction of the band's width."""
    if not values:
        raise DatasheetError(f"row {row.name} has no corner values")
    if row.minimum is not None and row.maximum is not None:
        width = row.maximum - row.minimum
        return min(values, key=lambda item: min(item[1] - row.minimum, row.maximum - item[1]) / width)
    if row.maximum is not None:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


# the rows

def collect(root, config, results, schematic):
    """Every spec row's line of the datasheet, in the configuration's order."""
    _, typical, _, rows = load_config(root, config)
    check_report(results, root)
    values = read_values(results)
    spec = Path(results) / "spec"

    logs = {}

    def figures(folder):
        if folder not in logs:
            logs[folder] = run_figures(folder)
        return logs[folder]

    # every run of a bench prints all its figures, so a bench with a sigma row gives
    # each of its rows a Monte Carlo spread
    counts = {row.bench: row.samples for row in rows if row.spread}

    def sampled(row):
        found = []
        for number in range(1, counts[row.bench] + 1):
            folder = spec / row.bench / f"{typical}_sample_{number}"
            found.append(figure_of(figures(folder), row, folder))
        return found

    lines = []
    for row in rows:
        if row.name not in values:
            raise DatasheetError(f"{spec / 'values.csv'} has no row {row.name}")
        found = values[row.name]
        typical_schematic = Path(schematic) / "spec" / row.bench / typical
        schematic_value = figure_of(figures(typical_schematic), row, typical_schematic)

        if row.spread:
            samples = sampled(row)
            expected = f"{typical}, {row.statistic} of {row.samples} samples"
            if [where for where, _ in found] != [expected]:
                raise DatasheetError(f"{spec / 'values.csv'} gives row {row.name} at {[where for where, _ in found]}, "
                                     f"not once at {expected!r}")
            extracted = found[0][1]
            if not math.isclose(extracted, spread_of(samples, row.statistic), rel_tol=1e-6):
                raise DatasheetError(f"{spec / 'values.csv'} gives {row.name} = {extracted}, but its "
                                     f"{row.samples} sample logs give {spread_of(samples, row.statistic)}")
            lines.append(Line(row, schematic_value, extracted, None, {}, samples))
            continue

        if typical not in row.corners:
            raise DatasheetError(f"row {row.name} is not held at {typical}, so it has no tt column")
        at = dict(found)
        if len(at) != len(found) or set(at) != set(row.corners):
            raise DatasheetError(f"{spec / 'values.csv'} gives row {row.name} at {[where for where, _ in found]}, "
                                 f"not once at each of {row.corners}")
        for corner in row.corners:
            folder = spec / row.bench / corner
            logged = figure_of(figures(folder), row, folder)
            if not math.isclose(logged, at[corner], rel_tol=1e-9, abs_tol=1e-300):
                raise DatasheetError(f"{folder / 'run.log'} prints {row.figure} = {logged}, "
                                     f"but values.csv gives {at[corner]} for row {row.name}")
        ordered = [(corner, at[corner]) for corner in row.corners]
        samples = sampled(row) if row.bench in counts else []
        lines.append(Line(row, schematic_value, at[typical], worst_corner(row, ordered), at, samples))
    return lines


# tables

def number(value, limits=()):
    """`value` to four significant digits, or to as many more as it takes to stand on the
    same side of every limit as the value itself does."""
    if not math.isfinite(value):
        return str(value)
    if value == 0:
        return "0"

    def side(shown, limit):
        return (shown > limit) - (shown < limit)

    text = f"{value:#.{SIGNIFICANT}g}"
    for digits in range(SIGNIFICANT + 1, 17):
        if all(side(float(text), limit) == side(value, limit) for limit in limits):
            break
        text = f"{value:.{digits}g}"
    mantissa, mark, exponent = text.partition("e")
    return mantissa.rstrip(".") + mark + exponent


def limit_text(limit):
    return DASH if limit is None else str(limit)


def cells(line):
    row = line.row
    limits = row.limits
    if row.spread:
        worst = DASH
        schematic = number(line.schematic)
    else:
        corner, value = line.worst
        worst = f"{number(value, limits)} ({corner})"
        schematic = number(line.schematic, limits)
    if line.samples:
        mean, three_sigma = line.monte_carlo
        carlo = f"{number(mean)} ± {number(three_sigma)}"
    else:
        carlo = DASH
    return [f"``{row.name}``", limit_text(row.minimum), limit_text(row.maximum), schematic,
            number(line.extracted, limits), worst, carlo, row.unit]


def list_table(caption, header, body, config, commit, day, note=""):
    text = [".. Generated by doc/datasheet.py from a sign-off run; do not edit, run the script again.", "",
            f".. list-table:: {caption}".rstrip(), "   :header-rows: 1", ""]
    for entries in [list(header)] + body:
        first, *rest = entries
        text.append(f"   * - {first}".rstrip())
        text += [f"     - {entry}".rstrip() for entry in rest]
    text += ["", f"From the sign-off run of {config} at commit {commit} on {day} (SIGNOFF PASS){note}.", ""]
    return "\n".join(text)


def table(lines, config, commit, day):
    return list_table("", HEADER, [cells(line) for line in lines], config, commit, day,
                      note="; schematic figures from signoff sim at tt")


def tables(lines, config, commit, day):
    """{file name: text}; a row whose bench has no file is an error."""
    owner = {bench: name for name, owned in FILES.items() for bench in owned}
    stray = sorted({line.row.bench for line in lines} - set(owner))
    if stray:
        raise DatasheetError(f"no datasheet file takes the bench {', '.join(stray)}")
    return {name: table([line for line in lines if line.row.bench in owned], config, commit, day)
            for name, owned in FILES.items() if any(line.row.bench in owned for line in lines)}


def library_cells(root, config):
    cells_ = load_toml(Path(root) / config).get("library", {}).get("cells")
    if not isinstance(cells_, list) or not cells_:
        raise DatasheetError(f"{config} names no cells under [library]")
    return cells_


def extra_tables(lines, report, names, config, commit, day):
    """{file name: text} of the areas, the hand sigmas and the MIM hand values."""
    sys.path.insert(0, str(ROOT))
    from moonlit import build

    texts = {"areas.rst": area_table(report, names, config, commit, day)}
    for name, benches in HAND_FILES.items():
        texts[name] = hand_table(lines, benches, config, commit, day)
    sizes = capacitor_sizes(build.capacitors())
    texts["mim_capacitance.rst"] = capacitance_table(lines, sizes, config, commit, day)
    texts["mim_bottoms.rst"] = bottom_table(lines, config, commit, day)
    return texts


# the plots' data

def read_sweep(path, columns):
    """{column: [values]} of a file that wrdata wrote with wr_vecnames and wr_singlescale."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; the bench writes it in each run") from None
    header, *body = text.splitlines()
    names = header.split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise DatasheetError(f"{path} has the columns {names}, not {', '.join(missing)}")
    data = {name: [] for name in names}
    for number, line in enumerate(body, start=2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise DatasheetError(f"{path} line {number}: {line.strip()!r} is not {len(names)} numbers")
        for name, word in zip(names, words):
            data[name].append(float(word))
    if len(body) < 2:
        raise DatasheetError(f"{path} holds {len(body)} points, too few to plot")
    return {column: data[column] for column in columns}


@dataclass
class Hand:
    sigma: float
    unit: str
    gm_over_id: float | None
    text: str = ""
    slope_text: str = ""


def hand_of(row):
    """The hand sigma that a sigma row's about text gives, with its unit and, for a mirror,
    the gm/Id it was taken at."""
    match = HAND_SIGMA.search(row.about)
    if not match:
        raise DatasheetError(f"row {row.name} names no hand sigma in its about text")
    return Hand(float(match[1]), match[2] or "", float(match[3]) if match[3] else None, match[1], match[3] or "")


def hand_sigma(row):
    hand = hand_of(row)
    if hand.unit != "mV":
        raise DatasheetError(f"row {row.name} names no hand sigma in mV in its about text")
    return hand.sigma


def hand_value(row):
    match = HAND_VALUE.search(row.about)
    if not match:
        raise DatasheetError(f"row {row.name} names no hand value in fF in its about text")
    return float(match[1])


# the other tables

def hand_rows(lines, benches):
    """Each sigma row of `benches` beside its hand sigma: (row, hand, limit, extracted, ratio)."""
    found = []
    for line in lines:
        if line.row.bench in benches and line.row.spread:
            hand = hand_of(line.row)
            if not hand.sigma > 0:
                raise DatasheetError(f"row {line.row.name} gives a hand sigma of {hand.sigma}")
            found.append((line.row, hand, line.row.maximum, line.extracted, line.extracted / hand.sigma))
    return found


def hand_table(lines, benches, config, commit, day):
    found = hand_rows(lines, benches)
    if not found:
        raise DatasheetError(f"no sigma row of the benches {', '.join(benches)}")
    slopes = any(hand.gm_over_id is not None for _, hand, _, _, _ in found)
    header = ["Row"] + (["gm/Id (1/V)"] if slopes else []) + ["Hand sigma", "Limit", "Extracted sigma at tt",
                                                              "Extracted / hand"]
    body = []
    for row, hand, limit, extracted, ratio in found:
        unit = f" {hand.unit}" if hand.unit else ""
        # the hand figures keep the digits that the row's about text gives them
        slope = [hand.slope_text or DASH] if slopes else []
        body.append([f"``{row.name}``"] + slope + [f"{hand.text}{unit}", f"{limit_text(limit)}{unit}",
                                                   f"{number(extracted, row.limits)}{unit}", f"{ratio:.2f}"])
    return list_table(f"Sigma rows against the hand sigma ({found[0][0].samples} samples)", header, body,
                      config, commit, day)


def areas(report, names):
    """(cell, area in um2) of every cell of `names`, from the run's figures."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError("the run's report.json holds no figures")
    found = []
    for cell in names:
        value = figures.get(f"{cell}.area_um2")
        if value is None:
            raise DatasheetError(f"the run's report.json gives no area of {cell}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DatasheetError(f"the run's report.json gives the area of {cell} as {value!r}")
        found.append((cell, float(value)))
    return found


def area_table(report, names, config, commit, day):
    body = [[cell, number(area)] for cell, area in areas(report, names)]
    return list_table("Areas of the signed-off cells", ["Cell", "Area (um2)"], body, config, commit, day)


def capacitor_sizes(built):
    """{cell: {capacitor number: (w, l, units)}} of the MIM cells among `built`, dummies left out."""
    sizes = {}
    for cell in built:
        for device in cell.devices.values():
            top = device.nodes[0]
            match = re.fullmatch(r"top(\d+)", top)
            if not match:
                continue
            w, l = device.params["w"], device.params["l"]
            capacitors = sizes.setdefault(cell.name, {})
            _, _, units = capacitors.get(int(match[1]), (w, l, 0))
            capacitors[int(match[1])] = (w, l, units + 1)
    return sizes


def capacitance_rows(lines, sizes):
    """Each capacitor row of the mim bench against the model card and the strip estimate:
    (row, model card at tt, strip, sum, extracted at tt)."""
    from moonlit.models import capmodel

    found = []
    for line in lines:
        match = CAPACITOR.search(line.row.figure)
        if line.row.bench != "mim" or line.row.spread or not match:
            continue
        cell, number_ = line.row.cell, int(match[1])
        if number_ not in sizes.get(cell, {}):
            raise DatasheetError(f"row {line.row.name} names capacitor {number_} of {cell}, which is not built")
        w, l, units = sizes[cell][number_]
        card = capmodel.capacitor_ff(w, l, units)
        strip = capmodel.strip_ff(l, units)
        found.append((line.row, card, strip, card + strip, line.extracted))
    if not found:
        raise DatasheetError("no capacitor row of the mim bench")
    return found


def capacitance_table(lines, sizes, config, commit, day):
    body = [[f"``{row.name}``", f"{card:.2f}", f"{strip:.2f}", f"{total:.2f}", f"{extracted:.2f}",
             f"{100 * (extracted / total - 1):+.2f} %"]
            for row, card, strip, total, extracted in capacitance_rows(lines, sizes)]
    header = ["Row", "Model card, tt", "Strip estimate", "Sum", "Extracted tt", "Extracted against the sum"]
    return list_table("Capacitors against the hand values (fF)", header, body, config, commit, day)


def bottom_rows(lines):
    """Each bottom-plate row of the mim bench: (row, hand, extracted at tt, share of the
    extracted capacitance on that plate)."""
    capacitors = {}
    for line in lines:
        match = CAPACITOR.search(line.row.figure)
        if line.row.bench == "mim" and not line.row.spread and match:
            capacitors.setdefault(line.row.cell, {})[int(match[1])] = line.extracted
    found = []
    for line in lines:
        match = BOTTOM.search(line.row.figure)
        if line.row.bench != "mim" or line.row.spread or not match:
            continue
        own = capacitors.get(line.row.cell, {})
        on_plate = sum(own.values()) if not match[1] else own.get(int(match[1]))
        if not on_plate:
            raise DatasheetError(f"row {line.row.name} has no capacitor row of {line.row.cell} on its plate")
        found.append((line.row, hand_value(line.row), line.extracted, line.extracted / on_plate))
    if not found:
        raise DatasheetError("no bottom-plate row of the mim bench")
    return found


def bottom_table(lines, config, commit, day):
    body = [[f"``{row.name}``", f"{hand:g}", number(extracted, row.limits), limit_text(row.maximum),
             f"{100 * share:.1f} %"] for row, hand, extracted, share in bottom_rows(lines)]
    header = ["Row", "Hand", "Extracted tt", "Limit", "Share of its capacitor"]
    return list_table("Bottom plates to VSS against the hand value (fF)", header, body, config, commit, day)


# plots

def new_plot(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    plot = plt.figure(figsize=(6.4, 4.0), dpi=100)
    plot.suptitle(title, fontsize=9)
    return plt, plot


def save(plt, plot, path, commit):
    plot.text(0.99, 0.01, f"made by doc/datasheet.py at commit {commit}", ha="right", va="bottom",
              fontsize=6, color="0.4")
    plot.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(plot)


def plot_tgate(results, corners, lines, path, commit):
    row = next((line.row for line in lines if line.row.figure == "ron_max_kohm"), None)
    if row is None:
        raise DatasheetError("no row takes tgate.ron_max_kohm, so there is no Ron plot")
    sweeps = {corner: read_sweep(Path(results) / "spec" / "tgate" / corner / TGATE_SWEEP, ["v(in)", "ron"])
              for corner in row.corners}
    plt, plot = new_plot("Transmission gate on-resistance, extracted tgate_mux")
    axes = plot.add_subplot(1, 1, 1)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["v(in)"], sweep["ron"], label=f"{corner} (VDD {corners[corner]['vdd']} V)")
    axes.axhline(row.maximum, color="0.3", linestyle="--", linewidth=0.8, label=f"{row.name} limit")
    axes.set_yscale("log")
    axes.set_xlabel("input voltage (V), 0.25 VDD to 0.75 VDD")
    axes.set_ylabel("Ron (kohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, plot, path, commit)


def plot_mirrors(results, typical, path, commit):
    sweeps = {cell: read_sweep(Path(results) / "spec" / "mirrors" / typical / name, [drain, "error_pct"])
              for cell, (name, drain) in MIRROR_SWEEPS.items()}
    plt, plot = new_plot(f"Current ratio error of the 1:1 mirrors against output drain voltage, extracted, {typical}")
    axes = plot.add_subplot(1, 1, 1)
    for cell, sweep in sweeps.items():
        drain = MIRROR_SWEEPS[cell][1]
        axes.plot(sweep[drain], sweep["error_pct"], label=cell)
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_ylim(-CLIP, CLIP)
    axes.set_xlabel("output drain voltage (V)")
    axes.set_ylabel(f"ratio error (%), clipped at ±{CLIP} %")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, plot, path, commit)


def plot_pairs(lines, typical, path, commit):
    chosen = [line for line in lines if line.row.bench == "pairs" and line.row.spread]
    if not chosen:
        raise DatasheetError("no sigma row of the pairs bench, so there is no offset plot")
    plt, plot = new_plot(f"Input offset of the pairs over {len(chosen[0].samples)} Monte Carlo samples, extracted, {typical}")
    columns = 3
    rows = math.ceil(len(chosen) / columns)
    for index, line in enumerate(chosen, start=1):
        axes = plot.add_subplot(rows, columns, index)
        sigma = hand_sigma(line.row)
        axes.hist(line.samples, bins=10, histtype="step", color="C0")
        for side in (-1, 1):
            axes.axvline(side * sigma, color="C3", linestyle="--", linewidth=0.8)
        measured = statistics.stdev(line.samples)
        axes.set_title(f"{line.row.cell or line.row.figure}, sigma {number(measured)} mV", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.set_xlabel(f"offset (mV), hand sigma {number(sigma)} dashed", fontsize=6)
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, plot, path, commit)


def plot_mim(lines, typical, path, commit):
    chosen = [line for line in lines if line.row.bench == "mim" and CAPACITOR.search(line.row.figure)
              and not line.row.spread]
    if not chosen:
        raise DatasheetError("no capacitor row of the mim bench, so there is no corner plot")
    plt, plot = new_plot("MIM capacitors at the locked corners, extracted, normalised to tt")
    axes = plot.add_subplot(1, 1, 1)
    places = range(len(chosen))
    corners = chosen[0].row.corners
    for index, corner in enumerate(corners):
        offset = 0.15 * (index - (len(corners) - 1) / 2)
        ratios = [line.corners[corner] / line.corners[typical] for line in chosen]
        axes.plot([place + offset for place in places], ratios, "o", label=corner)
    axes.axhline(1, color="0.3", linewidth=0.6)
    axes.set_xticks(list(places))
    axes.set_xticklabels([line.row.name for line in chosen], rotation=20, ha="right")
    axes.set_ylim(0.8, 1.2)
    axes.set_ylabel("C / C at tt")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper center", ncol=3)
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, plot, path, commit)


# the run

def committed_head(root):
    """The short hash of HEAD; a tracked file with uncommitted changes is an error."""
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True)
    if changed.returncode:
        raise DatasheetError(f"git status failed in {root}: {changed.stderr.strip()}")
    if changed.stdout.strip():
        raise DatasheetError("the work tree has uncommitted changes, so the figures would name no commit:\n"
                             + changed.stdout.rstrip())
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode:
        raise DatasheetError(f"git rev-parse failed in {root}: {head.stderr.strip()}")
    return head.stdout.strip()


def simulate_schematic(root, config, benches, corner, out):
    """Every bench's schematic at the typical corner, through signoff sim."""
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--schematic",
               "--samples", "0", "-j", str(CORES), "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on PATH") from None
    if done.returncode:
        raise DatasheetError(f"signoff sim failed (exit {done.returncode}):\n{done.stdout[-3000:]}{done.stderr[-3000:]}")


def main():
    try:
        commit = committed_head(ROOT)
        day = datetime.date.today().isoformat()
        corners, typical, benches, _ = load_config(ROOT, CONFIG)
        report = check_report(ROOT / RESULTS, ROOT)
        simulate_schematic(ROOT, CONFIG, benches, typical, ROOT / SCHEMATIC)
        lines = collect(ROOT, CONFIG, ROOT / RESULTS, ROOT / SCHEMATIC)

        (ROOT / ROWS).mkdir(parents=True, exist_ok=True)
        texts = tables(lines, CONFIG.as_posix(), commit, day)
        texts.update(extra_tables(lines, report, library_cells(ROOT, CONFIG), CONFIG.as_posix(), commit, day))
        for name, text in texts.items():
            (ROOT / ROWS / name).write_text(text)
            print(f"wrote {ROWS / name}")

        (ROOT / PLOTS).mkdir(parents=True, exist_ok=True)
        plots = {
            "tgate_ron.png": lambda path: plot_tgate(ROOT / RESULTS, corners, lines, path, commit),
            "mirror_ratio.png": lambda path: plot_mirrors(ROOT / RESULTS, typical, path, commit),
            "pair_offset.png": lambda path: plot_pairs(lines, typical, path, commit),
            "mim_corners.png": lambda path: plot_mim(lines, typical, path, commit),
        }
        for name, draw in plots.items():
            draw(ROOT / PLOTS / name)
            print(f"wrote {PLOTS / name}")
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet of {CONFIG} at commit {commit} on {day}: {len(lines)} rows")


if __name__ == "__main__":
    main()
