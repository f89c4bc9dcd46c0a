"""Programming grid study"""

import math
from pathlib import Path

import pytest

from rioloop.blocks.pwl_cell import LIMITS, design, span_grid
from rioloop.blocks.pwl_cell.measure import MeasureError
from rioloop.blocks.pwl_cell.programming import MIN_SPAN, RANGES, parse
from rioloop.sim import ngspice

from conftest import sweep_of, write_sweep

CORNER = span_grid.corners()[0]


@pytest.fixture(scope="module")
def rows():
    return span_grid.kinds()


def result(values, name="ih100_150_250"):
    """A result of the reference bench's figures, inside every limit, with some figures replaced."""
    figures = {"slope_error_pct": 1.0, "breakpoint_error_pct": 0.5, "plateau_error_pct": 0.5, "off_output_pct": 0.01,
               "vce_max_v": 1.0, "ix_compliance_v": 1.0}
    return span_grid.Result(parse(name), CORNER, figures | values)


def outcome(folder, errors=()):
    run = ngspice.Run("dc_ih100_150_250", "", CORNER)
    return ngspice.Outcome(run, folder, "", 1.0, list(errors))


def test_every_row_kind_is_read(rows):
    found = [row["kind"] for row in rows]
    print(found)
    assert found == ["slope", "breakpoint", "plateau", "off", "vce", "compliance_ix"]


def test_grid_meets_its_own_rules():
    programmings = span_grid.grid()
    pairs = {(round(p.il * 1e6), round(p.ir * 1e6)) for p in programmings}
    print(f"{len(programmings)} programmings, {len(pairs)} pairs, slopes {min(p.slope for p in programmings):.3g} "
          f"to {max(p.slope for p in programmings):.3g}")
    assert 10 <= len(pairs) <= 14
    assert len({p.name for p in programmings}) == len(programmings) == 3 * len(pairs)
    for p in programmings:
        for key, (low, high) in RANGES.items():
            assert low - 1e-12 <= getattr(p, key) <= high + 1e-12, (p.name, key)
        assert p.span >= MIN_SPAN - 1e-12 and p.span >= p.ih / 3 - 1e-12, p.name
        assert p.slope <= span_grid.MAX_SLOPE + 1e-9, p.name

    # cover both ends of each pin range and the narrowest span
    assert {round(p.ih * 1e6) for p in programmings} == {50, 100, 150}
    assert {50, 250} <= {low for low, _ in pairs} and {150, 350} <= {high for _, high in pairs}
    assert min(high - low for low, high in pairs) == 50
    assert max(p.slope for p in programmings) == pytest.approx(3.0)


def test_steeper_pair_than_three_is_refused(monkeypatch):
    monkeypatch.setattr(span_grid, "PAIRS", ((150, 200), (100, 140)))
    with pytest.raises(Exception, match="outside the range"):
        span_grid.grid()
    monkeypatch.setattr(span_grid, "PAIRS", ((150, 200),))
    monkeypatch.setattr(span_grid, "MAX_SLOPE", 2.9)
    with pytest.raises(Exception, match="slope of ih150_150_200 is above"):
        span_grid.grid()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_figures_in_both_orders(rows, order):
    low = result({"slope_error_pct": 1.0, "ix_compliance_v": 0.9}, "ih50_150_250")
    high = result({"slope_error_pct": 3.0, "ix_compliance_v": 0.5}, "ih150_150_250")
    found = span_grid.worst(rows, [low, high][::order])
    print(order, {kind: (round(value, 3), chosen.programming.name) for kind, (value, chosen) in found.items()})
    assert found["slope"][1] is high and found["slope"][0] == pytest.approx((5 - 3.0) / 5)
    assert found["compliance_ix"][1] is high and found["compliance_ix"][0] == pytest.approx((0.5 - 0.4) / 0.4)
    mixed = result({"slope_error_pct": 4.0, "ix_compliance_v": 0.95}, "ih50_50_350")
    found = span_grid.worst(rows, [low, mixed][::order])
    assert found["slope"][1] is mixed and found["compliance_ix"][1] is low


