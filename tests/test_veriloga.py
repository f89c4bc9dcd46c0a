"""Verilog-A model"""

import re
import subprocess

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import PINS, veriloga
from rioloop.blocks.pwl_cell.programming import IB, PROGRAMMINGS, ideal

PARAMETERS = {"alpha": 0.99, "gain_a": 1.0, "gain_b": 1.0, "offset_r": 0.0, "offset_l": 0.0, "offset_r_tc": 0.0,
              "offset_l_tc": 0.0, "knee": 1e-7, "knee_power": 0.0, "early": 189.0, "base": 0.0, "base_power": 0.0,
              "v_bias": 0.7, "r_bias": 3300.0}
# a base-current loss that grows with temperature and breakpoints that drift apart, which the compiled model must
# apply as the twin does
LOSSY = PARAMETERS | {"knee": 4e-7, "knee_power": 6.0, "base": 1e-6, "base_power": 1.5, "offset_r_tc": 5e-5,
                      "offset_l_tc": -8e-5}


def test_twin_follows_equations_11_far_from_the_knees(programming):
    ix = np.array([0.0, (programming.il + programming.ir) / 2, programming.stop])
    i1, i2 = veriloga.currents(ix, programming, PARAMETERS, 2)
    scale = 0.99 * programming.ih * (1 + veriloga.PIN_V / 189)
    print(programming.name, i1 / scale, i2 / scale)
    assert i1 / scale == pytest.approx([1, 0.5, 0], abs=1e-6) and i2 / scale == pytest.approx([0, 0.5, 1], abs=1e-6)


def test_breakpoint_drift_against_a_hand_calculation():
    # at 125 C I_L moves by 1e-4 / K over 98 K to 151.47 uA, so i2 = (200 - 151.47) / (250 - 151.47) of the plateau
    programming = PROGRAMMINGS["150_250"]
    parameters = PARAMETERS | {"offset_l_tc": 1e-4}
    i1, i2 = veriloga.currents(np.array([200e-6]), programming, parameters, 2, 125.0)
    scale = 0.99 * programming.ih * (1 + veriloga.PIN_V / 189)
    left = 150e-6 * (1 + 1e-4 * 98)
    print(i2[0] / scale, (200e-6 - left) / (250e-6 - left))
    assert i2[0] / scale == pytest.approx((200e-6 - left) / (250e-6 - left), abs=1e-6)
    assert (i1[0] + i2[0]) / scale == pytest.approx(1, abs=1e-9)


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
iib vdd ib {IB * 1e6:g}u
iih vdd ih 100u
iil vdd il 150u
iir vdd ir 250u
iix ix 0 180u
v1 vdd i1 {1.8 - veriloga.PIN_V}
v2 vdd i2 {1.8 - veriloga.PIN_V}
nmodel vdd 0 ib ih il ir ix i1 i2 pwl_cell_model
.model pwl_cell_model pwl_cell_va
.temp {temp:g}
.control
op
print i(v1) i(v2) v(ib)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {compiled}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()
              if line.strip().startswith(("i(v", "v(ib"))}
    i1, i2 = veriloga.currents(np.array([180e-6]), programming, parameters, 2, temp)
    print("ngspice", values, "twin", i1, i2)
    assert values["v(ib)"] == pytest.approx(parameters["v_bias"] + parameters["r_bias"] * IB, rel=1e-6)
    # the outputs also carry g_out V of 1 nS at the pin
    assert values["i(v1)"] == pytest.approx(i1[0] + 1e-9 * veriloga.PIN_V, rel=1e-4)
    assert values["i(v2)"] == pytest.approx(i2[0] + 1e-9 * veriloga.PIN_V, rel=1e-4)


