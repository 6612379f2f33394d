"""The transmission gate of the multiplexer, schematic devices alone, at every crossing
of process, temperature and supply; run outside CI with `python benches/tgate_crossings.py`.

Each crossing gets its own run folder under build/crossings/tgate and one
single-threaded ngspice. It prints the worst on-resistance from 0.25 VDD to
0.75 VDD and the off leakage with the gate's ends at 0.75 VDD and 0.25 VDD.
"""

import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.62, 1.98)

DECK = """* tgate crossing {process} {temp} C {vdd} V
.lib {library} {process}
.temp {temp}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vin in 0 {half}
vsense out held 0
eout held offset in 0 1
voffset offset 0 -0.01
XN1 out en in 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XN2 out en in 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XP1 out en_b in vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XP2 out en_b in vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
.control
dc vin {low} {high} {step}
let ron = 0.01 / abs(i(vsense)) / 1000
let worst = vecmax(ron)
echo "ron_max_kohm = $&worst"
alter ven dc = 0
alter venb dc = {vdd}
alter vin dc = {high}
alter voffset dc = -{half}
op
let leak = abs(i(vsense)) * 1e9
echo "leak_na = $&leak"
.endc
.end
"""


def run(crossing, library, root):
    process, temp, vdd = crossing
    folder = root / f"{process}_{temp}C_{vdd:.2f}V"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.spice").write_text(DECK.format(
        process=process, temp=temp, vdd=vdd, library=library, half=round(0.5 * vdd, 4),
        low=round(0.25 * vdd, 4), high=round(0.75 * vdd, 4), step=round(0.01 * vdd, 4)))
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"{folder}: ngspice failed\n{result.stdout[-2000:]}")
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


def worst(results, index):
    """The result whose figure at `index` (1 for Ron, 2 for leakage) is greatest."""
    if not results:
        raise RuntimeError("no crossing was run")
    return max(results, key=lambda item: item[index])


def main():
    root_of_kit = os.environ.get("PDK_ROOT")
    if not root_of_kit:
        sys.exit("PDK_ROOT is not set")
    library = Path(root_of_kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    root = Path("build") / "crossings" / "tgate"
    crossings = list(itertools.product(PROCESSES, TEMPERATURES, SUPPLIES))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda crossing: run(crossing, library, root), crossings))
    print(f"{'process':8} {'temp':>5} {'vdd':>5} {'ron_max_kohm':>13} {'leak_na':>9}")
    for (process, temp, vdd), ron, leak in results:
        print(f"{process:8} {temp:>5} {vdd:>5.2f} {ron:>13.2f} {leak:>9.4f}")
    worst_ron = worst(results, 1)
    worst_leak = worst(results, 2)
    print(f"worst ron_max_kohm = {worst_ron[1]:.2f} at {worst_ron[0]}")
    print(f"worst leak_na = {worst_leak[2]:.4f} at {worst_leak[0]}")


if __name__ == "__main__":
    main()
