"""A second simulation of the reference's bias and buffers: a flat netlist of the kit's devices.

The netlist is typed from the design's devices, one instance a finger and a unit, with
the string of the ladder, its switches, the beta-multiplier bias with its start-up latch
and both buffers with their Miller capacitors and nulling resistors. Each multiplexer is
stood in for by a 300 kohm switch from its tap. The runs measure what the hand model
predicts: the loop of each buffer with a Tian probe into 10 pF, settling after a code
step, and the supply current and drain voltages at the operating point. A bench-only
variant scales the body of every bias and Rz unit by the model card's temperature
coefficients, which ngspice drops.
"""

import argparse
import concurrent.futures
import csv
import hashlib
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moonlit.devices import SD_LENGTH
from moonlit.models import ngspice
from moonlit.vref.loop import LOAD, MUX_RON, SETTLE_BAND
from moonlit.vref.sizes import Mos

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
ROOT = Path(__file__).resolve().parents[2]
# The body length that the kit's model subtracts for its effective length
LENGTH_OFFSET = 0.0592
# Points a decade of the loop runs, and their span in Hz
AC_POINTS = 40
AC_SPAN = (10.0, 100e6)


@dataclass
class Design:
    """The devices of each block by name, and the counts of units."""
    bias: dict
    buffer_p: dict
    buffer_n: dict
    segments: list
    unit_width: float
    unit_length: float
    bias_units: int
    hold_series: int
    cc_units: dict
    rz_units: dict
    mim_side: float
    switch_n: Mos
    switch_p: Mos


