import re

import pytest

from cases import rings as ring_cases
from moonlit import gdsfile
from moonlit.gdsfile import LayoutError


@pytest.mark.parametrize("case, message", ring_cases.UNREADABLE, ids=[case.__name__ for case, _ in ring_cases.UNREADABLE])
def test_unreadable_file_is_an_error(case, message, tmp_path):
    with pytest.raises(LayoutError, match=re.escape(message)):
        gdsfile.read(case(tmp_path))


def test_good_file_gives_its_top_cell(tmp_path):
    layout, top = gdsfile.read(ring_cases.good_ptap(tmp_path))
    assert top.name == "good_ptap"
    assert layout.dbu == pytest.approx(0.001)
