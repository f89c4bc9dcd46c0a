"""Verilog-A model"""

import subprocess

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import veriloga
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, ideal

PARAMETERS = {"alpha": 0.99, "gain_a": 1.0, "gain_b": 1.0, "offset_r": 0.0, "offset_l": 0.0, "knee": 1e-7, "knee_power": 0.0, "early": 189.0,
              "base": 0.0, "base_power": 0.0}
# a base-current loss that grows with temperature, which the compiled model must apply as the twin does
LOSSY = PARAMETERS | {"knee": 4e-7, "knee_power": 6.0, "base": 1e-6, "base_power": 1.5}


def test_twin_follows_equations_11_far_from_the_knees(programming):
    ix = np.array([0.0, (programming.il + programming.ir) / 2, programming.stop])
    i1, i2 = veriloga.currents(ix, programming, PARAMETERS, 2)
    scale = 0.99 * programming.ih * (1 + veriloga.PIN_V / 189)
    print(programming.name, i1 / scale, i2 / scale)
    assert i1 / scale == pytest.approx([1, 0.5, 0], abs=1e-6) and i2 / scale == pytest.approx([0, 0.5, 1], abs=1e-6)


def test_base_loss_against_a_hand_calculation():
    # below I_L of 150/250 only i3 = (250 - 100) / 2 uA = 75 uA flows, so the loss is 1 uA / 75 uA at 27 C
    programming = PROGRAMMINGS["150_250"]
    i1, i2 = veriloga.currents(np.array([100e-6]), programming, LOSSY, 2)
    expected = 0.99 * programming.ih * (1 - 1 / 75) * (1 + veriloga.PIN_V / 189)
    print(i1[0], expected)
    assert i1[0] == pytest.approx(expected, rel=1e-6) and abs(i2[0]) < 1e-12


@pytest.mark.parametrize("parameters, temp", [(PARAMETERS, 27.0), (LOSSY, 125.0), (LOSSY, -40.0)])
def test_compiled_model_against_the_twin(tmp_path, parameters, temp):
    design = {"cell": {"ratio": 2}}
    source = veriloga.render(design, parameters, tmp_path / "pwl_cell.va")
    compiled = veriloga.compile_model(source, tmp_path / "pwl_cell.osdi")
    programming = PROGRAMMINGS["150_250"]
    deck = f"""va check
vdd vdd 0 1.8
iih vdd ih 100u
iil vdd il 150u
iir vdd ir 250u
iix ix 0 180u
v1 vdd i1 {1.8 - veriloga.PIN_V}
v2 vdd i2 {1.8 - veriloga.PIN_V}
nmodel vdd 0 ih il ir ix i1 i2 pwl_cell_model
.model pwl_cell_model pwl_cell_va
.temp {temp:g}
.control
op
print i(v1) i(v2)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {compiled}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("i(v")}
    i1, i2 = veriloga.currents(np.array([180e-6]), programming, parameters, 2, temp)
    print("ngspice", values, "twin", i1, i2)
    # the outputs also carry g_out V of 1 nS at the pin
    assert values["i(v1)"] == pytest.approx(i1[0] + 1e-9 * veriloga.PIN_V, rel=1e-4)
    assert values["i(v2)"] == pytest.approx(i2[0] + 1e-9 * veriloga.PIN_V, rel=1e-4)


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(veriloga.ModelError, match="openvaf failed"):
        veriloga.compile_model(broken, tmp_path / "broken.osdi")


def sweeps(programming, error1=0.0, error2=0.0):
    """Transistor-level sweeps of the ideal cell, and behavioural ones off by % of I_H in i1 at point 10 and in i2 at point 30."""
    ix = programming.sweep()
    transistor = np.column_stack([ix, *ideal(ix, programming)])
    behavioural = transistor.copy()
    behavioural[10, 1] += error1 / 100 * programming.ih
    behavioural[30, 2] -= error2 / 100 * programming.ih
    return transistor, behavioural


@pytest.mark.parametrize("error, missed", [(0.99, False), (1.01, True)])
def test_difference_just_inside_and_past_one_percent(error, missed):
    programming = PROGRAMMINGS["150_250"]
    for first, second in ((error, 0.0), (0.0, error)):
        found = veriloga.sweep_difference(*sweeps(programming, first, second), "tt", programming)
        print(first, second, found)
        assert max(found["i1_pct"], found["i2_pct"]) == pytest.approx(error, abs=1e-9)
        assert found["miss"] is missed


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_unequal_errors_of_i1_and_i2_in_both_orders(first, second):
    programming = PROGRAMMINGS["50_350"]
    found = veriloga.sweep_difference(*sweeps(programming, first, second), "ff", programming)
    print(first, second, found)
    assert found["i1_pct"] == pytest.approx(first, abs=1e-9) and found["i2_pct"] == pytest.approx(second, abs=1e-9)
    assert found["at_ua"] == pytest.approx(programming.sweep()[10 if first > second else 30] * 1e6)
    assert (found["corner"], found["programming"], found["miss"]) == ("ff", "50_350", False)


def test_sweeps_that_do_not_line_up_fail():
    programming = PROGRAMMINGS["150_250"]
    transistor, behavioural = sweeps(programming)
    wide = np.column_stack([transistor, transistor[:, 1]])
    for label, first, second in (("one point short", transistor, behavioural[:-1]), ("one point short", transistor[:-1], behavioural),
                                 ("a fourth column", transistor, wide), ("a fourth column in both", wide, wide)):
        with pytest.raises(veriloga.ModelError, match="do not line up") as caught:
            veriloga.sweep_difference(first, second, "ss", programming)
        print(label, "-", caught.value)


def test_sweeps_at_other_ix_points_fail():
    programming = PROGRAMMINGS["150_250"]
    transistor, behavioural = sweeps(programming)
    behavioural[:, 0] += programming.step / 2
    with pytest.raises(veriloga.ModelError, match="do not line up"):
        print(veriloga.sweep_difference(transistor, behavioural, "tt", programming))


def test_nan_in_a_sweep_fails():
    programming = PROGRAMMINGS["150_250"]
    transistor, behavioural = sweeps(programming)
    behavioural[20, 1] = np.nan
    with pytest.raises(veriloga.ModelError, match="not finite"):
        print(veriloga.sweep_difference(transistor, behavioural, "tt", programming))