def test_case_just_past_each_limit_misses_that_row_only(rows):
    for row in rows:
        bar = row.get("max", row.get("min"))
        inside = result({span_grid.figure_name(row): bar - 0.001 if "max" in row else bar + 0.001})
        past = result({span_grid.figure_name(row): bar + 0.001 if "max" in row else bar - 0.001})
        found = span_grid.misses(rows, [inside, past])
        print(row["kind"], [(chosen.programming.name, kinds) for chosen, kinds in found])
        assert len(found) == 1 and found[0][0] is past and [missed["kind"] for missed in found[0][1]] == [row["kind"]]


def test_run_without_figures_misses_every_row_and_is_the_worst(rows):
    good, failed = result({}), span_grid.Result(parse("ih150_250_300"), CORNER, error="ngspice failed: timestep too small")
    found = span_grid.worst(rows, [good, failed])
    assert all(chosen is failed and value == -math.inf for value, chosen in found.values())
    missed = span_grid.misses(rows, [good, failed])
    print(missed)
    assert len(missed) == 1 and missed[0][0] is failed and len(missed[0][1]) == len(rows)


def test_sweep_of_a_grid_programming_reads(tmp_path, rows):
    programming = parse("ih100_150_250")
    write_sweep(tmp_path / "dc.txt", sweep_of(programming))
    found = span_grid.collect([outcome(tmp_path)], [(programming, CORNER)])
    print(found[0].figures)
    assert found[0].figures["slope_error_pct"] < 0.01 and not span_grid.misses(rows, found)


def test_missing_sweep_fails(tmp_path, rows):
    programming = parse("ih100_150_250")
    with pytest.raises(MeasureError, match="does not exist"):
        span_grid.figures_of(outcome(tmp_path), programming)
    found = span_grid.collect([outcome(tmp_path)], [(programming, CORNER)])
    print(found[0].error)
    assert found[0].figures is None and span_grid.misses(rows, found)[0][0] is found[0]


def test_garbled_sweep_fails(tmp_path, rows):
    programming = parse("ih100_150_250")
    path = write_sweep(tmp_path / "dc.txt", sweep_of(programming))
    lines = path.read_text().splitlines()
    garbled = lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        span_grid.figures_of(outcome(tmp_path), programming)

    # cut the sweep short
    path.write_text("\n".join(lines[:20]) + "\n")
    found = span_grid.collect([outcome(tmp_path)], [(programming, CORNER)])
    print(found[0].error)
    assert found[0].figures is None and "points" in found[0].error and span_grid.misses(rows, found)


def test_failed_run_is_a_miss_even_with_a_sweep(tmp_path, rows):
    programming = parse("ih100_150_250")
    write_sweep(tmp_path / "dc.txt", sweep_of(programming))
    found = span_grid.collect([outcome(tmp_path, ["iteration limit reached"])], [(programming, CORNER)])
    print(found[0].error)
    assert found[0].figures is None and "ngspice failed" in found[0].error and span_grid.misses(rows, found)


def test_limits_are_read_from_the_specification(rows):
    by_kind = {row["kind"]: row for row in rows}
    print({kind: (row.get("max"), row.get("min")) for kind, row in by_kind.items()})
    assert by_kind["slope"]["max"] == 5 and by_kind["compliance_ix"]["min"] == 0.4
    assert all(row["figure"].startswith("dc_150_250.") for row in rows)


def changed_limits(tmp_path, old, new):
    text = Path(LIMITS).read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_bench_with_another_limit_for_a_kind_is_refused(tmp_path):
    path = changed_limits(tmp_path, 'figure = "dc_250_300.slope_error_pct"\nmax = 5', 'figure = "dc_250_300.slope_error_pct"\nmax = 6')
    with pytest.raises(MeasureError, match="slope_250_300"):
        span_grid.kinds(path)


