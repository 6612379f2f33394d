"""The decoder's and multiplexer's schematics, netlisted on their own and simulated at tt."""

import itertools
import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import library
from moonlit.models import ngspice
from moonlit.vref import sizes

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
NETLIST = XSCHEM / "netlist.sh"
SWAPPED = Path(__file__).resolve().parent / "faults" / "decoder_address_swapped.patch"
VDD = 1.8
CODES = range(8)
SELECTS = [f"sel{code}" for code in CODES]
COMPLEMENTS = [f"sel{code}_b" for code in CODES]
OUTPUTS = SELECTS + COMPLEMENTS + ["pd_b"]
INPUTS = [f"in{code}" for code in CODES]
PORTS = {
    "vref_inv": ["a", "y", "VDD", "VSS"],
    "vref_nor4": ["a", "b", "c", "d", "y", "VDD", "VSS"],
    "vref_decoder": ["b0", "b1", "b2", "pd"] + OUTPUTS + ["VDD", "VSS"],
    "vref_mux8": INPUTS + SELECTS + COMPLEMENTS + ["out", "VDD", "VSS"],
}
PIN_KINDS = {
    "vref_inv": ["ipin", "opin", "iopin", "iopin"],
    "vref_nor4": ["ipin"] * 4 + ["opin"] + ["iopin"] * 2,
    "vref_decoder": ["ipin"] * 4 + ["opin"] * 17 + ["iopin"] * 2,
    "vref_mux8": ["iopin"] * 8 + ["ipin"] * 16 + ["iopin"] * 3,
}
# [decoder] key and count of each kind of PDK device, by the cell that holds it
DEVICES = {
    "vref_inv": {"nfet": ("inverter_n", 1), "pfet": ("inverter_p", 1)},
    "vref_nor4": {"nfet": ("nor_n", 4), "pfet": ("nor_p", 4)},
}
TEMPLATE_KEYS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult")


# netlists and their parts

def write_include(folder):
    """The parameter include, written from the committed sizes file into `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "vref_sizes.spice"
    result = subprocess.run([sys.executable, "-m", "moonlit.vref.xschem_sizes", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"the parameter include was not written:\n{result.stderr}"
    return out.read_text()


def netlist(schematic, folder):
    """The deck of `schematic` netlisted on its own into `folder`, beside its include."""
    if not (folder / "vref_sizes.spice").is_file():
        write_include(folder)
    deck = folder / f"{Path(schematic).stem}.spice"
    result = subprocess.run([str(NETLIST), str(schematic), str(deck)], capture_output=True, text=True)
    assert result.returncode == 0, f"{schematic} did not netlist:\n{result.stdout}\n{result.stderr}"
    assert "bench nets: pass" in result.stdout, result.stdout
    return deck.read_text()


def cells(text):
    """{subcircuit name, or None for the top level: (ports, elements)} of a deck, each
    element as (name, nodes, model or called cell, {key: value})."""
    joined = re.sub(r"\n\+", " ", text)
    found = {None: ([], [])}
    scope = None
    for line in joined.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            scope = words[1]
            if scope in found:
                raise ValueError(f"subcircuit {scope} is defined twice")
            found[scope] = (words[2:], [])
        elif card == ".ends":
            scope = None
        elif not card.startswith("."):
            positional = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
            values = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
            found[scope][1].append((words[0], positional[:-1], positional[-1], values))
    return found


def parameters(include):
    """{name: value} of the .param lines of the parameter include."""
    found = {}
    for line in include.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"cannot read '{word}' of the include's line '{line}'") from None
    if not found:
        raise ValueError("the include holds no .param line")
    return found


def evaluated(value, known, where):
    """A device's W, L or nf: a number, or one parameter of the include in braces."""
    named = re.fullmatch(r"\{(\w+)\}", value)
    if named:
        if named.group(1) not in known:
            raise ValueError(f"{where}: {value} names no parameter of the include")
        return known[named.group(1)]
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{where}: cannot read {value!r}") from None


