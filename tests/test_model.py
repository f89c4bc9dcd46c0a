"""Plain model of equations (11)"""

import numpy as np
import pytest

from rioloop import ROOT, cases
from rioloop.model import PROGRAMMINGS, Programming, ProgrammingError, ideal, rectified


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
    assert len(sweep) == {"150_250": 151, "50_350": 84}[programming.name]
    assert all(np.min(abs(sweep - knee)) < 1e-12 for knee in knees)
    assert sweep[0] >= 0 and sweep[-1] == pytest.approx(programming.ir + programming.span / 2)


@pytest.mark.parametrize("currents,message", [((100e-6, 250e-6, 250e-6), "below I_R"), ((100e-6, 300e-6, 250e-6), "below I_R"),
                                              ((100e-6, -1e-6, 250e-6), "at least 0"), ((0.0, 50e-6, 250e-6), "above 0"),
                                              ((100e-6, float("nan"), 250e-6), "finite")])
def test_wrong_programming(currents, message):
    with pytest.raises(ProgrammingError, match=message):
        Programming("wrong", *currents)


def test_negative_input():
    with pytest.raises(ProgrammingError):
        ideal([-1e-6], PROGRAMMINGS["150_250"])


def test_cases_document_is_current():
    assert (ROOT / "doc" / "paper_cases.md").read_text() == cases.table()
