"""The multiplexer's transmission gate in its own testbench at every crossing of process,
temperature and supply; run outside CI, after make, with `python benches/tgate_crossings.py`.

Each crossing's deck is build/benches/tgate.spice, which make netlists from
xschem/benches/tgate.sch, with the process, temperature and supply after its title
line and the schematic netlist of tgate_mux as the device under test.
Every crossing has its own run folder under build/crossings/tgate and one
single-threaded ngspice, two at a time. It prints each crossing's worst on-resistance
and larger off leakage, then the worst crossing for each.
"""

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "benches" / "tgate.spice"
NETLIST = ROOT / "build" / "netlist" / "tgate_mux.spice"
RUNS = ROOT / "build" / "crossings" / "tgate"
WORKERS = 2

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.62, 1.98)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def inputs():
    """The model library, the cell's netlist and the bench's text; a missing one is an error."""
    root_of_kit = os.environ.get("PDK_ROOT")
    if not root_of_kit:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    library = Path(root_of_kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} is missing; run make first")
    if not BENCH.is_file():
        raise RuntimeError(f"{BENCH} is missing; run make first")
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice is not on PATH")
    return library, NETLIST, BENCH.read_text()


def deck(bench, crossing, library, netlist):
    """The bench for one crossing: its title line, the process, temperature and supply,
    the cell's netlist, then the rest of the bench."""
    process, temp, vdd = crossing
    title, _, rest = bench.partition("\n")
    if not rest.strip():
        raise RuntimeError("the bench has nothing after its title line")
    return (f"{title}\n"
            f".lib {library} {process}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            f".include {netlist}\n"
            f"{rest}")


def folder_name(crossing):
    process, temp, vdd = crossing
    return f"{process}_{temp}C_{vdd:.2f}V"


def run(crossing, library, netlist, bench, root=RUNS):
    folder = root / folder_name(crossing)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.spice").write_text(deck(bench, crossing, library, netlist))
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"{folder}: ngspice failed\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    ron, leak = parse(result.stdout, folder)
    return crossing, ron, leak


def parse(output, where):
    """The two figures of one run; a missing, doubled or unreadable one is an error."""
    figures = {}
    for name, value in re.findall(r"^(ron_max_kohm|leak_na) = (.*)$", output, re.MULTILINE):
        if name in figures:
            raise RuntimeError(f"{where}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RuntimeError(f"{where}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise RuntimeError(f"{where}: {name} = {value!r} is not a finite number")
    missing = {"ron_max_kohm", "leak_na"} - set(figures)
    if missing:
        raise RuntimeError(f"{where}: no {', '.join(sorted(missing))} in the output")
    return figures["ron_max_kohm"], figures["leak_na"]


def describe(crossing):
    process, temp, vdd = crossing
    return f"{process}, {temp} C, {vdd:.2f} V"


def summary(results):
    """A row for every crossing, then the crossing with the greatest of each figure."""
    if not results:
        raise RuntimeError("no crossing was run")
    lines = [f"{'process':8} {'temp':>5} {'vdd':>5} {'ron_max_kohm':>13} {'leak_na':>9}"]
    for (process, temp, vdd), ron, leak in results:
        lines.append(f"{process:8} {temp:>5} {vdd:>5.2f} {ron:>13.2f} {leak:>9.4f}")
    crossing, ron, _ = max(results, key=lambda result: result[1])
    lines.append(f"worst ron_max_kohm = {ron:.2f} at {describe(crossing)}")
    crossing, _, leak = max(results, key=lambda result: result[2])
    lines.append(f"worst leak_na = {leak:.4f} at {describe(crossing)}")
    return "\n".join(lines)


def main():
    try:
        library, netlist, bench = inputs()
    except RuntimeError as error:
        sys.exit(str(error))
    crossings = list(itertools.product(PROCESSES, TEMPERATURES, SUPPLIES))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda crossing: run(crossing, library, netlist, bench), crossings))
    print(summary(results))


if __name__ == "__main__":
    main()
