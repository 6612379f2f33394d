from decimal import Decimal
from pathlib import Path

import pytest

from moonlit.vref import paper

CASES = Path(__file__).parent / "cases"
EXCERPT = Path(__file__).parent / "fixtures" / "paper_tables.txt"


def test_committed_file_is_what_the_parser_writes(tmp_path):
    out = tmp_path / "paper_tables.csv"
    assert paper.main([str(EXCERPT), str(out)]) == 0
    assert out.read_text() == paper.DATA.read_text()


def test_committed_file_holds_three_tables_of_eight_codes():
    rows = paper.paper_tables()
    assert len(rows) == 24
    for number, vdda, temp in ((1, "3.3", "27"), (2, "3.6", "-40"), (3, "3", "105")):
        table = [row for row in rows if row.table == number]
        assert [row.code for row in table] == list(range(8))
        assert {(row.vdda, row.temp) for row in table} == {(Decimal(vdda), Decimal(temp))}


def test_millivolts_and_volts():
    rows = paper.parse(EXCERPT.read_text())
    first = rows[0]
    assert (first.vrefp, first.vrefn, first.vdiff) == (Decimal("2.475"), Decimal("0.825"), Decimal("1.649"))
    assert rows[7].vdiff == Decimal("0.738")


@pytest.mark.parametrize("case, message", [
    ("paper_missing_table.txt", "table 2 is missing"),
    (r"paper_seven_rows.txt", r"table 1 lacks code 101 \(7 rows\)"),
    ("paper_nine_rows.txt", "table 3 has 9 rows, not 8"),
    ("paper_codes_out_of_order.txt", "table 3 gives code 011 where code 010 belongs"),
    ("paper_garbled_number.txt", r"paper_garbled_number.txt:22: cannot read '1.2x32' as a voltage"),
    ("paper_no_conditions.txt", "expected the line giving vdda and T"),
])
def test_damaged_paper_is_refused(case, message):
    path = CASES / case
    with pytest.raises(paper.PaperError, match=message):
        paper.parse(path.read_text(), str(path))


def test_script_fails_on_a_damaged_or_missing_paper(tmp_path, capsys):
    out = tmp_path / "paper_tables.csv"
    assert paper.main([str(CASES / "paper_missing_table.txt"), str(out)]) == 1
    assert paper.main([str(tmp_path / "absent.txt"), str(out)]) == 1
    assert not out.exists()
    assert capsys.readouterr().out.count("paper tables: ERROR") == 2


def edited(tmp_path, old, new):
    text = paper.DATA.read_text()
    assert old in text
    path = tmp_path / "paper_tables.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("1,3.3,27,-1,1,2.386,", "1,3.3,27,-1,1,2.3z86,", r"paper_tables.csv:4: cannot read .* as numbers"),
    ("1,3.3,27,-1,1,2.386,", "1,3.3,27,-1,1,nan,", r"paper_tables.csv:4: a value .* is not a finite number"),
    ("table,vdda,temp,", "table,vdd,temp,", "paper_tables.csv:2: expected the column heads"),
    ("# Generated", "# Typed", "paper_tables.csv:1: expected the generator's comment line"),
    ("2,3.6,-40,-5,5,2.307,1.294,1.013\n", "", r"table 2 lacks code 101 \(7 rows\)"),
    ("2,3.6,-40,-5,5,", "2,3.6,-40,-5,4,", r"table 2 lacks code 101 \(8 rows\)"),
    ("3,3,105,-2,2,2.096,0.905,1.190\n", "3,3,105,-2,2,2.096,0.905\n",
     r"paper_tables.csv:21: expected 8 fields, found 7"),
])
def test_damaged_file_is_refused(tmp_path, old, new, message):
    with pytest.raises(paper.PaperError, match=message):
        paper.paper_tables(edited(tmp_path, old, new))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(paper.PaperError, match="absent.csv does not exist"):
        paper.paper_tables(tmp_path / "absent.csv")
