import re

import pytest

from cases import rings as ring_cases
from moonlit.checks import gdsfile, implantcheck, ringcheck
from moonlit.checks.gdsfile import LayoutError


@pytest.mark.parametrize("case, message", ring_cases.UNREADABLE, ids=[case.__name__ for case, _ in ring_cases.UNREADABLE])
def test_unreadable_file_is_an_error(case, message, tmp_path):
    with pytest.raises(LayoutError, match=re.escape(message)):
        gdsfile.read(case(tmp_path))


def test_good_file_gives_its_top_cell(tmp_path):
    layout, top = gdsfile.read(ring_cases.good_ptap(tmp_path))
    assert top.name == "good_ptap"
    assert layout.dbu == pytest.approx(0.001)


# Both checks that report through gdsfile.run print one ERROR line for an unreadable file.
@pytest.mark.parametrize("main, label", [(ringcheck.main, "ring check"), (implantcheck.main, "implant check")],
                         ids=["ringcheck", "implantcheck"])
@pytest.mark.parametrize("case, message", ring_cases.UNREADABLE, ids=[case.__name__ for case, _ in ring_cases.UNREADABLE])
def test_check_reports_an_unreadable_file(main, label, case, message, tmp_path, capsys):
    path = case(tmp_path)
    code = main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"{label}: ERROR {path}: {message}")
