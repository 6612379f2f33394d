"""Figures of the reference's supply and loop testbenches, read from the files their decks write.

signoff runs this after each run of a bench's deck, in the run's folder, and takes every
printed line `name = number` as a figure. The loop bench leaves the two runs of Tian's
probe at codes 0 and 7, from which we print each buffer's crossover and phase margin at
both codes and the lesser margin. The supply bench leaves the current drawn from VDD at
every code, from which we print the largest.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from moonlit.vref.flatsim import complex_columns, margin, tian

LOOP_CODES = (0, 7)
CODES = range(8)


def loop_gains(folder, code):
    """(frequency, {"vrefp": gain, "vrefn": gain}) of the two probe runs at `code`."""
    voltage_path = Path(folder) / f"loop_k{code}_voltage.txt"
    current_path = Path(folder) / f"loop_k{code}_current.txt"
    frequency, (out_p, inn_p, out_n, inn_n) = complex_columns(voltage_path, 4)
    frequency_current, (probe_p, probe_n) = complex_columns(current_path, 2)
    for path, sweep, columns in ((voltage_path, frequency, (out_p, inn_p, out_n, inn_n)),
                                 (current_path, frequency_current, (probe_p, probe_n))):
        if not all(np.all(np.isfinite(column)) for column in (sweep, *columns)):
            raise RuntimeError(f"{path} holds a value that is not finite")
        if np.any(sweep <= 0) or np.any(np.diff(sweep) <= 0):
            raise RuntimeError(f"{path} has frequencies that do not rise from above zero")
    if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-9, atol=0):
        raise RuntimeError(f"{voltage_path} and {current_path} hold runs of different frequencies")

    # A probe that reads exactly zero would divide by zero; the check below refuses it.
    with np.errstate(divide="ignore", invalid="ignore"):
        gains = {"vrefp": tian(out_p, inn_p, probe_p), "vrefn": tian(out_n, inn_n, probe_n)}
    for side, gain in gains.items():
        if not np.all(np.isfinite(gain)):
            raise RuntimeError(f"the {side} loop gain of {voltage_path} and {current_path} is not finite")
    return frequency, gains


def loop_figures(folder):
    """(figures, comments) of the loop bench: the phase margin in degrees and the crossover
    in kHz of each side at each code, and the least margin of each side."""
    found = {}
    for code in LOOP_CODES:
        frequency, gains = loop_gains(folder, code)
        for side, gain in gains.items():
            try:
                crossover, phase = margin(frequency, gain)
            except RuntimeError as error:
                raise RuntimeError(f"the {side} loop of loop_k{code}_voltage.txt and loop_k{code}_current.txt "
                                   f"in {folder}: {error}") from None
            if not (math.isfinite(crossover) and math.isfinite(phase)):
                raise RuntimeError(f"the {side} loop of loop_k{code}_voltage.txt and loop_k{code}_current.txt "
                                   f"in {folder} gives no finite margin")
            found[side, code] = (crossover, phase)

    figures, comments = [], []
    for side in ("vrefp", "vrefn"):
        worst = min(LOOP_CODES, key=lambda code: found[side, code][1])
        figures.append((f"pm_{side}_deg", found[side, worst][1]))
        comments.append(f"pm_{side}_deg is least at code {worst}")
        for code in LOOP_CODES:
            figures.append((f"pm_{side}_deg_k{code}", found[side, code][1]))
        for code in LOOP_CODES:
            figures.append((f"ugf_{side}_khz_k{code}", found[side, code][0] / 1e3))
    return figures, comments


def supply_currents(path):
    """{code: current in A} of a file of lines `code current`, one for each code."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"the deck wrote no {path}")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RuntimeError(f"{path} line {number} has {len(words)} fields, not 2")
        try:
            code, current = float(words[0]), float(words[1])
        except ValueError:
            raise RuntimeError(f"{path} line {number} has a field that is not a number") from None
        if not code.is_integer() or int(code) not in CODES:
            raise RuntimeError(f"{path} line {number}: {words[0]} is not a code from 0 to 7")
        code = int(code)
        if code in currents:
            raise RuntimeError(f"{path} line {number} repeats code {code}")
        if not math.isfinite(current) or current <= 0:
            raise RuntimeError(f"{path} line {number}: the current {words[1]} A at code {code} is not above zero")
        currents[code] = current
    missing = [str(code) for code in CODES if code not in currents]
    if missing:
        raise RuntimeError(f"{path} has no line for code {', '.join(missing)}")
    return currents


def supply_figures(folder):
    """(figures, comments) of the supply bench: the current in uA at each code and the largest."""
    currents = supply_currents(Path(folder) / "supply.txt")
    worst = max(CODES, key=lambda code: currents[code])
    figures = [("idd_ua", currents[worst] * 1e6)]
    figures += [(f"idd_ua_k{code}", currents[code] * 1e6) for code in CODES]
    return figures, [f"idd_ua is largest at code {worst}"]


BENCHES = {"supply": supply_figures, "loop": loop_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="prints the figures of the reference's supply or loop "
                                                 "testbench from the files its deck wrote")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, help="the run's folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("no run folder: pass --folder or set SIGNOFF_DIR")
        folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        print(f"Error: benchfigures: the run folder {folder} does not exist", file=sys.stderr)
        return 1
    try:
        figures, comments = BENCHES[arguments.bench](folder)
    except (OSError, RuntimeError) as error:
        print(f"Error: benchfigures: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for comment in comments:
        print(f"# {comment}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
