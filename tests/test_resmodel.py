import pytest

from moonlit.models import resmodel

# The PDK's combined library selects the resistor corner by section: ll and lh
# include the low resistor parameters, hh and hl the high ones, each with tt
# devices. Both corners move the sheet and the head scale of res_xhigh_po.
LOW = "ll"
HIGH = "hh"


# The 0.69 by 2.9 um unit is nearly all body and the 5.73 by 0.51 um one a quarter
# heads. A head corner of 10 % for 12.5 % moves the wide unit by 0.76 %, and a sheet
# corner of 14 % for 15 % moves the long one by 1.2 %, against the 0.03 % that
# separates the hand value from ngspice here.
@pytest.mark.xdist_group("res_units")
@pytest.mark.parametrize("width, length", [(0.69, 2.9), (5.73, 0.51)])
def test_band_matches_the_corners(res_units, width, length):
    low = res_units(width, length, LOW)
    nominal = res_units(width, length, "tt")
    high = res_units(width, length, HIGH)

    band = resmodel.band(width, length)
    assert band[0] == pytest.approx(low, rel=0.002)
    assert band[1] == pytest.approx(high, rel=0.002)
    assert resmodel.unit(width, length) == pytest.approx(nominal, rel=0.002)


BAD_SIZES = [(0.69, 0.0), (0.69, 0.05), (0.05, 2.9), (0.0, 2.9), (-0.69, 2.9)]
FIGURES = [resmodel.body, resmodel.unit, resmodel.band, resmodel.unit_sigma, resmodel.ratio_sigma]


@pytest.mark.parametrize("figure", FIGURES, ids=lambda figure: figure.__name__)
@pytest.mark.parametrize("width, length", BAD_SIZES, ids=str)
def test_bad_size_is_refused(figure, width, length):
    with pytest.raises(ValueError, match="effective body"):
        figure(width, length)
