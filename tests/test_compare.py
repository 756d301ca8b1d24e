"""The model-against-transistors THD comparison (atimbre/compare.py) on values files written here."""

import pytest

from atimbre import compare

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + text)
    return str(path)


def test_within_and_miss(tmp_path):
    path = write(tmp_path, "thd_6k,tt,0.04,%,model\ntone_thd,tt,0.0368,%,x\n"
                           "thd_6k,ss_cold,0.08,%,model\ntone_thd,ss_cold,0.0397,%,x\n")
    lines = compare.compare(compare.figures(path))
    assert [c for c, *_ in lines] == ["tt", "ss_cold"]
    assert lines[0][4] and not lines[1][4]           # +0.7 dB within, +6.1 dB a miss
    assert lines[1][3] == pytest.approx(6.08, abs=0.01)
    assert compare.main([path]) == 0                 # a miss is listed, not failed


def test_missing_file_fails(tmp_path):
    assert compare.main([str(tmp_path / "none.csv")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, "thd_6k,tt,abc,%,model\ntone_thd,tt,0.0368,%,x\n")
    assert compare.main([path]) == 1


def test_no_figure_at_tt_fails(tmp_path):
    path = write(tmp_path, "thd_6k,ss_cold,0.04,%,model\ntone_thd,tt,0.0368,%,x\n")
    assert compare.main([path]) == 1
