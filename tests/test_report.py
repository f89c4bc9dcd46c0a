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


@pytest.mark.parametrize("order", [1, -1])
def test_margins_thinnest_first_in_both_orders(tmp_path, order):
    lines = ["slope_150_250,tt temp=27 vdd=1.8,1.5,%,layout", "slope_150_250,ff temp=125 vdd=1.98,4.0,%,layout",
             "compliance_ix_50_350,ss temp=-40 vdd=1.62,0.47,V,layout", "compliance_ix_50_350,ss temp=125 vdd=1.62,0.52,V,layout",
             "mismatch_i1_right_150_250,\"tt, 3sigma of 40 samples\",-3.6,% of S,layout",
             "mismatch_i1_right_150_250,\"tt, 3sigma of 40 samples\",4.7,% of S,layout"]
    found = report.margins(values(tmp_path, lines[::order]), LIMITS)
    for entry in found:
        print(order, entry)
    # hand figures: (5 - 4) / 5, (0.47 - 0.4) / 0.4 and (5 - 4.7) / 5, each in % of the limit
    assert [(name, round(margin, 6)) for name, _, _, _, margin, _ in found] == [
        ("mismatch_i1_right_150_250", 6.0), ("compliance_ix_50_350", 17.5), ("slope_150_250", 20.0)]
    assert found[2][2] == 4.0 and found[1][2] == 0.47


@pytest.mark.parametrize("value,sign", [(5.001, -1), (4.999, 1)])
def test_margin_just_past_and_inside_a_limit(tmp_path, value, sign):
    found = report.margins(values(tmp_path, [f"slope_150_250,ff temp=125 vdd=1.98,{value},%,layout"]), LIMITS)
    print(value, found)
    assert found[0][4] * sign > 0 and abs(found[0][4]) == pytest.approx(0.02, abs=1e-9)


def test_margin_of_a_negative_shift_is_judged_by_its_size(tmp_path):
    found = report.margins(values(tmp_path, ["mismatch_i2_left_50_350,\"tt, 3sigma of 40 samples\",-5.1,% of S,layout"]), LIMITS)
    print(found)
    assert found[0][4] == pytest.approx(-2.0)


def test_margin_table_page(tmp_path, capsys):
    path = values(tmp_path, ["vce_150_250,ff temp=125 vdd=1.98,1.2,V,layout", "area,the bounding box of pwl_cell,69107,um2,layout"])
    assert report.main([str(path), "--limits", str(LIMITS), "--title", "a test run"]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "| vce_150_250 | at most 1.5 V | 1.2 | ff temp=125 vdd=1.98 | 20.0 |" in text
    assert text.index("Stretch rows") < text.index("| area |")


def test_margins_of_a_missing_or_garbled_file_fail(tmp_path, capsys):
    assert report.main([str(tmp_path / "absent.csv"), "--limits", str(LIMITS), "--title", "none"]) == 1
    unknown = values(tmp_path, ["no_such_row,tt,1,%,layout"])
    assert report.main([str(unknown), "--limits", str(LIMITS), "--title", "none"]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "does not exist" in printed.err and "no_such_row" in printed.err and "| Row |" not in printed.out
