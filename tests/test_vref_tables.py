"""The tables of doc/vref_design.rst against a fresh run of their script."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script():
    spec = importlib.util.spec_from_file_location("vref_tables", ROOT / "doc" / "vref_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def without_commit(text):
    return re.sub(r"at commit [0-9a-f]+\.", "at commit COMMIT.", text)


@pytest.mark.xdist_group("sizing")
@pytest.mark.parametrize("name", ["vref_published.rst", "vref_string.rst", "vref_margins.rst", "vref_devices.rst",
                                  "vref_loops.rst"])
def test_committed_table_equals_a_fresh_run(name):
    module = script()
    committed = (ROOT / "doc" / "rows" / name).read_text()
    assert re.search(r"at commit [0-9a-f]{7,}\.", committed), "the table names no commit"
    assert without_commit(module.TABLES[name]("0000000")) == without_commit(committed)


def test_the_tables_refuse_a_checkout_with_changes(tmp_path):
    import subprocess
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "file").write_text("one\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "file"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one"],
                   check=True)
    assert re.fullmatch(r"[0-9a-f]+", script().commit_of(tmp_path))
    (tmp_path / "file").write_text("two\n")
    with pytest.raises(RuntimeError, match="has changes"):
        script().commit_of(tmp_path)
