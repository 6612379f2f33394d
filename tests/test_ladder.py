import math

import pytest

from moonlit.models import resmodel
from moonlit.vref import ladder, paper

# the plan's string of 464 units, D(7) = 104
PLAN = [116, 13, 11, 10, 9, 8, 7, 6, 104, 6, 7, 8, 9, 10, 11, 13, 116]

# 500 units, the middle short moves code 7 by -0.1217 dB
LONGEST = [125, 14, 12, 11, 9, 9, 7, 7, 112, 7, 7, 9, 9, 11, 12, 14, 125]

# LONGEST with a unit of each spacer in the middle, which moves code 7 by -0.1189 dB
FAULT_HIDDEN = [124, 14, 12, 11, 9, 9, 7, 7, 114, 7, 7, 9, 9, 11, 12, 14, 124]

# hand 3 sigma at code 7 of 0.07999 dB (N = 377) and 0.08005 dB (N = 379)
MISMATCH_WITHIN = [94, 10, 10, 8, 7, 6, 6, 5, 85, 5, 6, 6, 7, 8, 10, 10, 94]
MISMATCH_ABOVE = [95, 10, 9, 8, 8, 6, 6, 5, 85, 5, 6, 6, 8, 8, 9, 10, 95]


def test_search_chooses_the_plan_string():
    assert ladder.search() == PLAN
    assert ladder.ladder_sizes() == {"unit_width": 0.69, "unit_length": 2.9, "segments": PLAN}


def test_spans_and_taps():
    assert ladder.spans(PLAN) == [232, 206, 184, 164, 146, 130, 116, 104]
    taps = ladder.tap_fractions()
    assert taps[0] == pytest.approx((0.75, 0.25), abs=1e-12)
    assert taps[7] == pytest.approx((0.611671, 0.388329), abs=1e-6)


def test_quantisation_error_by_hand():
    # code 7: 104/464 against 0.5 * 10^(-0.35) = 0.2233418
    errors = ladder.quantisation_errors(PLAN)
    assert errors[7] == pytest.approx(20 * math.log10(0.2241379 / 0.2233418), abs=2e-5)
    assert errors[7] == pytest.approx(0.03091, abs=2e-5)

    # code 1: 206/464 against 0.5 * 10^(-0.05) = 0.4456254, the worst code
    assert errors[1] == pytest.approx(-0.03242, abs=2e-5)
    assert ladder.largest(errors) == 1


def test_hand_sigma_by_hand(monkeypatch):
    # finding L12: 3.28 % a unit, 3 * 8.6859 * 0.0328 * sqrt(360 / (464 * 104))
    monkeypatch.setattr(resmodel, "unit_sigma", lambda width, length: 0.0328)
    assert ladder.hand_sigmas(PLAN)[7] == pytest.approx(0.07382, abs=5e-5)


def test_hand_sigma_of_the_unit():
    # resmodel gives 3.216 % with the heads
    sigmas = ladder.check_mismatch(PLAN)
    assert sigmas[7] == pytest.approx(0.07238, abs=5e-5)
    assert sigmas == sorted(sigmas)


def test_mismatch_budget_edge():
    assert ladder.check_mismatch(MISMATCH_WITHIN)[7] == pytest.approx(0.07999, abs=1e-5)
    with pytest.raises(ValueError, match=r"hand 3 sigma 0\.0801 dB at code 111 is above .* 0\.08 dB"):
        ladder.check_mismatch(MISMATCH_ABOVE)


def test_catch_margin_by_hand():
    # finding R2: the middle two units short gives 102/462 for 104/464
    margin = ladder.check_catch(PLAN)
    assert (ladder.NAMES[margin.segment], margin.code) == ("middle", 7)
    assert margin.move_db == pytest.approx(20 * math.log10((102 / 462) / (104 / 464)), abs=1e-9)
    assert margin.move_db == pytest.approx(-0.1311, abs=5e-5)


def test_catch_margin_edge():
    assert ladder.check_catch(LONGEST).move_db == pytest.approx(-0.1217, abs=5e-5)
    with pytest.raises(ValueError, match=r"catch margin 0\.1189 dB \(middle short, code 111\) is below 0\.12 dB"):
        ladder.check_catch(FAULT_HIDDEN)


def test_search_keeps_the_catch_margin():
    assert abs(ladder.catch_margin(ladder.search()).move_db) >= ladder.CATCH_MARGIN


