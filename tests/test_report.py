"""Worst values by corner"""

import pytest

from rioloop.blocks.pwl_cell import LIMITS
from rioloop.views import report
from rioloop.views.report import ReportError


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    lines = ["slope_150_250,tt temp=27 vdd=1.8,1.5,%,layout", "slope_150_250,tt temp=125 vdd=1.98,2.5,%,layout",
             "compliance_ix_50_350,ss temp=-40 vdd=1.62,0.47,V,layout", "compliance_ix_50_350,ss temp=125 vdd=1.62,0.52,V,layout"]
    found = report.worst_by_corner(values(tmp_path, lines[::order]), LIMITS)
    print(order, found)
    assert found["slope_150_250"]["tt"][0] == 2.5
    assert found["compliance_ix_50_350"]["ss"][0] == 0.47


def test_table_rows_and_corners(tmp_path):
    text = report.table(values(tmp_path, ["vce_150_250,ff temp=125 vdd=1.98,1.31,V,layout"]), LIMITS)
    print(text)
    assert "| vce_150_250 | at most 1.5 V |  |  | 1.31 |" in text


def test_missing_and_garbled(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        report.worst_by_corner(tmp_path / "absent.csv", LIMITS)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nslope;1\n")
    with pytest.raises(ReportError, match="not a values.csv"):
        report.worst_by_corner(garbled, LIMITS)
    with pytest.raises(ReportError, match="value"):
        report.worst_by_corner(values(tmp_path, ["slope_150_250,tt temp=27 vdd=1.8,none,%,layout"]), LIMITS)
    with pytest.raises(ReportError, match="value"):
        report.worst_by_corner(values(tmp_path, ["slope_150_250,tt temp=27 vdd=1.8,nan,%,layout"]), LIMITS)
    with pytest.raises(ReportError, match="not in the limits"):
        report.worst_by_corner(values(tmp_path, ["nokit_row,tt temp=27 vdd=1.8,1,%,layout"]), LIMITS)


@pytest.mark.parametrize("order", [1, -1])
def test_signed_shift_by_size(tmp_path, order):
    lines = ["mismatch_i1_left_150_250,tt sample,-5.05,% of S,layout", "mismatch_i1_left_150_250,tt sample,4.9,% of S,layout"]
    found = report.worst_by_corner(values(tmp_path, lines[::order]), LIMITS)
    print(order, found)
    assert found["mismatch_i1_left_150_250"]["tt"][0] == -5.05
