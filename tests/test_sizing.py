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
    other = choice | {"ratio": 3, "units": 24, "matching": "plain", "ix_copy_width": 150.0}
    sized = sizing.apply(base, other)
    assert sized["device"]["ix_diode"]["fingers"] == 36 and sized["device"]["ix_diode"]["finger_w"] == 12.5
    assert "ir_copy_cascode" not in sized["device"]
    assert sizing.choice_of(sized) == other


def test_every_choice_gives_even_centroid_mirrors(base):
    # the search writes only designs whose common-centroid mirrors have even finger counts and the copy's width
    for ratio in sizing.SPACE["ratio"]:
        for key in ("ix_copy_width", "breakpoint_copy_width"):
            for width in sizing.SPACE[key]:
                sized = sizing.apply(base, sizing.choice_of(base) | {"ratio": ratio, key: width})
                devices = sized["device"]
                copy, diode = ("ix_copy_a", "ix_diode") if key == "ix_copy_width" else ("ir_copy", "ir_diode")
                print(ratio, key, width, {name: (devices[name]["fingers"], devices[name]["finger_w"]) for name in (copy, diode)})
                assert all(devices[name]["fingers"] % 2 == 0 for name in design.CENTROID_MIRRORS)
                assert design.width(devices[copy]) == pytest.approx(width)


@pytest.mark.parametrize("width,fingers,finger", [(200.0, 20, 10.0), (150.0, 12, 12.5), (50.0, 4, 12.5), (75.0, 6, 12.5),
                                                   (33.0, 4, 8.25)])
def test_even_fingers(width, fingers, finger):
    print(width, sizing.even_fingers(width))
    assert sizing.even_fingers(width) == (fingers, finger)


def test_width_that_has_no_even_split_is_refused():
    # no even count of fingers up to 12.5 um divides 33.001 um on the 5 nm grid
    with pytest.raises(sizing.SizingError, match="even count"):
        sizing.even_fingers(33.001)


def test_written_design_reads_back(base, tmp_path):
    path = sizing.write_design(base, tmp_path / "design.toml", "written by the test")
    again = design.load(path)
    print(path.read_text().splitlines()[0])
    assert again == tomllib.loads((design.DESIGN).read_text())