def test_short_segments_are_not_planted():
    # a middle of 2 units cannot lose two, so p6-p7 short at code 6 moves most: 6/62 for 8/64
    segments = [10, 3, 3, 3, 3, 3, 3, 3, 2, 3, 3, 3, 3, 3, 3, 3, 10]
    margin = ladder.catch_margin(segments)
    assert (margin.segment, margin.code) == (7, 6)
    assert margin.move_db == pytest.approx(20 * math.log10((6 / 62) / (8 / 64)), abs=1e-9)
    with pytest.raises(ValueError, match="no segment holds 3 units"):
        ladder.catch_margin([2] * 17)


@pytest.mark.parametrize("values, index", [
    ([-0.05, 0.01, 0.04], 0),
    ([0.04, 0.01, -0.05], 2),
    ([0.01, 0.03, -0.02], 1),
    ([0.02, 0.02], 0),
])
def test_largest_in_either_order(values, index):
    assert ladder.largest(values) == index


@pytest.mark.parametrize("deviations, worst", [([0.03, 0.01, -0.02], 0), ([0.01, 0.02, -0.03], 2)])
def test_worst_deviation_in_either_order(deviations, worst):
    codes = [ladder.PublishedCode(k, 0.75, 0.25, -k + value, value) for k, value in enumerate(deviations)]
    assert ladder.worst_deviation(codes) == (worst, deviations[worst])


def test_published_ladder():
    rows = paper.paper_tables()
    table = ladder.published_ladder(rows, 1)
    assert (table[0].p_ratio, table[0].n_ratio) == pytest.approx((0.75, 0.25), abs=1e-12)

    # 20 log10(0.738 / 1.649) + 7 dB in Table 1, 20 log10(0.752 / 1.498) + 6 dB in Table 3
    assert ladder.worst_deviation(table) == (7, pytest.approx(0.01671, abs=1e-5))
    assert ladder.worst_deviation(ladder.published_ladder(rows, 3)) == (6, pytest.approx(0.01412, abs=1e-5))


def test_string_resistance():
    resistance = ladder.string_resistance(PLAN)
    assert resistance["nom"] == pytest.approx(464 * resmodel.unit(0.69, 2.9), rel=1e-12)
    assert resistance["low"] < resistance["nom"] < resistance["high"]
    assert 1.8 / resistance["nom"] == pytest.approx(0.424e-6, abs=1e-9)


def moved(segments, source, target):
    segments = list(segments)
    segments[source] -= 1
    segments[target] += 1
    return segments


@pytest.mark.parametrize("segments, message", [
    (moved(PLAN, 1, 15), "p0-p1 has 12 units and n1-n0 14"),
    (moved(PLAN, 15, 1), "p0-p1 has 14 units and n1-n0 12"),
    (LONGEST[:8] + [113] + LONGEST[9:], "501 units, above the 500"),
    (PLAN[:16], "17 counts from VDD to VSS, not 16"),
    (PLAN + [116], "17 counts from VDD to VSS, not 18"),
    (PLAN[:8] + [0] + PLAN[9:], "middle count must be a positive whole number, not 0"),
    ([-116] + PLAN[1:16] + [-116], "top spacer count must be a positive whole number, not -116"),
    (PLAN[:4] + [9.0] + PLAN[5:12] + [9.0] + PLAN[13:], "p3-p4 count must be a positive whole number, not 9.0"),
    (PLAN[:8] + [True] + PLAN[9:], "middle count must be a positive whole number, not True"),
])
def test_bad_counts_are_refused(segments, message):
    with pytest.raises(ValueError, match=message):
        ladder.check_segments(segments)


def test_longest_string_is_taken():
    assert sum(ladder.check_segments(LONGEST)) == 500


def test_sizes_refuse_a_hidden_fault():
    with pytest.raises(ValueError, match="below 0.12 dB"):
        ladder.ladder_sizes(FAULT_HIDDEN)


def test_report(capsys):
    assert ladder.main() == 0
    text = capsys.readouterr().out
    assert "Chosen string: N = 464 units" in text
    assert "Worst deviation from -k dB: +0.0167 dB at code 111, within 0.02 dB." in text
    assert "Worst quantisation error: -0.0324 dB at code 001." in text
    assert "Catch margin: -0.1311 dB at code 111 with the middle segment two units short" in text


def test_report_fails_without_the_paper_tables(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ladder, "paper_tables", lambda: paper.paper_tables(tmp_path / "absent.csv"))
    assert ladder.main() == 1
    assert "ladder: ERROR paper tables file" in capsys.readouterr().out