def test_limits_without_the_reference_bench_are_refused(tmp_path):
    text = Path(LIMITS).read_text().replace("dc_150_250.", "dc_nokit.")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no binding row of dc_150_250"):
        span_grid.kinds(path)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        span_grid.kinds(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text(Path(LIMITS).read_text().replace("[[spec]]", "[[spec]", 1))
    with pytest.raises(Exception):
        span_grid.kinds(path)


def test_corners_of_the_grid_and_of_the_signoff():
    grid_corners = span_grid.corners()
    print([span_grid.describe(corner) for corner in grid_corners])
    assert [(c.process, c.res, c.hbt, c.temp, c.vdd) for c in grid_corners] == [
        ("ff", "bcs", "bcs", 125, 1.98), ("ss", "bcs", "wcs", 125, 1.62), ("ff", "wcs", "bcs", 125, 1.62)]
    assert [corner.name for corner in span_grid.signoff_corners()] == ["tt", "ss", "ff"]


def test_limits_without_a_signoff_corner_fail(tmp_path):
    path = changed_limits(tmp_path, 'name = "ff"', 'name = "nokit"')
    with pytest.raises(MeasureError, match="no corner ff"):
        span_grid.corners(path)
    with pytest.raises(MeasureError, match="no corner ff"):
        span_grid.signoff_corners(path)


def test_missing_figure_is_a_miss(rows):
    broken = result({})
    del broken.figures["slope_error_pct"]
    missed = span_grid.misses(rows, [broken])
    print(missed[0][1][0]["kind"], span_grid.value_text(rows[0], broken))
    assert [row["kind"] for row in missed[0][1]] == ["slope"] and span_grid.value_text(rows[0], broken) == "no figure"


def test_texts_of_a_limit_and_a_margin(rows):
    by_kind = {row["kind"]: row for row in rows}
    assert span_grid.limit_text(by_kind["slope"]) == "at most 5 %"
    assert span_grid.limit_text(by_kind["compliance_ix"]) == "at least 0.4 V"
    assert span_grid.margin_text(-math.inf) == "none" and span_grid.margin_text(-0.0002) == "-0.0%"
    assert span_grid.margin_text(0.25) == "+25.0%"


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no extracted netlist"):
        span_grid.read_netlist(tmp_path / "pwl_cell.spice")
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit a b\n.ends\n")
    with pytest.raises(MeasureError, match="no .subckt pwl_cell"):
        span_grid.read_netlist(path)


def test_study_document(tmp_path, monkeypatch):
    # stand in for ngspice with the ideal cell's sweep, and fail one programming of the grid
    netlist = tmp_path / "pwl_cell.spice"
    netlist.write_text("* extracted\n.subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2\n.ends\n")
    seen = []

    def run_batch(runs, folder, workers=None):
        seen.append((len(runs), workers, {run.files["pwl_cell.spice"] == netlist.read_text() for run in runs}))
        found = []
        for index, run in enumerate(runs):
            where = Path(folder) / f"{index:04d}_{run.name}"
            where.mkdir(parents=True)
            programming = parse(run.name.removeprefix("dc_"))
            errors = ["timestep too small"] if run.name == "dc_ih150_250_300" and run.corner.name == "ss_res_low" else []
            write_sweep(where / "dc.txt", sweep_of(programming))
            found.append(ngspice.Outcome(run, where, "", 1.0, errors))
        return found

    monkeypatch.setattr(ngspice, "run_batch", run_batch)
    text, missed = span_grid.study(design.load(), extracted=netlist, folder=tmp_path / "runs")
    print(text[:2000])
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m rioloop span-grid` at commit ")
    assert seen == [(108, 2, {False}), (3, 2, {True})]
    assert len(missed) == 1 and missed[0][0].programming.name == "ih150_250_300" and len(missed[0][1]) == 6
    assert "1 of the 36 programmings miss at least one row at one corner (1 of 108 runs): ih150_250_300." in text
    assert any(line.startswith("| slope | slope_error_pct | at most 5 % | no figure | ih150_250_300 | ss_res_low | none |")
               for line in lines)
    assert "| tt | tt | typ | typ | 27 | 1.8 | " in text and " | none |" in text
    assert len([line for line in lines if line.startswith("| ff | ih")]) == 36
