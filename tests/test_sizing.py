"""Sizing search"""

import math
import tomllib

import pytest

from rioloop.blocks.pwl_cell import design, sizing
from rioloop.sim import ngspice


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


def test_every_dc_bench_of_the_signoff_is_evaluated(base, tmp_path, monkeypatch):
    signoff = tomllib.loads((design.DESIGN.parent.parent / "signoff" / "pwl_cell.toml").read_text())
    expected = {bench["name"] for bench in signoff["bench"] if bench["name"].startswith("dc_")}
    seen = []

    def run_batch(runs, folder, workers=None):
        seen.extend(runs)
        return [ngspice.Outcome(run, tmp_path / "none", "", 0.0, ["exit code 1"]) for run in runs]

    monkeypatch.setattr(ngspice, "run_batch", run_batch)
    found = sizing.evaluate(base, tmp_path)
    names = sorted({run.name for run in seen})
    print(names, len(seen), found.worst, found.where)
    assert "dc_250_300" in expected and set(names) == expected
    assert all(sum(run.name == name for run in seen) == len(sizing.points()) for name in names)
    assert found.runs == len(expected) * 27 and found.worst == -math.inf and len(found.failed) == len(seen)


def test_row_of_a_bench_without_a_programming_is_refused():
    row = {"name": "slope_10_60", "figure": "dc_10_60.slope_error_pct", "max": 5}
    dc_rows, _ = sizing.rows()
    print([programming.name for programming in sizing.dc_programmings(dc_rows)])
    with pytest.raises(sizing.SizingError, match="dc_10_60"):
        sizing.dc_programmings(dc_rows + [row])


def test_row_whose_bench_has_no_figures_has_no_margin():
    rows = [{"name": "slope_150_250", "figure": "dc_150_250.slope_error_pct", "max": 2.0},
            {"name": "slope_250_300", "figure": "dc_250_300.slope_error_pct", "max": 5.0}]
    worst, where = sizing.least_margin(rows, [("dc_150_250", "dc_150_250 tt_27C_1.8V", {"slope_error_pct": 1.0})])
    print(worst, where)
    assert worst == -math.inf and where.startswith("slope_250_300")


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_exact_counts_in_both_orders(order):
    counts = [sizing.Count(value, True) for value in (405, 135, 270, 1350, 540)][::order]
    median, least, greatest = sizing.spread(counts)
    print(order, median, least, greatest)
    assert (str(median), str(least), str(greatest)) == ("405", "135", "1350")
    median, _, _ = sizing.spread([sizing.Count(135, True), sizing.Count(270, True)][::order])
    assert str(median) == "202.5"


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_lower_bounds_in_both_orders(order):
    # a search that met no trial within the cap gives a lower bound, which sorts after an equal exact count
    counts = [sizing.Count(270, False), sizing.Count(135, True), sizing.Count(270, True)][::order]
    median, least, greatest = sizing.spread(counts)
    print(order, median, least, greatest)
    assert (str(median), str(least), str(greatest)) == ("270", "135", "more than 270")
    counts = [sizing.Count(270, False), sizing.Count(135, True), sizing.Count(270, False)][::order]
    assert [str(count) for count in sizing.spread(counts)] == ["more than 270", "135", "more than 270"]


def test_spread_of_nothing_is_refused():
    with pytest.raises(sizing.SizingError):
        sizing.spread([])


