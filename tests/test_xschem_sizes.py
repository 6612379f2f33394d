"""The schematics' parameter include written from the sizes file, and the runner of the
reference's testbenches outside sign-off."""

import re

import pytest

from moonlit.vref import benchrun, sizes, xschem_sizes
from moonlit.vref.corners import typical


@pytest.fixture(scope="module")
def include():
    return xschem_sizes.text()


def test_every_single_device_has_its_three_parameters(include):
    found = sizes.load()
    for block in sizes.BLOCKS:
        for key, entry in found.groups(block).items():
            if entry.generator not in ("nfet", "pfet"):
                continue
            values = entry.values
            line = re.search(rf"^\.param {block}_{key}_w=(\S+) {block}_{key}_l=(\S+) {block}_{key}_nf=(\S+)$",
                             include, re.MULTILINE)
            assert line, f"[{block}] {key}"
            assert float(line.group(1)) == pytest.approx(values["w"] * values["fingers"])
            assert (float(line.group(2)), int(line.group(3))) == (values["l"], values["fingers"])


def test_every_matched_group_is_a_subcircuit_of_its_fixed_name(include):
    found = sizes.load()
    names = set(re.findall(r"^\.subckt (vref_\w+)", include, re.MULTILINE))
    expected = {f"vref_{block}_{key}" for block in sizes.BLOCKS
                for key, entry in found.groups(block).items() if entry.generator not in ("nfet", "pfet")}
    assert names == expected


def test_a_string_is_wrapped_to_its_ends(include):
    wrapper = re.search(r"^\.subckt vref_buffer_p_rz (.*)$\n^(x\S+ .*)$\n^\.ends", include, re.MULTILINE)
    assert wrapper and wrapper.group(1).split() == ["top", "bottom", "VSS"]
    nodes = wrapper.group(2).split()[1:-1]
    assert nodes[0] == "top" and nodes[-2:] == ["bottom", "VSS"] and len(nodes) == 70 + 2


def test_the_patched_sizes_change_the_include(tmp_path):
    text = sizes.SIZES.read_text()
    line = re.search(r"^cc = .*counts = \[6\].*$", text, re.MULTILINE).group(0)
    (tmp_path / "vref.toml").write_text(text.replace(line, line.replace("[6]", "[3]"), 1))
    include = xschem_sizes.text(tmp_path / "vref.toml")
    capacitor = re.search(r"^\.subckt vref_buffer_p_cc .*?^\.ends", include, re.MULTILINE | re.DOTALL).group(0)
    assert len(re.findall(r"sky130_fd_pr__cap_mim_m3_1", capacitor)) == 3


def test_a_missing_sizes_file_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "include.spice"
    assert xschem_sizes.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(out)]) == 1
    assert "none.toml" in capsys.readouterr().err
    assert not out.exists()


def test_a_string_of_independent_units_is_refused(tmp_path):
    text = sizes.SIZES.read_text().replace('connection = "string"', 'connection = "independent"', 1)
    (tmp_path / "vref.toml").write_text(text)
    with pytest.raises(RuntimeError, match=r"\[bias\] resistor: only a resistor string has two ends"):
        xschem_sizes.text(tmp_path / "vref.toml")


def test_the_runner_refuses_a_missing_or_empty_bench(tmp_path):
    with pytest.raises(RuntimeError, match="no .*none.spice; run make first"):
        benchrun.deck(tmp_path / "none.spice", typical())
    (tmp_path / "empty.spice").write_text("* a title and nothing else\n")
    with pytest.raises(RuntimeError, match="holds nothing after its title line"):
        benchrun.deck(tmp_path / "empty.spice", typical())
