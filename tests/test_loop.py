"""E34 holder loop and start-up"""

import math
import subprocess

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import loop
from rioloop.blocks.pwl_cell.loop import LoopError
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS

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
    # Voltage injection alone takes the driving side's output impedance Z as zero. The current run of such a driver
    # holds a and b at 0 V and sends the whole 1 A from b to a, and the reading is then -v(a)/v(b) = H + Z Y.
    frequency, voltage, _ = runs
    ideal_driver = (np.zeros_like(frequency), np.zeros_like(frequency), -np.ones_like(frequency))
    unloaded = loop.loop_gain((voltage[0], voltage[1], -voltage[2]), ideal_driver)
    s = 2j * np.pi * frequency
    hand = G1 * G2 * R1 * R2 / ((1 + s * R1 * C1) * (1 + s * R2 * C2)) + R2 / (1 + s * R2 * C2) * s * CB
    at = np.argmax(frequency > 1e7)
    print("unloaded, its hand value and the loop gain at 10 MHz", abs(unloaded[at]), abs(hand[at]), abs(analytic(frequency[at])))
    assert np.allclose(unloaded, hand, rtol=1e-3)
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


def test_settle_time_at_the_end_of_its_window():
    # a start that settles after nine tenths of the 20 us transient, at 18 us, is taken as still moving
    time = 5e-9 * np.arange(4001)
    for index in (3599, 3601):
        total = np.where(np.arange(4001) < index, 0, 100e-6)
        if time[index] < 18e-6:
            print("settles at", loop.settle_time(time, total))
            assert loop.settle_time(time, total) == pytest.approx(time[index], abs=1e-15)
        else:
            with pytest.raises(LoopError, match="still moving"):
                loop.settle_time(time, total)
            print("still moving at", time[index])


# the whole bench on wrdata files written by a stand-in for ngspice

SHUNT_CELL = (".subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2\nxshunt E34 SG VSS VSS sg13_hv_nmos w=1u l=1u ng=1\n"
              "xfollower SG VREF E34 VSS sg13_hv_nmos w=1u l=1u ng=1\nxq1_0 C1 B1 E12 VSS npn13G2\n.ends\n")
FREQUENCY = np.logspace(3, 10, 281)


def two_pole(second_pole):
    return 100 / ((1 + 1j * FREQUENCY / 1e5) * (1 + 1j * FREQUENCY / second_pole))


def bench_files(second_poles, starts_us, garbled=False, peaks=(1.1, 1.2, 1.3)):
    """A stand-in for loop._ngspice that writes the AC runs of the given loops, starts in the given times and
    turn-ons with the given highest VCE."""
    poles, starts, heights = iter(second_poles), iter(starts_us), iter(peaks)

    def run(place, deck, fallback=None):
        assert "klu" in deck and fallback is not None and "klu" not in fallback
        place.mkdir(parents=True)
        if "ac dec" in deck:
            # write v(sg), v(sgb) and i(vtest) of a driving side of zero output impedance into a 1 mS load
            gain = two_pole(next(poles))
            runs = {"voltage.txt": [-gain / (1 + gain), 1 / (1 + gain), -1e-3 / (1 + gain)],
                    "current.txt": [0 * gain, 0 * gain, np.ones_like(gain)]}
            for name, columns in runs.items():
                table = np.column_stack([FREQUENCY] + [part for value in columns for part in (value.real, value.imag)])
                np.savetxt(place / name, table)
            if garbled:
                lines = (place / "voltage.txt").read_text().splitlines()
                words = lines[100].split()
                lines[100] = " ".join(words[:3] + ["garbled"] + words[4:])
                (place / "voltage.txt").write_text("\n".join(lines) + "\n")
        elif "turn_on.txt" in deck:
            turn_on_file(place / "turn_on.txt", [(next(heights), 60.0)])
        else:
            time = 5e-9 * np.arange(4001)
            half = np.where(np.arange(4001) < round(next(starts) * 1e-6 / 5e-9), 0, 50e-6)
            np.savetxt(place / "start.txt", np.column_stack([time, half, half]))

    return run


@pytest.mark.parametrize("second_poles,starts_us,peaks", [((10e6, 20e6, 40e6, 80e6, 160e6, 320e6), (0.4, 0.2, 0.3), (1.45, 1.2, 1.3)),
                                                          ((320e6, 160e6, 80e6, 40e6, 20e6, 10e6), (0.2, 0.3, 0.4), (1.2, 1.3, 1.45))])