def test_model_ports_follow_the_cell(tmp_path):
    source = veriloga.render({"cell": {"ratio": 2}}, PARAMETERS, tmp_path / "pwl_cell.va").read_text()
    module = re.search(r"(?m)^module pwl_cell_va\(([^)]*)\);", source).group(1)
    print(module)
    print(veriloga.WRAPPER)
    assert [port.strip() for port in module.split(",")] == list(PINS)
    assert veriloga.WRAPPER.splitlines()[:2] == [f".subckt pwl_cell {' '.join(PINS)}", f"nmodel {' '.join(PINS)} pwl_cell_model"]


class SquareLaw:
    """A stand-in for CellModel whose ib_diode is a square-law device, I = k (V - vt)^2, of known tangent."""

    def __init__(self, k=1e-4, vt=0.5, vdd=1.8):
        self.k, self.vt, self.vdd = k, vt, vdd

    def mos(self, name, vgs, vds):
        assert name == "ib_diode"
        return self.k * np.maximum(np.asarray(vgs) - self.vt, 0) ** 2

    def diode_voltage(self, name, current):
        assert name == "ib_diode"
        # end at VDD where no voltage gives the current, as the bisection of CellModel does
        return np.minimum(np.array([self.vt + np.sqrt(current / np.float64(self.k))]), self.vdd)


def test_bias_pin_against_a_square_law():
    # at 37.5 uA with k = 100 uA/V2 the overdrive is 0.6124 V and the conductance 2 sqrt(k I) = 122.5 uS
    found = veriloga.bias_pin(SquareLaw())
    overdrive, conductance = np.sqrt(IB / 1e-4), 2 * np.sqrt(1e-4 * IB)
    print(found, overdrive, 1 / conductance)
    assert found["r_bias"] == pytest.approx(1 / conductance, rel=1e-6)
    assert found["v_bias"] + found["r_bias"] * IB == pytest.approx(0.5 + overdrive, rel=1e-9)


@pytest.mark.parametrize("model, label", [(SquareLaw(vt=2.0), "above VDD"), (SquareLaw(k=0.0), "no current"),
                                          (SquareLaw(vt=np.nan), "not a number")])
def test_bias_pin_without_an_operating_point_fails(model, label):
    with np.errstate(divide="ignore", invalid="ignore"):
        with pytest.raises(veriloga.ModelError, match="no usable operating point") as caught:
            veriloga.bias_pin(model)
    print(label, "-", caught.value)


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


def entry(programming, i1, i2, corner="tt"):
    return {"corner": corner, "programming": programming.name, "ih_ua": round(programming.ih * 1e6, 6), "i1_pct": i1,
            "i2_pct": i2, "at_ua": 150.0, "miss": max(i1, i2) > veriloga.LIMIT_PCT}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_height_in_both_orders(order):
    low, middle, high = (PROGRAMMINGS[name] for name in ("ih50_150_250", "150_250", "ih150_150_250"))
    found = [entry(low, 0.2, 0.4, "tt"), entry(low, 0.5, 0.3, "ss"), entry(middle, 0.3, 0.1, "tt"),
             entry(PROGRAMMINGS["50_350"], 0.1, 0.6, "ff"), entry(high, 0.7, 0.2, "ff"), entry(high, 0.1, 0.65, "ss")][::order]
    worst = veriloga.worst_by_height(found)
    print({height: (value["corner"], value["programming"]) for height, value in worst.items()})
    assert list(worst) == [50, 100, 150]
    assert (worst[50]["corner"], worst[100]["programming"], worst[150]["corner"]) == ("ss", "50_350", "ff")


def test_worst_by_height_of_nothing_fails():
    with pytest.raises(veriloga.ModelError, match="no comparison"):
        veriloga.worst_by_height([])


def test_difference_names_the_height():
    programming = PROGRAMMINGS["ih50_150_250"]
    found = veriloga.sweep_difference(*sweeps(programming, 0.4, 0.2), "ss", programming)
    print(found)
    assert found["ih_ua"] == 50 and found["i1_pct"] == pytest.approx(0.4, abs=1e-9)
