"""Sizes the bias and both buffers of the reference by hand equations, with gm/Id from the kit models.

The bias is a beta multiplier on res_xhigh_po units, and its current is solved at every
corner from the MOS tables of moonlit.vref.mostables and the resistor's model card. Every
buffer current follows from the bias through the gate voltages of its mirrors, so each
buffer's gm1, Cc, gm2 and Rz give its phase margin, settling, noise and headroom at each
corner. `python -m moonlit.vref.sizing` prints the margin table and writes the sizes.
"""

import argparse
import cmath
import functools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moonlit.models import capmodel, matching, resmodel
from moonlit.vref import ladder, mosnoise, mostables

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vref.limits.toml"
SIZES = ROOT / "sizes" / "vref.toml"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LOAD = 10e-12

# The own settling row of finding L9 judges fs at -40 C with the supply at 1.98 V.
EXTRA_CORNERS = ({"name": "fs_n40C_1v98_rchigh", "process": "fs", "vdd": 1.98, "temp": -40,
                  "res": "high", "cap": "high"},)

# res_xhigh_po temperature coefficients of the model card (tnom 25 C); ngspice drops them
BODY_TC1_BASE = -1.47e-3
BODY_TC1_SHEET = -5e-7
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM = 25.0

# Drain and source junction capacitance of a finger, per um of width, for the poles
# at the internal nodes (area and sidewall of a 0.28 um diffusion)
JUNCTION = 0.6e-15

# MIM unit of the Miller capacitors, and the resistor unit of the bias, Rz and the ladder
MIM_SIDE = 10.0
UNIT_WIDTH = ladder.UNIT_WIDTH
UNIT_LENGTH = ladder.UNIT_LENGTH

# Target currents at tt, 27 C
BIAS_TARGET = 100e-9
STAGE2_TARGET = 0.85e-6

