"""Mismatch report"""

import pytest

from rioloop.blocks.pwl_cell import mismatch
from rioloop.blocks.pwl_cell.mismatch import MismatchError
from rioloop.blocks.pwl_cell.model import SHIFTS
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_mean_and_sigma_from_the_two_ends(tmp_path):
    # mean 0.5 and sigma 1.0 give the ends -2.5 and 3.5, in either order
    for order in (1, -1):
        lines = ['mismatch_i2_right_150_250,"tt, 3sigma of 40 samples",-2.5,% of S,layout',
                 'mismatch_i2_right_150_250,"tt, 3sigma of 40 samples",3.5,% of S,layout',
                 "slope_150_250,tt temp=27 vdd=1.8,1.5,%,layout"]
        found = mismatch.shifts(values(tmp_path, lines[:2][::order] + lines[2:]))
        print(order, found)
        assert found == {("150_250", "i2_right_shift_pct"): (0.5, 1.0, 40)}


def run(tmp_path, name, mean, sigma):
    """A values.csv whose every mismatch row has the given mean and sigma."""
    lines = []
    for programming in PROGRAMMINGS:
        for shift in SHIFTS:
            row = f"mismatch_{shift.removesuffix('_shift_pct')}_{programming}"
            lines += [f'{row},"tt, 3sigma of 40 samples",{end!r},% of S,layout' for end in (mean - 3 * sigma, mean + 3 * sigma)]
    return values(tmp_path, lines, name)


def model(monkeypatch, mean, sigma):
    monkeypatch.setattr(mismatch, "predict_mismatch", lambda *args: {shift: {"mean": mean, "sigma": sigma} for shift in SHIFTS})


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith(tuple(f"| {name} |" for name in PROGRAMMINGS))]


@pytest.mark.parametrize("share, missed", [(1 + mismatch.SIGMA_TOLERANCE - 0.01, False), (1 + mismatch.SIGMA_TOLERANCE + 0.01, True),
                                           (1 - mismatch.SIGMA_TOLERANCE + 0.01, False), (1 - mismatch.SIGMA_TOLERANCE - 0.01, True)])
def test_sigma_tolerance_just_inside_and_past(tmp_path, monkeypatch, share, missed):
    model(monkeypatch, 0.5, share)
    text = mismatch.document([("run", run(tmp_path, "values.csv", 0.5, 1.0))])
    rows, misses = table_rows(text), next(line for line in text.splitlines() if line.startswith("Misses:"))
    print(share, rows[0], misses)
    assert [row.endswith("| miss |") for row in rows] == [missed] * 8
    assert (misses == "Misses: none.") is not missed


def test_cell_end_farther_from_zero_on_either_side(tmp_path, monkeypatch):
    model(monkeypatch, -0.5, 1.0)
    runs = [("plus", run(tmp_path, "plus.csv", 0.5, 1.0)), ("minus", run(tmp_path, "minus.csv", -0.5, 1.0))]
    rows = table_rows(mismatch.document(runs))
    print(rows[0])
    assert all("| -0.50, 1.000, -3.50 | +0.50, 1.000, +3.50 | -0.50, 1.000, -3.50 |" in row for row in rows)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_end_in_both_orders(order):
    found = dict(list({("150_250", "i1_left_shift_pct"): (-0.3, 1.0, 40),     # ends -3.3 and +2.7
                       ("50_350", "i2_right_shift_pct"): (0.2, 1.0, 40)}.items())[::order])  # ends -2.8 and +3.2
    key, value = mismatch.worst(found)
    assert key == ("150_250", "i1_left_shift_pct")
    assert value == pytest.approx(3.3)


def test_wrong_inputs_fail(tmp_path):
    with pytest.raises(MismatchError, match="does not exist"):
        mismatch.shifts(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nx;1\n")
    with pytest.raises(MismatchError, match="not a values.csv"):
        mismatch.shifts(garbled)
    with pytest.raises(MismatchError, match="value"):
        mismatch.shifts(values(tmp_path, ['mismatch_i1_left_50_350,"tt, 3sigma of 40 samples",nan?,% of S,layout']))
    with pytest.raises(MismatchError, match="value"):
        mismatch.shifts(values(tmp_path, ['mismatch_i1_left_50_350,"tt, 3sigma of 40 samples",nan,% of S,layout']))
    with pytest.raises(MismatchError, match="not mean - 3 sigma"):
        mismatch.shifts(values(tmp_path, ['mismatch_i1_left_50_350,"tt, 3sigma of 40 samples",1.0,% of S,layout']))
    with pytest.raises(MismatchError, match="not a 3 sigma"):
        mismatch.shifts(values(tmp_path, ['mismatch_i1_left_50_350,"tt, mean of 40 samples",1.0,% of S,layout']))
    with pytest.raises(MismatchError, match="no mismatch rows"):
        mismatch.shifts(values(tmp_path, ["slope_150_250,tt temp=27 vdd=1.8,1.5,%,layout"]))
    with pytest.raises(MismatchError, match="no shifts"):
        mismatch.worst({})
