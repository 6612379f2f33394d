"""The figures of the reference's supply and loop testbenches, read from files written here."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from moonlit.vref import benchfigures

ROOT = Path(__file__).resolve().parent.parent
# The deck's sweep: 40 points a decade from 10 Hz to 100 MHz
FREQUENCY = np.logspace(1, 8, 7 * 40 + 1)
# Output resistance of the amplifier and input resistance of the node it drives
RO = 10e3
RI = 10e3


def two_poles(gain, first, second, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def probe_runs(loop):
    """What the two runs of Tian's probe read around an amplifier of gain A behind RO that
    drives RI, chosen so that the loop gain A RI / (RI + RO) is `loop`. x is the amplifier's
    output (out) and y the node it drives (inn)."""
    gain = loop * (RI + RO) / RI
    # voltage run: v(y) - v(x) = 1 and (-A v(y) - v(x)) / RO = v(y) / RI
    vy = 1 / (1 + gain + RO / RI)
    vx = vy - 1
    # current run: 1 A into x, both sides at v, and the probe carries v / RI from x to y
    v = 1 / ((1 + gain) / RO + 1 / RI)
    return vx, vy, -v / RI


def wrdata(path, frequency, columns):
    """A file as ngspice's wrdata writes complex vectors: frequency, real, imaginary for each."""
    lines = []
    for index, point in enumerate(frequency):
        fields = []
        for column in columns:
            fields += [point, column[index].real, column[index].imag]
        lines.append(" ".join(f"{field: .10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, code, loop_p, loop_n, frequency=FREQUENCY, current_frequency=None):
    out_p, inn_p, probe_p = probe_runs(loop_p)
    out_n, inn_n, probe_n = probe_runs(loop_n)
    wrdata(folder / f"loop_k{code}_voltage.txt", frequency, (out_p, inn_p, out_n, inn_n))
    wrdata(folder / f"loop_k{code}_current.txt", frequency if current_frequency is None else current_frequency,
           (probe_p, probe_n))


# Hand values. With T(s) = T0 / ((1 + s/p1)(1 + s/p2)) and T0 chosen so that |T| = 1 at a
# frequency fc, the phase margin is 180 - atan(fc/p1) - atan(fc/p2).
# vrefp: p1 = 1 kHz, p2 = fc = 1 MHz, T0 = sqrt(2 (1 + 1000^2)), margin 135 - atan(1000) = 45.0573 deg
# vrefn: p1 = 1 kHz, p2 = sqrt(3) 1.5 MHz, fc = 1.5 MHz between two points of the sweep,
# T0 = sqrt(4/3 (1 + 1500^2)), margin 150 - atan(1500) = 60.0382 deg
HAND_P = dict(gain=math.sqrt(2 * (1 + 1000 ** 2)), first=1e3, second=1e6)
HAND_N = dict(gain=math.sqrt(4 / 3 * (1 + 1500 ** 2)), first=1e3, second=math.sqrt(3) * 1.5e6)
HAND_MARGIN_P = 135 - math.degrees(math.atan(1000))
HAND_MARGIN_N = 150 - math.degrees(math.atan(1500))


def test_the_hand_loops_are_what_their_comment_says():
    for hand, crossover in ((HAND_P, 1e6), (HAND_N, 1.5e6)):
        assert abs(two_poles(**hand, frequency=np.array([crossover]))[0]) == pytest.approx(1, rel=1e-12)
    assert HAND_MARGIN_P == pytest.approx(45.0573, abs=1e-4)
    assert HAND_MARGIN_N == pytest.approx(60.0382, abs=1e-4)
    assert not np.any(np.isclose(FREQUENCY, 1.5e6, rtol=1e-3))


def test_the_probe_runs_give_back_the_loop_gain():
    loop = two_poles(**HAND_P)
    assert np.allclose(benchfigures.tian(*probe_runs(loop)), loop, rtol=1e-9)


def test_loop_figures_of_two_poles_against_the_hand_margin(tmp_path):
    for code in (0, 7):
        write_loop(tmp_path, code, two_poles(**HAND_P), two_poles(**HAND_N))
    figures = dict(benchfigures.loop_figures(tmp_path)[0])
    for code in (0, 7):
        assert figures[f"pm_vrefp_deg_k{code}"] == pytest.approx(HAND_MARGIN_P, abs=0.2)
        assert figures[f"pm_vrefn_deg_k{code}"] == pytest.approx(HAND_MARGIN_N, abs=0.2)
        assert figures[f"ugf_vrefp_khz_k{code}"] == pytest.approx(1000, rel=0.01)
        assert figures[f"ugf_vrefn_khz_k{code}"] == pytest.approx(1500, rel=0.01)
    assert figures["pm_vrefp_deg"] == pytest.approx(HAND_MARGIN_P, abs=0.2)
    assert figures["pm_vrefn_deg"] == pytest.approx(HAND_MARGIN_N, abs=0.2)


# Each side's least margin, worst at code 0 and at code 7, with the two sides worst at
# different codes so that a pick across sides shows
LOW = dict(gain=1000.0, first=1e3, second=1e6)
HIGH = dict(gain=1000.0, first=1e3, second=5e6)


@pytest.mark.parametrize("worst_p, worst_n", [(0, 7), (7, 0)])
def test_loop_prints_the_least_margin_of_each_side_and_its_code(tmp_path, capsys, worst_p, worst_n):
    for code in (0, 7):
        write_loop(tmp_path, code, two_poles(**(LOW if code == worst_p else HIGH)),
                   two_poles(**(LOW if code == worst_n else HIGH)))
    assert benchfigures.main(["loop", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if not line.startswith("#")}
    best_p, best_n = 7 - worst_p, 7 - worst_n
    assert figures[f"pm_vrefp_deg_k{worst_p}"] < figures[f"pm_vrefp_deg_k{best_p}"] - 10
    assert figures[f"pm_vrefn_deg_k{worst_n}"] < figures[f"pm_vrefn_deg_k{best_n}"] - 10
    assert figures["pm_vrefp_deg"] == figures[f"pm_vrefp_deg_k{worst_p}"]
    assert figures["pm_vrefn_deg"] == figures[f"pm_vrefn_deg_k{worst_n}"]
    assert f"# pm_vrefp_deg is least at code {worst_p}" in printed
    assert f"# pm_vrefn_deg is least at code {worst_n}" in printed
    assert set(figures) == {f"{name}_{side}_{unit}{code}" for name, unit in (("pm", "deg_k"), ("ugf", "khz_k"))
                            for side in ("vrefp", "vrefn") for code in (0, 7)} | {"pm_vrefp_deg", "pm_vrefn_deg"}


# Refusals of the loop bench

@pytest.fixture
def loop_folder(tmp_path):
    for code in (0, 7):
        write_loop(tmp_path, code, two_poles(**HAND_P), two_poles(**HAND_N))
    return tmp_path


@pytest.mark.parametrize("name", ["loop_k0_voltage.txt", "loop_k7_current.txt"])
def test_loop_refuses_a_missing_file(loop_folder, name):
    (loop_folder / name).unlink()
    with pytest.raises(RuntimeError, match=name):
        benchfigures.loop_figures(loop_folder)


@pytest.mark.parametrize("change, message", [(lambda words: words[:-1], "fields"),
                                             (lambda words: words[:4] + ["nan("] + words[5:], "not a number"),
                                             (lambda words: words[:4] + ["nan"] + words[5:], "not finite")])
def test_loop_refuses_a_garbled_line(loop_folder, change, message):
    path = loop_folder / "loop_k7_voltage.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(change(lines[100].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match=f"loop_k7_voltage.txt.*{message}"):
        benchfigures.loop_figures(loop_folder)


def test_loop_refuses_frequencies_that_do_not_rise(loop_folder):
    path = loop_folder / "loop_k0_current.txt"
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="loop_k0_current.txt has frequencies that do not rise"):
        benchfigures.loop_figures(loop_folder)


@pytest.mark.parametrize("current_frequency", [FREQUENCY * 1.001, FREQUENCY[:-1]])
def test_loop_refuses_runs_of_different_frequencies(loop_folder, current_frequency):
    loop = two_poles(**HAND_P)
    out_p, inn_p, probe_p = probe_runs(loop)
    count = len(current_frequency)
    wrdata(loop_folder / "loop_k7_current.txt", current_frequency, (probe_p[:count], probe_p[:count]))
    with pytest.raises(RuntimeError, match="loop_k7_voltage.txt and .*loop_k7_current.txt hold runs of different"):
        benchfigures.loop_figures(loop_folder)


@pytest.mark.parametrize("hand, message", [(dict(gain=1e9, first=1e9, second=1e9), "never falls to one"),
                                           (dict(gain=0.9, first=1e3, second=1e6), "not above one")])
def test_loop_refuses_a_loop_gain_that_never_crosses_one(loop_folder, hand, message):
    write_loop(loop_folder, 7, two_poles(**HAND_P), two_poles(**hand))
    with pytest.raises(RuntimeError, match=f"vrefn loop of loop_k7_voltage.txt .*{message}"):
        benchfigures.loop_figures(loop_folder)


def test_loop_refuses_a_probe_that_reads_zero(loop_folder):
    loop = two_poles(**HAND_P)
    out_p, inn_p, probe_p = probe_runs(loop)
    wrdata(loop_folder / "loop_k0_current.txt", FREQUENCY, (probe_p, np.zeros_like(probe_p)))
    with pytest.raises(RuntimeError, match="vrefn loop gain of .*loop_k0_voltage.txt .* is not finite"):
        benchfigures.loop_figures(loop_folder)


# The supply bench

def write_supply(folder, currents, extra=""):
    lines = [f"{code} {current:.6e}" for code, current in currents.items()]
    (folder / "supply.txt").write_text("\n".join(lines) + "\n" + extra)


BASE = {code: 100e-6 + code * 1e-9 for code in range(8)}


@pytest.mark.parametrize("worst", [0, 3, 7])
def test_supply_prints_the_largest_current_and_its_code(tmp_path, capsys, worst):
    # the other codes fall with the code, so the pick is tried against values on both sides
    currents = {code: 100e-6 - code * 1e-9 for code in range(8)}
    currents[worst] = 100.5e-6
    write_supply(tmp_path, currents)
    assert benchfigures.main(["supply", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if not line.startswith("#")}
    assert figures["idd_ua"] == pytest.approx(100.5)
    assert figures == {"idd_ua": figures["idd_ua"], **{f"idd_ua_k{code}": pytest.approx(currents[code] * 1e6)
                                                       for code in range(8)}}
    assert printed.count(f"# idd_ua is largest at code {worst}") == 1


def test_supply_reads_codes_in_any_order_and_as_ngspice_prints_them(tmp_path):
    lines = [f"{code:.6e} {BASE[code]:.6e}" for code in reversed(range(8))]
    (tmp_path / "supply.txt").write_text("\n".join(lines) + "\n\n")
    figures = dict(benchfigures.supply_figures(tmp_path)[0])
    assert figures["idd_ua_k7"] == pytest.approx(100.007)
    assert figures["idd_ua"] == pytest.approx(100.007)


def test_supply_takes_a_current_just_above_zero(tmp_path):
    write_supply(tmp_path, {**BASE, 4: 1e-15})
    assert dict(benchfigures.supply_figures(tmp_path)[0])["idd_ua_k4"] == pytest.approx(1e-9)


def test_supply_refuses_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="no .*supply.txt"):
        benchfigures.supply_figures(tmp_path)


@pytest.mark.parametrize("currents, extra, message", [
    ({code: BASE[code] for code in range(7)}, "", "no line for code 7"),
    ({code: BASE[code] for code in range(1, 8)}, "", "no line for code 0"),
    (BASE, "3 1e-4\n", "line 9 repeats code 3"),
    (BASE, "8 1e-4\n", "line 9: 8 is not a code"),
    (BASE, "2.5 1e-4\n", "line 9: 2.5 is not a code"),
    ({**BASE, 5: 0.0}, "", "line 6: .* at code 5 is not above zero"),
    ({**BASE, 2: -1e-4}, "", "line 3: .* at code 2 is not above zero"),
    ({**BASE, 6: math.nan}, "", "line 7: .* at code 6 is not above zero"),
    (BASE, "1 1e-4 2\n", "line 9 has 3 fields"),
    (BASE, "1 amps\n", "line 9 has a field that is not a number"),
])
def test_supply_refuses_a_garbled_file(tmp_path, currents, extra, message):
    write_supply(tmp_path, currents, extra)
    with pytest.raises(RuntimeError, match=f"supply.txt.*{message}"):
        benchfigures.supply_figures(tmp_path)


# The command line as signoff runs it

def test_the_folder_comes_from_signoff_dir(tmp_path, monkeypatch, capsys):
    write_supply(tmp_path, BASE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchfigures.main(["supply"]) == 0
    assert "idd_ua = 100.007" in capsys.readouterr().out


def test_no_folder_at_all_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as raised:
        benchfigures.main(["supply"])
    assert raised.value.code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_a_folder_that_does_not_exist_is_an_error(tmp_path, capsys):
    assert benchfigures.main(["loop", "--folder", str(tmp_path / "absent")]) == 1
    assert "absent does not exist" in capsys.readouterr().err


def test_a_refusal_exits_non_zero_and_prints_no_figure(tmp_path):
    write_supply(tmp_path, {**BASE, 1: 0.0})
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "moonlit.vref.benchfigures", "supply"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("Error: benchfigures:") and "supply.txt line 2" in result.stderr
