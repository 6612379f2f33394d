"""pytest runs in parallel workers; every test that reads a costly simulation must sit in
that simulation's xdist group, or each worker would run the simulation again."""

import importlib
import inspect
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# (module, fixture) of every simulation that takes seconds; None for a fixture of conftest
COSTLY = [("test_matched_hand", "samples"), ("test_matched_hand", "slopes"), ("test_matched_hand", "doubled"),
          ("test_mim", "corners"), ("test_mim", "samples"), ("test_mim", "doubled"),
          ("test_bins", "ngspice_runs"), ("test_tgate_ron", "extracted"), (None, "res_units"),
          ("test_sizing", "designed"), ("test_sizing", "margins"),
          ("test_mostables", "fresh_sweep"), ("test_mostables", "inputs"), ("test_bias", "simulated")]


def groups(function, module):
    marks = []
    for owner in (function, module):
        found = getattr(owner, "pytestmark", [])
        marks += found if isinstance(found, list) else [found]
    return {mark.args[0] for mark in marks if mark.name == "xdist_group"}


def readers(modules, fixture):
    """(module name, test name, its xdist groups) of every test of `modules` that takes `fixture`."""
    found = []
    for name in modules:
        module = importlib.import_module(name)
        for test, function in inspect.getmembers(module, inspect.isfunction):
            if test.startswith("test_") and fixture in inspect.signature(function).parameters:
                found.append((name, test, groups(function, module)))
    return found


def spread(found):
    """The groups that the readers of one fixture fall into; a reader outside every group
    counts as a group of its own."""
    return {frozenset(marked) or (name, test) for name, test, marked in found}


def module_names():
    names = sorted(path.stem for path in (ROOT / "tests").glob("test_*.py"))
    assert names, "no test modules"
    return names


@pytest.mark.parametrize("module, fixture", COSTLY, ids=lambda value: str(value))
def test_readers_of_a_costly_simulation_share_a_group(module, fixture):
    modules = [module] if module else module_names()
    found = readers(modules, fixture)
    assert found, f"no test reads {fixture}"
    assert len(spread(found)) == 1, f"the readers of {fixture} fall into {len(spread(found))} groups: {found}"


def test_spread_counts_a_reader_without_a_group():
    one = [("m", "test_a", {"g"}), ("m", "test_b", {"g"})]
    assert len(spread(one)) == 1
    assert len(spread(one + [("m", "test_c", set())])) == 2
    assert len(spread([("m", "test_c", set())] + one)) == 2
    assert len(spread([("m", "test_a", {"g"}), ("m", "test_b", {"h"})])) == 2


def test_make_runs_pytest_in_workers_by_group():
    makefile = (ROOT / "Makefile").read_text()
    assert "-m pytest -q -n $(JOBS) --dist loadgroup tests" in makefile
    assert "JOBS ?= $(shell nproc)" in makefile