class Netlist:
    """SPICE lines with one instance a finger."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def mos(self, name, device, drain, gate, source, body):
        """One instance a finger, each with half of a shared diffusion on either side,
        as Magic extracts an inner finger of the library's MOS rows."""
        model = NFET if device.kind == "nfet" else PFET
        area = device.w * SD_LENGTH / 2
        perimeter = device.w + SD_LENGTH
        for finger in range(1, device.fingers + 1):
            self.lines.append(f"x{name}_f{finger} {drain} {gate} {source} {body} {model} "
                              f"w={device.w:g} l={device.l:g} nf=1 ad={area:.4g} as={area:.4g} "
                              f"pd={perimeter:.4g} ps={perimeter:.4g}")

    def series_mos(self, name, device, count, drain, gate, source, body):
        """`count` devices in series from source to drain, all on one gate."""
        nodes = [source] + [f"{name}_s{index}" for index in range(1, count)] + [drain]
        for index in range(count):
            self.mos(f"{name}{index + 1}", device, nodes[index + 1], gate, nodes[index], body)

    def string(self, name, units, top, bottom, width, length, body="0", taps=None):
        """`units` resistor units from top to bottom; taps maps a unit count from the top to a node name."""
        taps = dict(taps or {})
        nodes = [top]
        for index in range(1, units):
            nodes.append(taps.get(index, f"{name}_n{index}"))
        nodes.append(bottom)
        for index in range(units):
            self.lines.append(f"x{name}_u{index + 1} {nodes[index]} {nodes[index + 1]} {body} {RESISTOR} "
                              f"w={width:g} l={length:.6g}")

    def mim(self, name, units, top, bottom, side):
        for index in range(units):
            self.lines.append(f"x{name}_u{index + 1} {top} {bottom} {MIM} w={side:g} l={side:g}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def scaled_length(length, factor):
    """The drawn length that scales the body of a unit by `factor`."""
    return (length - LENGTH_OFFSET) * factor + LENGTH_OFFSET


def bias(net, design, resistor_factor=1.0):
    devices = design.bias
    net.lines.append("* bias: beta multiplier, start-up latch and power-down")
    net.mos("b_core_p", devices["core_p"], "np", "np", "vdd", "vdd")
    net.mos("b_core_pm", devices["core_p"], "nb", "np", "vdd", "vdd")
    net.mos("b_core_n", devices["core_n"], "nb", "nb", "0", "0")
    net.mos("b_core_nk", devices["core_nk"], "np", "nb", "ns", "0")
    net.string("b_res", design.bias_units, "ns", "0", design.unit_width,
               scaled_length(design.unit_length, resistor_factor))
    net.mos("b_out_p", devices["out_p"], "ibias_p", "np", "vdd", "vdd")
    net.mos("b_out_n", devices["out_p"], "ibias_n", "np", "vdd", "vdd")
    net.mos("b_start_inject", devices["start_inject"], "np", "st", "b_en", "0")
    net.mos("b_start_enable", devices["start_enable"], "b_en", "pd_b", "0", "0")
    net.mos("b_start_reset", devices["start_reset"], "st", "nb", "0", "0")
    net.series_mos("b_start_hold", devices["start_hold"], design.hold_series, "st", "st_b", "vdd", "vdd")
    net.mos("b_start_set", devices["start_set"], "st", "pd_b", "vdd", "vdd")
    net.mos("b_start_inv_n", devices["start_inverter_n"], "st_b", "st", "0", "0")
    net.mos("b_start_inv_p", devices["start_inverter_p"], "st_b", "st", "vdd", "vdd")
    net.mos("b_pd_n", devices["pd_n"], "nb", "pd", "0", "0")
    net.mos("b_pd_p", devices["pd_p"], "np", "pd_b", "vdd", "vdd")
    net.mos("b_inv_n", devices["inverter_n"], "pd_b", "pd", "0", "0")
    net.mos("b_inv_p", devices["inverter_p"], "pd_b", "pd", "vdd", "vdd")


def _ibias_branch(net, prefix, devices, vbn):
    """The buffer's ibias diode and the branch that makes the pfet bias vbp from it."""
    net.mos(f"{prefix}_bias_n", devices["bias_n"], vbn, vbn, "0", "0")
    net.mos(f"{prefix}_branch_p", devices["branch_p"], f"{prefix}_vbp", vbn, "0", "0")
    net.mos(f"{prefix}_bias_p", devices["bias_p"], f"{prefix}_vbp", f"{prefix}_vbp", "vdd", "vdd")


def _compensation(net, prefix, design, side, gate, resistor_factor):
    """Rz from the second stage's gate, then Cc to the output."""
    net.string(f"{prefix}_rz", design.rz_units[side], gate, f"{prefix}_m", design.unit_width,
               scaled_length(design.unit_length, resistor_factor))
    net.mim(f"{prefix}_cc", design.cc_units[side], f"{prefix}_m", f"{prefix}_out", design.mim_side)


def _power_down(net, prefix, devices, vbn, rail, gate):
    """pd pulls vbn to VSS and vbp to VDD, and the output to `rail` through a device on `gate`."""
    net.mos(f"{prefix}_pd_n", devices["pd_n"], vbn, "pd", "0", "0")
    net.mos(f"{prefix}_pd_p", devices["pd_p"], f"{prefix}_vbp", f"{prefix}_pd_b", "vdd", "vdd")
    net.mos(f"{prefix}_pd_out", devices["pd_out"], f"{prefix}_out", gate, rail, rail)
    net.mos(f"{prefix}_inv_n", devices["inverter_n"], f"{prefix}_pd_b", "pd", "0", "0")
    net.mos(f"{prefix}_inv_p", devices["inverter_p"], f"{prefix}_pd_b", "pd", "vdd", "vdd")


def buffer_p(net, design, resistor_factor=1.0, prefix="p"):
    """The vrefp buffer between nodes {prefix}_in, {prefix}_inn and {prefix}_out, fed at ibias_p."""
    devices = design.buffer_p
    node = lambda name: f"{prefix}_{name}"
    vbn = "ibias_p"
    net.lines.append("* vrefp buffer: nfet pair folded into pfet sources, wide-swing nfet mirror, pfet stage")
    _ibias_branch(net, prefix, devices, vbn)
    net.mos(f"{prefix}_branch_cp", devices["branch_cp"], node("vcp"), vbn, "0", "0")
    net.mos(f"{prefix}_bias_cp", devices["bias_cp"], node("vcp"), node("vcp"), "vdd", "vdd")
    net.mos(f"{prefix}_branch_cn", devices["branch_cn"], node("vcn"), node("vbp"), "vdd", "vdd")
    net.mos(f"{prefix}_bias_cn", devices["bias_cn"], node("vcn"), node("vcn"), "0", "0")
    net.mos(f"{prefix}_tail", devices["tail"], node("src"), vbn, "0", "0")
    net.mos(f"{prefix}_input_a", devices["input"], node("a1"), node("in"), node("src"), "0")
    net.mos(f"{prefix}_input_b", devices["input"], node("a2"), node("inn"), node("src"), "0")
    net.mos(f"{prefix}_source_a", devices["source"], node("a1"), node("vbp"), "vdd", "vdd")
    net.mos(f"{prefix}_source_b", devices["source"], node("a2"), node("vbp"), "vdd", "vdd")
    net.mos(f"{prefix}_cascode_pa", devices["cascode_p"], node("c1"), node("vcp"), node("a1"), "vdd")
    net.mos(f"{prefix}_cascode_pb", devices["cascode_p"], node("c2"), node("vcp"), node("a2"), "vdd")
    net.mos(f"{prefix}_cascode_na", devices["cascode_n"], node("c1"), node("vcn"), node("b1"), "0")
    net.mos(f"{prefix}_cascode_nb", devices["cascode_n"], node("c2"), node("vcn"), node("b2"), "0")
    net.mos(f"{prefix}_mirror_na", devices["mirror_n"], node("b1"), node("c2"), "0", "0")
    net.mos(f"{prefix}_mirror_nb", devices["mirror_n"], node("b2"), node("c2"), "0", "0")
    net.mos(f"{prefix}_stage", devices["stage"], node("out"), node("c1"), "vdd", "vdd")
    net.mos(f"{prefix}_sink", devices["sink"], node("out"), vbn, "0", "0")
    _compensation(net, prefix, design, "p", node("c1"), resistor_factor)
    _power_down(net, prefix, devices, vbn, "0", "pd")


def buffer_n(net, design, resistor_factor=1.0, prefix="n"):
    """The vrefn buffer between nodes {prefix}_in, {prefix}_inn and {prefix}_out, fed at ibias_n."""
    devices = design.buffer_n
    node = lambda name: f"{prefix}_{name}"
    vbn = "ibias_n"
    net.lines.append("* vrefn buffer: pfet pair in its own well, nfet mirror, nfet stage on a pfet load")
    _ibias_branch(net, prefix, devices, vbn)
    net.mos(f"{prefix}_tail", devices["tail"], node("src"), node("vbp"), "vdd", "vdd")
    net.mos(f"{prefix}_input_a", devices["input"], node("d1"), node("in"), node("src"), node("src"))
    net.mos(f"{prefix}_input_b", devices["input"], node("d2"), node("inn"), node("src"), node("src"))
    net.mos(f"{prefix}_mirror_na", devices["mirror_n"], node("d2"), node("d2"), "0", "0")
    net.mos(f"{prefix}_mirror_nb", devices["mirror_n"], node("d1"), node("d2"), "0", "0")
    net.mos(f"{prefix}_stage", devices["stage"], node("out"), node("d1"), "0", "0")
    net.mos(f"{prefix}_load", devices["load"], node("out"), node("vbp"), "vdd", "vdd")
    _compensation(net, prefix, design, "n", node("d1"), resistor_factor)
    _power_down(net, prefix, devices, vbn, "vdd", node("pd_b"))


def tap_nodes(segments):
    """Unit counts from the top of the string's body to p0 ... p7 and n7 ... n0."""
    taps = {}
    position = segments[0]
    taps[position] = "p0"
    for code in range(1, 8):
        position += segments[code]
        taps[position] = f"p{code}"
    position += segments[8]
    taps[position] = "n7"
    for code in range(6, -1, -1):
        position += segments[15 - code]
        taps[position] = f"n{code}"
    return taps


def ladder(net, design):
    net.lines.append("* ladder: the string between its power-down switches")
    net.mos("l_switch_p", design.switch_p, "l_top", "pd", "vdd", "vdd")
    net.mos("l_switch_n", design.switch_n, "l_bottom", "pd_b", "0", "0")
    net.string("l", sum(design.segments), "l_top", "l_bottom", design.unit_width, design.unit_length,
               taps=tap_nodes(design.segments))


def circuit(design, resistor_factor=1.0):
    """The flat netlist of the ladder, the bias and both buffers."""
    net = Netlist()
    net.lines.append("* flat netlist of the reference's string, bias and buffers, typed by moonlit.vref.flatsim")
    ladder(net, design)
    bias(net, design, resistor_factor)
    buffer_p(net, design, resistor_factor)
    buffer_n(net, design, resistor_factor)
    return net.text()


def header(corner):
    return [f"* {corner.name}", ".include models.spice", f".temp {corner.temp:g}",
            f"vdd vdd 0 {corner.vdd:g}", "vpd pd 0 0", ".include circuit.spice"]


def _inputs(code):
    """Each buffer's input fed from its tap at `code` through the multiplexer's stand-in."""
    return [f"rmux_{side} {_tap(side, code)} {side}_in {MUX_RON:g}" for side in "pn"]


def _tap(side, code):
    return f"{side}{code}"


def loop_deck(corner, code):
    """Tian's probe between out and inn of each buffer, both loaded with 10 pF. The two
    loops share only the bias's DC, so both are probed in the same two runs."""
    lines = header(corner)
    lines += _inputs(code) + [f"cload_p p_out 0 {LOAD:g}", f"cload_n n_out 0 {LOAD:g}", ".param va=1 ia=0"]
    for side in "pn":
        lines += [f"vprobe_{side} {side}_inn {side}_out dc 0 ac {{va}}", f"iprobe_{side} 0 {side}_out dc 0 ac {{ia}}"]
    lines += [".control",
              f"ac dec {AC_POINTS} {AC_SPAN[0]:g} {AC_SPAN[1]:g}",
              "wrdata voltage.txt v(p_out) v(p_inn) v(n_out) v(n_inn)",
              "alterparam va=0", "alterparam ia=1", "reset",
              f"ac dec {AC_POINTS} {AC_SPAN[0]:g} {AC_SPAN[1]:g}",
              "wrdata current.txt i(vprobe_p) i(vprobe_n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def complex_columns(path, count):
    """(frequency, [complex columns]) of a wrdata file of `count` complex vectors."""
    if not Path(path).is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * count:
            raise RuntimeError(f"{path} line {number} has {len(words)} fields, not {3 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RuntimeError(f"{path} line {number} has a field that is not a number") from None
        rows.append(values)
    if len(rows) < 2:
        raise RuntimeError(f"{path} holds fewer than two points")
    data = np.array(rows)
    frequency = data[:, 0]
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def tian(voltage_x, voltage_y, current_probe):
    """Loop gain from the two runs of Tian's probe, x the driving side and y the side
    that the loop feeds. In the voltage run the probe sets v(y) - v(x), and the voltage
    return ratio is -v(x)/v(y). In the current run 1 A goes into x, `current_probe` is
    the probe source's current from y to x, so the y side takes -current_probe, and the
    current return ratio is the x side's share over the y side's."""
    tv = -voltage_x / voltage_y
    into_y = -current_probe
    ti = (1 - into_y) / into_y
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Crossover in Hz and phase margin in degrees of a loop gain sampled from low
    frequency, at the first fall of its magnitude through one."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise RuntimeError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above one")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise RuntimeError("the loop gain never falls to one")
    index = below[0]
    low, high = index - 1, index
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))
    phase = np.unwrap(np.angle(gain))
    # The loop gain starts positive, so its phase starts near zero.
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    at = phase[low] + fraction * (phase[high] - phase[low])
    return crossover, 180 + math.degrees(at)


