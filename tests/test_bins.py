import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import library

from moonlit.models import bins
from moonlit.primitives.mos import nfet

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
REFUSAL = "could not find a valid modelname"

# (l, w) in um on both sides of the bins' edges. ngspice takes a bin as
# lmin <= l < lmax and wmin <= w < wmax, so the upper ends are refused.
SIZES = [
    (0.15, 0.42),
    (0.145, 0.42),
    (20.195, 1.0),
    (20.2, 1.0),
    (20.205, 1.0),
    (0.15, 1010.0),
]


def size_id(size):
    return f"l{size[0]}_w{size[1]}"


def deck(length, width):
    return (f"* bin check: one {NFET} at l={length} w={width}, on at 1.8 V\n"
            f".lib {library()} tt\n"
            "vdrain d 0 1.8\n"
            "vgate g 0 1.8\n"
            f"xdut d g 0 0 {NFET} l={length} w={width}\n"
            ".control\n"
            "op\n"
            "let drain = -i(vdrain)\n"
            'echo "drain_a = $&drain"\n'
            ".endc\n"
            ".end\n")


def run_ngspice(ngspice, folder, size):
    folder.mkdir()
    (folder / "run.spice").write_text(deck(*size))
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    return subprocess.run([ngspice, "-b", "run.spice"], cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    """Every size of SIZES through ngspice, two decks at a time, as {size: accepted}."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    library()
    root = tmp_path_factory.mktemp("bins")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda index: run_ngspice(ngspice, root / f"run{index}", SIZES[index]),
                                range(len(SIZES))))

    verdicts = {}
    for size, result in zip(SIZES, results):
        output = result.stdout + result.stderr
        current = re.search(r"^drain_a = (\S+)", result.stdout, re.MULTILINE)
        if REFUSAL in output:
            verdicts[size] = False
        elif result.returncode == 0 and current and float(current.group(1)) > 0:
            verdicts[size] = True
        else:
            pytest.fail(f"ngspice neither ran nor refused l={size[0]} w={size[1]}:\n{output}")
    assert set(verdicts.values()) == {True, False}, f"the sizes do not straddle a bin edge: {verdicts}"
    return verdicts


@pytest.fixture
def fresh_bins():
    bins.bins.cache_clear()
    yield
    bins.bins.cache_clear()


# moonlit against ngspice

@pytest.mark.xdist_group("bin_runs")
@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_nfet_is_refused_exactly_where_ngspice_refuses(ngspice_runs, size):
    length, width = size
    if ngspice_runs[size]:
        assert nfet(w=width, l=length).devices
    else:
        with pytest.raises(ValueError, match="model bin|PDK minimum|widest finger"):
            nfet(w=width, l=length)


@pytest.mark.xdist_group("bin_runs")
@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_has_bin_agrees_with_ngspice(ngspice_runs, size):
    length, width = size
    assert bins.has_bin(NFET, width, length) == ngspice_runs[size]


# reading the kit

def test_bins_cover_every_size_without_gaps():
    by_length = {}
    for lmin, lmax, wmin, wmax in bins.bins(NFET):
        by_length.setdefault((lmin, lmax), []).append((wmin, wmax))

    lengths = sorted(by_length)
    assert lengths[0][0] == pytest.approx(0.15)
    assert lengths[-1][1] == pytest.approx(20.2)
    for below, above in zip(lengths, lengths[1:]):
        assert above[0] == pytest.approx(below[1]), f"l gap or overlap at {below[1]} um"

    for length, widths in by_length.items():
        widths.sort()
        assert widths[0][0] == pytest.approx(0.42), length
        for below, above in zip(widths, widths[1:]):
            assert above[0] == pytest.approx(below[1]), f"w gap or overlap at l {length}, w {below[1]} um"


def test_missing_pdk_root_is_refused(fresh_bins, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        bins.bins(NFET)


def test_bin_without_lmin_is_refused(fresh_bins, monkeypatch, tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    models.parent.mkdir(parents=True)
    models.write_text(f".subckt {NFET} d g s b mult=1\n"
                      ".model nshort_model.1 nmos\n"
                      "+ level = 54 lmax = 2.02E-5 wmin = 7E-6\n"
                      "+ wmax = 1.01E-3 version = 4.5\n"
                      f".ends {NFET}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="lmin"):
        bins.bins(NFET)


# the argument at fault comes first

GAPPED = ((0.15, 1.0, 0.42, 1.0), (1.0, 2.0, 1.0, 5.0))


@pytest.mark.parametrize("length, width, message", [
    (20.2, 1.0, r"^l 20.2 um has no model bin"),
    (0.5, 5.0, r"^w 5 um has no model bin"),
    (0.5, 2.0, r"^l 0.5 um has no model bin of \S+ at w 2 um"),
    (1.5, 0.5, r"^l 1.5 um has no model bin of \S+ at w 0.5 um"),
])
def test_refusal_begins_with_the_argument_at_fault(monkeypatch, length, width, message):
    if length != 20.2:
        monkeypatch.setattr(bins, "bins", lambda model: GAPPED)
    with pytest.raises(ValueError, match=message):
        nfet(w=width, l=length)


def test_gapped_table_holds_its_own_sizes(monkeypatch):
    monkeypatch.setattr(bins, "bins", lambda model: GAPPED)
    assert nfet(w=0.5, l=0.5).devices and nfet(w=2.0, l=1.5).devices
