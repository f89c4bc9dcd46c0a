"""Batch ngspice runner"""

import pytest

from rioloop.blocks.pwl_cell import LIMITS
from rioloop.sim import ngspice
from rioloop.sim.ngspice import Corner, Run, SimulationError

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
    corners = ngspice.corners(LIMITS)
    print(sorted(corners))
    assert corners["ss"].vdd == 1.62 and corners["ff"].temp == 125 and corners["ff"].res == "bcs"


def test_header_picks_mismatch_sections():
    text = ngspice.header(TT, seed=7)
    print(text)
    assert "mos_tt_mismatch" in text and ".option seed=7" in text and "hbt_typ_mismatch" in text


def test_unknown_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.header(TT, kit="nokit")


def test_run_deck_reports_errors(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert ngspice.run_deck(tmp_path / "good", good) == []
    assert "v(b) = 5" in (tmp_path / "good" / "run.log").read_text()
    broken = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    errors = ngspice.run_deck(tmp_path / "broken", broken)
    print(errors)
    assert errors


def test_command_bench_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert ngspice.command_bench("rioloop.test") is None
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
