import pytest

from moonlit import draw, tech

CUTS = [(tech.rule("licon.1"), tech.rule("licon.2")), (tech.rule("ct.1"), tech.rule("ct.2"))]
SPANS = [(0.0, 0.17), (0.0, 0.5), (0.0, 1.0), (-1.24, 0.92), (0.035, 3.0), (5.0, 15.0)]


@pytest.mark.parametrize("size, space", CUTS, ids=["licon", "mcon"])
@pytest.mark.parametrize("start, stop", SPANS, ids=str)
def test_cuts_keep_spacing_inside_span(size, space, start, stop):
    centres = draw.centres(start, stop, size, space)
    assert centres
    edges = [(centre - size / 2, centre + size / 2) for centre in centres]
    assert edges[0][0] >= start - 1e-9
    assert edges[-1][1] <= stop + 1e-9
    for (_, right), (left, _) in zip(edges, edges[1:]):
        assert left - right >= space - 1e-9
    for left, right in edges:
        tech.nm(left)
        tech.nm(right)


def test_span_shorter_than_a_cut_has_none():
    assert draw.centres(0.0, 0.1, 0.17, 0.17) == []


@pytest.mark.parametrize("value", [0.0025, 1.001, 2.9025, -0.0025])
def test_offgrid_value_is_refused(value):
    with pytest.raises(ValueError, match="grid"):
        tech.nm(value)


def test_offgrid_box_is_refused():
    with pytest.raises(ValueError, match="grid"):
        draw.box(0.0, 0.0, 1.0025, 1.0)
