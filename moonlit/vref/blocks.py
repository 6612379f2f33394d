"""The blocks of the reference as groups of the library's cells, and their devices.

Each block states its groups by the fingers of each device, and `devices` draws them
through the library's generators (moonlit.vref.sizes.drawable), so that every count the
hand model uses is one that the layout can place.
"""

import functools
from dataclasses import dataclass

from moonlit.vref import sizes
from moonlit.vref.operating import MIM_SIDE, UNIT_LENGTH, UNIT_WIDTH, Device

GENERATOR_OF = {"nfet": "nfet", "pfet": "pfet"}


@dataclass(frozen=True)
class Spec:
    """A group as the design states it: the key of its sizes entry, its generator, and
    its devices as ((name, Device), ...), one type for all of them."""
    key: str
    generator: str
    devices: tuple
    pattern: str = "ABBA"
    dummies: int = 1


def single(name, device):
    return Spec(name, device.kind, ((name, device),))


def pair(name, device, pattern="ABBA"):
    return Spec(name, "diff_pair", ((name, device),), pattern)


def mirror(key, *devices, pattern="ABBA"):
    return Spec(key, "mirror", tuple(devices), pattern)


@dataclass(frozen=True)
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

    def replaced(self, **changes):
        values = dict(self.__dict__)
        values.update(changes)
        return Counts(**values)


# Bias: the beta multiplier, its start-up latch and power-down. The pfet diode sits on the
# resistor branch (core_nk's drain), its mirror feeds the nfet diode core_n, and out_p
# feeds each buffer's ibias. core_n and core_nk, whose sources differ, wait for the pair
# with separate sources, so they are single cells for now.
def bias_specs(counts):
    return (
        mirror("pmirror", ("core_p", Device("pmirror", 2)), ("core_p", Device("pmirror", 2)),
               ("out_p", Device("pmirror", 2)), ("out_p", Device("pmirror", 2))),
        single("core_n", Device("nmirror", 1)),
        single("core_nk", Device("nmirror", 8)),
        single("start_inject", Device("nlogic", 1)),
        single("start_enable", Device("nlogic", 1)),
        single("start_reset", Device("nmirror", 8)),
        single("start_hold", Device("plong", 1)),
        single("start_set", Device("plogic", 1)),
        single("start_inverter_n", Device("nlogic", 1)),
        single("start_inverter_p", Device("plong", 1)),
        single("pd_n", Device("nlogic", 1)),
        single("pd_p", Device("plogic", 1)),
        single("inverter_n", Device("nlogic", 1)),
        single("inverter_p", Device("plogic", 1)),
    )


def power_down(out_type):
    """The devices that pd turns on: the pulls of the nfet and pfet bias gates, the
    output's pull of type `out_type`, and the inverter that makes pd_b."""
    return (single("pd_n", Device("nlogic", 1)), single("pd_p", Device("plogic", 1)),
            single("pd_out", Device(out_type, 1)), single("inverter_n", Device("nlogic", 1)),
            single("inverter_p", Device("plogic", 1)))


# Series fingers of the start-up latch's hold device, so that the bias's reset device wins
HOLD_SERIES = 6


# The vrefp buffer: an nfet pair folded into pfet sources, pfet cascodes, a wide-swing
# nfet cascode mirror and a pfet second stage on an nfet sink. The pfet group holds the
# diode of the sources' gate, both sources and the nfet cascode bias's feed; the nfet
# group holds the ibias diode with the tail and the pfet and cascode bias branches.
def buffer_p_specs(counts):
    return (
        mirror("nmirror", ("bias_n", Device("nmirror", 5)), ("tail", Device("nmirror", 6)),
               ("branch_p", Device("nmirror", 2)), ("branch_cp", Device("nmirror", 2))),
        mirror("pmirror", ("bias_p", Device("pmirror", 4)), ("source", Device("pmirror", 12)),
               ("source", Device("pmirror", 12)), ("branch_cn", Device("pmirror", 2))),
        pair("input", Device("ninput", 8)),
        pair("mirror_n", Device("nmirror", 4)),
        single("cascode_p", Device("pcascode", 4)),
        single("cascode_n", Device("ncascode", 6)),
        single("bias_cp", Device("pbias", 1)),
        single("bias_cn", Device("nbias", 1)),
        single("stage", Device("pstage", 10)),
        single("sink", Device("ncascode", counts.sink_p)),
    ) + power_down("nlogic")


