"""Sizing search"""

import math
import tomllib

import pytest

from rioloop.blocks.pwl_cell import design, sizing


@pytest.fixture(scope="module")
def base():
    return design.load()


def test_margins_just_inside_and_past_each_limit():
    dc_rows, mc_rows = sizing.rows()
    for row in dc_rows + mc_rows:
        bar = row.get("max", row.get("min"))
        inside = bar - 0.001 if "max" in row else bar + 0.001
        past = bar + 0.001 if "max" in row else bar - 0.001
        print(row["name"], sizing.margin(row, inside), sizing.margin(row, past))
        assert sizing.margin(row, inside) > 0 > sizing.margin(row, past)


def test_signed_shift_margin_by_size():
    _, mc_rows = sizing.rows()
    row = mc_rows[0]
    assert sizing.margin(row, -5.01) < 0 < sizing.margin(row, -4.99)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_over_corners_in_both_orders(order):
    row = {"name": "slope_150_250", "figure": "dc_150_250.slope_error_pct", "max": 2.0}
    measured = [("dc_150_250", "dc_150_250 tt_27C_1.8V", {"slope_error_pct": 1.0}),
                ("dc_150_250", "dc_150_250 ss_125C_1.62V", {"slope_error_pct": 1.5}),
                ("dc_50_350", "dc_50_350 ss_125C_1.62V", {"slope_error_pct": 1.9})]
    worst, where = sizing.least_margin([row], measured[::order])
    print(order, worst, where)
    assert worst == pytest.approx(0.25) and where == "slope_150_250 at dc_150_250 ss_125C_1.62V"


def test_nan_is_the_worst_margin():
    dc_rows, _ = sizing.rows()
    assert sizing.margin(dc_rows[0], float("nan")) == -math.inf


def test_score_prefers_margin_then_area():
    assert sizing.score(0.05, 1000) > sizing.score(0.02, 1000)
    assert sizing.score(0.2, 1000) > sizing.score(0.3, 5000)
    assert sizing.score(-0.01, 100) < sizing.score(0.0, 50000)


def test_choices_round_trip(base):
    choice = sizing.choice_of(base)
    print(choice)
    assert sizing.choice_of(sizing.apply(base, choice)) == choice
    other = choice | {"ratio": 3, "units": 24, "matching": "plain", "ix_copy_fingers": 15}
    sized = sizing.apply(base, other)
    assert sized["device"]["ix_diode"]["fingers"] == 45 and "ir_copy_cascode" not in sized["device"]
    assert sizing.choice_of(sized) == other


def test_written_design_reads_back(base, tmp_path):
    path = sizing.write_design(base, tmp_path / "design.toml", "written by the test")
    again = design.load(path)
    print(path.read_text().splitlines()[0])
    assert again == tomllib.loads((design.DESIGN).read_text())