def test_benchmark_document_over_seeds(base):
    choice = sizing.choice_of(base)

    def entry(trial, worst, where, failed=0):
        return {"trial": trial, "choice": choice, "worst": worst, "where": where, "runs": 135 * (trial + 1),
                "gate_area_um2": 9669.4, "failed": failed}

    def counts(base, trials, seed, seeded, report, workers, evaluations):
        if seeded:
            return {"trials": sizing.Count(1, True), "runs": sizing.Count(135, True), "worst": 0.12, "seconds": 300.0,
                    "log": [entry(0, 0.12, "slope_250_300 at dc_250_300 ff_125C_1.98V")]}
        if seed == 2:
            return {"trials": sizing.Count(2, True), "runs": sizing.Count(270, True), "worst": 0.01, "seconds": 600.0,
                    "log": [entry(0, -0.5, "plateau_250_300 at dc_250_300 ff_125C_1.62V"), entry(1, 0.01, "off_150_250 at x")]}
        return {"trials": sizing.Count(2, False), "runs": sizing.Count(270, False), "worst": None, "seconds": 600.0,
                "log": [entry(0, -math.inf, "dc_ih50_150_250 ss_125C_1.98V", 2), entry(1, -0.041, "plateau_250_300 at y")]}

    text = sizing.benchmark(base, 2, [1, 2, 3], counts=counts)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m rioloop benchmark --trials 2 --seeds 1 2 3` at commit ")
    assert "dc_250_300" in text and "135 ngspice runs" in text
    assert "| 3 | blind | more than 2 | none met | more than 270 | 600 |" in lines
    assert "| model-seeded | 1 | 1 | 1 | 135 | 135 | 135 |" in lines
    assert "| blind | more than 2 | 2 | more than 2 | more than 270 | 270 | more than 270 |" in lines
    assert any(line.startswith("| 3 | blind | 0 | none | dc_ih50_150_250 ss_125C_1.98V | 2 | 9669 | units 32,") for line in lines)
    assert any(line.startswith("| 2 | blind | 0 | -0.500 | plateau_250_300 at dc_250_300 ff_125C_1.62V | 0 | 9669 |") for line in lines)
    assert "at seeds 1, 2, 3." in text


def test_search_takes_an_earlier_evaluation_of_the_same_choice(base, tmp_path, monkeypatch):
    called = []

    def evaluate(design, folder, mismatch=0, seed=1, workers=None):
        called.append(folder)
        return sizing.Evaluation(-0.5, "slope_150_250 at tt", 135)

    monkeypatch.setattr(sizing, "evaluate", evaluate)
    evaluations = {}
    _, first = sizing.search(base, 2, 7, seeded=False, mismatch=0, folder=tmp_path, report=print, evaluations=evaluations)
    _, again = sizing.search(base, 2, 7, seeded=False, mismatch=0, folder=tmp_path, report=print, evaluations=evaluations)
    print(len(called), [entry["runs"] for entry in first], [entry["runs"] for entry in again])
    assert len(called) == len(evaluations) == len({str(entry["choice"]) for entry in first})
    assert [entry["runs"] for entry in again] == [entry["runs"] for entry in first] == [135, 270]


def test_mismatch_budget_is_held_on_the_sampled_programmings():
    _, mc_rows = sizing.rows()
    found = [programming.name for programming in sizing.sampled_programmings(mc_rows)]
    print(found)
    assert found == ["150_250", "50_350"]
    with pytest.raises(sizing.SizingError, match="dc_nokit"):
        sizing.sampled_programmings(mc_rows + [{"name": "mismatch_x", "figure": "dc_nokit.i1_left_shift_pct", "max": 5}])
    with pytest.raises(sizing.SizingError, match="no Monte Carlo rows"):
        sizing.sampled_programmings([])


@pytest.mark.parametrize("past", [False, True])
def test_proposal_skips_a_candidate_just_past_the_mismatch_budget(base, monkeypatch, past):
    # the first candidate's sigma sits just inside or just past the budget, and the narrow span's is far past it
    edge = (sizing.MISMATCH_BUDGET_PCT - sizing.SYSTEMATIC_PCT) / 3
    seen, workers = [], set()

    def tables_for(design, corner, cache=None, count=None):
        workers.add(count)
        return design

    def mismatch_sigma(design, tables, programming):
        first = not seen or seen[0] is design
        seen.append(design)
        if programming.name == "250_300":
            return {"left": 10.0, "right": 10.0}
        return {"left": edge + (1e-6 if past else -1e-6) if first else 0.1, "right": 0.1}

    monkeypatch.setattr(sizing, "tables_for", tables_for)
    monkeypatch.setattr(sizing, "headroom", lambda design, tables: 1.0)
    monkeypatch.setattr(sizing, "mismatch_sigma", mismatch_sigma)
    choice = sizing.propose(base, report=print)
    print(past, len(seen), workers)
    assert (choice != sizing.choice_of(seen[0])) == past and workers == {sizing.WORKERS}
    assert len({id(design) for design in seen}) == (2 if past else 1)