# The vrefn buffer: a pfet pair in its own n-well, an nfet mirror load, and an nfet
# second stage on a pfet load.
def buffer_n_specs(counts):
    return (
        mirror("nmirror", ("bias_n", Device("nmirror", 5)), ("branch_p", Device("nmirror", 2))),
        mirror("pmirror", ("bias_p", Device("pmirror", 2)), ("tail", Device("pmirror", 6))),
        pair("input", Device("pinput", 12)),
        mirror("mirror_n", ("mirror_n", Device("nmirror", 4)), ("mirror_n", Device("nmirror", 4))),
        single("stage", Device("ncascode", counts.stage_n)),
        single("load", Device("pcascode", counts.load_n)),
    ) + power_down("plogic")


def resistor(units):
    return sizes.group("resistor_array", units=units, width=UNIT_WIDTH, length=UNIT_LENGTH, dummies=1,
                       connection="string")


def capacitor(units):
    return sizes.group("mim_array", w=MIM_SIDE, l=MIM_SIDE, counts=[units], dummies=0)


def drawn(spec, where):
    """The group that draws `spec`, and its devices with the fingers drawn."""
    types = {device.type for _, device in spec.devices}
    if len(types) != 1:
        raise ValueError(f"{where} {spec.key}: one group holds one device type, not {sorted(types)}")
    first = spec.devices[0][1]
    listed = [(name, device.fingers) for name, device in spec.devices]
    if spec.generator == "diff_pair":
        listed = listed[:1]
    entry = sizes.drawable(spec.generator, first.kind, first.w, first.l, listed, spec.pattern, spec.dummies,
                           f"{where} {spec.key}")
    found = {name: Device(first.type, mos.fingers) for name, mos in entry.mos().items()}
    return entry, found


SPECS = {"bias": bias_specs, "buffer_p": buffer_p_specs, "buffer_n": buffer_n_specs}
# The counts that each block's MOS groups take
MOS_COUNTS = {"bias": (), "buffer_p": ("sink_p",), "buffer_n": ("stage_n", "load_n")}


def _mos_counts(name, counts):
    placeholder = Counts(1, 1, 1, 1, 1, 1, 1, 1, 1, 1)
    return placeholder.replaced(**{key: getattr(counts, key) for key in MOS_COUNTS[name]})


@functools.lru_cache(maxsize=None)
def _mos_groups(name, counts):
    groups, found = {}, {}
    for spec in SPECS[name](counts):
        entry, devices = drawn(spec, name)
        groups[spec.key] = entry
        for device_name, device in devices.items():
            if device_name in found and found[device_name] != device:
                raise ValueError(f"{name}: device {device_name} has two sizes")
            found[device_name] = device
    return groups, found


def block(name, counts):
    """({key: Group}, {device name: Device}) of a block at `counts`, each group drawn."""
    groups, found = _mos_groups(name, _mos_counts(name, counts))
    groups = dict(groups)
    if name == "bias":
        groups["resistor"] = sizes.checked(resistor(counts.bias_units), "bias resistor")
    else:
        side = name[-1]
        groups["rz"] = sizes.checked(resistor(getattr(counts, f"rz_{side}")), f"{name} rz")
        groups["cc"] = sizes.checked(capacitor(getattr(counts, f"cc_{side}")), f"{name} cc")
    return groups, found


def devices(name, counts):
    """{device name: Device} of a block's MOS groups at `counts`, each group drawn."""
    return _mos_groups(name, _mos_counts(name, counts))[1]


# Multiplexers and decoder: fixed sizes that the sizing passes through. The gate's pfet
# is four times the nfet, because at code 7 and 1.62 V the p tap sits at 0.61 VDD, where
# the pfet alone conducts; 4 um keeps Ron near 160 kohm at sf and -40 C, where 1 um gives
# 515 kohm. The decoder's channels are 0.5 um long to keep its leakage out of the
# power-down current.
def mux_groups():
    return {"tgate": sizes.group("tgate", wn=1.0, wp=2.0, l=0.15, fingers_n=1, fingers_p=2)}


def decoder_groups():
    return {
        "inverter_n": sizes.group("nfet", ["inverter_n"], w=0.5, l=0.5, fingers=1),
        "inverter_p": sizes.group("pfet", ["inverter_p"], w=1.0, l=0.5, fingers=1),
        "nor_n": sizes.group("nfet", ["nor_n"], w=0.5, l=0.5, fingers=1),
        "nor_p": sizes.group("pfet", ["nor_p"], w=2.0, l=0.5, fingers=1),
    }
