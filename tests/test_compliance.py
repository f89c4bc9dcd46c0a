"""Output compliance measurement"""

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import compliance
from rioloop.blocks.pwl_cell.compliance import ComplianceError

FULL = 100e-6


def knee(edge, step=0.005, top=1.8):
    """A planted output: 100 uA down to the edge, then falling by 10 uA per 0.1 V below it."""
    volts = np.arange(top, -step / 2, -step)
    amps = np.where(volts >= edge, FULL, FULL - (edge - volts) * 1e-4)
    return volts, amps


def test_edge_of_a_planted_knee():
    # 1% of full scale is 1 uA, reached 10 mV below the edge
    volts, amps = knee(0.30)
    found = compliance.lowest_voltage(volts, amps, 1.0, FULL)
    print(found)
    assert found == pytest.approx(0.29, abs=1e-6)


def test_just_inside_and_past_the_tolerance():
    volts = np.array([1.2, 1.0, 0.5, 0.4, 0.3])
    inside = np.array([FULL, FULL, FULL, FULL - 0.99e-6, FULL - 0.99e-6])
    past = np.array([FULL, FULL, FULL, FULL - 1.01e-6, FULL - 1.01e-6])
    assert compliance.lowest_voltage(volts, inside, 1.0, FULL) == pytest.approx(0.3)
    assert 0.4 <= compliance.lowest_voltage(volts, past, 1.0, FULL) < 0.5


def test_sweep_order_does_not_matter():
    volts, amps = knee(0.42)
    down = compliance.lowest_voltage(volts, amps, 1.0, FULL)
    up = compliance.lowest_voltage(volts[::-1], amps[::-1], 1.0, FULL)
    print(down, up)
    assert down == pytest.approx(up)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = dict(list({("ss", "i1"): 0.32, ("tt", "i2"): 0.30, ("ff", "i1"): 0.31}.items())[::order])
    assert compliance.worst(found) == (("ss", "i1"), 0.32)


def test_wrong_inputs_fail():
    volts, amps = knee(0.3)
    with pytest.raises(ComplianceError, match="three or more"):
        compliance.lowest_voltage(volts[:2], amps[:2], 1.0, FULL)
    with pytest.raises(ComplianceError, match="three or more"):
        compliance.lowest_voltage(volts, amps[:-1], 1.0, FULL)
    broken = amps.copy()
    broken[10] = np.nan
    with pytest.raises(ComplianceError, match="not a number"):
        compliance.lowest_voltage(volts, broken, 1.0, FULL)
    with pytest.raises(ComplianceError, match="outside the sweep"):
        compliance.lowest_voltage(volts, amps, 2.5, FULL)
    with pytest.raises(ComplianceError, match="full scale"):
        compliance.lowest_voltage(volts, amps, 1.0, 0.0)
    with pytest.raises(ComplianceError, match="next to the reference"):
        compliance.lowest_voltage(volts, np.where(volts < 1.0, FULL / 2, FULL), 1.0, FULL)
    with pytest.raises(ComplianceError, match="no compliance"):
        compliance.worst({})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ComplianceError, match="does not exist"):
        compliance.measure([], netlist=tmp_path / "absent.spice")