def size_problems(deck, include, groups):
    """Every PDK device of vref_inv and vref_nor4 whose W/nf, L or nf, evaluated with the
    include, differs from its [decoder] group of the sizes file, or whose count differs."""
    known = parameters(include)
    found = cells(deck)
    problems = []
    for cell, kinds in DEVICES.items():
        if cell not in found:
            raise ValueError(f"the deck holds no .subckt {cell}")
        counted = Counter()
        for name, nodes, model, values in found[cell][1]:
            kind = re.fullmatch(r"sky130_fd_pr__([np]fet)_01v8", model)
            if not kind:
                problems.append(f"{cell} {name}: {model} is no device of the decoder")
                continue
            key, _ = kinds[kind.group(1)]
            counted[key] += 1
            where = f"{cell} {name}"
            missing = [field for field in ("W", "L", "nf") if field not in values]
            if missing:
                raise ValueError(f"{where} has no {missing[0]}")
            width, length, fingers = (evaluated(values[field], known, where) for field in ("W", "L", "nf"))
            group = groups[key].values
            drawn = (width / fingers, length, fingers)
            wanted = (group["w"], group["l"], group["fingers"])
            if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(drawn, wanted)):
                problems.append(f"{where}: W/nf, L, nf = {drawn}, not {wanted} of [decoder] {key}")
        for key, count in kinds.values():
            if counted[key] != count:
                problems.append(f"{cell} holds {counted[key]} devices of [decoder] {key}, not {count}")
    return problems


# the decoder's truth table

def decode_problems(table, vdd):
    """Every output of the decoder that is on the wrong side of 0.1 VDD or 0.9 VDD,
    over all eight codes with pd low and high. `table` holds {(pd, code): {net: volts}};
    a missing case or net is an error, never a pass."""
    high, low = 0.9 * vdd, 0.1 * vdd
    problems = []
    for pd in (0, 1):
        for code in CODES:
            case = f"code {code:03b} with pd {'high' if pd else 'low'}"
            volts = table.get((pd, code))
            if volts is None:
                raise ValueError(f"no operating point for {case}")
            missing = [net for net in OUTPUTS if net not in volts]
            if missing:
                raise ValueError(f"{case}: no voltage of {missing[0]}")
            wanted = {net: False for net in OUTPUTS}
            for other in CODES:
                wanted[f"sel{other}_b"] = True
            if not pd:
                wanted[f"sel{code}"], wanted[f"sel{code}_b"] = True, False
            wanted["pd_b"] = not pd
            for net in OUTPUTS:
                value = volts[net]
                if wanted[net] and not value > high:
                    problems.append(f"{case}: {net} at {value:.4f} V, not above {high:.4f} V")
                elif not wanted[net] and not value < low:
                    problems.append(f"{case}: {net} at {value:.4f} V, not below {low:.4f} V")
    return problems


def without_end(deck, what):
    lines = deck.rstrip().splitlines()
    assert lines and lines[-1].strip().lower() == ".end", f"the {what}'s deck does not close with .end"
    return "\n".join(lines[:-1])


def ideal_table(vdd):
    table = {}
    for pd in (0, 1):
        for code in CODES:
            volts = {f"sel{other}": vdd if (not pd and other == code) else 0.0 for other in CODES}
            volts.update({f"sel{other}_b": vdd - volts[f"sel{other}"] for other in CODES})
            volts["pd_b"] = 0.0 if pd else vdd
            table[(pd, code)] = volts
    return table


