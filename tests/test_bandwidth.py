"""Bandwidth estimate against the ac bench"""

import math

import pytest

from rioloop.blocks.pwl_cell import bandwidth
from rioloop.blocks.pwl_cell.bandwidth import BandwidthError

# a pole of 10 MHz: tau = 1 / (2 pi 10 MHz) = 15.915 ns
TAU_10MHZ = 1 / (2 * math.pi * 10e6)


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_node_in_both_orders(order):
    constants = dict(list({"NT": TAU_10MHZ, "IX": TAU_10MHZ / 4, "B2": TAU_10MHZ / 8}.items())[::order])
    found = bandwidth.compare(10.0, constants)
    print(order, found)
    assert found["node"] == "NT"
    assert found["pole_mhz"] == pytest.approx(10.0, rel=1e-9)
    # hand sum: 1 / (2 pi tau (1 + 1/4 + 1/8)) = 10 / 1.375 MHz
    assert found["sum_mhz"] == pytest.approx(10.0 / 1.375, rel=1e-9)


def test_just_inside_and_past_the_tolerance():
    inside = bandwidth.compare(10.0 / (1 + bandwidth.TOLERANCE - 0.01), {"NT": TAU_10MHZ})
    past = bandwidth.compare(10.0 / (1 + bandwidth.TOLERANCE + 0.01), {"NT": TAU_10MHZ})
    low = bandwidth.compare(10.0 / (1 - bandwidth.TOLERANCE - 0.01), {"NT": TAU_10MHZ})
    print(inside, past, low)
    assert not inside["miss"] and past["miss"] and low["miss"]


def test_just_inside_the_low_side():
    found = bandwidth.compare(10.0 / (1 - bandwidth.TOLERANCE + 0.01), {"NT": TAU_10MHZ})
    print(found)
    assert found["ratio"] == pytest.approx(1 - bandwidth.TOLERANCE + 0.01)
    assert not found["miss"]


def test_a_factor_of_two_is_caught():
    assert bandwidth.compare(20.0, {"NT": TAU_10MHZ})["miss"]
    assert bandwidth.compare(5.0, {"NT": TAU_10MHZ})["miss"]


def test_wrong_inputs_fail():
    with pytest.raises(BandwidthError, match="positive"):
        bandwidth.compare(float("nan"), {"NT": TAU_10MHZ})
    with pytest.raises(BandwidthError, match="no node"):
        bandwidth.compare(10.0, {})
    with pytest.raises(BandwidthError, match="time constant"):
        bandwidth.compare(10.0, {"NT": -1.0})


def test_values_without_the_row_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvce_150_250,ff temp=125 vdd=1.98,1.31,V,layout\n")
    with pytest.raises(BandwidthError, match="no value of the bandwidth row"):
        bandwidth.document(path, "abc1234")
    with pytest.raises(ValueError, match="does not exist"):
        bandwidth.document(tmp_path / "absent.csv", "abc1234")
