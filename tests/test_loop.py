"""E34 holder loop and start-up"""

import math
import subprocess

import numpy as np
import pytest

from rioloop import loop
from rioloop.loop import LoopError

G1, R1, C1, G2, R2, C2, CB = 1e-3, 100e3, 10e-12, 1e-3, 10e3, 1e-12, 0.5e-12

TWO_POLE = f"""two-pole loop broken at a and b
g1 m 0 b 0 {G1}
r1 m 0 {R1}
c1 m 0 {C1}
g2 0 a m 0 {G2}
r2 a 0 {R2}
c2 a 0 {C2}
cb b 0 {CB}
vtest b a dc 0 ac 0
itest 0 b dc 0 ac 0
.control
set wr_singlescale
alter vtest acmag=1
ac dec 40 1k 10g
wrdata voltage.txt v(a) v(b) i(vtest)
alter vtest acmag=0
alter itest acmag=1
ac dec 40 1k 10g
wrdata current.txt v(a) v(b) i(vtest)
.endc
.end
"""


def analytic(frequency):
    s = 2j * np.pi * frequency
    return G1 * G2 * R1 * R2 / ((1 + s * R1 * C1) * (1 + s * R2 * (C2 + CB)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    (folder / "deck.sp").write_text(TWO_POLE)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:]
    frequency, voltage = loop._complex(folder / "voltage.txt")
    _, current = loop._complex(folder / "current.txt")
    return frequency, voltage, current


def test_loop_gain_of_a_known_two_pole_loop(runs):
    frequency, voltage, current = runs
    gain = loop.loop_gain((voltage[0], voltage[1], -voltage[2]), (current[0], current[1], -current[2]))
    error = np.max(np.abs(gain / analytic(frequency) - 1))
    print("largest relative error of T", error)
    assert error < 1e-3


def test_phase_margin_against_the_hand_formula(runs):
    frequency, voltage, current = runs
    gain = loop.loop_gain((voltage[0], voltage[1], -voltage[2]), (current[0], current[1], -current[2]))
    margin, crossing = loop.phase_margin(frequency, gain)

    # the hand formula: |T| = 1 at the crossing, and the margin is 180 degrees less both pole phases
    grid = np.logspace(3, 10, 200001)
    hand_crossing = grid[np.argmin(np.abs(np.abs(analytic(grid)) - 1))]
    hand = 180 - math.degrees(math.atan(2 * math.pi * hand_crossing * R1 * C1) + math.atan(2 * math.pi * hand_crossing * R2 * (C2 + CB)))
    print(f"margin {margin:.2f} at {crossing:.4g} Hz, hand {hand:.2f} at {hand_crossing:.4g} Hz")
    assert margin == pytest.approx(hand, abs=0.5)
    assert crossing == pytest.approx(hand_crossing, rel=0.02)


def test_voltage_injection_alone_reads_the_unloaded_loop(runs):
    # without the current run the load of b on a is missed: -v(a)/v(b) is H, not T
    frequency, voltage, _ = runs
    unloaded = -voltage[0] / voltage[1]
    print("unloaded against loaded at 10 MHz", abs(unloaded[frequency > 1e7][0]), abs(analytic(frequency[frequency > 1e7][0])))
    assert not np.allclose(unloaded, analytic(frequency), rtol=1e-2)


def test_margin_needs_a_crossing():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(LoopError, match="below 1"):
        loop.phase_margin(frequency, np.full(50, 0.5 + 0j))
    with pytest.raises(LoopError, match="stays above 1"):
        loop.phase_margin(frequency, np.full(50, 10 + 0j))
    with pytest.raises(LoopError, match="not negative"):
        loop.phase_margin(frequency, -10 / (1 + 1j * frequency / 1e5))


def test_settle_time_both_directions():
    time = np.linspace(0, 10e-6, 1001)
    rising = 100e-6 * (1 - np.exp(-time / 1e-6))
    falling = 100e-6 * (1 + 0.5 * np.exp(-time / 1e-6))
    # within 1% once exp(-t/tau) < 0.01 and 0.02 of the end value
    print(loop.settle_time(time, rising), loop.settle_time(time, falling))
    assert loop.settle_time(time, rising) == pytest.approx(-1e-6 * math.log(0.01 * (1 - math.exp(-10))), abs=2e-8)
    assert loop.settle_time(time, falling) == pytest.approx(-1e-6 * math.log(0.02 * (1 + 0.5 * math.exp(-10))), abs=2e-8)


def test_settle_time_fails_without_start():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(LoopError, match="did not start"):
        loop.settle_time(time, np.zeros(101))
    with pytest.raises(LoopError, match="still moving"):
        loop.settle_time(time, np.linspace(0, 1e-4, 101) + np.where(np.arange(101) == 100, 5e-5, 0))


def test_break_needs_the_shunt(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pwl_cell VDD VSS IH IL IR IX I1 I2\nxm E34 X VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(LoopError, match="can't be broken"):
        loop.broken_cell(netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(LoopError, match="no subcircuit"):
        loop.broken_cell(netlist)


def test_break_moves_only_the_shunt_gate(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pwl_cell VDD VSS IH IL IR IX I1 I2\nxshunt E34 SG VSS VSS sg13_hv_nmos w=1u l=1u ng=1\n"
                       "xfollower SG VREF E34 VSS sg13_hv_nmos w=1u l=1u ng=1\n.ends\n")
    text, moved = loop.broken_cell(netlist)
    print(text)
    assert moved == 1 and "xshunt E34 SG_BREAK VSS" in text and "xfollower SG VREF E34" in text
