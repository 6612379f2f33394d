"""The sizes of the reference as groups, each drawn by one generator of the library.

A group is one cell of the library: a pair, a mirror, a single MOS device, a resistor
string or a MIM array, with the arguments of its generator. The design code states a
group by the fingers of each of its devices, and `drawable` finds the generator call
that draws them, scaling the whole group by the least whole factor where the generator
refuses the counts as they are, so that the group's ratios stay fixed. The sizes file
holds every group with its generator and arguments, and `load` reads it back for the
schematics, the layout generators and the hand model.
"""

import math
import numbers
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "sizes" / "vref.toml"
MOS_GENERATORS = ("nfet", "pfet", "diff_pair", "mirror")
GENERATORS = MOS_GENERATORS + ("resistor_array", "mim_array", "tgate")
BLOCKS = ("ladder", "bias", "buffer_p", "buffer_n", "mux", "decoder")
# The greatest factor by which a group is scaled to find counts that its generator draws
LARGEST_SCALE = 4
# Units a side of a pair that `drawable` tries, fewest first
PAIR_UNITS = (2, 4, 6, 8)

ARGUMENTS = {
    "nfet": ("w", "l", "fingers"),
    "pfet": ("w", "l", "fingers"),
    "diff_pair": ("kind", "w", "l", "units", "fingers", "pattern", "dummies"),
    "mirror": ("kind", "w", "l", "ratios", "fingers", "pattern", "dummies"),
    "resistor_array": ("units", "width", "length", "dummies", "connection"),
    "mim_array": ("w", "l", "counts", "dummies"),
    "tgate": ("wn", "wp", "l", "fingers_n", "fingers_p"),
}


@dataclass(frozen=True)
class Mos:
    """A device of the design: its kind, finger width and length in um, and its fingers."""
    kind: str
    w: float
    l: float
    fingers: int


@dataclass(frozen=True)
class Group:
    """One cell of the library: its generator, the generator's arguments as (name, value)
    pairs in the generator's order, and the design's device of each drawn device (the
    two sides of a pair, the reference and outputs of a mirror, or the one device of a
    single MOS cell)."""
    generator: str
    arguments: tuple
    devices: tuple = ()

    @property
    def values(self):
        return dict(self.arguments)

    def call(self):
        """The cell that the library's generator draws for this group; its ValueError
        passes on unchanged."""
        return _generator(self.generator)(**_keywords(self.generator, self.values))

    def mos(self):
        """The design's devices of the group as {name: Mos}, with the fingers of each."""
        values = self.values
        if self.generator in ("nfet", "pfet"):
            return {self.devices[0]: Mos(self.generator, values["w"], values["l"], values["fingers"])}
        if self.generator == "diff_pair":
            side = Mos(values["kind"], values["w"], values["l"], values["units"] * values["fingers"])
            return {name: side for name in self.devices}
        if self.generator == "mirror":
            found = {}
            for name, ratio in zip(self.devices, values["ratios"]):
                device = Mos(values["kind"], values["w"], values["l"], ratio * values["fingers"])
                if found.get(name, device) != device:
                    raise ValueError(f"device {name} stands for two sizes in one mirror")
                found[name] = device
            return found
        return {}


def _generator(name):
    if name == "nfet" or name == "pfet":
        from moonlit.primitives import mos
        return getattr(mos, name)
    if name == "diff_pair":
        from moonlit.primitives.diff_pair import diff_pair
        return diff_pair
    if name == "mirror":
        from moonlit.primitives.mirror import mirror
        return mirror
    if name == "resistor_array":
        from moonlit.primitives.resistor_array import resistor_array
        return resistor_array
    if name == "mim_array":
        from moonlit.primitives.mim_array import mim_array
        return mim_array
    if name == "tgate":
        from moonlit.primitives.tgate import tgate
        return tgate
    raise ValueError(f"generator must be one of {', '.join(GENERATORS)}, not {name!r}")


def _keywords(generator, values):
    keywords = dict(values)
    for key in ("ratios", "counts"):
        if key in keywords:
            keywords[key] = list(keywords[key])
    return keywords


def group(generator, devices=(), **arguments):
    """A group with its arguments in the generator's order, refused where one is missing or unknown."""
    if generator not in ARGUMENTS:
        raise ValueError(f"generator must be one of {', '.join(GENERATORS)}, not {generator!r}")
    names = ARGUMENTS[generator]
    unknown = sorted(set(arguments) - set(names))
    missing = [name for name in names if name not in arguments]
    if unknown or missing:
        raise ValueError(f"{generator} takes {', '.join(names)}: "
                         + (f"unknown {', '.join(unknown)}" if unknown else f"missing {', '.join(missing)}"))
    values = tuple((name, tuple(arguments[name]) if isinstance(arguments[name], list) else arguments[name])
                   for name in names)
    expected = {"nfet": 1, "pfet": 1, "diff_pair": 2}.get(generator)
    if generator == "mirror":
        expected = len(arguments["ratios"])
    if expected is None and devices:
        raise ValueError(f"a {generator} group names no devices")
    if expected is not None and len(devices) != expected:
        raise ValueError(f"a {generator} group names {expected} devices, not {len(devices)}")
    return Group(generator, values, tuple(devices))


class Refused(ValueError):
    """A group whose generator refuses every count that the design code may choose."""


def accepted(candidate):
    """The candidate group where its generator draws it, else the generator's message."""
    try:
        candidate.call()
    except ValueError as error:
        return str(error)
    return candidate


