import math

import pytest

from moonlit import resmodel

WIDTH = 0.69
LENGTH = 2.9


def test_unit_and_ratio_sigma_by_hand():
    effective_width = WIDTH - 0.056
    body = 2000.0 * (LENGTH - 0.0592) / effective_width
    head = 188.2 / (effective_width + 1.41)
    body_sigma = 0.0464 / math.sqrt(WIDTH * LENGTH) * body
    head_sigma = 0.063 / math.sqrt(WIDTH) * head
    unit_sigma = math.sqrt(body_sigma ** 2 + 2 * head_sigma ** 2) / (body + 2 * head)

    assert resmodel.unit(WIDTH, LENGTH) == pytest.approx(body + 2 * head, rel=1e-9)
    assert resmodel.unit_sigma(WIDTH, LENGTH) == pytest.approx(unit_sigma, rel=1e-9)
    assert resmodel.ratio_sigma(WIDTH, LENGTH) == pytest.approx(math.sqrt(2) * unit_sigma, rel=1e-9)


@pytest.mark.parametrize("width, length", [(0.35, 0.5), (0.69, 2.9), (1.41, 5.8), (5.73, 20.0)])
def test_band_holds_nominal(width, length):
    low, high = resmodel.band(width, length)
    assert low < resmodel.unit(width, length) < high


BAD_SIZES = [(0.69, 0.0), (0.69, 0.05), (0.05, 2.9), (0.0, 2.9), (-0.69, 2.9)]
FIGURES = [resmodel.body, resmodel.unit, resmodel.band, resmodel.unit_sigma, resmodel.ratio_sigma]


@pytest.mark.parametrize("figure", FIGURES, ids=lambda figure: figure.__name__)
@pytest.mark.parametrize("width, length", BAD_SIZES, ids=str)
def test_bad_size_is_refused(figure, width, length):
    with pytest.raises(ValueError, match="effective body"):
        figure(width, length)
