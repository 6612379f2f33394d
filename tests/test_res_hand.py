import pytest

from moonlit.models import resmodel


# Sizes where the body's length term, its width term with the current crowding
# below 0.69 um, and the heads each weigh differently; the heads are 2 % of the
# 0.69 by 2.9 um unit, 6 % of the 0.35 by 0.51 um one and a quarter of the 5.73 um one.
# The tt units of the band's test are the same simulations, so both share a worker.
@pytest.mark.xdist_group("res_units")
@pytest.mark.parametrize("width, length", [(0.69, 2.9), (1.41, 5.8), (0.35, 0.51), (0.35, 2.0), (5.73, 0.51)])
def test_unit_matches_model_card(res_units, width, length):
    simulated = res_units(width, length, "tt")
    assert simulated == pytest.approx(resmodel.unit(width, length), rel=0.005)
