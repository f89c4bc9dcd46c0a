"""Plain model of equations (11)"""

import numpy as np
import pytest

from rioloop import ROOT
from rioloop.blocks.pwl_cell import cases
from rioloop.blocks.pwl_cell.model import translinear
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, Programming, ProgrammingError, ideal, parse, rectified


def test_paper_cases_by_hand():
    # 150/250: m = 1, so i2 = ix - 150 uA on the ramp
    p = PROGRAMMINGS["150_250"]
    i1, i2 = ideal([0, 175e-6, 200e-6, 300e-6], p)
    print("150_250", i1, i2)
    assert np.allclose(i1, [100e-6, 75e-6, 50e-6, 0], atol=1e-15)
    assert np.allclose(i2, [0, 25e-6, 50e-6, 100e-6], atol=1e-15)

    # 50/350: m = 1/3, so i2 = (ix - 50 uA) / 3
    p = PROGRAMMINGS["50_350"]
    i1, i2 = ideal([110e-6, 350e-6], p)
    print("50_350", i1, i2)
    assert np.allclose(i1, [80e-6, 0], atol=1e-15) and np.allclose(i2, [20e-6, 100e-6], atol=1e-15)


def test_translinear_ratio(programming):
    # inside the range i1 / i2 = i3 / i4 and i1 + i2 = I_H
    ix = np.linspace(programming.il, programming.ir, 12)[1:-1]
    i1, i2 = ideal(ix, programming)
    i3, i4 = rectified(ix, programming, ratio=4)
    print(programming.name, "ratio error", np.max(abs(i1 / i2 - i3 / i4)))
    assert np.allclose(i1 / i2, i3 / i4) and np.allclose(i1 + i2, programming.ih)


def test_sweep_grid(programming):
    sweep = programming.sweep()
    knees = [programming.il - programming.span / 10, programming.ir + programming.span / 10]
    print(programming.name, len(sweep), "points")
    assert len(sweep) == {"150_250": 63, "50_350": 48, "ih50_150_250": 63, "ih150_150_250": 63, "250_300": 98}[programming.name]
    assert len(programming.grid()) == {"150_250": 151, "50_350": 84, "ih50_150_250": 151, "ih150_150_250": 151, "250_300": 326}[programming.name]
    assert all(np.min(abs(sweep - knee)) < 1e-12 for knee in knees)
    assert sweep[0] >= 0 and sweep[-1] == pytest.approx(programming.ir + programming.span / 2)
    assert sweep[0] == programming.grid()[0] and all(np.min(abs(programming.grid() - point)) < 1e-12 for point in sweep)

    # S/50 steps within S/5 of each knee, five times that elsewhere
    steps = np.diff(sweep)
    middle = (sweep[:-1] + sweep[1:]) / 2
    near = (abs(middle - programming.il) < programming.span / 5) | (abs(middle - programming.ir) < programming.span / 5)
    assert np.allclose(steps[near], programming.step)
    assert np.all(steps[~near] <= 5 * programming.step + 1e-12) and np.any(steps[~near] > 4 * programming.step)


@pytest.mark.parametrize("currents,message", [((100e-6, 250e-6, 250e-6), "below I_R"), ((100e-6, 300e-6, 250e-6), "below I_R"),
                                              ((100e-6, -1e-6, 250e-6), "at least 0"), ((0.0, 50e-6, 250e-6), "above 0"),
                                              ((100e-6, float("nan"), 250e-6), "finite")])
def test_wrong_programming(currents, message):
    with pytest.raises(ProgrammingError, match=message):
        Programming("wrong", *currents)


@pytest.mark.parametrize("name,message", [("ih40_150_250", "I_H of 40 uA lies outside"), ("ih150.1_150_250", "I_H of 150.1 uA"),
                                          ("ih49.9_150_250", "I_H of 49.9 uA"), ("49.9_150", "I_L of 49.9 uA"),
                                          ("250.1_350", "I_L of 250.1 uA"), ("100_149.9", "I_R of 149.9 uA"),
                                          ("100_350.1", "I_R of 350.1 uA"), ("130_170", "span I_R - I_L of 40 uA"),
                                          ("200_249.9", "span"), ("250_250", "below I_R"), ("300_250", "below I_R"),
                                          ("ih_150_250", "names no programming"), ("", "names no programming")])
def test_programming_outside_the_ranges(name, message):
    with pytest.raises(ProgrammingError, match=message):
        parse(name)
    print(name, "refused")


@pytest.mark.parametrize("name,currents", [("ih50_50_150", (50e-6, 50e-6, 150e-6)), ("ih150_250_350", (150e-6, 250e-6, 350e-6)),
                                           ("200_250", (100e-6, 200e-6, 250e-6)), ("ih120_100_200", (120e-6, 100e-6, 200e-6)),
                                           ("150_250", (100e-6, 150e-6, 250e-6))])
def test_programming_at_the_ends_of_the_ranges(name, currents):
    programming = parse(name)
    print(name, programming)
    assert (programming.ih, programming.il, programming.ir) == pytest.approx(currents, abs=1e-15)


def test_negative_input():
    with pytest.raises(ProgrammingError):
        ideal([-1e-6], PROGRAMMINGS["150_250"])


def test_cases_document_is_current():
    assert (ROOT / "doc" / "paper_cases.md").read_text() == cases.table()


def test_translinear_with_base_current_by_hand():
    # equal betas of 500: base currents cancel in the ratio, so i1 / i2 = i3 / i4 = 3 and i1 + i2 = I_tail 500 / 501
    i1, i2 = translinear(30e-6, 10e-6, 100e-6, beta=(500, 500, 500, 500))
    print("equal betas", i1, i2)
    assert i1 == pytest.approx(100e-6 * 500 / 501 * 0.75, rel=1e-9)
    assert i2 == pytest.approx(100e-6 * 500 / 501 * 0.25, rel=1e-9)

    # a loop ratio error of 10% with ideal devices: i1 / i2 = 3.3
    i1, i2 = translinear(30e-6, 10e-6, 100e-6, k=1.1)
    assert i1 / i2 == pytest.approx(3.3, rel=1e-9) and i1 + i2 == pytest.approx(100e-6)


def test_translinear_with_unequal_betas_by_hand():
    # beta1 = 400, beta2 = 600, diodes ideal: e alpha1 (i4 - i2/600) = (T - e) alpha2 (i3 - i1/400)
    i1, i2 = translinear(30e-6, 10e-6, 100e-6, beta=(400, 600, np.inf, np.inf))
    alpha1, alpha2 = 400 / 401, 600 / 601
    emitter = i1 / alpha1
    left = i1 * (10e-6 - i2 / 600)
    right = i2 * (30e-6 - i1 / 400)
    print("unequal betas", i1, i2, left / right)
    assert left == pytest.approx(right, rel=1e-9)
    assert i2 == pytest.approx(alpha2 * (100e-6 - emitter), rel=1e-12)


def test_ideal_rejects_a_garbled_input():
    with pytest.raises(ProgrammingError):
        ideal([float("nan")], PROGRAMMINGS["150_250"])