# Gain rows and the systematic budget of the gain error at code 7
GAIN_LIMIT = 0.25
NOMINAL_LIMIT = 0.06
PHASE_LIMIT = 55.0
PHASE_GOAL = 60.0
SETTLE_LIMIT = 20e-6
SUPPLY_LIMIT = 6e-6
AREA_LIMIT = 50000.0
NOISE_LIMIT = 100e-6
POWERDOWN_LIMIT = 10e-9
# Ron of a multiplexer gate at its own row's limit, until the multiplexers are sized
MUX_RON = 300e3
# Decoder leakage of the plan's budget at ff, 105 C, until the decoder is drawn
DECODER_LEAKAGE = 0.05e-6
# The string's power-down switches may add at most this part of its resistance
SWITCH_SHARE = 1e-4


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def thermal(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def corners(path=LIMITS):
    """The locked corners of vref, then the own corner of the settling row."""
    if not Path(path).is_file():
        raise RuntimeError(f"no vref limits at {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    for entry in list(data.get("corner", [])) + list(EXTRA_CORNERS):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "nom"), entry.get("cap", "nom")))
        except KeyError as missing:
            raise RuntimeError(f"a corner of {path} has no {missing}") from None
    if not found or found[0].name != "tt_27C_1v80":
        raise RuntimeError(f"{path} does not start with the typical corner tt_27C_1v80")
    return found


def locked(every):
    return [corner for corner in every if corner.name not in {extra["name"] for extra in EXTRA_CORNERS}]


# The ladder's counts and taps

@functools.lru_cache(maxsize=1)
def _segments():
    return tuple(ladder.search())


def segments():
    return list(_segments())


TAP_P = [fractions[0] for fractions in ladder.tap_fractions()]
TAP_N = [fractions[1] for fractions in ladder.tap_fractions()]


# Devices

@functools.lru_cache(maxsize=1)
def table():
    return mostables.Table()


@dataclass(frozen=True)
class Device:
    """A device of the design: a type of the MOS tables and its number of fingers."""
    type: str
    fingers: int

    @property
    def kind(self):
        return mostables.TYPES[self.type][0]

    @property
    def w(self):
        return mostables.TYPES[self.type][1]

    @property
    def l(self):
        return mostables.TYPES[self.type][2]

    def sizes(self):
        return {"w": self.w, "l": self.l, "fingers": self.fingers}


def with_current(device, corner, current, vsb=0.0, vds=0.6):
    """Operating point of `device` carrying `current`, totals over its fingers."""
    point = mostables.operating_point(table(), device.type, corner.process, int(corner.temp),
                                      current / device.fingers, vsb, vds)
    return _total(point, device.fingers)


def with_gate(device, corner, vgs, vsb=0.0, vds=0.6):
    """Operating point of `device` at gate voltage `vgs`, totals over its fingers."""
    name, process, temp = device.type, corner.process, int(corner.temp)
    swept = sorted(key[3] for key in table().curves
                   if key[0] == name and key[1] == process and key[2] == temp and key[4] == 0.6)
    upper = next((index for index, value in enumerate(swept) if value >= vsb - 1e-9), None)
    if upper is None or vsb < -1e-9:
        raise ValueError(f"vsb {vsb:.3f} V of {name} is outside its tables")
    lower = max(upper - 1, 0)
    fraction = 0.0 if upper == lower else (vsb - swept[lower]) / (swept[upper] - swept[lower])
    low = table().at_vgs(name, process, temp, vgs, swept[lower])
    high = table().at_vgs(name, process, temp, vgs, swept[upper])
    point = {key: low[key] + fraction * (high[key] - low[key]) for key in low}
    point["id"] = math.exp(math.log(low["id"]) + fraction * (math.log(high["id"]) - math.log(low["id"])))
    scale = 1.0 + point["gds"] / point["id"] * (vds - 0.6) if point["gds"] else 1.0
    point.update(id=point["id"] * scale, gm=point["gm"] * scale, gds=point["gds"] * scale)
    return _total(point, device.fingers)


def _total(point, fingers):
    figures = {key: float(value) for key, value in point.items()}
    for key in ("id", "gm", "gds", "cgg"):
        figures[key] *= fingers
    return figures


def saturation(point, corner):
    """The least drain voltage of a device in saturation: 4 UT in weak inversion, and
    2 Id/gm (Vov) above it."""
    return max(4 * corner.thermal, 2 * point["id"] / point["gm"])


def off_current(device, corner, vds):
    """Leakage of `device` with its gate on its source, at drain voltage `vds`."""
    if (0.0, 1.98) in [(bias[0], bias[1]) for bias in mostables.TYPES[device.type][3]]:
        return table().at_vgs(device.type, corner.process, int(corner.temp), 0.0, 0.0, 1.98)["id"] * device.fingers
    return with_gate(device, corner, 0.0, 0.0, vds)["id"]


# Resistors and capacitors

def unit_ohm(corner, temperature_coefficients=True):
    """One resistor unit at the corner, with the model card's temperature coefficients.
    Without `temperature_coefficients` the body keeps its 25 C value and only the
    heads move, as ngspice simulates the unit: it drops the coefficients of the body,
    whose resistance is an equation of its voltage, and applies those of the heads."""
    body = resmodel.body(UNIT_WIDTH, UNIT_LENGTH, corner.res)
    head = resmodel.head(UNIT_WIDTH, corner.res)
    delta = corner.temp - TNOM
    if temperature_coefficients:
        sheet = resmodel.SHEET + resmodel.CORNERS[corner.res] * resmodel.SHEET_CORNER
        body *= 1 + (BODY_TC1_BASE + BODY_TC1_SHEET * sheet) * delta + BODY_TC2 * delta ** 2
    head *= 1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2
    return body + 2 * head


def mim_farad(units, corner):
    return units * capmodel.unit_ff(MIM_SIDE, MIM_SIDE, corner.cap) * 1e-15


# The design: its fixed device types and finger counts, and the counts that the
# sizing computes (resistor units, Miller and Rz units, second-stage fingers, switches)

BIAS = {
    "core_n": Device("nmirror", 1),
    "core_nk": Device("nmirror", 8),
    "core_p": Device("pmirror", 2),
    "out_p": Device("pmirror", 2),
    "start_inject": Device("nlogic", 1),
    "start_enable": Device("nlogic", 1),
    "start_reset": Device("nmirror", 8),
    "start_hold": Device("plong", 1),
    "start_set": Device("plogic", 1),
    "start_inverter_n": Device("nlogic", 1),
    "start_inverter_p": Device("plong", 1),
    "pd_n": Device("nlogic", 1),
    "pd_p": Device("plogic", 1),
    "inverter_n": Device("nlogic", 1),
    "inverter_p": Device("plogic", 1),
}
# Series fingers of the start-up latch's hold device, so that the bias's reset device wins
HOLD_SERIES = 6

BUFFER_P = {
    "bias_n": Device("nmirror", 5),
    "tail": Device("nmirror", 6),
    "input": Device("ninput", 6),
    "source": Device("pmirror", 13),
    "cascode_p": Device("pcascode", 4),
    "mirror_n": Device("nmirror", 4),
    "cascode_n": Device("ncascode", 6),
    "stage": Device("pstage", 10),
    "sink": Device("ncascode", 10),
    "branch_p": Device("nmirror", 2),
    "bias_p": Device("pmirror", 4),
    "branch_cp": Device("nmirror", 2),
    "bias_cp": Device("pbias", 1),
    "branch_cn": Device("pmirror", 2),
    "bias_cn": Device("nbias", 1),
    "pd_n": Device("nlogic", 1),
    "pd_p": Device("plogic", 1),
    "pd_out": Device("nlogic", 1),
    "inverter_n": Device("nlogic", 1),
    "inverter_p": Device("plogic", 1),
}

BUFFER_N = {
    "bias_n": Device("nmirror", 5),
    "branch_p": Device("nmirror", 2),
    "bias_p": Device("pmirror", 2),
    "tail": Device("pmirror", 6),
    "input": Device("pinput", 12),
    "mirror_n": Device("nmirror", 4),
    "stage": Device("ncascode", 10),
    "load": Device("pcascode", 10),
    "pd_n": Device("nlogic", 1),
    "pd_p": Device("plogic", 1),
    "pd_out": Device("plogic", 1),
    "inverter_n": Device("nlogic", 1),
    "inverter_p": Device("plogic", 1),
}


@dataclass
class Counts:
    """The counts that the sizing chooses."""
    bias_units: int
    cc_p: int
    rz_p: int
    cc_n: int
    rz_n: int
    sink_p: int
    load_n: int
    stage_n: int
    switch_n: int
    switch_p: int


def load_counts(path=SIZES):
    """The counts of a sizes file, refused where one is missing or not a whole number."""
    if not Path(path).is_file():
        raise RuntimeError(f"no sizes file at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RuntimeError(f"{path} is not TOML: {error}") from None
    places = {"bias_units": ("bias", "resistor_units"), "cc_p": ("buffer_p", "cc_units"),
              "rz_p": ("buffer_p", "rz_units"), "cc_n": ("buffer_n", "cc_units"), "rz_n": ("buffer_n", "rz_units"),
              "sink_p": ("buffer_p", "sink", "fingers"), "load_n": ("buffer_n", "load", "fingers"),
              "stage_n": ("buffer_n", "stage", "fingers"), "switch_n": ("ladder", "switch_n", "fingers"),
              "switch_p": ("ladder", "switch_p", "fingers")}
    values = {}
    for name, keys in places.items():
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise RuntimeError(f"{path} has no {'.'.join(keys)}")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RuntimeError(f"{path}: {'.'.join(keys)} must be a positive whole number, not {value!r}")
        values[name] = value
    return Counts(**values)


# Bias

def bias_point(counts, corner, temperature_coefficients=True):
    """The beta multiplier at `corner`: the current of its resistor branch and the
    voltages of its nodes. The diode side's current follows from the pfet mirror with
    each side's Vsd, and the resistor branch's nfet sits at vsb = I R."""
    return _bias_point(counts.bias_units, corner, temperature_coefficients)


@functools.lru_cache(maxsize=None)
def _bias_point(units, corner, temperature_coefficients):
    resistance = units * unit_ohm(corner, temperature_coefficients)
    core_n, core_nk, core_p = BIAS["core_n"], BIAS["core_nk"], BIAS["core_p"]

    def mismatch(current):
        pfet = with_current(core_p, corner, current, 0.0, 0.9)
        pfet = with_current(core_p, corner, current, 0.0, pfet["vgs"])
        source = current * resistance
        nfet_k = with_current(core_nk, corner, current, source, corner.vdd - pfet["vgs"] - source)
        diode_side = with_gate(core_p, corner, pfet["vgs"], 0.0, 0.9)["id"]
        nfet = with_current(core_n, corner, diode_side, 0.0, 0.6)
        nfet = with_current(core_n, corner, diode_side * (1 + pfet["gds"] / pfet["id"]
                                                          * (corner.vdd - nfet["vgs"] - pfet["vgs"])), 0.0, nfet["vgs"])
        return nfet["vgs"] - nfet_k["vgs"] - source, pfet, nfet, nfet_k

    # The tables hold the resistor branch's nfet up to 0.2 V of back bias.
    low, high = 5e-9, min(2e-6, 0.2 / resistance)
    if mismatch(low)[0] < 0 or mismatch(high)[0] > 0:
        raise RuntimeError(f"the beta multiplier has no live state between {low} and {high} A at {corner.name}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if mismatch(middle)[0] > 0:
            low = middle
        else:
            high = middle
    current = math.sqrt(low * high)
    _, pfet, nfet, nfet_k = mismatch(current)
    slope = 1 / (nfet["gm"] / nfet["id"] * corner.thermal)
    return {"current": current, "resistance": resistance, "np": corner.vdd - pfet["vgs"], "nb": nfet["vgs"],
            "source": current * resistance, "pfet": pfet, "nfet": nfet, "nfet_k": nfet_k,
            "hand": slope * corner.thermal * math.log(core_nk.fingers / core_n.fingers) / resistance}


def bias_output(counts, corner, load_voltage, temperature_coefficients=True):
    """The current of one output of the bias into a buffer's diode at `load_voltage`."""
    point = bias_point(counts, corner, temperature_coefficients)
    vsg = corner.vdd - point["np"]
    return with_gate(BIAS["out_p"], corner, vsg, 0.0, corner.vdd - load_voltage)["id"]


# Buffers

def _ibias(counts, corner, bias_n):
    """The buffer's ibias current and its diode's gate voltage, solved together."""
    voltage = 0.55
    for _ in range(4):
        current = bias_output(counts, corner, voltage)
        voltage = with_current(bias_n, corner, current, 0.0, voltage)["vgs"]
    return current, voltage


def _fixed(function, start, steps=6):
    value = start
    for _ in range(steps):
        value = function(value)
    return value


def buffer_p_point(counts, corner, vin):
    """Currents, node voltages and device points of the vrefp buffer (NMOS pair folded
    into PMOS sources, PMOS cascodes, a wide-swing NMOS cascode mirror, PMOS second
    stage) with its input and output at `vin`."""
    design = dict(BUFFER_P, sink=Device("ncascode", counts.sink_p))
    vdd = corner.vdd
    ibias, vbn = _ibias(counts, corner, design["bias_n"])
    points = {"bias_n": with_current(design["bias_n"], corner, ibias, 0.0, vbn)}

    # pfet bias branches
    branch = with_gate(design["branch_p"], corner, vbn, 0.0, 0.9)
    bias_p = with_current(design["bias_p"], corner, branch["id"], 0.0, 0.9)
    vbp = bias_p["vgs"]
    points["branch_p"] = with_gate(design["branch_p"], corner, vbn, 0.0, vdd - vbp)
    points["bias_p"] = with_current(design["bias_p"], corner, points["branch_p"]["id"], 0.0, vbp)
    vbp = points["bias_p"]["vgs"]
    branch_cp = with_gate(design["branch_cp"], corner, vbn, 0.0, 0.9)
    points["bias_cp"] = with_current(design["bias_cp"], corner, branch_cp["id"], 0.0, 0.9)
    vcp = vdd - points["bias_cp"]["vgs"]
    points["branch_cp"] = with_gate(design["branch_cp"], corner, vbn, 0.0, vcp)
    branch_cn = with_gate(design["branch_cn"], corner, vbp, 0.0, 0.9)
    points["bias_cn"] = with_current(design["bias_cn"], corner, branch_cn["id"], 0.0, 0.6)
    vcn = points["bias_cn"]["vgs"]
    points["branch_cn"] = with_gate(design["branch_cn"], corner, vbp, 0.0, vdd - vcn)

    # first stage
    tail_guess = with_gate(design["tail"], corner, vbn, 0.0, 0.4)["id"]
    source = _fixed(lambda s: vin - with_current(design["input"], corner, tail_guess / 2, max(s, 0.0), 0.5)["vgs"], 0.3)
    points["tail"] = with_gate(design["tail"], corner, vbn, 0.0, max(source, 1e-3))
    tail = points["tail"]["id"]
    source = _fixed(lambda s: vin - with_current(design["input"], corner, tail / 2, max(s, 0.0), 0.5)["vgs"], source)
    feed = with_gate(design["source"], corner, vbp, 0.0, 0.15)["id"]
    cascode_current = feed - tail / 2
    if cascode_current <= 0:
        raise RuntimeError(f"the folding sources of the vrefp buffer carry less than the pair at {corner.name}")
    fold = _fixed(lambda a: vcp + with_current(design["cascode_p"], corner, cascode_current,
                                               min(max(vdd - a, 0.0), 0.2), 0.6)["vgs"], vdd - 0.15)
    points["source"] = with_gate(design["source"], corner, vbp, 0.0, vdd - fold)
    points["input"] = with_current(design["input"], corner, tail / 2, max(source, 0.0), fold - source)
    mirror_gate = with_current(design["mirror_n"], corner, cascode_current, 0.0, 0.2)["vgs"]
    bottom = _fixed(lambda e: vcn - with_current(design["cascode_n"], corner, cascode_current,
                                                 min(max(e, 0.0), 0.2), 0.3)["vgs"], 0.1)
    points["mirror_n"] = with_current(design["mirror_n"], corner, cascode_current, 0.0, max(bottom, 1e-3))
    points["cascode_n"] = with_current(design["cascode_n"], corner, cascode_current, min(max(bottom, 0.0), 0.2),
                                       mirror_gate - bottom)
    points["cascode_p"] = with_current(design["cascode_p"], corner, cascode_current, min(max(vdd - fold, 0.0), 0.2),
                                       fold - mirror_gate)

    # second stage
    points["sink"] = with_gate(design["sink"], corner, vbn, 0.0, vin)
    stage_current = points["sink"]["id"]
    points["stage"] = with_current(design["stage"], corner, stage_current, 0.0, vdd - vin)
    gate2 = vdd - points["stage"]["vgs"]

    drains = {
        "tail": (source, points["tail"]),
        "input": (fold - source, points["input"]),
        "source": (vdd - fold, points["source"]),
        "cascode_p": (fold - max(mirror_gate, gate2), points["cascode_p"]),
        "mirror_n": (bottom, points["mirror_n"]),
        "cascode_n": (min(mirror_gate, gate2) - bottom, points["cascode_n"]),
        "stage": (vdd - vin, points["stage"]),
        "sink": (vin, points["sink"]),
        "branch_p": (vdd - vbp, points["branch_p"]),
        "branch_cp": (vcp, points["branch_cp"]),
        "branch_cn": (vdd - vcn, points["branch_cn"]),
    }
    supply = ibias + points["branch_p"]["id"] + points["branch_cp"]["id"] + points["branch_cn"]["id"] \
        + 2 * points["source"]["id"] + stage_current

    # small signal
    gm1 = points["input"]["gm"]
    gm2 = points["stage"]["gm"]
    cascode_p, cascode_n = points["cascode_p"], points["cascode_n"]
    up = cascode_p["gm"] / cascode_p["gds"] / (points["source"]["gds"] + points["input"]["gds"])
    down = cascode_n["gm"] / cascode_n["gds"] / points["mirror_n"]["gds"]
    first_gain = gm1 * up * down / (up + down)
    second_gain = gm2 / (points["stage"]["gds"] + points["sink"]["gds"])
    node_d = points["stage"]["cgg"] + JUNCTION * (design["cascode_p"].w * design["cascode_p"].fingers
                                                  + design["cascode_n"].w * design["cascode_n"].fingers)
    node_c = 2 * points["mirror_n"]["cgg"] + JUNCTION * (design["cascode_p"].w * design["cascode_p"].fingers
                                                        + design["cascode_n"].w * design["cascode_n"].fingers)
    node_a = JUNCTION * (design["input"].w * design["input"].fingers + design["source"].w * design["source"].fingers
                         + design["cascode_p"].w * design["cascode_p"].fingers) + cascode_p["cgg"] / 2
    poles = {"fold": cascode_p["gm"] / node_a}
    doublet = points["mirror_n"]["gm"] / node_c
    return {"ibias": ibias, "tail": tail, "stage_current": stage_current, "supply": supply,
            "gm1": gm1, "gm2": gm2, "gain": first_gain * second_gain, "first_gain": first_gain,
            "node_d": node_d, "poles": poles, "doublet": doublet, "drains": drains, "points": points,
            "input_cap": points["input"]["cgg"] / 2, "nodes": {"fold": fold, "source": source, "bottom": bottom,
                                                               "mirror_gate": mirror_gate, "gate2": gate2,
                                                               "vbp": vbp, "vcp": vcp, "vcn": vcn, "vbn": vbn}}


def buffer_n_point(counts, corner, vin):
    """The vrefn buffer (PMOS pair in its own n-well, NMOS mirror load, NMOS second
    stage with a PMOS load) with its input and output at `vin`."""
    design = dict(BUFFER_N, load=Device("pcascode", counts.load_n), stage=Device("ncascode", counts.stage_n))
    vdd = corner.vdd
    ibias, vbn = _ibias(counts, corner, design["bias_n"])
    points = {"bias_n": with_current(design["bias_n"], corner, ibias, 0.0, vbn)}
    branch = with_gate(design["branch_p"], corner, vbn, 0.0, 0.9)
    points["bias_p"] = with_current(design["bias_p"], corner, branch["id"], 0.0, 0.9)
    vsg_bias = points["bias_p"]["vgs"]
    points["branch_p"] = with_gate(design["branch_p"], corner, vbn, 0.0, vdd - vsg_bias)
    points["bias_p"] = with_current(design["bias_p"], corner, points["branch_p"]["id"], 0.0, vsg_bias)
    vsg_bias = points["bias_p"]["vgs"]

    tail_guess = with_gate(design["tail"], corner, vsg_bias, 0.0, 0.2)["id"]
    source = _fixed(lambda s: vin + with_current(design["input"], corner, tail_guess / 2, 0.0, 0.5)["vgs"], vin + 0.8)
    points["tail"] = with_gate(design["tail"], corner, vsg_bias, 0.0, max(vdd - source, 1e-3))
    tail = points["tail"]["id"]
    mirror = with_current(design["mirror_n"], corner, tail / 2, 0.0, 0.5)
    mirror = with_current(design["mirror_n"], corner, tail / 2, 0.0, mirror["vgs"])
    points["mirror_n"] = mirror
    source = vin + with_current(design["input"], corner, tail / 2, 0.0, vin + 0.8 - mirror["vgs"])["vgs"]
    points["input"] = with_current(design["input"], corner, tail / 2, 0.0, source - mirror["vgs"])
    points["tail"] = with_gate(design["tail"], corner, vsg_bias, 0.0, max(vdd - source, 1e-3))

    points["load"] = with_gate(design["load"], corner, vsg_bias, 0.0, vdd - vin)
    stage_current = points["load"]["id"]
    points["stage"] = with_current(design["stage"], corner, stage_current, 0.0, vin)
    gate2 = points["stage"]["vgs"]

    drains = {
        "tail": (vdd - source, points["tail"]),
        "input": (source - max(mirror["vgs"], gate2), points["input"]),
        "mirror_n": (min(mirror["vgs"], gate2), points["mirror_n"]),
        "stage": (vin, points["stage"]),
        "load": (vdd - vin, points["load"]),
        "branch_p": (vdd - vsg_bias, points["branch_p"]),
    }
    supply = ibias + points["branch_p"]["id"] + tail + stage_current

    gm1 = points["input"]["gm"]
    gm2 = points["stage"]["gm"]
    first_gain = gm1 / (points["input"]["gds"] + points["mirror_n"]["gds"])
    second_gain = gm2 / (points["stage"]["gds"] + points["load"]["gds"])
    node_d = points["stage"]["cgg"] + JUNCTION * (design["input"].w * design["input"].fingers
                                                  + design["mirror_n"].w * design["mirror_n"].fingers)
    node_c = 2 * mirror["cgg"] + JUNCTION * (design["input"].w * design["input"].fingers
                                             + design["mirror_n"].w * design["mirror_n"].fingers)
    # The first stage's gain moves the second stage's gate off the mirror's diode
    # voltage, and that difference over the first stage's gain is an offset.
    systematic = (gate2 - mirror["vgs"]) / first_gain
    return {"ibias": ibias, "tail": tail, "stage_current": stage_current, "supply": supply,
            "gm1": gm1, "gm2": gm2, "gain": first_gain * second_gain, "first_gain": first_gain,
            "node_d": node_d, "poles": {}, "doublet": mirror["gm"] / node_c, "drains": drains,
            "points": points, "input_cap": points["input"]["cgg"] / 2, "systematic": systematic,
            "nodes": {"source": source, "mirror_gate": mirror["vgs"], "gate2": gate2, "vsg_bias": vsg_bias,
                      "vbn": vbn}}


# Loop, settling and noise

def loop_gain(point, cc, rz, frequency):
    """The buffer's loop gain in unity feedback at `frequency` in Hz: the Miller pole,
    the output pole, the pole of Rz, the pole at each internal node and the first
    stage's mirror doublet, with the zero that Rz leaves."""
    s = 2j * math.pi * frequency
    gm2, c1 = point["gm2"], point["node_d"]
    dominant = 1 / (point["gain"] / point["gm1"] * cc)
    output = gm2 * cc / (c1 * LOAD + cc * (c1 + LOAD))
    nulling = 1 / (rz * c1)
    zero = 1 / (cc * (1 / gm2 - rz)) if abs(1 / gm2 - rz) > 1e-12 else math.inf
    value = point["gain"] / (1 + s / dominant) / (1 + s / output) / (1 + s / nulling)
    value *= (1 - s / zero) if math.isfinite(zero) else 1
    for pole in point["poles"].values():
        value /= 1 + s / pole
    doublet = point["doublet"]
    value *= (1 + s / (2 * doublet)) / (1 + s / doublet)
    return value


def phase_margin(point, cc, rz):
    """Crossover frequency in Hz and phase margin in degrees of the loop gain."""
    low, high = 1.0, 1e9
    if abs(loop_gain(point, cc, rz, low)) < 1:
        raise RuntimeError("the loop gain is below one at 1 Hz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(loop_gain(point, cc, rz, middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(loop_gain(point, cc, rz, crossover)))
    # The phase of the unwrapped loop gain: every pole adds up to -90 degrees.
    unwrapped = phase if phase <= 0 else phase - 360
    return crossover, 180 + unwrapped


def settling(point, cc, crossover, step, rising, slew_limited_output, tap_resistance):
    """Time to within 1 mV after a step of `step` V: slewing at the tail over Cc (or the
    second stage's current into the load, where the output moves in the direction that
    the second stage's own current source drives), then linear settling with the loop's
    time constant and the input RC of the tap."""
    rate = point["tail"] / cc
    if slew_limited_output == rising:
        rate = min(rate, point["stage_current"] / (LOAD + cc))
    linear_start = point["tail"] / point["gm1"]
    slewing = max(step - linear_start, 0.0) / rate
    constant = 1 / (2 * math.pi * crossover) + (tap_resistance + MUX_RON) * point["input_cap"]
    linear = constant * math.log(min(step, linear_start) / 1e-3)
    return slewing + linear


def tap_resistance(fraction, string_ohm):
    return fraction * (1 - fraction) * string_ohm


@functools.lru_cache(maxsize=1)
def noise_table():
    return mosnoise.NoiseTable()


# The devices of each buffer whose noise reaches its input: the pair, and the loads
# referred by their gm over gm1. Cascodes add next to nothing.
NOISY = {"p": ("input", "source", "mirror_n"), "n": ("input", "mirror_n")}


def noise_parts(side, point):
    """(type, fingers, current a device, gm over gm1) of each noisy device pair."""
    design = BUFFER_P if side == "p" else BUFFER_N
    return [(design[name].type, design[name].fingers, point["points"][name]["id"],
             point["points"][name]["gm"] / point["gm1"]) for name in NOISY[side]]


def noise_vrms(parts, crossover, tap_ohm, corner):
    """Output noise from 1 Hz to 100 kHz: the gate-referred noise of each device pair
    (thermal and flicker, from the noise table), and the thermal noise of the tap and
    the multiplexer shaped by the closed loop's bandwidth."""
    power = 0.0
    for device_type, fingers, current, ratio in parts:
        finger = noise_table().power(device_type, corner.process, corner.temp, current / fingers)
        power += 2 * ratio ** 2 * finger / fingers
    k_t = BOLTZMANN * (corner.temp + 273.15)
    bandwidth = crossover * math.atan(100e3 / crossover) - crossover * math.atan(1 / crossover)
    power += 4 * k_t * (tap_ohm + MUX_RON) * bandwidth
    return math.sqrt(power)


# Choices

def choose_bias_units():
    """The resistor units that bring the bias nearest its target at tt, 27 C."""
    typical = corners()[0]
    best = None
    for units in range(20, 200):
        counts = Counts(units, 1, 1, 1, 1, 1, 1, 1, 1, 1)
        current = bias_point(counts, typical)["current"]
        if best is None or abs(current - BIAS_TARGET) < abs(best[1] - BIAS_TARGET):
            best = (units, current)
    return best[0]


def choose_fingers(corner, device_type, gate_voltage, vds, target):
    """Fingers of one type that carry `target` at the gate voltage of their mirror."""
    device = Device(device_type, 1)
    per_finger = with_gate(device, corner, gate_voltage, 0.0, vds)["id"]
    return max(1, round(target / per_finger))


def choose_switches(string_units):
    """Fingers of the nfet and pfet power-down switches so that each adds at most
    SWITCH_SHARE of the string at every locked corner, with the gate at the supply."""
    result = {}
    for name, device_type in (("switch_n", "nswitch"), ("switch_p", "pswitch")):
        fingers = 1
        for corner in locked(corners()):
            string = string_units * unit_ohm(corner)
            point = table().at_vgs(device_type, corner.process, int(corner.temp), corner.vdd, 0.0, 0.05)
            ron = 0.05 / point["id"]
            fingers = max(fingers, math.ceil(ron / (SWITCH_SHARE * string)))
        result[name] = fingers
    return result


def design():
    """Chooses every count of the sizes, in the order that each depends on the last."""
    string_units = sum(segments())
    typical = corners()[0]
    bias_units = choose_bias_units()
    # starting counts, each chosen below
    counts = Counts(bias_units, 10, 6, 10, 6, 10, 10, 10, 1, 1)
    counts.__dict__.update(choose_switches(string_units))

    # second-stage currents at the target, and the vrefn stage's fingers at the
    # mirror's current density, which sets its systematic offset
    point_p = buffer_p_point(counts, typical, TAP_P[0] * typical.vdd)
    vin_n = TAP_N[0] * typical.vdd
    counts.sink_p = choose_fingers(typical, "ncascode", point_p["nodes"]["vbn"], TAP_P[0] * typical.vdd,
                                   STAGE2_TARGET)
    point_n = buffer_n_point(counts, typical, vin_n)
    counts.load_n = choose_fingers(typical, "pcascode", point_n["nodes"]["vsg_bias"],
                                   typical.vdd - vin_n, STAGE2_TARGET)
    best = None
    for fingers in range(2, 64):
        counts.stage_n = fingers
        offset = abs(buffer_n_point(counts, typical, vin_n)["systematic"])
        if best is None or offset < best[1]:
            best = (fingers, offset)
    counts.stage_n = best[0]

    # Miller capacitors: the fewest units that give PHASE_GOAL at every corner, with
    # Rz at 2/gm2 at tt, which puts the zero of Cc in the left half plane at gm2/Cc,
    # above the output pole. Rz at (1 + CL/Cc)/gm2 would cancel the output pole with
    # half the Cc, but it leans on a load that the column line only approximates, and
    # it takes about a hundred resistor units.
    for side in ("p", "n"):
        taps = TAP_P if side == "p" else TAP_N
        gm2 = point_of(side, counts, typical, taps[7] * typical.vdd)["gm2"]
        for units in range(2, 41):
            rz = max(1, round(2 / gm2 / unit_ohm(typical)))
            setattr(counts, f"cc_{side}", units)
            setattr(counts, f"rz_{side}", rz)
            if min(figure[1] for figure in phase_figures(counts, side)) >= PHASE_GOAL:
                break
        else:
            raise RuntimeError(f"no Miller capacitor up to 40 units gives the vref{side} buffer {PHASE_GOAL} deg")
    return counts


@functools.lru_cache(maxsize=None)
def _point(side, key, corner, vin):
    bias_units, sink_p, load_n, stage_n = key
    counts = Counts(bias_units, 1, 1, 1, 1, sink_p, load_n, stage_n, 1, 1)
    return (buffer_p_point if side == "p" else buffer_n_point)(counts, corner, vin)


def point_of(side, counts, corner, vin):
    """A buffer's operating point, which the Miller and Rz units do not change."""
    return _point(side, (counts.bias_units, counts.sink_p, counts.load_n, counts.stage_n), corner, round(vin, 6))


def phase_figures(counts, side):
    """(corner name, phase margin, crossover) of a buffer at codes 0 and 7 over every
    locked corner and the settling row's own corner."""
    taps = TAP_P if side == "p" else TAP_N
    cc_units, rz_units = getattr(counts, f"cc_{side}"), getattr(counts, f"rz_{side}")
    found = []
    for corner in corners():
        for code in (0, 7):
            point = point_of(side, counts, corner, taps[code] * corner.vdd)
            cc = mim_farad(cc_units, corner)
            rz = rz_units * unit_ohm(corner)
            crossover, margin = phase_margin(point, cc, rz)
            found.append((corner.name, margin, crossover, code))
    return found


def pick(entries, sense):
    """The worst of (value, where) entries: the least for "min", the greatest for
    "max" and the greatest magnitude for "magnitude", the first of equal ones."""
    if not entries:
        raise ValueError("no figures to pick the worst from")
    rank = {"min": lambda value: -value, "max": lambda value: value, "magnitude": abs}
    if sense not in rank:
        raise ValueError(f"unknown sense {sense!r}")
    best = entries[0]
    for entry in entries[1:]:
        if rank[sense](entry[0]) > rank[sense](best[0]):
            best = entry
    return best


def figures(counts):
    """Every predicted figure of the margin table: (row, figure, limit, sense, worst
    corner, unit), the worst over the corners that the row is judged at."""
    every = corners()
    locked_corners = locked(every)
    locked_names = {corner.name for corner in locked_corners}
    typical = every[0]
    string_units = sum(segments())
    rows = []

    # phase margin at codes 0 and 7
    for side in ("p", "n"):
        found = [(margin, f"{name} code {code}") for name, margin, _, code in phase_figures(counts, side)
                 if name in locked_names]
        worst = pick(found, "min")
        rows.append((f"phase_margin_vref{side}", worst[0], PHASE_LIMIT, "min", worst[1], "deg"))

    # settling after 000 to 111 and back, also at the own row's corner
    for side in ("p", "n"):
        found = [settling_time(counts, side, corner) for corner in every]
        worst = pick([(time * 1e6, where) for time, where in found], "max")
        rows.append((f"settling_vref{side}", worst[0], SETTLE_LIMIT * 1e6, "max", worst[1], "us"))

    # supply current, at codes 0 and 7
    found = [(supply_current(counts, corner, code, string_units) * 1e6, f"{corner.name} code {code}")
             for corner in locked_corners for code in (0, 7)]
    worst = pick(found, "max")
    rows.append(("supply_current", worst[0], SUPPLY_LIMIT * 1e6, "max", worst[1], "uA"))

    # gain error of every code: systematic at every corner, the nominal rows at tt, and
    # the Monte Carlo rows at tt with the string's and the buffers' offsets
    found = [(systematic_gain_db(counts, corner, code), f"{corner.name} code {code}")
             for corner in locked_corners for code in ladder.CODES]
    worst = pick(found, "magnitude")
    rows.append(("gain (systematic)", abs(worst[0]), GAIN_LIMIT, "max", worst[1], "dB"))
    nominal = [(systematic_gain_db(counts, typical, code), code) for code in ladder.CODES]
    worst = pick(nominal, "magnitude")
    rows.append(("gain nominal", abs(worst[0]), NOMINAL_LIMIT, "max", f"{typical.name} code {worst[1]}", "dB"))
    found = [(abs(error) + random_gain_db(counts, typical, code), code) for error, code in nominal]
    worst = pick(found, "max")
    rows.append(("gain Monte Carlo (|mean| + 3 sigma)", worst[0], GAIN_LIMIT, "max",
                 f"{typical.name} code {worst[1]}", "dB"))

    # noise at code 7
    for side in ("p", "n"):
        taps = TAP_P if side == "p" else TAP_N
        found = []
        for corner in locked_corners:
            point = point_of(side, counts, corner, taps[7] * corner.vdd)
            crossover, _ = phase_margin(point, mim_farad(getattr(counts, f"cc_{side}"), corner),
                                        getattr(counts, f"rz_{side}") * unit_ohm(corner))
            value = noise_vrms(noise_parts(side, point), crossover,
                               tap_resistance(taps[7], string_units * unit_ohm(corner)), corner)
            found.append((value * 1e6, corner.name))
        worst = pick(found, "max")
        rows.append((f"noise_vref{side}", worst[0], NOISE_LIMIT * 1e6, "max", worst[1], "uV"))

    # power-down current
    worst = pick([(powerdown_current(counts, corner) * 1e9, corner.name) for corner in locked_corners], "max")
    rows.append(("powerdown_current", worst[0], POWERDOWN_LIMIT * 1e9, "max", worst[1], "nA"))

    rows.append(("area", area_um2(counts, string_units), AREA_LIMIT, "max", "estimate", "um2"))
    return rows


def settling_time(counts, side, corner):
    """The longer settling of a buffer after 000 to 111 and after 111 to 000 at
    `corner`, as (seconds, where)."""
    taps = TAP_P if side == "p" else TAP_N
    string = sum(segments()) * unit_ohm(corner)
    step = abs(taps[0] - taps[7]) * corner.vdd
    cc = mim_farad(getattr(counts, f"cc_{side}"), corner)
    rz = getattr(counts, f"rz_{side}") * unit_ohm(corner)
    found = []
    for code, rising in ((7, side == "n"), (0, side == "p")):
        point = point_of(side, counts, corner, taps[code] * corner.vdd)
        crossover, _ = phase_margin(point, cc, rz)
        # vrefp's second stage sinks a fixed current, so its output falls at that
        # current; vrefn's stage sources a fixed current, so it rises at it
        time = settling(point, cc, crossover, step, rising, side == "n", tap_resistance(taps[code], string))
        found.append((time, f"{corner.name} to code {code}"))
    return pick(found, "max")


def supply_current(counts, corner, code, string_units):
    string = corner.vdd / (string_units * unit_ohm(corner))
    bias = bias_point(counts, corner)
    core = bias["current"] + bias["nfet"]["id"]
    point_p = point_of("p", counts, corner, TAP_P[code] * corner.vdd)
    point_n = point_of("n", counts, corner, TAP_N[code] * corner.vdd)
    return string + core + point_p["supply"] + point_n["supply"] + DECODER_LEAKAGE


def systematic_gain_db(counts, corner, code):
    """Gain error of code `code` without mismatch: the ladder's quantisation, the loop
    gain of each buffer and the vrefn buffer's systematic offset."""
    quantised = ladder.spans(segments())[code] / sum(segments())
    vdd = corner.vdd
    vp, vn = TAP_P[code] * vdd, TAP_N[code] * vdd
    ratio = quantised / (0.5 * 10 ** (-code / 20))
    point_p = point_of("p", counts, corner, vp)
    point_n = point_of("n", counts, corner, vn)
    ideal = 0.5 * vdd * 10 ** (-code / 20)
    quantised_p = 0.5 * vdd + ideal * ratio / 2
    quantised_n = 0.5 * vdd - ideal * ratio / 2
    out_p = quantised_p * point_p["gain"] / (1 + point_p["gain"])
    out_n = quantised_n * point_n["gain"] / (1 + point_n["gain"]) + point_n["systematic"]
    return 20 * math.log10((out_p - out_n) / ideal)


def offset_sigma(side, counts, corner, vin):
    """Input offset sigma of a buffer in V: the pair, and the loads and sources referred
    to the input by their gm over gm1."""
    point = point_of(side, counts, corner, vin)
    if side == "p":
        parts = [("input", "nfet", BUFFER_P["input"], 1.0),
                 ("source", "pfet", BUFFER_P["source"], point["points"]["source"]["gm"] / point["gm1"]),
                 ("mirror_n", "nfet", BUFFER_P["mirror_n"], point["points"]["mirror_n"]["gm"] / point["gm1"])]
    else:
        parts = [("input", "pfet", BUFFER_N["input"], 1.0),
                 ("mirror_n", "nfet", BUFFER_N["mirror_n"], point["points"]["mirror_n"]["gm"] / point["gm1"])]
    total = 0.0
    for _, kind, device, gain in parts:
        total += 2 * (gain * matching.device_sigma(kind, device.w, device.l, device.fingers)) ** 2
    return math.sqrt(total)


def random_gain_db(counts, corner, code):
    """Three sigma of the gain error of `code` from the string's units and both
    buffers' offsets, summed in power."""
    ideal = 0.5 * corner.vdd * 10 ** (-code / 20)
    sigma_p = offset_sigma("p", counts, corner, TAP_P[code] * corner.vdd)
    sigma_n = offset_sigma("n", counts, corner, TAP_N[code] * corner.vdd)
    buffers = 3 * 20 / math.log(10) * math.hypot(sigma_p, sigma_n) / ideal
    string = ladder.hand_sigmas(segments())[code]
    return math.hypot(buffers, string)


def powerdown_current(counts, corner):
    """Supply current with pd asserted: each path from VDD to VSS leaks through its
    weakest off device at the full supply, and the decoder leaks its budget."""
    vdd = corner.vdd
    string = min(off_current(Device("pswitch", counts.switch_p), corner, vdd),
                 off_current(Device("nswitch", counts.switch_n), corner, vdd))
    bias = 2 * min(off_current(BIAS["core_p"], corner, vdd), off_current(BIAS["core_n"], corner, vdd)) \
        + 2 * off_current(BIAS["out_p"], corner, vdd) + off_current(BIAS["inverter_n"], corner, vdd)
    buffer_p = off_current(BUFFER_P["bias_p"], corner, vdd) + 2 * off_current(BUFFER_P["source"], corner, vdd) \
        + off_current(BUFFER_P["bias_cp"], corner, vdd) + off_current(BUFFER_P["branch_cn"], corner, vdd) \
        + off_current(BUFFER_P["stage"], corner, vdd) + off_current(BUFFER_P["inverter_n"], corner, vdd)
    buffer_n = off_current(BUFFER_N["bias_p"], corner, vdd) + off_current(BUFFER_N["tail"], corner, vdd) \
        + off_current(Device("pcascode", counts.load_n), corner, vdd) + off_current(BUFFER_N["inverter_n"], corner, vdd)
    return string + bias + buffer_p + buffer_n + decoder_leakage(corner)


def decoder_leakage(corner):
    """Static current of a decoder of logic-type gates: eight NOR4 and twelve
    inverters, each leaking through one off device at the full supply."""
    gates = 20
    return gates * max(off_current(Device("nlogic", 1), corner, corner.vdd),
                       off_current(Device("plogic", 1), corner, corner.vdd))


def area_um2(counts, string_units):
    """A coarse area: every gate with its diffusions and spacing at twice its own
    area, a ring of 6 um around each block, the resistor units at their pitch and
    the Miller capacitors with their dummy ring."""
    def devices(group, overrides):
        total = 0.0
        for name, device in {**group, **overrides}.items():
            total += device.fingers * (device.w + 1.0) * (device.l + 1.0) * 2
        return total

    resistor = (string_units + counts.bias_units + counts.rz_p + counts.rz_n + 8) * (UNIT_WIDTH + 1.5) * (UNIT_LENGTH + 4.0)
    capacitor = (counts.cc_p + counts.cc_n + 24) * (MIM_SIDE + 3.2) ** 2
    mos = devices(BIAS, {}) + devices(BUFFER_P, {"sink": Device("ncascode", counts.sink_p)}) \
        + devices(BUFFER_N, {"load": Device("pcascode", counts.load_n), "stage": Device("ncascode", counts.stage_n)})
    rings = 6 * 4 * 6 * 60
    return 1.5 * (resistor + capacitor + mos + rings)


# Headroom and start-up

def headroom(counts):
    """(block, device, corner, code, vds, least vds) of every device of the bias and
    both buffers at codes 0 and 7 over every corner."""
    found = []
    for corner in corners():
        bias = bias_point(counts, corner)
        ibias_gate = _ibias(counts, corner, BUFFER_P["bias_n"])[1]
        for name, vds, point in (("core_nk", bias["np"] - bias["source"], bias["nfet_k"]),
                                 ("core_p", corner.vdd - bias["nb"], bias["pfet"]),
                                 ("out_p", corner.vdd - ibias_gate, bias["pfet"])):
            found.append(("bias", name, corner, None, vds, saturation(point, corner)))
        for side, taps in (("p", TAP_P), ("n", TAP_N)):
            for code in (0, 7):
                point = point_of(side, counts, corner, taps[code] * corner.vdd)
                for name, (vds, device_point) in point["drains"].items():
                    found.append((f"buffer_{side}", name, corner, code, vds, saturation(device_point, corner)))
    return found


def check_headroom(entries):
    """The entries of `headroom`, refused with every device that sits below its least
    drain voltage."""
    short = [entry for entry in entries if entry[4] < entry[5]]
    if short:
        lines = [f"{block} {name} at {corner.name}" + (f" code {code}" if code is not None else "")
                 + f": vds {vds * 1e3:.1f} mV, needs {needed * 1e3:.1f} mV"
                 for block, name, corner, code, vds, needed in short]
        raise ValueError("devices out of saturation:\n  " + "\n  ".join(lines))
    return entries


def least_headroom(entries):
    """The entry with the least drain voltage over its need, the first of equal ones."""
    if not entries:
        raise ValueError("no headroom entries to judge")
    best = entries[0]
    for entry in entries[1:]:
        if entry[4] - entry[5] < best[4] - best[5]:
            best = entry
    return best


def startup_figures(counts, corner):
    """The start-up latch at `corner`: the injection current of the set latch (the
    inject device with its gate at VDD, in series with its enable device, taken as
    half of one alone) over the bias current, and the reset device's current at the
    live bias over the hold stack's current, with its gate at VSS."""
    bias = bias_point(counts, corner)
    inject = with_gate(BIAS["start_inject"], corner, corner.vdd, 0.0, 0.6)["id"] / 2
    reset = with_gate(BIAS["start_reset"], corner, bias["nb"], 0.0, corner.vdd / 2)["id"]
    hold = with_gate(BIAS["start_hold"], corner, corner.vdd, 0.0, 0.6)["id"] / HOLD_SERIES
    return inject / bias["current"], reset / hold


def miller_half_margin(counts, side):
    """The phase margin at tt with Cc halved (in whole units), as the miller_half
    fault plants it."""
    typical = corners()[0]
    taps = TAP_P if side == "p" else TAP_N
    units = getattr(counts, f"cc_{side}") // 2
    rz = getattr(counts, f"rz_{side}") * unit_ohm(typical)
    return min(phase_margin(point_of(side, counts, typical, taps[code] * typical.vdd),
                            mim_farad(units, typical), rz)[1] for code in (0, 7))


# Margin table and the sizes file

KINDS = {"phase_margin_vrefp": "binding", "phase_margin_vrefn": "binding", "settling_vrefp": "binding",
         "settling_vrefn": "binding", "supply_current": "binding", "gain (systematic)": "binding",
         "gain nominal": "binding", "gain Monte Carlo (|mean| + 3 sigma)": "binding",
         "noise_vrefp": "stretch", "noise_vrefn": "stretch",
         "powerdown_current": "stretch", "area": "binding"}
START_INJECTION = 10.0
START_RESET = 2.0


def margin_table(counts):
    """Every predicted figure with its limit and worst corner, as rows (name, figure,
    limit, sense, worst, unit, kind)."""
    rows = [row + (KINDS[row[0]],) for row in figures(counts)]
    for side in ("p", "n"):
        rows.append((f"phase_margin_vref{side} with Cc halved", miller_half_margin(counts, side), PHASE_LIMIT,
                     "below", "tt_27C_1v80", "deg", "fault"))
    entry = least_headroom(headroom(counts))
    block, name, corner, code, vds, needed = entry
    where = f"{block} {name}, {corner.name}" + (f" code {code}" if code is not None else "")
    rows.append(("headroom over saturation", (vds - needed) * 1e3, 0.0, "min", where, "mV", "own"))
    injections, resets = [], []
    for corner in corners():
        injection, reset = startup_figures(counts, corner)
        injections.append((injection, corner.name))
        resets.append((reset, corner.name))
    worst = pick(injections, "min")
    rows.append(("start-up injection over bias", worst[0], START_INJECTION, "min", worst[1], "", "own"))
    worst = pick(resets, "min")
    rows.append(("start-up reset over hold", worst[0], START_RESET, "min", worst[1], "", "own"))
    return rows


def passes(row):
    _, value, limit, sense = row[:4]
    if sense == "min":
        return value >= limit
    if sense == "max":
        return value <= limit
    if sense == "below":
        return value < limit
    raise ValueError(f"unknown sense {sense!r}")


def check(rows):
    """The rows, refused where any binding, fault or own row misses."""
    missed = [row for row in rows if row[6] != "stretch" and not passes(row)]
    if missed:
        raise ValueError("the sizes miss their own prediction:\n  "
                         + "\n  ".join(f"{row[0]}: {row[1]:.4g} {row[5]} against {row[3]} {row[2]:g}"
                                        for row in missed))
    return rows


def format_table(rows):
    heads = ("Row", "Predicted", "Limit", "Worst case", "Kind")
    body = [(row[0], f"{row[1]:.3f} {row[5]}".strip(), f"{row[3]} {row[2]:g} {row[5]}".strip(), row[4], row[6])
            for row in rows]
    widths = [max(len(str(line[column])) for line in [heads] + body) for column in range(len(heads))]
    lines = ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip()
             for line in [heads] + body]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def sizes(counts):
    """The sizes file as nested dicts: [ladder], [bias], [buffer_p] and [buffer_n]."""
    result = {"ladder": dict(ladder.ladder_sizes(segments()))}
    result["ladder"]["switch_n"] = Device("nswitch", counts.switch_n).sizes()
    result["ladder"]["switch_p"] = Device("pswitch", counts.switch_p).sizes()
    result["bias"] = {"resistor_units": counts.bias_units, "hold_series": HOLD_SERIES}
    result["bias"].update({name: device.sizes() for name, device in BIAS.items()})
    buffer_p = dict(BUFFER_P, sink=Device("ncascode", counts.sink_p))
    buffer_n = dict(BUFFER_N, load=Device("pcascode", counts.load_n), stage=Device("ncascode", counts.stage_n))
    for name, design_devices, side in (("buffer_p", buffer_p, "p"), ("buffer_n", buffer_n, "n")):
        result[name] = {"cc_units": getattr(counts, f"cc_{side}"), "mim_side": MIM_SIDE,
                        "rz_units": getattr(counts, f"rz_{side}")}
        result[name].update({device_name: device.sizes() for device_name, device in design_devices.items()})
    return result


def _value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, list)):
        raise TypeError(f"no TOML form for {value!r}")
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def toml_text(data, header):
    lines = [f"# {line}" for line in header.splitlines()]
    for section, entries in data.items():
        lines += ["", f"[{section}]"]
        for key, value in entries.items():
            if isinstance(value, dict):
                lines.append(f"{key} = {{ " + ", ".join(f"{name} = {_value(item)}" for name, item in value.items())
                             + " }")
            else:
                lines.append(f"{key} = {_value(value)}")
    return "\n".join(lines) + "\n"


HEADER = ("Sizes of the programmable reference, generated by python -m moonlit.vref.sizing.\n"
          "The schematics and layout generators read this committed copy, and a test holds it\n"
          "equal to a fresh run of the design code. Lengths in um.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes the bias and buffers of vref and writes the sizes file")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizes" / "vref.toml")
    arguments = parser.parse_args(argv)
    counts = design()
    rows = margin_table(counts)
    print(format_table(rows))
    try:
        check(rows)
        check_headroom(headroom(counts))
    except ValueError as error:
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(toml_text(sizes(counts), HEADER))
    print(f"sizing: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