def prepare(design, corner, folder, resistor_factor=1.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(ngspice.corner_library(corner.process, corner.res, corner.cap))
    text = circuit(design, resistor_factor)
    (folder / "circuit.spice").write_text(text)
    return folder, text


def run_loop(design, corner, code, folder, resistor_factor=1.0):
    """{side: (crossover in Hz, phase margin in degrees)} of both buffers' loops."""
    folder, _ = prepare(design, corner, folder, resistor_factor)
    ngspice.run(loop_deck(corner, code), folder, "loop.spice")
    frequency, (out_p, inn_p, out_n, inn_n) = complex_columns(folder / "voltage.txt", 4)
    frequency_i, (probe_p, probe_n) = complex_columns(folder / "current.txt", 2)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise RuntimeError(f"the two runs in {folder} have different frequencies")
    return {"p": margin(frequency, tian(out_p, inn_p, probe_p)), "n": margin(frequency, tian(out_n, inn_n, probe_n))}


OP_QUANTITIES = ("id", "gm", "gds", "vds", "vgs", "vdsat")


def devices_of(text):
    """{instance stem: (model, fingers)} of every MOS device of a flat netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] not in (NFET, PFET):
            continue
        stem = words[0][1:].rsplit("_f", 1)[0]
        found.setdefault(stem, [words[5], 0])[1] += 1
    return {stem: (model, fingers) for stem, (model, fingers) in found.items()}


def op_deck(corner, code, stems):
    saves = []
    for stem, (model, _) in stems.items():
        saves += [f"@m.x{stem}_f1.m{model}[{quantity}]" for quantity in OP_QUANTITIES]
    lines = header(corner) + [
        *_inputs(code),
        "vclose_p p_inn p_out 0", "vclose_n n_inn n_out 0",
        ".control", "save all " + " ".join(saves), "op",
        "print i(vdd) v(p_out) v(n_out) v(" + f"{_tap('p', code)}) v({_tap('n', code)})",
        "wrdata op.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(design, corner, code, folder, resistor_factor=1.0):
    """Supply current, both outputs and taps, and id, gm, gds, vds, vgs and vdsat of each
    device (totals over its fingers for id, gm and gds), at the operating point."""
    folder, text = prepare(design, corner, folder, resistor_factor)
    stems = devices_of(text)
    output = ngspice.run(op_deck(corner, code, stems), folder, "op.spice")
    figures = ngspice.printed(output, ["i(vdd)", "v(p_out)", "v(n_out)", f"v({_tap('p', code)})",
                                       f"v({_tap('n', code)})"])
    words = (folder / "op.txt").read_text().split()
    values = [float(word) for word in words]
    expected = 2 * len(stems) * len(OP_QUANTITIES)
    if len(values) != expected:
        raise RuntimeError(f"{folder / 'op.txt'} holds {len(values)} numbers, not {expected}")
    devices = {}
    for index, (stem, (_, fingers)) in enumerate(stems.items()):
        block = values[2 * len(OP_QUANTITIES) * index:2 * len(OP_QUANTITIES) * (index + 1)][1::2]
        named = dict(zip(OP_QUANTITIES, block))
        for key in ("id", "gm", "gds"):
            named[key] = abs(named[key]) * fingers
        for key in ("vds", "vgs", "vdsat"):
            named[key] = abs(named[key])
        devices[stem] = named
    return {"supply": -figures["i(vdd)"], "vrefp": figures["v(p_out)"], "vrefn": figures["v(n_out)"],
            "tap_p": figures[f"v({_tap('p', code)})"], "tap_n": figures[f"v({_tap('n', code)})"], "devices": devices}


# Settling after a code step: the taps switch through 300 kohm switches from code 0 to
# code 7 at STEP_AT and back at STEP_AT + WINDOW, and each output is held against its
# own final value, the mean of the last HOLD of each window.
STEP_AT = 5e-6
WINDOW = 60e-6
HOLD = 5e-6
TIME_STEP = 20e-9


def settle_deck(corner):
    end = STEP_AT + 2 * WINDOW
    high = corner.vdd
    lines = header(corner) + [
        f".model mux sw vt={high / 2:g} vh=0 ron={MUX_RON:g} roff=1e12",
        f"vcode code 0 pwl 0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {high:g} {STEP_AT + WINDOW:g} {high:g} "
        f"{STEP_AT + WINDOW + 1e-9:g} 0",
        f"ecode_b code_b 0 vol='{high:g} - v(code)'",
        "s_p0 p0 p_in code_b 0 mux", "s_p7 p7 p_in code 0 mux",
        "s_n0 n0 n_in code_b 0 mux", "s_n7 n7 n_in code 0 mux",
        f"cload_p p_out 0 {LOAD:g}", f"cload_n n_out 0 {LOAD:g}",
        "vclose_p p_inn p_out 0", "vclose_n n_inn n_out 0",
        ".control", f"tran {TIME_STEP:g} {end:g} 0 {TIME_STEP:g}",
        "wrdata settle.txt v(p_out) v(n_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_times(time, value, start, stop):
    """Time from `start` until `value` stays within SETTLE_BAND of its mean over the
    last HOLD before `stop`, and that mean."""
    inside = (time >= start) & (time <= stop)
    final = float(np.mean(value[(time >= stop - HOLD) & (time <= stop)]))
    window_time, window_value = time[inside], value[inside]
    outside = np.nonzero(np.abs(window_value - final) > SETTLE_BAND)[0]
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(window_time):
        raise RuntimeError(f"the output is still outside the band at {stop * 1e6:.1f} us")
    return float(window_time[last + 1] - start), final


def run_settle(design, corner, folder, resistor_factor=1.0):
    """Settling of vrefp and vrefn in s after 000 to 111 and after 111 to 000, as
    {"vrefp": (up, down), "vrefn": (...)}."""
    folder, _ = prepare(design, corner, folder, resistor_factor)
    ngspice.run(settle_deck(corner), folder, "settle.spice")
    path = folder / "settle.txt"
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if any(len(row) != 4 for row in rows):
        raise RuntimeError(f"{path} has a line without 4 fields")
    data = np.array(rows, dtype=float)
    time = data[:, 0]
    found = {}
    for name, column in (("vrefp", 1), ("vrefn", 3)):
        first = settling_times(time, data[:, column], STEP_AT, STEP_AT + WINDOW)[0]
        second = settling_times(time, data[:, column], STEP_AT + WINDOW, STEP_AT + 2 * WINDOW)[0]
        found[name] = (first, second)
    return found


def from_sizes(path):
    """The design of a sizes file, read through moonlit.vref.sizes."""
    from moonlit.vref import sizes

    found = sizes.load(path)

    def values(block, key):
        entry = found.blocks[block].get(key)
        if not isinstance(entry, sizes.Group):
            raise RuntimeError(f"{path} has no group [{block}] {key}")
        return entry.values

    def mos(block):
        return found.mos(block)

    ladder = found.blocks["ladder"]
    switch_n, switch_p = values("ladder", "switch_n"), values("ladder", "switch_p")
    return Design(bias=mos("bias"), buffer_p=mos("buffer_p"), buffer_n=mos("buffer_n"),
                  segments=list(ladder["segments"]), unit_width=ladder["unit_width"],
                  unit_length=ladder["unit_length"], bias_units=values("bias", "resistor")["units"],
                  hold_series=found.blocks["bias"]["hold_series"],
                  cc_units={side: values(f"buffer_{side}", "cc")["counts"][0] for side in "pn"},
                  rz_units={side: values(f"buffer_{side}", "rz")["units"] for side in "pn"},
                  mim_side=values("buffer_p", "cc")["w"],
                  switch_n=Mos("nfet", switch_n["w"], switch_n["l"], switch_n["fingers"]),
                  switch_p=Mos("pfet", switch_p["w"], switch_p["l"], switch_p["fingers"]))


# The devices whose saturation the operating point is judged for: every device of the
# bias core and both buffers that carries a signal or a bias current. Switches, logic
# and the start-up latch are left out.
JUDGED = re.compile(r"^(b_core|b_out|[pn]_(bias|branch|tail|input|source|cascode|mirror|stage|sink|load))")


def least_headroom(op, corner):
    """(drain voltage over the least in saturation, device stem) of the judged devices,
    by the hand model's measure: 4 UT, or 2 Id/gm above weak inversion."""
    found = []
    for stem, device in op["devices"].items():
        if not JUDGED.match(stem):
            continue
        needed = max(4 * corner.thermal, 2 * device["id"] / device["gm"])
        found.append((device["vds"] - needed, stem))
    if not found:
        raise RuntimeError("no judged device at the operating point")
    return min(found)


def sweep_jobs(every, analyses):
    jobs = []
    for variant in VARIANTS:
        for corner in every:
            if "loop" in analyses or "op" in analyses:
                for code in (0, 7):
                    if "loop" in analyses:
                        jobs.append(("loop", corner, variant, code))
                    if "op" in analyses:
                        jobs.append(("op", corner, variant, code))
            if "settle" in analyses:
                jobs.append(("settle", corner, variant, None))
    return jobs


VARIANTS = ("simulated", "coefficients")


def run_job(design, job, root):
    """Rows (analysis, corner, variant, code, figure, value, where) of one run. The
    variant "coefficients" scales every bias and Rz unit's body by the model card's
    temperature factor."""
    from moonlit.vref.operating import body_factor

    analysis, corner, variant, code = job
    factor = 1.0 if variant == "simulated" else body_factor(corner)
    name = f"{analysis}_{corner.name}_{variant}" + ("" if code is None else f"_{code}")
    folder = Path(root) / name
    rows = []
    if analysis == "loop":
        for side, (crossover, phase) in run_loop(design, corner, code, folder, factor).items():
            rows.append(("loop", corner.name, variant, code, f"phase_margin_vref{side}", phase, ""))
            rows.append(("loop", corner.name, variant, code, f"crossover_vref{side}", crossover, ""))
    elif analysis == "settle":
        for name, times in run_settle(design, corner, folder, factor).items():
            rows.append(("settle", corner.name, variant, "", f"settling_{name}", max(times),
                         "to code 7" if times[0] >= times[1] else "to code 0"))
    else:
        op = run_op(design, corner, code, folder, factor)
        rows.append(("op", corner.name, variant, code, "supply_current", op["supply"], ""))
        margin, stem = least_headroom(op, corner)
        rows.append(("op", corner.name, variant, code, "headroom", margin, stem))
    return rows


HEADER = ("analysis", "corner", "variant", "code", "figure", "value", "where")
FIRST = "# generated by python -m moonlit.vref.flatsim"


# The sizes file's tables that the flat netlist reads; the multiplexer and decoder are
# stood in for, so a change of their sizes leaves the figures in force.
READ_BLOCKS = ("ladder", "bias", "buffer_p", "buffer_n")


def sizes_digest(sizes_text):
    """The digest of the sizes file's text without the tables that the flat netlist does not read."""
    kept, skip = [], False
    for line in sizes_text.splitlines(keepends=True):
        header = re.match(r"^\[(\w+)\]\s*$", line)
        if header:
            skip = header.group(1) not in READ_BLOCKS
        if not skip:
            kept.append(line)
    return hashlib.sha256(("".join(kept).rstrip("\n") + "\n").encode()).hexdigest()[:16]


def write_figures(path, rows, sizes_text, commit):
    digest = sizes_digest(sizes_text)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"{FIRST} at commit {commit} on sizes {digest}: the flat netlist's runs, SI units\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([row[0], row[1], row[2], row[3], row[4], f"{row[5]:.6g}", row[6]])


def read_figures(path, sizes_text=None):
    """The rows of a figures file, refused where the file is missing or garbled, or was
    made on other sizes than `sizes_text`."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no simulated figures at {path}; run python -m moonlit.vref.flatsim")
    with path.open() as handle:
        first = handle.readline()
        found = re.match(rf"{re.escape(FIRST)} at commit (\S+) on sizes ([0-9a-f]{{16}}):", first)
        if not found:
            raise RuntimeError(f"{path} does not start with its generator line")
        if sizes_text is not None and found.group(2) != sizes_digest(sizes_text):
            raise RuntimeError(f"{path} was simulated on other sizes than the committed sizes file")
        reader = csv.reader(handle)
        if tuple(next(reader, ())) != HEADER:
            raise RuntimeError(f"{path} has no header {','.join(HEADER)}")
        rows = []
        for number, row in enumerate(reader, start=3):
            if len(row) != len(HEADER):
                raise RuntimeError(f"{path} line {number} has {len(row)} fields, not {len(HEADER)}")
            try:
                value = float(row[5])
            except ValueError:
                raise RuntimeError(f"{path} line {number}: {row[5]!r} is not a number") from None
            if not math.isfinite(value):
                raise RuntimeError(f"{path} line {number}: the value is not finite")
            rows.append((row[0], row[1], row[2], row[3], row[4], value, row[6]))
    return found.group(1), rows


def _commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("the figures need a git checkout to name their commit")
    return result.stdout.strip()


def main(argv=None):
    from moonlit.vref.corners import corners

    parser = argparse.ArgumentParser(description="runs the flat netlist of the reference's bias and buffers "
                                                 "at every corner and writes the simulated figures")
    parser.add_argument("--sizes", type=Path, default=ROOT / "sizes" / "vref.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "rows" / "vref_simulated.csv")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "flatsim")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--only", default="loop,settle,op")
    arguments = parser.parse_args(argv)
    analyses = set(arguments.only.split(","))
    if not analyses or analyses - {"loop", "settle", "op"}:
        parser.error(f"--only takes loop, settle and op, not {arguments.only!r}")
    if arguments.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {arguments.jobs}")
    try:
        sizes_text = arguments.sizes.read_text()
        design = from_sizes(arguments.sizes)
        commit = _commit()
        jobs = sweep_jobs(corners(), analyses)
        with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(run_job, [design] * len(jobs), jobs, [arguments.runs] * len(jobs)))
    except (OSError, RuntimeError) as error:
        print(f"flatsim: ERROR {error}", file=sys.stderr)
        return 1
    rows = [row for found in results for row in found]
    write_figures(arguments.out, rows, sizes_text, commit)
    print(f"flatsim: wrote {len(rows)} figures to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
