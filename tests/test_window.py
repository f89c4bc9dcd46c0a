"""E34 window"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import sweep_of, write_sweep
from rioloop.blocks.pwl_cell import design as design_file, sizing, window
from rioloop.blocks.pwl_cell.model import tables_for
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.blocks.pwl_cell.window import Edge, Point, WindowError
from rioloop.sim import ngspice
from rioloop.sim.devices import thermal_voltage

HOT = window.CORNERS[0]
COLD = window.CORNERS[1]
BENCH = PROGRAMMINGS[window.LOWER_BENCH]

# The hand calculation of the lower edge must agree with the model to this, in V
HAND_TOLERANCE = 0.005


# Criteria just inside and just past their tolerances

@pytest.mark.parametrize("margin,tolerance", [(window.tail_margin, window.TAIL_TOLERANCE),
                                              (window.rectifier_margin, window.RECTIFIER_TOLERANCE)])
def test_copy_shortfall_just_inside_and_past(margin, tolerance):
    reference = np.array([100e-6, 50e-6])
    inside = margin(reference * (1 - 0.99 * tolerance), reference)
    past = margin(reference * [1.0, 1 - 1.01 * tolerance], reference)
    print(margin.__name__, "inside", inside, "past", past)
    assert inside > 0 > past


def test_saturation_just_inside_and_past():
    active = np.array([0.998, 0.997])
    inside = window.saturation_margin(active - 0.99 * window.SATURATION_TOLERANCE, active)
    past = window.saturation_margin(active - [0.0, 1.01 * window.SATURATION_TOLERANCE], active)
    print("saturation inside", inside, "past", past)
    assert inside > 0 > past


def test_worst_point_in_both_orders():
    reference = np.full(3, 1e-4)
    at_e12 = reference * [0.999, 0.98, 0.995]
    forward, backward = window.tail_margin(at_e12, reference), window.tail_margin(at_e12[::-1], reference[::-1])
    print("tail margin", forward, backward)
    assert forward == pytest.approx(backward) == pytest.approx(window.TAIL_TOLERANCE - 0.02)


@pytest.mark.parametrize("values", [[1.0, math.nan], [], [math.inf, 0.1]])
def test_worst_of_missing_or_garbled_values_fails(values):
    with pytest.raises(WindowError):
        window.worst(values, "a test")
    print(values, "refused")


def test_least_upper_edge_in_both_orders():
    low, high = Edge(0.45), Edge(0.52, ">")
    print(window.least([low, high]), window.least([high, low]))
    assert window.least([low, high]) == window.least([high, low]) == low
    with pytest.raises(WindowError):
        window.least([])


# Edge search on plain margins

def test_edge_search_finds_the_crossing():
    lower = window.lowest_passing(lambda e34: e34 - 0.3137, *window.SEARCH)
    upper = window.highest_passing(lambda e34: 0.5211 - e34, *window.SEARCH)
    print("lower", lower, "upper", upper)
    assert lower.volts == pytest.approx(0.3137, abs=window.PRECISION) and not lower.bound
    assert upper.volts == pytest.approx(0.5211, abs=window.PRECISION) and not upper.bound


def test_edge_beyond_the_range_is_marked():
    lower = window.lowest_passing(lambda e34: 1.0, 0.1, 0.8)
    upper = window.highest_passing(lambda e34: 1.0, 0.1, 0.8)
    print(lower, upper)
    assert (lower.bound, lower.volts, upper.bound, upper.volts) == ("<", 0.1, ">", 0.8)
    assert lower.text() == "<0.100" and upper.text() == ">0.800"


def test_edge_missing_everywhere_fails():
    with pytest.raises(WindowError, match="whole range"):
        window.lowest_passing(lambda e34: -1.0, 0.1, 0.8)
    with pytest.raises(WindowError, match="whole range"):
        window.highest_passing(lambda e34: -1.0, 0.1, 0.8)
    print("a margin that misses everywhere is refused")


# Bracketing of the ngspice runs

@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_both_orders(order):
    found = {16.0: False, 24.0: False, 32.0: True, 46.0: True, 70.0: True, 90.0: False, 120.0: False}
    found = dict(list(found.items())[::order])
    lower, upper = window.bracket(found, "lower"), window.bracket(found, "upper")
    print("lower", lower, "upper", upper)
    assert lower == (24.0, 32.0) and upper == (90.0, 70.0)


def test_bracket_at_the_ends_and_without_a_pass():
    found = {16.0: True, 46.0: True, 120.0: True}
    print(window.bracket(found, "lower"), window.bracket(found, "upper"))
    assert window.bracket(found, "lower") == (None, 16.0) and window.bracket(found, "upper") == (None, 120.0)
    with pytest.raises(WindowError, match="no length passes"):
        window.bracket({16.0: False, 46.0: False}, "lower")


@pytest.mark.parametrize("order", [1, -1])
def test_deciding_bench_in_both_orders(order):
    points = [Point("dc_ih150_150_250", 90.0, 0.452, 0.45, 0.46, ()),
              Point("dc_50_350", 90.0, 0.447, 0.44, 0.45, ("plateau_50_350",)),
              Point("dc_150_250", 90.0, 0.449, 0.44, 0.45, ())][::order]
    print("upper", window.deciding(points, "upper"), "lower", window.deciding(points, "lower"))
    assert window.deciding(points, "upper") == (False, 0.447)
    assert window.deciding([point for point in points if not point.misses], "upper") == (True, 0.449)
    assert window.deciding(points, "lower") == (False, 0.452)


# ngspice outcomes and sweeps

def outcome_of(folder, errors=()):
    run = ngspice.Run("dc_ih150_150_250_46um", "", HOT)
    return ngspice.Outcome(run, Path(folder), "", 1.0, list(errors))


@pytest.fixture(scope="module")
def rows():
    found, _ = sizing.rows()
    return found


def test_judge_reads_a_passing_and_a_missing_sweep(tmp_path, rows):
    good = tmp_path / "good"
    good.mkdir()
    write_sweep(good / "dc.txt", sweep_of(BENCH, v_xdut_e34=np.full(len(BENCH.sweep()), 0.35)))
    point = window.judge(outcome_of(good), BENCH, rows, 46.0)
    print(point)
    assert point.misses == () and point.e34 == pytest.approx(0.35)

    low = tmp_path / "low"
    low.mkdir()
    ix = BENCH.sweep()
    i1 = np.where(ix <= BENCH.il, 0.97 * BENCH.ih, sweep_of(BENCH)["i1"])
    write_sweep(low / "dc.txt", sweep_of(BENCH, i1=i1))
    point = window.judge(outcome_of(low), BENCH, rows, 46.0)
    print(point)
    assert "plateau_ih150_150_250" in point.misses


def test_failed_run_fails(tmp_path, rows):
    write_sweep(tmp_path / "dc.txt", sweep_of(BENCH))
    with pytest.raises(WindowError, match="failed in ngspice"):
        window.judge(outcome_of(tmp_path, ["timestep too small"]), BENCH, rows, 46.0)
    print("a failed run is refused although its dc.txt reads well")


def test_missing_or_garbled_sweep_fails(tmp_path, rows):
    with pytest.raises(WindowError, match="does not exist"):
        window.judge(outcome_of(tmp_path), BENCH, rows, 46.0)
    path = write_sweep(tmp_path / "dc.txt", sweep_of(BENCH))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20] + [lines[20].replace("e", "x", 1)] + lines[21:]) + "\n")
    with pytest.raises(WindowError, match="not a row of numbers"):
        window.judge(outcome_of(tmp_path), BENCH, rows, 46.0)
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(WindowError, match="points"):
        window.judge(outcome_of(tmp_path), BENCH, rows, 46.0)
    print("missing, garbled and short sweeps are refused")


def test_netlist_length(tmp_path):
    text = "* cell\nxholder_reference RT VSS VSS rppd w=1u l=46u\nxholder_compensation SG VSS cap_cmim w=70u l=70u\n"
    changed = window.netlist_at(text, 31.5)
    print(changed.splitlines()[1])
    assert "rppd w=1u l=31.5u" in changed and "cap_cmim w=70u l=70u" in changed
    for wrong in (text.replace("xholder_reference", "xother"), text + text.splitlines()[1] + "\n"):
        with pytest.raises(WindowError, match="lines of the holder's rppd"):
            window.netlist_at(wrong, 31.5)


# The model at one corner

@pytest.fixture(scope="module")
def hot():
    design = design_file.load()
    return window.Window(design, tables_for(design, HOT), HOT.vdd)


@pytest.fixture(scope="module")
def hot_lower(hot):
    edge = hot.lower()
    print("model lower edge at", HOT.label(), edge)
    return edge


def test_model_lower_edge_inside_and_past(hot, hot_lower):
    inside = window.tail_margin(*hot.tail(hot_lower.volts + 0.005)[:2])
    past = window.tail_margin(*hot.tail(hot_lower.volts - 0.005)[:2])
    print("tail margin 5 mV inside", inside, "5 mV past", past)
    assert not hot_lower.bound and inside > 0 > past


def test_model_lower_edge_by_hand(hot, hot_lower):
    # The worst plateau point is a knee, where the diode that is on carries (I_R + S/10 - I_L)/K and its output I_H,
    # so E12 sits VT ln(I_H K / (I_R + S/10 - I_L)) below E34 and must stay at the tail's saturation voltage.
    p = BENCH
    rectified = (p.ir + p.span / 10 - p.il) / design_file.load()["cell"]["ratio"]
    difference = thermal_voltage(HOT.temp) * math.log(p.ih / rectified)

    # The saturation voltage: where the tail, on the gate and beside the diode drain of the edge, is 1% short
    model = hot.model
    gate, drain = model.cascoded_diode("ih_diode", p.ih, hot.vref(hot_lower.volts))
    reference = float(model.mos("ih_tail", gate, drain))
    from scipy.optimize import brentq
    saturation = brentq(lambda v: float(model.mos("ih_tail", gate, v)) - (1 - window.TAIL_TOLERANCE) * reference, 0.01, float(drain))
    hand = saturation + difference
    print(f"i = {rectified * 1e6:g} uA, VBE difference {difference * 1e3:.1f} mV, saturation {saturation:.4f} V, HD {float(drain):.4f} V, "
          f"hand {hand:.4f} V, model {hot_lower.volts:.4f} V")
    assert hand == pytest.approx(hot_lower.volts, abs=HAND_TOLERANCE)


def test_model_loop_edge_inside_and_past():
    design = design_file.load()
    cold = window.Window(design, tables_for(design, COLD), window.UPPER_VDD)
    programming = PROGRAMMINGS["50_350"]
    margin = lambda e34: window.rectifier_margin(*cold.rectifiers(e34, programming))
    edge = window.highest_passing(margin, *window.SEARCH)
    print("loop stack edge of 50_350 at", COLD.label(), edge)
    if edge.bound:
        pytest.fail(f"the loop stack edge lies beyond the searched range: {edge}")
    inside, past = margin(edge.volts - 0.005), margin(edge.volts + 0.005)
    print("margin 5 mV inside", inside, "5 mV past", past)
    assert inside > 0 > past


def test_model_output_edge_inside_and_past():
    design = design_file.load()
    corner = window.CORNERS[4]
    fast = window.Window(design, tables_for(design, corner), window.UPPER_VDD)
    margin = lambda e34: window.saturation_margin(*fast.output(e34))
    edge = window.highest_passing(margin, *window.SEARCH)
    print("output stack edge at", corner.label(), edge)
    if edge.bound:
        pytest.fail(f"the output stack edge lies beyond the searched range: {edge}")
    inside, past = margin(edge.volts - 0.005), margin(edge.volts + 0.005)
    print("margin 5 mV inside", inside, "5 mV past", past)
    assert inside > 0 > past


# The ngspice study on planted runs

def planted_batch(fail=None):
    """A stand-in for ngspice.run_batch: E34 is 8.5 mV an um of rppd, and the plateau misses outside 0.30 to 0.50 V."""
    def run_batch(runs, folder, workers=None):
        assert workers == window.WORKERS
        outcomes = []
        for index, run in enumerate(runs):
            place = Path(folder) / f"{index:04d}_{run.name}"
            place.mkdir(parents=True)
            length = float(re.search(r"rppd w=1u l=([0-9.]+)u", run.files["pwl_cell.spice"]).group(1))
            programming = PROGRAMMINGS[run.name.removeprefix("dc_").rsplit("_", 1)[0]]
            e34 = 0.0085 * length
            ix = programming.sweep()
            level = programming.ih if 0.30 <= e34 <= 0.50 else 0.97 * programming.ih
            i1, i2 = sweep_of(programming)["i1"], sweep_of(programming)["i2"]
            write_sweep(place / "dc.txt", sweep_of(programming, i1=np.minimum(i1, level), i2=np.minimum(i2, level),
                                                   v_xdut_e34=np.full(len(ix), e34)))
            errors = ["timestep too small"] if fail and fail(run, length) else []
            outcomes.append(ngspice.Outcome(run, place, "", 1.0, errors))
        return outcomes
    return run_batch


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "pwl_cell.spice"
    path.write_text(window.netlist_at((window.ROOT / "build" / "netlist" / "pwl_cell.spice").read_text(), 46.0)
                    if (window.ROOT / "build" / "netlist" / "pwl_cell.spice").is_file()
                    else "xholder_reference RT VSS VSS rppd w=1u l=46u\n")
    return path


def test_study_brackets_planted_edges(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(ngspice, "run_batch", planted_batch())
    design = design_file.load()
    found, failures = window.ngspice_edges(design, netlist, tmp_path / "runs", corners=window.CORNERS[:2])
    for key, entry in found.items():
        print(key, entry["lower"], entry["upper"], entry["width"], entry["generator"])
        assert entry["lower"].volts == pytest.approx(0.30, abs=window.BRACKET) and entry["width"]["lower"] <= window.BRACKET
        assert entry["upper"].volts == pytest.approx(0.50, abs=window.BRACKET) and entry["width"]["upper"] <= window.BRACKET
        assert entry["generator"] == pytest.approx((0.391, 0.391))
        assert "plateau_ih150_150_250" in entry["misses"]["lower"]
    assert failures == []

    model = {index: {"lower": Edge(0.33), "output": Edge(0.8, ">"), "loop": Edge(0.62), "generator": (0.37, 0.39)}
             for index in range(2)}
    page = window.document(design, "abc1234", model, (found, failures))
    print(page.splitlines()[0])
    assert page.startswith("<!-- Generated by `python -m rioloop window` at commit abc1234")
    thinnest = 1e3 * min(min(entry["generator"][0] - entry["lower"].volts, entry["upper"].volts - entry["generator"][1])
                         for entry in found.values())
    print(page.splitlines()[-1])
    assert "fits inside the window at every corner" in page and f"thinnest margin is {thinnest:+.0f} mV" in page


def test_study_counts_a_failed_run_as_a_miss(tmp_path, netlist, monkeypatch):
    # The run at 56 um fails, inside the planted window, so the upper edge must fall below it.
    monkeypatch.setattr(ngspice, "run_batch", planted_batch(lambda run, length: length == 56.0 and "50_350" in run.name))
    found, failures = window.ngspice_edges(design_file.load(), netlist, tmp_path / "runs", corners=window.CORNERS[1:2])
    entry = next(iter(found.values()))
    print(entry["upper"], entry["misses"]["upper"], failures)
    assert entry["upper"].volts < 0.0085 * 56.0 and entry["misses"]["upper"] == ("ngspice failed",)
    assert len(failures) == 1 and "timestep too small" in failures[0]


def test_study_refuses_a_failed_run_of_the_present_rppd(tmp_path, netlist, monkeypatch):
    monkeypatch.setattr(ngspice, "run_batch", planted_batch(lambda run, length: length == 46.0))
    with pytest.raises(WindowError, match="present rppd failed"):
        window.ngspice_edges(design_file.load(), netlist, tmp_path / "runs", corners=window.CORNERS[1:2])
    print("a failed run at the present rppd is refused")


def test_study_without_a_netlist_fails(tmp_path):
    with pytest.raises(WindowError, match="does not exist"):
        window.ngspice_edges(design_file.load(), tmp_path / "none.spice", tmp_path / "runs")
    print("a missing netlist is refused")


def test_study_reads_past_a_failed_run_at_the_edge(tmp_path, netlist, monkeypatch):
    # The run at 35 um fails just below the planted lower edge, so E34 outside the edge comes from 34 um.
    monkeypatch.setattr(ngspice, "run_batch", planted_batch(lambda run, length: length == 35.0))
    found, failures = window.ngspice_edges(design_file.load(), netlist, tmp_path / "runs", corners=window.CORNERS[:1])
    entry = next(iter(found.values()))
    print(entry["lower"], entry["width"]["lower"], failures)
    assert entry["width"]["lower"] == pytest.approx(0.0085 * (35.5 - 34.0))
    assert abs(entry["lower"].volts - 0.30) <= entry["width"]["lower"] / 2 and len(failures) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_readable_length_in_both_orders(order):
    found = dict(list({30.0: (False, 0.26), 34.0: (False, 0.29), 35.0: (False, math.nan), 36.0: (True, 0.31),
                       60.0: (True, 0.45), 61.0: (False, math.nan), 70.0: (False, 0.48)}.items())[::order])
    print(window.readable(found, 35.0, "lower"), window.readable(found, 61.0, "upper"))
    assert window.readable(found, 35.0, "lower") == 0.29 and window.readable(found, 61.0, "upper") == 0.48
    assert math.isnan(window.readable({35.0: (False, math.nan)}, 35.0, "lower"))
