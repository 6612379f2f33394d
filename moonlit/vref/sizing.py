"""Sizes the bias, both buffers and the string's switches of the reference, and writes the sizes file.

The choices are made by hand equations on the MOS tables (moonlit.vref.bias,
moonlit.vref.buffers and moonlit.vref.loop), each count drawn by the library's own
generator (moonlit.vref.blocks), and the margin table (moonlit.vref.margins) must pass
before the sizes are written. `python -m moonlit.vref.sizing` prints the table and
writes build/sizes/vref.toml; the committed sizes/vref.toml is held equal to it.
"""

import argparse
import functools
import math
import sys
from pathlib import Path

from moonlit.vref import bias, blocks, buffers, ladder, margins, sizes
from moonlit.vref.blocks import Counts
from moonlit.vref.corners import ROOT, corners, crossings, locked
from moonlit.vref.loop import LOAD
from moonlit.vref.operating import Device, table, unit_ohm, with_gate

SIZES = sizes.SIZES

# Target currents at tt, 27 C
BIAS_TARGET = 100e-9
STAGE2_TARGET = 0.85e-6
# The string's power-down switches may add at most this part of its resistance
SWITCH_SHARE = 1e-4
# The most Miller capacitor units that the sizing tries
LARGEST_CC = 40
# How far below the phase-margin row the miller_half fault must take the margin at tt
FAULT_GUARD = 3.0


def load_counts(path=SIZES):
    """The counts that the sizing chooses, read back from a sizes file."""
    found = sizes.load(path)
    places = {"bias_units": ("bias", "resistor", "units"), "cc_p": ("buffer_p", "cc", "counts"),
              "rz_p": ("buffer_p", "rz", "units"), "cc_n": ("buffer_n", "cc", "counts"),
              "rz_n": ("buffer_n", "rz", "units"), "sink_p": ("buffer_p", "sink", "fingers"),
              "load_n": ("buffer_n", "load", "fingers"), "stage_n": ("buffer_n", "stage", "fingers"),
              "switch_n": ("ladder", "switch_n", "fingers"), "switch_p": ("ladder", "switch_p", "fingers")}
    values = {}
    for name, (block, key, argument) in places.items():
        entry = found.blocks[block].get(key)
        if not isinstance(entry, sizes.Group) or argument not in entry.values:
            raise RuntimeError(f"{path} has no {argument} in [{block}] {key}")
        value = entry.values[argument]
        if argument == "counts":
            if len(value) != 1:
                raise RuntimeError(f"{path}: [{block}] {key} must hold one capacitor, not {len(value)}")
            value = value[0]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RuntimeError(f"{path}: [{block}] {key} {argument} must be a positive whole number, not {value!r}")
        values[name] = value
    return Counts(**values)


# Choices

def choose_bias_units(typical):
    """The resistor units that bring the bias nearest its target at tt, 27 C."""
    best = None
    for units in range(20, 200):
        counts = Counts(units, 1, 1, 1, 1, 1, 1, 1, 1, 1)
        current = bias.bias_point(counts, typical)["current"]
        if best is None or abs(current - BIAS_TARGET) < abs(best[1] - BIAS_TARGET):
            best = (units, current)
    return best[0]


def choose_fingers(corner, device_type, gate_voltage, vds, target):
    """Fingers of one type that carry `target` at the gate voltage of their mirror."""
    per_finger = with_gate(Device(device_type, 1), corner, gate_voltage, 0.0, vds)["id"]
    return max(1, round(target / per_finger))


def choose_switches(string_units, every):
    """Fingers of the nfet and pfet power-down switches so that each adds at most
    SWITCH_SHARE of the string at every locked corner, with the gate at the supply."""
    result = {}
    for name, device_type in (("switch_n", "nswitch"), ("switch_p", "pswitch")):
        fingers = 1
        for corner in every:
            string = string_units * unit_ohm(corner)
            point = table().at_vgs(device_type, corner.process, int(corner.temp), corner.vdd, 0.0, 0.05)
            ron = 0.05 / point["id"]
            fingers = max(fingers, math.ceil(ron / (SWITCH_SHARE * string)))
        result[name] = fingers
    return result


