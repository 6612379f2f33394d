import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKS = ["ringcheck", "devicecount", "implantcheck", "centroid", "gdsfile"]
MODELS = ["resmodel", "capmodel", "matching", "bins"]


@pytest.mark.parametrize("package, name", [("checks", name) for name in CHECKS] + [("models", name) for name in MODELS])
def test_module_lives_in_its_folder(package, name):
    importlib.import_module(f"moonlit.{package}.{name}")
    assert not (ROOT / "moonlit" / f"{name}.py").exists(), f"moonlit/{name}.py is still beside the drawing code"


def test_make_targets_run_the_checks_from_their_folder():
    makefile = (ROOT / "Makefile").read_text()
    for name in ["ringcheck", "devicecount", "implantcheck", "centroid"]:
        assert f"-m moonlit.checks.{name}" in makefile
