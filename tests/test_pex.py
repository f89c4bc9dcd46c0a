"""Extracted against schematic slope"""

import math

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import pex
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS

from conftest import sweep_of


def scaled(programming, factor1=1.0, factor2=1.0):
    ix = programming.sweep()
    i1 = np.clip(-factor1 * programming.slope * (ix - programming.ir), 0, programming.ih)
    i2 = np.clip(factor2 * programming.slope * (ix - programming.il), 0, programming.ih)
    return sweep_of(programming, i1=i1, i2=i2)


def ideal_sweeps():
    return {name: sweep_of(programming) for name, programming in PROGRAMMINGS.items()}


def test_equal_netlists_read_zero():
    assert pex.slope_delta(ideal_sweeps(), ideal_sweeps()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first,second", [(1.02, 1.01), (1.01, 1.02)])
def test_worst_of_both_outputs_in_both_orders(first, second):
    extracted = ideal_sweeps() | {"50_350": scaled(PROGRAMMINGS["50_350"], first, second)}
    delta = pex.slope_delta(extracted, ideal_sweeps())
    print(first, second, delta)
    assert delta == pytest.approx(2.0, abs=1e-6)


def test_hand_calculation_against_a_bent_schematic():
    # schematic slope 0.98 m, extracted 1.0 m: 1 / 0.98 - 1 = 2.0408%
    schematic = ideal_sweeps() | {"150_250": scaled(PROGRAMMINGS["150_250"], 0.98, 0.98)}
    delta = pex.slope_delta(ideal_sweeps(), schematic)
    print("delta", delta)
    assert delta == pytest.approx((1 / 0.98 - 1) * 100, abs=1e-6)


def test_extracted_slope_below_the_schematic():
    # extracted slope 0.98 m against the schematic's 1.0 m: abs(0.98 - 1) = 2%
    extracted = ideal_sweeps() | {"150_250": scaled(PROGRAMMINGS["150_250"], 1.0, 0.98)}
    delta = pex.slope_delta(extracted, ideal_sweeps())
    print("delta", delta)
    assert delta == pytest.approx(2.0, abs=1e-6)


def test_nan_slope_fails(monkeypatch):
    extracted = ideal_sweeps()
    ramps = pex.measure.ramps

    def nan_slope(sweep, programming):
        found = ramps(sweep, programming)
        return found | {"i2": (math.nan, found["i2"][1])} if sweep is extracted["50_350"] else found

    monkeypatch.setattr(pex.measure, "ramps", nan_slope)
    with pytest.raises(pex.PexError, match="no finite ratio") as caught:
        pex.slope_delta(extracted, ideal_sweeps())
    print(caught.value)


def test_missing_programming_fails():
    with pytest.raises(pex.PexError, match="50_350"):
        pex.slope_delta({"150_250": ideal_sweeps()["150_250"]}, ideal_sweeps())


def test_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert pex.main([]) == 2
    print(capsys.readouterr().err)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    with pytest.raises(pex.PexError, match="does not exist"):
        pex.run(tmp_path, header, tmp_path / "absent.spice")


def test_ramp_sweep_holds_both_ramps_and_the_measure_points():
    for programming in PROGRAMMINGS.values():
        points = programming.ramp_sweep()
        print(f"pex: {programming.name}, {len(points)} ramp points of {len(programming.sweep())}")
        span, step = programming.span, programming.step
        assert points[0] == pytest.approx(programming.il - span / 10, abs=step * 1e-6)
        assert points[-1] == pytest.approx(programming.ir + span / 10, abs=step * 1e-6)
        assert set(np.round(points, 12)) <= set(np.round(programming.sweep(), 12))
        for knee in (programming.il, programming.ir):
            assert np.isclose(points, knee, rtol=0, atol=step * 1e-6).any()

        # Every point between 10 and 90 percent of I_H of the whole sweep is kept
        ix = programming.sweep()
        inner = ix[(ix > programming.il) & (ix < programming.ir)]
        assert set(np.round(inner, 12)) <= set(np.round(points, 12))


def test_ramp_sweep_reads_the_same_slope_as_the_whole_sweep():
    programming = PROGRAMMINGS["50_350"]
    whole = scaled(programming, 1.01, 0.98)
    chosen = np.isin(np.round(whole["ix"], 12), np.round(programming.ramp_sweep(), 12))
    part = {key: value[chosen] for key, value in whole.items()}
    full_ramps, part_ramps = pex.measure.ramps(whole, programming), pex.measure.ramps(part, programming)
    for output in ("i1", "i2"):
        assert part_ramps[output][0] == pytest.approx(full_ramps[output][0], rel=1e-9)
    assert full_ramps["i1"][0] == pytest.approx(-1.01 * programming.slope, rel=1e-6)