def drawable(generator, kind, w, l, devices, pattern="ABBA", dummies=1, where=""):
    """The least-scaled group of `generator` ("nfet", "pfet", "diff_pair" or "mirror") that
    draws `devices`, a list of (name, fingers): the one device of a single cell, one
    side of a pair, or a mirror's reference and then its outputs. Every count is
    multiplied by one whole factor up to LARGEST_SCALE. Refused with each of the
    generator's own messages, quoted once with the first call that drew it."""
    names = [name for name, _ in devices]
    counts = [count for _, count in devices]
    if any(isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1 for count in counts):
        raise Refused(f"{where}: finger counts must be positive whole numbers, not {counts}")
    refusals = {}
    # a single device has no ratio to keep, so it is drawn as it is or refused
    for scale in range(1, (1 if generator in ("nfet", "pfet") else LARGEST_SCALE) + 1):
        scaled = [count * scale for count in counts]
        for candidate in _candidates(generator, kind, w, l, names, scaled, pattern, dummies):
            result = accepted(candidate)
            if isinstance(result, Group):
                return result
            refusals.setdefault(result, f"{candidate.generator}({_call_text(candidate)}) refuses: {result}")
    if generator in ("nfet", "pfet"):
        raise Refused(f"{where}: " + "; ".join(refusals.values()))
    if not refusals:
        raise Refused(f"{where}: no {generator} call draws fingers {counts} of {', '.join(names)} "
                      f"or their multiples up to {LARGEST_SCALE}")
    raise Refused(f"{where}: scaling the group up to {LARGEST_SCALE} times draws none; "
                  + "; ".join(refusals.values()))


def _candidates(generator, kind, w, l, names, counts, pattern, dummies):
    if generator in ("nfet", "pfet"):
        if len(names) != 1:
            raise ValueError(f"a single {generator} holds one device, not {len(names)}")
        yield group(generator, names, w=w, l=l, fingers=counts[0])
    elif generator == "diff_pair":
        if len(names) != 1:
            raise ValueError("a pair's two sides are one device of the design")
        for units in PAIR_UNITS:
            if counts[0] % units == 0:
                yield group("diff_pair", names * 2, kind=kind, w=w, l=l, units=units, fingers=counts[0] // units,
                            pattern=pattern, dummies=dummies)
    elif generator == "mirror":
        common = math.gcd(*counts)
        for unit in range(2, common + 1, 2):
            if common % unit == 0:
                yield group("mirror", names, kind=kind, w=w, l=l, ratios=[count // unit for count in counts],
                            fingers=unit, pattern=pattern, dummies=dummies)
    else:
        raise ValueError(f"drawable takes a MOS generator, not {generator!r}")


def _call_text(candidate):
    return ", ".join(f"{name}={value!r}" for name, value in candidate.arguments)


def checked(candidate, where=""):
    """`candidate` where its generator draws it, refused with the generator's message otherwise."""
    result = accepted(candidate)
    if not isinstance(result, Group):
        raise Refused(f"{where}: {candidate.generator}({_call_text(candidate)}) refuses: {result}")
    return result


# The sizes file

def _value(value):
    if isinstance(value, bool):
        raise TypeError(f"no TOML form for {value!r}")
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, str):
        if not re.fullmatch(r"[A-Za-z0-9_/.\- ]*", value):
            raise ValueError(f"no plain TOML string for {value!r}")
        return '"' + value + '"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    raise TypeError(f"no TOML form for {value!r}")


def entry_text(entry):
    """One group as an inline table: generator, its arguments, then its devices."""
    fields = [("generator", entry.generator)] + [(name, value) for name, value in entry.arguments]
    if entry.devices:
        fields.append(("devices", list(entry.devices)))
    return "{ " + ", ".join(f"{name} = {_value(value)}" for name, value in fields) + " }"


def text(blocks, header):
    """The sizes file: `blocks` maps each block to {key: Group or plain value}."""
    lines = [f"# {line}" for line in header.splitlines()]
    for block, entries in blocks.items():
        lines += ["", f"[{block}]"]
        for key, value in entries.items():
            lines.append(f"{key} = {entry_text(value) if isinstance(value, Group) else _value(value)}")
    return "\n".join(lines) + "\n"


@dataclass
class Sizes:
    """A sizes file read back: the groups and plain values of each block."""
    path: Path
    blocks: dict

    def groups(self, block):
        return {key: value for key, value in self.blocks[block].items() if isinstance(value, Group)}

    def value(self, block, key):
        return self.blocks[block][key]

    def mos(self, block):
        """Every MOS device of a block as {name: Mos}, refused where one name holds two sizes."""
        found = {}
        for key, entry in self.groups(block).items():
            for name, device in entry.mos().items():
                if name in found and found[name] != device:
                    raise RuntimeError(f"{self.path}: device {name} of [{block}] has two sizes")
                found[name] = device
        return found


def _entry(value, where):
    if not isinstance(value, dict) or "generator" not in value:
        return value
    fields = dict(value)
    generator = fields.pop("generator")
    devices = fields.pop("devices", [])
    try:
        return group(generator, devices, **fields)
    except ValueError as error:
        raise RuntimeError(f"{where}: {error}") from None


def load(path=SIZES):
    """The sizes file at `path`, every group checked against its generator's arguments
    (not drawn; the tests draw every group)."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no sizes file at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RuntimeError(f"{path} is not TOML: {error}") from None
    missing = [block for block in BLOCKS if block not in data]
    if missing:
        raise RuntimeError(f"{path} has no [{missing[0]}]")
    blocks = {}
    for block in BLOCKS:
        if not isinstance(data[block], dict):
            raise RuntimeError(f"{path}: {block} is not a table")
        blocks[block] = {key: _entry(value, f"{path} [{block}] {key}") for key, value in data[block].items()}
    return Sizes(path, blocks)
