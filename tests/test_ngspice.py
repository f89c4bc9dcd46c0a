"""Batch ngspice runner"""

import pytest

from rioloop import ngspice
from rioloop.ngspice import Corner, Run, SimulationError

TT = Corner("tt", "tt", 1.8, 27)

DIVIDER = """vdd vdd 0 {vdd}
r1 vdd mid 1k
r2 mid 0 1k
.param vdd=1.0
.control
op
print v(mid)
.endc"""


def test_corner_supply_reaches_the_deck(tmp_path):
    # the deck's own default of 1 V must not win over the corner's supply
    outcomes = ngspice.run_batch([Run("divider", DIVIDER, TT), Run("divider", DIVIDER, TT.at(vdd=1.62))], tmp_path, workers=2)
    values = [float(outcome.log.split("v(mid) = ")[1].split()[0]) for outcome in outcomes]
    print("divider midpoints", values)
    assert all(outcome.ok for outcome in outcomes)
    assert values == pytest.approx([0.9, 0.81])


def test_broken_deck_is_a_failure(tmp_path):
    outcome = ngspice.run_batch([Run("broken", "r1 a 0 1k\nx1 a b missing_subcircuit\n.control\nop\n.endc", TT)], tmp_path, workers=1)[0]
    print("errors", outcome.errors)
    assert not outcome.ok and outcome.errors


def test_corners_of_the_specification():
    corners = ngspice.corners()
    print(sorted(corners))
    assert corners["ss"].vdd == 1.62 and corners["ff"].temp == 125 and corners["ff"].res == "bcs"


def test_header_picks_mismatch_sections():
    text = ngspice.header(TT, seed=7)
    print(text)
    assert "mos_tt_mismatch" in text and ".option seed=7" in text and "hbt_typ_mismatch" in text


def test_unknown_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.header(TT, kit="nokit")