def test_worst_margin_slowest_start_and_highest_vce_in_both_orders(tmp_path, monkeypatch, second_poles, starts_us, peaks):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cell.spice").write_text(SHUNT_CELL)
    monkeypatch.setattr(loop, "_ngspice", bench_files(second_poles, starts_us, peaks=peaks))
    margin, start, vce = loop.measure(tmp_path / "runs", tmp_path / "header.sp", tmp_path / "cell.spice", 1.8)
    lowest, _ = loop.phase_margin(FREQUENCY, two_pole(10e6))
    print("worst margin", margin, "of the 10 MHz pole", lowest, "slowest start", start, "highest VCE", vce)
    assert margin == pytest.approx(lowest, abs=1e-9) and start == pytest.approx(0.4, abs=1e-9)
    assert vce == pytest.approx(1.45, abs=1e-12)


def test_garbled_wrdata_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cell.spice").write_text(SHUNT_CELL)
    monkeypatch.setattr(loop, "_ngspice", bench_files((10e6, 20e6, 40e6, 80e6), (0.2, 0.4), garbled=True))
    for key, value in (("DIR", tmp_path / "runs"), ("HEADER", tmp_path / "header.sp"), ("NETLIST", tmp_path / "cell.spice"),
                       ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    assert loop.main([]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "garbled" in printed.err and "voltage.txt can't be read" in printed.err
    assert "e34_phase_margin_deg" not in printed.out


def test_break_needs_the_shunt(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2\nxm E34 X VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(LoopError, match="can't be broken"):
        loop.broken_cell(netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(LoopError, match="no subcircuit"):
        loop.broken_cell(netlist)


def test_break_moves_only_the_shunt_gate(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2\nxshunt E34 SG VSS VSS sg13_hv_nmos w=1u l=1u ng=1\n"
                       "xfollower SG VREF E34 VSS sg13_hv_nmos w=1u l=1u ng=1\n.ends\n")
    text, moved = loop.broken_cell(netlist)
    print(text)
    assert moved == 1 and "xshunt E34 SG_BREAK VSS" in text and "xfollower SG VREF E34" in text


@pytest.mark.parametrize("failures,expected", [(1, "default"), (0, "klu"), (2, None)])
def test_default_solver_stands_in_where_klu_fails(tmp_path, monkeypatch, capsys, failures, expected):
    # the first run fails as often as given; a run that fails on KLU is run again on the default solver
    ran = []

    def run_deck(folder, deck):
        ran.append("klu" if "klu" in deck else "default")
        return ["timestep too small"] if len(ran) <= failures else []

    monkeypatch.setattr(loop.ngspice, "run_deck", run_deck)
    p = PROGRAMMINGS["150_250"]
    decks = [loop._bench("* header", SHUNT_CELL, p, 0.0, 1.8, "ac", solver) for solver in ("klu", "default")]
    assert ".options rshunt=1e9 klu" in decks[0] and ".options rshunt=1e12" in decks[1] and "klu" not in decks[1]
    if expected is None:
        with pytest.raises(loop.LoopError, match="timestep too small"):
            loop._ngspice(tmp_path, *decks)
    else:
        loop._ngspice(tmp_path, *decks)
    print(ran, capsys.readouterr().out)
    assert ran == (["klu", "default"] if failures else ["klu"])
    with pytest.raises(loop.LoopError, match="no solver"):
        loop._bench("* header", SHUNT_CELL, p, 0.0, 1.8, "ac", "nosolver")


# HBT VCE while the currents turn on with the supply up

PORTS = ".subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2\n"


def test_hbt_probes_of_an_extracted_netlist(tmp_path):
    # inner nets are probed inside xdut, pins on the bench's nodes, and ground as 0
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PORTS + "xq1_0 C1__1 B1__1 E12__1 VSS npn13G2\nxq1_1 C1__1 B1__2\n+ E12__1 VSS npn13G2\n"
                       "xq3_0 B1 B1 E34 VSS npn13G2\nxq9 IR B9 VSS VSS npn13G2\n"
                       "xm1 C1__1 VDD I1 VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    pairs = loop.hbt_probes(netlist)
    print(pairs)
    assert pairs == [("v(ir)", "0"), ("v(xdut.B1)", "v(xdut.E34)"), ("v(xdut.C1__1)", "v(xdut.E12__1)")]


def test_hbt_probes_fail_without_hbts(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PORTS + "xm1 A VDD B VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(LoopError, match="holds no npn13G2"):
        loop.hbt_probes(netlist)
    netlist.write_text(PORTS + "xq1_0 C1 npn13G2\n.ends\n")
    with pytest.raises(LoopError, match="no collector"):
        loop.hbt_probes(netlist)
    netlist.write_text(".subckt pwl_cell VDD VSS\nxq1_0 C1 B1 E12 VSS npn13G2\n.ends\n")
    with pytest.raises(LoopError, match="2 ports"):
        loop.hbt_probes(netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(LoopError, match="no subcircuit"):
        loop.hbt_probes(netlist)


def turn_on_file(path, peaks, settled=True):
    """A turn-on record: the highest VCE with a pulse of each given height after the step, and outputs that
    settle at 0.3 us or keep moving."""
    time = 1e-9 * np.arange(0, 1061, 2.0)
    vce = np.full_like(time, 0.9)
    vce[time < loop.STEP_DELAY_NS * 1e-9] = 1.7
    for index, (height, at_ns) in enumerate(peaks):
        vce[np.argmin(np.abs(time - (loop.STEP_DELAY_NS + at_ns) * 1e-9))] = height
    output = np.where(time > 0.35e-6, 50e-6, 10e-6) if settled else 50e-6 * time / time[-1]
    np.savetxt(path, np.column_stack([time, vce, output, output]))
    return path


@pytest.mark.parametrize("peaks,expected", [(((1.2, 40.0), (1.5001, 300.0)), (1.5001, 300.0)),
                                            (((1.5001, 40.0), (1.2, 300.0)), (1.5001, 40.0))])
def test_turn_on_peak_is_the_highest_after_the_step(tmp_path, peaks, expected):
    # the rest state before the step reads 1.7 V and is left out; a peak just past 1.5 V is read as it is
    peak, after = loop.turn_on_peak(turn_on_file(tmp_path / "turn_on.txt", peaks))
    print(peak, after)
    assert peak == pytest.approx(expected[0], abs=1e-12) and after == pytest.approx(expected[1], abs=1e-6)


def test_turn_on_peak_fails_on_bad_records(tmp_path):
    with pytest.raises(LoopError, match="can't be read"):
        loop.turn_on_peak(tmp_path / "missing.txt")
    path = turn_on_file(tmp_path / "turn_on.txt", [(1.2, 40.0)])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="can't be read"):
        loop.turn_on_peak(path)
    path.write_text(path.read_text().replace("garbled", "nan"))
    with pytest.raises(LoopError, match="not a number"):
        loop.turn_on_peak(path)
    np.savetxt(path, np.ones((20, 3)))
    with pytest.raises(LoopError, match="highest VCE and both outputs"):
        loop.turn_on_peak(path)
    with pytest.raises(LoopError, match="still moving"):
        loop.turn_on_peak(turn_on_file(tmp_path / "moving.txt", [(1.2, 40.0)], settled=False))


# Stand-ins for the kit's devices: a 10 kohm load, and HBTs that draw nothing, so that the node voltages are those
# of the resistors in the cell below
STAND_IN_MODELS = """.subckt npn13G2 c b e s
rleak c e 1e12
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rload d s 10k
.ends
"""

# The first HBT's VCE is V(IR) and the second's V(IL), each pin's current into its resistor, and both are probed
# inside the cell
RESISTOR_CELL = """.subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2
rir IR VSS {right}
ril IL VSS {left}
rib IB VSS 1k
rih IH VSS 1k
rix VDD IX 1k
ri1 I1 VSS 10k
ri2 I2 VSS 10k
rb1 B1 VSS 1k
rb2 B2 VSS 1k
rc1 IR C1 1m
rc2 IL C2 1m
xq1_0 C1 B1 VSS VSS npn13G2
xq2_0 C2 B2 VSS VSS npn13G2
.ends
"""


@pytest.mark.parametrize("right,left", [(2e3, 1e3), (1e3, 3e3)])
def test_turn_on_bench_against_the_resistor_drops(tmp_path, right, left):
    # each pin settles at (I + VDD / R_source) (R || R_source), and the highest VCE is the larger of the two
    cell = RESISTOR_CELL.format(right=right, left=left)
    (tmp_path / "cell.spice").write_text(cell)
    pairs = loop.hbt_probes(tmp_path / "cell.spice")
    p = PROGRAMMINGS["150_250"]
    deck = loop._turn_on_bench(STAND_IN_MODELS, cell, p, 200e-6, 1.8, pairs, "default")
    errors = loop.ngspice.run_deck(tmp_path / "run", deck)
    assert not errors, (tmp_path / "run" / "run.log").read_text()[-800:]
    peak, after = loop.turn_on_peak(tmp_path / "run" / "turn_on.txt")

    def drop(current, resistance):
        parallel = resistance * loop.SOURCE_OHM / (resistance + loop.SOURCE_OHM)
        return (current + 1.8 / loop.SOURCE_OHM) * parallel

    # Gear integration overshoots the pin's RC step by under 0.1%, so the settled value is held tighter
    hand = max(drop(p.ir, right), drop(p.il, left))
    settled = np.loadtxt(tmp_path / "run" / "turn_on.txt")[-1, 1]
    print(f"highest VCE {peak:.6f} V at {after:.1f} ns after the step, settled {settled:.6f} V, by hand {hand:.6f} V")
    assert peak == pytest.approx(hand, rel=2e-3) and settled == pytest.approx(hand, rel=1e-5)