@functools.lru_cache(maxsize=1)
def design():
    """Chooses every count of the sizes, in the order that each depends on the last,
    once a process: the counts are frozen, and every input is a committed file."""
    every = corners()
    typical = every[0]
    string_units = sum(ladder.chosen())
    counts = Counts(choose_bias_units(typical), 10, 6, 10, 6, 10, 10, 10, 1, 1)
    counts = counts.replaced(**choose_switches(string_units, locked(every)))

    # second-stage currents at the target, and the vrefn stage's fingers at the
    # mirror's current density, which sets its systematic offset
    vin_p = margins.TAP_P[0] * typical.vdd
    vin_n = margins.TAP_N[0] * typical.vdd
    point_p = buffers.point_of("p", counts, typical, vin_p)
    counts = counts.replaced(sink_p=choose_fingers(typical, "ncascode", point_p["nodes"]["vbn"], vin_p,
                                                   STAGE2_TARGET))
    point_n = buffers.point_of("n", counts, typical, vin_n)
    counts = counts.replaced(load_n=choose_fingers(typical, "pcascode", point_n["nodes"]["vsg_bias"],
                                                   typical.vdd - vin_n, STAGE2_TARGET))
    best = None
    for fingers in range(2, 64):
        trial = counts.replaced(stage_n=fingers)
        offset = abs(buffers.point_of("n", trial, typical, vin_n)["systematic"])
        if best is None or offset < best[1]:
            best = (fingers, offset)
    counts = counts.replaced(stage_n=best[0])

    for side in ("p", "n"):
        counts = choose_miller(counts, side, typical)
    return counts


def choose_miller(counts, side, typical):
    """Cc and Rz of one buffer: of the pairs that hold HAND_GOAL at every corner and
    crossing, and that the miller_half fault still takes FAULT_GUARD below the phase
    row at tt, the one of least settling. Each Cc takes the least Rz from 2/gm2 at tt
    that holds the goal, up to the Rz that puts the zero of Cc on the output pole,
    (1 + CL/Cc)/gm2: a zero below the output pole would leave a slow pole-zero pair
    in the step response."""
    gm2 = buffers.point_of(side, counts, typical, margins.TAPS[side][7] * typical.vdd)["gm2"]
    unit = unit_ohm(typical)
    row = margins.limit(f"phase_margin_vref{side}", "min")
    every = margins.design_corners()
    settle_corners = corners() + crossings()
    best = None
    for cc in range(2, LARGEST_CC + 1):
        capacitance = margins.mim_farad(cc, typical)
        for rz in range(max(1, round(2 / gm2 / unit)), math.ceil((1 + LOAD / capacitance) / gm2 / unit) + 1):
            if margins.least_margin(counts, side, every, cc, rz, margins.HAND_GOAL)[0] < margins.HAND_GOAL:
                continue
            trial = counts.replaced(**{f"cc_{side}": cc, f"rz_{side}": rz})
            if margins.miller_half_margin(trial, side) > row - FAULT_GUARD:
                break
            settle = max(margins.settling_time(trial, side, corner)[0] for corner in settle_corners)
            if best is None or settle < best[0]:
                best = (settle, trial)
            break
        if best is not None and cc > best[1].__dict__[f"cc_{side}"] + 2:
            break
    if best is None:
        raise RuntimeError(f"no Miller capacitor up to {LARGEST_CC} units gives the vref{side} buffer "
                           f"{margins.HAND_GOAL} deg at every corner and crossing")
    return best[1]


# The sizes file

def blocks_of(counts):
    """Every block of the sizes file as {key: Group or value}, each group drawn."""
    result = {"ladder": dict(ladder.ladder_sizes(ladder.chosen()))}
    result["ladder"]["switch_n"] = sizes.checked(sizes.group("nfet", ["switch_n"], w=4.0, l=0.5,
                                                             fingers=counts.switch_n), "ladder switch_n")
    result["ladder"]["switch_p"] = sizes.checked(sizes.group("pfet", ["switch_p"], w=4.0, l=0.5,
                                                             fingers=counts.switch_p), "ladder switch_p")
    for name in ("bias", "buffer_p", "buffer_n"):
        groups, _ = blocks.block(name, counts)
        result[name] = {"hold_series": blocks.HOLD_SERIES} if name == "bias" else {}
        result[name].update(groups)
    result["mux"] = {key: sizes.checked(entry, f"mux {key}") for key, entry in blocks.mux_groups().items()}
    result["decoder"] = {key: sizes.checked(entry, f"decoder {key}") for key, entry in blocks.decoder_groups().items()}
    return result


HEADER = ("Sizes of the programmable reference, generated by python -m moonlit.vref.sizing.\n"
          "Each group is one cell of the library, named with its generator and arguments, and\n"
          "devices names the design's device of each side, output or single device. The\n"
          "schematics and layout generators read this committed copy, and a test holds it\n"
          "equal to a fresh run of the design code. Lengths in um.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes the bias and buffers of vref and writes the sizes file")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizes" / "vref.toml")
    arguments = parser.parse_args(argv)
    try:
        counts = design()
        rows = margins.margin_table(counts)
        print(margins.format_table(rows))
        margins.check(rows)
        margins.check_headroom(margins.headroom(counts))
        text = sizes.text(blocks_of(counts), HEADER)
    except (ValueError, RuntimeError) as error:
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"sizing: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
