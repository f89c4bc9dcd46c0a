"""Sweep measurement"""

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import measure
from rioloop.blocks.pwl_cell.measure import MeasureError, figures, read_sweep
from rioloop.sim.measure import fit_line, spacing
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, ideal, parse

from conftest import CASES, sweep_of, write_sweep


def test_ideal_curve_reads_zero(programming):
    found = figures(sweep_of(programming), programming)
    print(programming.name, found)
    for name in ("slope_error_pct", "breakpoint_error_pct", "plateau_error_pct", "off_output_pct",
                 "i1_left_shift_pct", "i1_right_shift_pct", "i2_left_shift_pct", "i2_right_shift_pct"):
        assert abs(found[name]) < 1e-9, name


def test_rising_i1_reads_about_200_percent(programming):
    ix = programming.sweep()
    i1, i2 = ideal(ix, programming)
    found = figures(sweep_of(programming, i1=i2, i2=i1), programming)
    print(programming.name, "swapped outputs", found["slope_error_pct"])
    assert found["slope_error_pct"] == pytest.approx(200, abs=1e-6)


def test_file_round_trip(tmp_path, programming, capsys):
    path = write_sweep(tmp_path / "dc.txt", sweep_of(programming))
    assert measure.main([programming.name, "--sweep", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print("read back", path, printed)

    # ideal currents, collectors and bases at 1 V over emitters at 0.3 V
    zero = ("slope_error_pct", "breakpoint_error_pct", "i1_left_shift_pct", "i1_right_shift_pct", "i2_left_shift_pct",
            "i2_right_shift_pct", "plateau_error_pct", "off_output_pct")
    answers = dict.fromkeys(zero, 0.0) | {"vce_max_v": 0.7, "ix_compliance_v": 1.0}
    assert sorted(printed) == sorted(answers)
    for name, value in answers.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-9), name


def test_hand_calculation_of_a_bent_ramp():
    # i2 has 0.96 m and starts 2% of S late; i1 is ideal
    p = PROGRAMMINGS["150_250"]
    ix = p.sweep()
    i2 = np.clip(0.96 * p.slope * (ix - p.il - 0.02 * p.span), 0, p.ih)
    found = figures(sweep_of(p, i2=i2), p)
    print("bent ramp", found)

    # right end: i2 reaches I_H at I_L + 0.02 S + S / 0.96
    assert found["slope_error_pct"] == pytest.approx(4.0, abs=1e-4)
    assert found["i2_left_shift_pct"] == pytest.approx(2.0, abs=1e-4)
    assert found["i2_right_shift_pct"] == pytest.approx(2.0 + (1 / 0.96 - 1) * 100, abs=1e-4)
    assert found["breakpoint_error_pct"] == pytest.approx(6.166667, abs=1e-4)
    assert found["i1_left_shift_pct"] == pytest.approx(0, abs=1e-6)


def test_falling_ramp_sense():
    # i1 with slope 1.03 m about I_R stays falling and reads 3%
    p = PROGRAMMINGS["50_350"]
    ix = p.sweep()
    i1 = np.clip(-1.03 * p.slope * (ix - p.ir), 0, p.ih)
    found = figures(sweep_of(p, i1=i1), p)
    print("steep falling ramp", found["slope_error_pct"], found["i1_left_shift_pct"])
    assert found["slope_error_pct"] == pytest.approx(3.0, abs=1e-4)
    assert found["i1_right_shift_pct"] == pytest.approx(0, abs=1e-6)
    assert found["i1_left_shift_pct"] == pytest.approx((1 - 1 / 1.03) * 100, abs=1e-4)


# knees just inside and just past each limit

def knee(programming, side, share):
    """The ideal sweep with i1 or i2 moved by share of I_H at its knee point."""
    ix = programming.sweep()
    i1, i2 = ideal(ix, programming)
    if side == "off":
        point = np.argmin(abs(ix - (programming.ir + programming.span / 10)))
        i1 = i1.copy()
        i1[point] = share * programming.ih
    else:
        point = np.argmin(abs(ix - (programming.il - programming.span / 10)))
        i1 = i1.copy()
        i1[point] = (1 - share) * programming.ih
    return sweep_of(programming, i1=i1)


@pytest.mark.parametrize("side,figure", [("off", "off_output_pct"), ("plateau", "plateau_error_pct")])
def test_knee_at_each_limit(programming, limits, side, figure):
    bar = limits[figure]["max"]
    inside = figures(knee(programming, side, (bar - 0.01) / 100), programming)[figure]
    past = figures(knee(programming, side, (bar + 0.01) / 100), programming)[figure]
    print(programming.name, figure, "inside", inside, "past", past, "limit", bar)
    assert inside == pytest.approx(bar - 0.01, abs=1e-9) and inside <= bar
    assert past == pytest.approx(bar + 0.01, abs=1e-9) and past > bar


def test_slope_and_breakpoint_at_their_limits(programming, limits):
    ix = programming.sweep()
    for figure in ("slope_error_pct", "breakpoint_error_pct"):
        bar = limits[figure]["max"]
        for delta, within in ((-0.01, True), (0.01, False)):
            if figure == "slope_error_pct":
                i2 = np.clip((1 + (bar + delta) / 100) * programming.slope * (ix - programming.il), 0, programming.ih)
            else:
                i2 = np.clip(programming.slope * (ix - programming.il - (bar + delta) / 100 * programming.span), 0, programming.ih)
            value = figures(sweep_of(programming, i2=i2), programming)[figure]
            print(programming.name, figure, value, "limit", bar)
            assert value == pytest.approx(bar + delta, abs=1e-6)
            assert bool(value <= bar) is within


def test_voltages_at_their_limits(programming, limits):
    ix = programming.sweep()
    for delta, within in ((-0.001, True), (0.001, False)):
        bar = limits["vce_max_v"]["max"]
        collector = np.full_like(ix, 1.0)
        collector[3] = 0.3 + bar + delta
        value = figures(sweep_of(programming, v_xdut_c2=collector), programming)["vce_max_v"]
        print(programming.name, "vce", value, "limit", bar)
        assert bool(value <= bar) is within

        bar = limits["ix_compliance_v"]["min"]
        pin = np.full_like(ix, 1.0)
        pin[-1] = bar - delta
        value = figures(sweep_of(programming, v_ix=pin), programming)["ix_compliance_v"]
        print(programming.name, "compliance", value, "limit", bar)
        assert bool(value >= bar) is within


# the worst of unequal values in both orders

def test_worst_slope_in_both_orders(programming):
    ix = programming.sweep()
    steep1 = np.clip(-1.03 * programming.slope * (ix - programming.ir), 0, programming.ih)
    steep2 = np.clip(1.01 * programming.slope * (ix - programming.il), 0, programming.ih)
    flat1 = np.clip(-1.01 * programming.slope * (ix - programming.ir), 0, programming.ih)
    flat2 = np.clip(1.03 * programming.slope * (ix - programming.il), 0, programming.ih)
    one = figures(sweep_of(programming, i1=steep1, i2=steep2), programming)["slope_error_pct"]
    other = figures(sweep_of(programming, i1=flat1, i2=flat2), programming)["slope_error_pct"]
    print(programming.name, "worst slope", one, other)
    assert one == pytest.approx(3.0, abs=1e-4) and other == pytest.approx(3.0, abs=1e-4)


def test_worst_off_and_plateau_in_both_orders(programming):
    ix = programming.sweep()
    left = np.argmin(abs(ix - (programming.il - programming.span / 10)))
    right = np.argmin(abs(ix - (programming.ir + programming.span / 10)))
    for first, second in ((0.005, 0.008), (0.008, 0.005)):
        i1, i2 = (array.copy() for array in ideal(ix, programming))
        i2[left], i1[right] = first * programming.ih, second * programming.ih
        off = figures(sweep_of(programming, i1=i1, i2=i2), programming)["off_output_pct"]
        i1, i2 = (array.copy() for array in ideal(ix, programming))
        i1[0], i2[-1] = (1 - first) * programming.ih, (1 - second) * programming.ih
        plateau = figures(sweep_of(programming, i1=i1, i2=i2), programming)["plateau_error_pct"]
        print(programming.name, first, second, "off", off, "plateau", plateau)
        assert off == pytest.approx(0.8, abs=1e-9) and plateau == pytest.approx(0.8, abs=1e-9)


def test_worst_breakpoint_in_both_orders(programming):
    ix = programming.sweep()
    for late1, late2 in ((0.01, 0.02), (0.02, 0.01)):
        i1 = np.clip(-programming.slope * (ix - programming.ir - late1 * programming.span), 0, programming.ih)
        i2 = np.clip(programming.slope * (ix - programming.il - late2 * programming.span), 0, programming.ih)
        found = figures(sweep_of(programming, i1=i1, i2=i2), programming)
        print(programming.name, late1, late2, found["breakpoint_error_pct"])
        assert found["breakpoint_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_worst_vce_in_both_orders(programming):
    ix = programming.sweep()
    high, low = np.full_like(ix, 1.4), np.full_like(ix, 1.2)
    for first, second in ((high, low), (low, high)):
        value = figures(sweep_of(programming, v_xdut_c1=first, v_xdut_b2=second), programming)["vce_max_v"]
        print(programming.name, "vce", value)
        assert value == pytest.approx(1.1, abs=1e-9)


def test_vce_of_each_hbt_past_its_limit(programming, limits):
    # E12 and E34 apart, so that a collector or base read against the other emitter misses the limit
    ix = programming.sweep()
    bar = limits["vce_max_v"]["max"]
    emitters = {"v_xdut_e12": np.full_like(ix, 0.4), "v_xdut_e34": np.full_like(ix, 0.2)}
    for terminal, emitter in (("c1", 0.4), ("c2", 0.4), ("b1", 0.2), ("b2", 0.2)):
        high = np.full_like(ix, 1.0)
        high[5] = emitter + bar + 0.001
        value = figures(sweep_of(programming, **emitters, **{f"v_xdut_{terminal}": high}), programming)["vce_max_v"]
        print(programming.name, terminal, "vce", value, "limit", bar)
        assert value == pytest.approx(bar + 0.001, abs=1e-9) and value > bar


# broken inputs

def test_missing_file(tmp_path, capsys):
    assert measure.main(["150_250", "--sweep", str(tmp_path / "absent.txt")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "does not exist" in message


def test_short_file(tmp_path, capsys):
    p = PROGRAMMINGS["150_250"]
    path = write_sweep(tmp_path / "dc.txt", sweep_of(p))
    path.write_text("\n".join(path.read_text().splitlines()[:40]) + "\n")
    assert measure.main(["150_250", "--sweep", str(path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "39 points" in message


def test_nan_column(tmp_path, capsys):
    p = PROGRAMMINGS["50_350"]
    sweep = sweep_of(p)
    sweep["i2"] = np.full_like(sweep["i2"], np.nan)
    path = write_sweep(tmp_path / "dc.txt", sweep)
    assert measure.main(["50_350", "--sweep", str(path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "not finite" in message


def test_garbled_line(tmp_path, capsys):
    p = PROGRAMMINGS["150_250"]
    path = write_sweep(tmp_path / "dc.txt", sweep_of(p))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + "#garbled" + lines[40][30:]
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["150_250", "--sweep", str(path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "line 41" in message


def test_wrong_header(tmp_path):
    p = PROGRAMMINGS["150_250"]
    path = write_sweep(tmp_path / "dc.txt", sweep_of(p))
    path.write_text(path.read_text().replace("v(xdut.e34)", "v(xdut.e12)", 1).replace("v(xdut.e12)", "v(xdut.e34)", 1))
    with pytest.raises(MeasureError, match="header"):
        read_sweep(path, p)


def test_sweep_of_the_other_programming(tmp_path):
    path = write_sweep(tmp_path / "dc.txt", sweep_of(PROGRAMMINGS["50_350"]))
    with pytest.raises(MeasureError, match="points"):
        read_sweep(path, PROGRAMMINGS["150_250"])


def test_flat_output_has_no_ramp():
    p = PROGRAMMINGS["150_250"]
    with pytest.raises(MeasureError, match="ramp of i2"):
        figures(sweep_of(p, i2=np.zeros_like(p.sweep())), p)


def test_ngspice_sweep_case():
    # a sweep written by ngspice for the first cut at tt
    p = PROGRAMMINGS["150_250"]
    found = figures(read_sweep(CASES / "dc_150_250_tt.txt", p, p.grid()), p)
    print("ngspice case", found)
    assert 0 < found["slope_error_pct"] < 5 and found["vce_max_v"] < 1.5
    with pytest.raises(MeasureError, match="151 points, where the sweep of 150_250 has 63"):
        read_sweep(CASES / "dc_150_250_tt.txt", p)


def subsampled(sweep, points):
    """The points of an even sweep that an uneven sweep holds."""
    keep = [int(np.argmin(abs(sweep["ix"] - point))) for point in points]
    return {name: values[keep] for name, values in sweep.items()}


def test_uneven_sweep_reads_as_the_even_one():
    # the ngspice curve of the case, on its even grid and on the bench's uneven points, gives the same figures
    p = PROGRAMMINGS["150_250"]
    even = read_sweep(CASES / "dc_150_250_tt.txt", p, p.grid())
    uneven = subsampled(even, p.sweep())
    assert len(uneven["ix"]) == 63 and np.allclose(uneven["ix"], p.sweep())
    first, second = figures(even, p), figures(uneven, p)
    for name in first:
        print(f"{name}: even {first[name]:.5g}, uneven {second[name]:.5g}")
    assert second["slope_error_pct"] == pytest.approx(first["slope_error_pct"], abs=0.01)
    assert second["breakpoint_error_pct"] == pytest.approx(first["breakpoint_error_pct"], abs=0.01)
    for name in ("plateau_error_pct", "off_output_pct", "ix_compliance_v"):
        assert second[name] == pytest.approx(first[name], rel=1e-9)
    # the highest VCE of this case lies between two coarse points
    assert second["vce_max_v"] == pytest.approx(first["vce_max_v"], abs=1e-3)


def test_spacing_weights_keep_the_even_fit():
    # the fits weigh each point by the stretch it stands for: a ramp bent near its ends reads the same slope on
    # an even grid and on fewer points in its middle, where an unweighted fit of the uneven points would not
    p = PROGRAMMINGS["150_250"]
    ix = p.grid()
    sweep = sweep_of(p, points=ix)
    bend = 3e-6 * np.exp(-((ix - p.il) / (0.08 * p.span)) ** 2)
    sweep["i2"] = sweep["i2"] + bend
    even, uneven = figures(sweep, p), figures(subsampled(sweep, p.sweep()), p)
    print(f"slope error: even {even['slope_error_pct']:.4f}, uneven {uneven['slope_error_pct']:.4f}")
    assert uneven["slope_error_pct"] == pytest.approx(even["slope_error_pct"], abs=0.01)
    points = subsampled(sweep, p.sweep())
    chosen = (points["i2"] >= 0.1 * p.ih) & (points["i2"] <= 0.9 * p.ih)
    plain = np.polyfit(points["ix"][chosen], points["i2"][chosen], 1)[0]
    print(f"unweighted slope error of the uneven points {abs(plain / p.slope - 1) * 100:.4f}")
    assert abs(abs(plain / p.slope - 1) * 100 - even["slope_error_pct"]) > 0.05


def test_spacing():
    assert np.allclose(spacing([0.0, 1.0, 2.0, 4.0, 6.0]), [1.0, 1.0, 1.5, 2.0, 2.0])
    for garbled in ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [1.0]):
        with pytest.raises(MeasureError, match="no spacing"):
            spacing(garbled)
    with pytest.raises(MeasureError, match="weights"):
        fit_line(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), "a line", np.array([1.0, 0.0, 1.0]))


def test_programming_named_by_its_currents(tmp_path, capsys):
    programming = parse("ih120_100_200")
    path = write_sweep(tmp_path / "dc.txt", sweep_of(programming))
    assert measure.main(["ih120_100_200", "--sweep", str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    found = dict(line.split(" = ") for line in printed.splitlines())
    assert float(found["slope_error_pct"]) < 1e-9 and float(found["plateau_error_pct"]) < 1e-9


@pytest.mark.parametrize("name", ["ih40_150_250", "130_170", "250_150", "150-250"])
def test_programming_outside_the_ranges_fails(tmp_path, capsys, name):
    path = write_sweep(tmp_path / "dc.txt", sweep_of(PROGRAMMINGS["150_250"]))
    assert measure.main([name, "--sweep", str(path)]) == 2
    printed = capsys.readouterr()
    print(printed.err)
    assert "rioloop.blocks.pwl_cell.measure:" in printed.err and "slope_error_pct" not in printed.out
