"""The reference's schematics against the sizes file, and their testbenches at tt against
the ladder's analytic taps, a second loop method, the hand model and the flat netlist."""

import csv
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moonlit.vref import benchrun, flatsim, ladder, margins, sizes, sizing
from moonlit.vref.corners import typical

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"
SYMBOLS = ROOT / "xschem"
BENCHES = ROOT / "build" / "benches"

# The sizes block whose devices each schematic draws
SIZES_BLOCK = {"vref_bias": "bias", "vref_buffer_p": "buffer_p", "vref_buffer_n": "buffer_n",
               "vref_decoder": "decoder", "vref_inv": "decoder", "vref_nor4": "decoder", "vref_mux8": "mux"}
BLOCKS = ["vref", "vref_ladder", *SIZES_BLOCK]
MOS = re.compile(r"^X\S+ (\S+ \S+ \S+ \S+) sky130_fd_pr__([np]fet)_01v8 L=\{(\w+)_l\} W=\{(\w+)_w\} nf=\{(\w+)_nf\}",
                 re.MULTILINE)
GROUP = re.compile(r"^x\S+ .* (vref_\w+)$", re.MULTILINE)


def netlist(block):
    path = NETLISTS / f"{block}.spice"
    assert path.is_file(), f"no {path}; make builds it"
    # xschem continues a long commented .subckt line with *+
    return re.sub(r"\n\*?\+", " ", path.read_text())


def own_lines(text):
    """The lines of the netlisted block itself, before the subcircuits of its children."""
    return text.split("**.ends", 1)[0]


def parameters(text):
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.MULTILINE):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            found[name] = float(value)
    return found


def symbol_pins(block):
    text = (SYMBOLS / f"{block}.sym").read_text()
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) ", text, re.MULTILINE)


@pytest.mark.parametrize("block", BLOCKS)
def test_each_block_declares_its_symbols_pins_in_order(block):
    ports = re.search(rf"^\*\*\.subckt {block} (.*)$", netlist(block), re.MULTILINE)
    assert ports, f"{block} netlisted on its own has no commented .subckt line"
    assert ports.group(1).split() == symbol_pins(block)


def mismatches(block, text, values, found):
    """Every device of the block's own lines whose evaluated size differs from its group in
    the sizes file `found`, or that names no group of its block, and every group of the
    block that no device draws, as messages. `values` are the include's parameters."""
    where = SIZES_BLOCK[block]
    groups = found.groups(where)
    problems, used = [], {}
    for nodes, kind, *stems in MOS.findall(own_lines(text)):
        if len(set(stems)) != 1:
            problems.append(f"{block}: a device takes its sizes from {', '.join(sorted(set(stems)))}")
            continue
        stem = stems[0]
        key = stem.removeprefix(f"{where}_")
        entry = groups.get(key)
        if not stem.startswith(f"{where}_") or entry is None or entry.generator != kind:
            problems.append(f"{block}: {kind} {nodes} takes {stem}, which is no {kind} of [{where}]")
            continue
        size = entry.values
        width, length, fingers = (values[f"{stem}_{name}"] for name in ("w", "l", "nf"))
        if (round(width / fingers, 6), length, fingers) != (size["w"], size["l"], size["fingers"]):
            problems.append(f"{block}: {stem} is {width / fingers:g}/{length:g} with {fingers:g} fingers, "
                            f"not {size['w']:g}/{size['l']:g} with {size['fingers']}")
        used[key] = used.get(key, 0) + 1
    for cell in GROUP.findall(own_lines(text)):
        if cell in BLOCKS:
            continue
        key = cell.removeprefix(f"vref_{where}_")
        if not cell.startswith(f"vref_{where}_") or key not in groups:
            problems.append(f"{block}: {cell} is no group of [{where}]")
            continue
        used[key] = used.get(key, 0) + 1
    return problems, used


def expected_uses(block, found):
    """How often each group of the block's sizes is drawn in its schematic."""
    where = SIZES_BLOCK[block]
    if where == "decoder":
        return None
    uses = {key: 1 for key in found.groups(where)}
    if where == "bias":
        uses["start_hold"] = found.value("bias", "hold_series")
    if where == "buffer_p":
        uses["cascode_p"] = uses["cascode_n"] = 2
    if where == "mux":
        uses["tgate"] = 8
    return uses


@pytest.fixture(scope="module")
def committed():
    return sizes.load(), parameters((NETLISTS / "vref_sizes.spice").read_text())


@pytest.mark.parametrize("block", sorted(SIZES_BLOCK))
def test_every_device_carries_the_sizes_files_size(block, committed):
    found, values = committed
    problems, used = mismatches(block, netlist(block), values, found)
    assert problems == []
    uses = expected_uses(block, found)
    if uses is not None:
        assert used == uses
    else:
        assert set(used) <= set(found.groups("decoder"))


def test_the_decoder_draws_every_group_of_its_sizes(committed):
    found, values = committed
    drawn = set()
    for block in ("vref_inv", "vref_nor4"):
        drawn |= set(mismatches(block, netlist(block), values, found)[1])
    assert drawn == set(found.groups("decoder"))