def decoder_deck(deck, vdd):
    """The decoder's own deck with its supplies, inputs and a .control that solves an
    operating point at each code with pd low and high and echoes every output."""
    lines = [without_end(deck, "decoder"),
             f".lib {library()} tt",
             ".temp 27",
             f"vvdd VDD 0 {vdd}",
             "vvss VSS 0 0",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vpd pd 0 0",
             ".control"]
    for pd in (0, 1):
        for code in CODES:
            for bit in range(3):
                lines.append(f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}")
            lines += [f"alter vpd dc={vdd if pd else 0}",
                      "op",
                      f"foreach net {' '.join(OUTPUTS)}",
                      "  let value = v($net)",
                      f'  echo "pd{pd}_code{code}_$net = $&value"',
                      "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_table(deck, folder):
    output = ngspice.run(decoder_deck(deck, VDD), folder, name="decoder_codes.spice")
    names = [f"pd{pd}_code{code}_{net}" for pd in (0, 1) for code in CODES for net in OUTPUTS]
    printed = ngspice.printed(output, names)
    return {(pd, code): {net: printed[f"pd{pd}_code{code}_{net}"] for net in OUTPUTS}
            for pd in (0, 1) for code in CODES}


# the multiplexer's output

def follow_problems(readings, limit=1e-3):
    """Every code whose output is more than `limit` volts from its selected input;
    `readings` holds {code: (out, in_k)}."""
    if not readings:
        raise ValueError("no reading of the multiplexer's output")
    problems = []
    for code, (out, selected) in sorted(readings.items()):
        if not abs(out - selected) <= limit:
            problems.append(f"code {code}: out at {out:.6f} V, {1e3 * (out - selected):+.3f} mV from "
                            f"in{code} at {selected:.6f} V")
    return problems


def input_volts(code, vdd):
    return vdd * (0.25 + 0.5 * code / 7)


def mux_deck(deck, vdd, codes):
    lines = [without_end(deck, "multiplexer"),
             f".lib {library()} tt",
             ".temp 27",
             f"vvdd VDD 0 {vdd}",
             "vvss VSS 0 0"]
    for code in CODES:
        lines += [f"vin{code} in{code} 0 {input_volts(code, vdd):.6f}",
                  f"vsel{code} sel{code} 0 0",
                  f"vsel{code}_b sel{code}_b 0 {vdd}"]
    lines.append(".control")
    for code in codes:
        for other in CODES:
            lines += [f"alter vsel{other} dc={vdd if other == code else 0}",
                      f"alter vsel{other}_b dc={0 if other == code else vdd}"]
        lines += ["op",
                  "let value = v(out)",
                  f'echo "code{code}_out = $&value"',
                  f"let value = v(in{code})",
                  f'echo "code{code}_in = $&value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# fixtures

@pytest.fixture(scope="module")
def decoder_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("decoder")


@pytest.fixture(scope="module")
def decoder(decoder_folder):
    return netlist(XSCHEM / "vref_decoder.sch", decoder_folder)


@pytest.fixture(scope="module")
def include(decoder, decoder_folder):
    return (decoder_folder / "vref_sizes.spice").read_text()


@pytest.fixture(scope="module")
def groups():
    return sizes.load().groups("decoder")


# symbols and pins

@pytest.mark.parametrize("block", PORTS)
def test_symbol_pins_follow_the_ports(block):
    symbol = (XSCHEM / f"{block}.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+)", symbol, re.MULTILINE) == PORTS[block]
    assert "type=subcircuit" in symbol
    assert 'format="@name @pinlist @symname"' in symbol and 'template="name=x1"' in symbol
    placed = re.findall(r"^C \{(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=(\w+)\}",
                        (XSCHEM / f"{block}.sch").read_text(), re.MULTILINE)
    assert [lab for _, lab in placed] == PORTS[block]
    assert [kind for kind, _ in placed] == PIN_KINDS[block]


@pytest.mark.parametrize("block", PORTS)
def test_block_reads_the_include_at_top_level_only(block):
    codes = re.findall(r"^C \{code(?:_shown)?\.sym\} .*?\{(.*?)\}$", (XSCHEM / f"{block}.sch").read_text(),
                       re.MULTILINE | re.DOTALL)
    assert len(codes) == 1, f"{block}.sch holds {len(codes)} code symbols, not one"
    assert "only_toplevel=true" in codes[0]
    assert 'value=".include vref_sizes.spice"' in codes[0]


@pytest.mark.parametrize("block", PORTS)
def test_each_block_netlists_on_its_own(tmp_path, block):
    deck = netlist(XSCHEM / f"{block}.sch", tmp_path)
    title = re.search(rf"^\*\*\.subckt {block} (.*?)$((?:\n\*\+.*$)*)", deck, re.MULTILINE)
    assert title, f"the deck of {block} names no ports"
    ports = (title.group(1) + " " + title.group(2).replace("*+", " ")).split()
    assert ports == PORTS[block]
    assert re.search(r"^\.include vref_sizes\.spice$", deck, re.MULTILINE)


# devices

def test_decoder_places_its_gates(decoder):
    top = cells(decoder)[None][1]
    called = Counter(model for _, _, model, _ in top)
    assert called == {"vref_inv": 12, "vref_nor4": 8}
    nors = {name: nodes for name, nodes, model, _ in top if model == "vref_nor4"}
    for code in CODES:
        lines = ["b0_b" if code & 1 else "b0", "b1_b" if code & 2 else "b1", "b2_b" if code & 4 else "b2"]
        assert nors[f"xnor{code}"] == ["pd"] + lines + [f"sel{code}", "VDD", "VSS"]
    inverters = sorted(nodes for _, nodes, model, _ in top if model == "vref_inv")
    wanted = [[f"b{bit}", f"b{bit}_b", "VDD", "VSS"] for bit in range(3)] + [["pd", "pd_b", "VDD", "VSS"]]
    wanted += [[f"sel{code}", f"sel{code}_b", "VDD", "VSS"] for code in CODES]
    assert inverters == sorted(wanted)


def test_devices_carry_the_sizes_file(decoder, include, groups):
    assert size_problems(decoder, include, groups) == []
    found = cells(decoder)
    for cell in DEVICES:
        for name, nodes, model, values in found[cell][1]:
            body = "VSS" if "nfet" in model else "VDD"
            assert nodes[3] == body, f"{cell} {name} has its body on {nodes[3]}"
            for key in TEMPLATE_KEYS:
                assert key in values, f"{cell} {name} has no {key}"


def test_a_changed_size_is_found(decoder, include, groups):
    changed = re.sub(r"decoder_nor_p_w=\S+", "decoder_nor_p_w=4", include)
    assert changed != include
    problems = size_problems(decoder, changed, groups)
    assert len(problems) == 4 and all("nor_p" in problem for problem in problems), problems


def test_a_device_too_many_is_found(decoder, include, groups):
    line = re.search(r"^XMnd .*(?:\n\+.*)*", decoder, re.MULTILINE).group(0)
    extra = decoder.replace(line, line + "\n" + line.replace("XMnd", "XMne", 1), 1)
    assert size_problems(extra, include, groups) == ["vref_nor4 holds 5 devices of [decoder] nor_n, not 4"]


@pytest.mark.parametrize("case, says", [
    ("unknown parameter", "names no parameter of the include"),
    ("garbled width", "cannot read"),
    ("no include parameters", "holds no .param line"),
    ("no nor4", "no .subckt vref_nor4"),
])
def test_the_size_check_refuses_bad_input(decoder, include, groups, case, says):
    if case == "unknown parameter":
        decoder = decoder.replace("{decoder_nor_n_w}", "{decoder_nor_n_width}")
    elif case == "garbled width":
        decoder = decoder.replace("W={decoder_inverter_n_w}", "W=half")
    elif case == "no include parameters":
        include = "\n".join(line for line in include.splitlines() if not line.startswith(".param"))
    else:
        decoder = decoder.replace(".subckt vref_nor4", ".subckt vref_nor4_renamed")
    with pytest.raises(ValueError, match=says):
        size_problems(decoder, include, groups)


def test_mux_places_the_sizes_files_gate(tmp_path):
    deck = netlist(XSCHEM / "vref_mux8.sch", tmp_path)
    top = cells(deck)[None][1]
    assert [(name, nodes, model) for name, nodes, model, _ in top] == [
        (f"xgate{code}", [f"in{code}", "out", f"sel{code}", f"sel{code}_b", "VDD", "VSS"], "vref_mux_tgate")
        for code in CODES]
    defined = cells((tmp_path / "vref_sizes.spice").read_text())
    assert defined["vref_mux_tgate"][0] == ["in", "out", "en", "en_b", "VDD", "VSS"]


# the truth-table check on its own

def test_the_ideal_table_passes():
    assert decode_problems(ideal_table(VDD), VDD) == []


@pytest.mark.parametrize("pd, code, net, value, passes", [
    (0, 3, "sel3", 0.9 * VDD + 1e-6, True),
    (0, 3, "sel3", 0.9 * VDD - 1e-6, False),
    (0, 3, "sel4", 0.1 * VDD - 1e-6, True),
    (0, 3, "sel4", 0.1 * VDD + 1e-6, False),
    (0, 3, "sel3_b", 0.1 * VDD + 1e-6, False),
    (0, 3, "sel4_b", 0.9 * VDD - 1e-6, False),
    (0, 6, "pd_b", 0.9 * VDD - 1e-6, False),
    (1, 6, "pd_b", 0.1 * VDD + 1e-6, False),
    (1, 6, "sel6", 0.1 * VDD + 1e-6, False),
    (1, 6, "sel6_b", 0.9 * VDD + 1e-6, True),
    (0, 5, "sel5", float("nan"), False),
])
def test_the_truth_table_limits(pd, code, net, value, passes):
    table = ideal_table(VDD)
    table[(pd, code)][net] = value
    problems = decode_problems(table, VDD)
    assert (problems == []) == passes, problems
    if not passes:
        assert len(problems) == 1 and net in problems[0]


def test_two_selects_high_are_two_problems():
    table = ideal_table(VDD)
    table[(0, 2)]["sel1"] = VDD
    table[(0, 2)]["sel1_b"] = 0.0
    assert len(decode_problems(table, VDD)) == 2


@pytest.mark.parametrize("case", ["no pd high case", "no pd_b"])
def test_a_missing_reading_is_refused(case):
    table = ideal_table(VDD)
    if case == "no pd high case":
        del table[(1, 7)]
    else:
        del table[(0, 0)]["pd_b"]
    with pytest.raises(ValueError, match="code 111 with pd high|no voltage of pd_b"):
        decode_problems(table, VDD)


# the decoder at tt

def test_decoder_truth_table_at_tt(decoder, decoder_folder):
    table = simulated_table(decoder, decoder_folder)
    assert decode_problems(table, VDD) == []


def test_a_swapped_address_pair_fails_the_truth_table(tmp_path):
    """The planted patch makes the NOR4 of code 001 decode code 010."""
    copy = tmp_path / "xschem" / "vref_decoder.sch"
    copy.parent.mkdir()
    copy.write_text((XSCHEM / "vref_decoder.sch").read_text())
    result = subprocess.run(["git", "apply", str(SWAPPED)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, f"{SWAPPED} does not apply:\n{result.stderr}"
    assert copy.read_text() != (XSCHEM / "vref_decoder.sch").read_text()

    deck = netlist(copy, tmp_path)
    assert f"** sch_path: {copy.resolve()}\n" in deck
    problems = decode_problems(simulated_table(deck, tmp_path), VDD)
    assert any(problem.startswith("code 001 with pd low: sel1 ") for problem in problems), problems
    assert any(problem.startswith("code 010 with pd low: sel1 ") for problem in problems), problems
    assert not any("pd high" in problem for problem in problems), problems


# the multiplexer

@pytest.mark.parametrize("out, selected, passes", [
    (0.450999, 0.45, True),
    (0.451001, 0.45, False),
    (1.349001, 1.35, True),
    (1.348999, 1.35, False),
])
def test_the_follow_limit(out, selected, passes):
    assert (follow_problems({0: (out, selected)}) == []) == passes


def test_the_follow_check_refuses_no_reading():
    with pytest.raises(ValueError, match="no reading"):
        follow_problems({})


def test_mux_output_follows_the_selected_input(tmp_path):
    deck = netlist(XSCHEM / "vref_mux8.sch", tmp_path)
    codes = (0, 7)
    output = ngspice.run(mux_deck(deck, VDD, codes), tmp_path, name="mux_follow.spice")
    printed = ngspice.printed(output, [f"code{code}_{end}" for code in codes for end in ("out", "in")])
    readings = {code: (printed[f"code{code}_out"], printed[f"code{code}_in"]) for code in codes}
    for code in codes:
        assert readings[code][1] == pytest.approx(input_volts(code, VDD), abs=1e-9)
    assert follow_problems(readings) == []
