import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tgate_crossings.py"
spec = importlib.util.spec_from_file_location("tgate_crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_parse_reads_both_figures():
    assert crossings.parse("x\nron_max_kohm = 270.4\nleak_na = 0.007\n", "run") == (270.4, 0.007)


@pytest.mark.parametrize("output, reason", [
    ("ron_max_kohm = 270.4\n", "no leak_na"),
    ("", "no leak_na, ron_max_kohm"),
    ("ron_max_kohm = \nleak_na = 0.007\n", "not a number"),
    ("ron_max_kohm = nan-ish\nleak_na = 0.007\n", "not a number"),
    ("ron_max_kohm = nan\nleak_na = 0.007\n", "not a finite number"),
    ("ron_max_kohm = 1\nron_max_kohm = 2\nleak_na = 0.007\n", "printed twice"),
])
def test_parse_refuses_garbled_output(output, reason):
    with pytest.raises(RuntimeError, match=reason):
        crossings.parse(output, "run")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_greatest_in_either_order(order):
    results = [(("ss", -40, 1.62), 270.4, 0.0016), (("ff", 105, 1.62), 2.2, 0.0070)][::order]
    assert crossings.worst(results, 1)[0] == ("ss", -40, 1.62)
    assert crossings.worst(results, 2)[0] == ("ff", 105, 1.62)


def test_worst_of_nothing_is_an_error():
    with pytest.raises(RuntimeError, match="no crossing"):
        crossings.worst([], 1)