# The comparison must see a changed size, a group the sizes file lacks, and a group left out.
def test_a_changed_size_is_found(committed):
    found, values = committed
    changed = dict(values, buffer_p_stage_w=values["buffer_p_stage_w"] / 2)
    problems, _ = mismatches("vref_buffer_p", netlist("vref_buffer_p"), changed, found)
    assert any("buffer_p_stage is 2/0.5 with 10 fingers, not 4/0.5 with 10" in problem for problem in problems)


def test_a_device_of_no_group_is_found(committed):
    found, values = committed
    text = netlist("vref_buffer_n").replace("{buffer_n_load_", "{buffer_n_spare_")
    problems, _ = mismatches("vref_buffer_n", text, dict(values, buffer_n_spare_w=28, buffer_n_spare_l=1,
                                                         buffer_n_spare_nf=14), found)
    assert any("buffer_n_spare, which is no pfet of [buffer_n]" in problem for problem in problems)


def test_a_group_left_out_is_found(committed):
    found, values = committed
    text = "\n".join(line for line in netlist("vref_bias").splitlines() if not line.startswith("XMstart_hold6 "))
    _, used = mismatches("vref_bias", text, values, found)
    assert used != expected_uses("vref_bias", found)


# Second checks at tt

def run_bench(name, folder, text=None):
    bench = BENCHES / f"{name}.spice"
    if text is not None:
        bench = folder.parent / f"{name}_{folder.name}.spice"
        bench.write_text(text)
    return benchrun.run(bench, typical(), folder)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE)}


def test_gain_at_tt_follows_the_ladders_counts(tmp_path):
    """The schematic's gain error at tt against the analytic D(k)/N of the ladder report:
    the buffers and switches add less than 0.002 dB, a tenth of the smallest nonzero
    quantisation error, so a code that reads another code's taps fails."""
    printed = figures(run_bench("gain", tmp_path / "gain"))
    analytic = ladder.quantisation_errors(ladder.chosen())
    for code, expected in enumerate(analytic):
        assert abs(printed[f"err_db_k{code}"] - expected) < 0.002, f"code {code}"


def loop_figures(folder):
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "moonlit.vref.benchfigures", "loop",
                             "--folder", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def broken_loop_deck():
    """The loop bench with the vrefp probe replaced by a loop broken at inn: a large
    inductor closes it at DC, and a large capacitor injects at inn, run at code 7."""
    text = (BENCHES / "loop.spice").read_text()
    probe = "vprobe_p p_inn p_out dc 0 ac {va}"
    assert probe in text
    text = text.replace(probe, "lbreak p_out p_inn 1e9\ncbreak p_inn p_source 1\nvsource_p p_source 0 dc 0 ac 1")
    runs = re.search(r"^\* code 0: voltage run.*?^\.endc", text, re.MULTILINE | re.DOTALL)
    assert runs, "the loop bench has no runs to replace"
    return text.replace(runs.group(0), "alterparam k0=1\nalterparam k1=1\nalterparam k2=1\nreset\n"
                                       "ac dec 40 10 100meg\nwrdata broken.txt v(p_out) v(p_inn)\n.endc")


def test_phase_margin_at_tt_by_a_second_method_and_the_hand_model(tmp_path):
    """Tian's probe against a loop broken by a large inductor and capacitor, for the
    vrefp buffer at code 7: inn is a gate, so breaking there loads nothing and the two
    agree within 0.5 deg. Both buffers' margins, the smaller of codes 0 and 7, lie within
    the 2 deg that the hand model is held to."""
    run_bench("loop", tmp_path / "tian")
    tian = loop_figures(tmp_path / "tian")

    run_bench("loop", tmp_path / "broken", broken_loop_deck())
    frequency, (out, inn) = flatsim.complex_columns(tmp_path / "broken" / "broken.txt", 2)
    _, broken = flatsim.margin(frequency, -out / inn)
    assert abs(broken - tian["pm_vrefp_deg_k7"]) < 0.5

    counts = sizing.load_counts()
    for side in "pn":
        hand = min(margins.margin_at(counts, side, typical(), code)[1] for code in (0, 7))
        assert abs(tian[f"pm_vref{side}_deg"] - hand) < margins.MODEL_TOLERANCE, side


def test_supply_at_tt_equals_the_flat_netlists(tmp_path):
    """The schematic's supply current at code 0 against the flat netlist's committed run,
    which models the multiplexer by a resistor and has no decoder: within 1 %."""
    run_bench("supply", tmp_path / "supply")
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "moonlit.vref.benchfigures", "supply",
                             "--folder", str(tmp_path / "supply")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    schematic = figures(result.stdout)["idd_ua_k0"]
    _, rows = flatsim.read_figures(ROOT / "doc" / "rows" / "vref_simulated.csv")
    flat = [value for analysis, corner, variant, code, figure, value, _ in rows
            if (analysis, corner, variant, code, figure) == ("op", "tt_27C_1v80", "simulated", "0", "supply_current")]
    assert len(flat) == 1
    assert abs(schematic - flat[0] * 1e6) < 0.01 * flat[0] * 1e6
    assert np.isfinite(schematic)
