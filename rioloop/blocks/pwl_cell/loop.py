"""E34 holder loop and start-up"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rioloop.blocks.pwl_cell.programming import IB, LOOP, VCE_START
from rioloop.sim import ngspice

BREAK = "SG_BREAK"
GATE = re.compile(r"(?i)^sg(__\w+)?$")
SINK = re.compile(r"(?i)^e34(__\w+)?$")
# The start-up runs for 6 us, past the limit of 5 us, so that a start near the limit is still measured; a start
# that settles only in the last tenth of the window fails. It used to run for 20 us, where the cell settles in
# 0.2 us. A step ceiling of 50 ns in place of the default of 5 ns failed with "timestep too small" at tt, 125 C,
# 1.62 V for 50/350, so the steps stay those of the 20 us run.
START_WINDOW_US = 6.0
SETTLE_SHARE = 0.01

# The turn-on with the supply up starts from the operating point with every current off, steps the four currents
# on in STEP_NS after STEP_DELAY_NS, and runs for TURN_ON_WINDOW_US after the step. Each source has the output
# resistance and capacitance of a DAC output, and the ix sink that of a sensor.
STEP_DELAY_NS = 50.0
STEP_NS = 10.0
TURN_ON_WINDOW_US = 1.0
SOURCE_OHM, SOURCE_F, SINK_OHM, SINK_F = 1e6, 1e-12, 1e6, 2e-12

# Nodes of the bench on which the cell's pins are placed, in the order of its ports
DUT_NODES = ("vdd", "0", "ib", "ih", "il", "ir", "ix", "i1", "i2")


class LoopError(RuntimeError):
    pass


def broken_cell(netlist, cell="pwl_cell"):
    """The cell with the shunt gate of the E34 holder on a port of its own, SG_BREAK, beside SG."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise LoopError(f"{netlist} has no subcircuit {cell}")
    ports, body = match.group(1).split(), match.group(2)
    lines, moved = [], 0
    for line in body.replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"(?i)sg13_hv_nmos", line):
            drain, gate, source = words[1:4]
            if GATE.match(gate) and (SINK.match(drain) or SINK.match(source)):
                words[2] = BREAK
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if not moved:
        raise LoopError(f"{netlist}: no sg13_hv_nmos with its gate on SG and a terminal on E34, so the loop can't be broken")
    return f".subckt {cell}_loop {' '.join(ports)} SG {BREAK}\n" + "\n".join(lines) + f"\n.ends {cell}_loop\n", moved


def loop_gain(run_voltage, run_current):
    """Loop gain from two AC runs at a break: a series source of 1 V, then a shunt source of 1 A into the load side.

    Each run gives (V(a), V(b), I) with a the driving side, b the load side and I the current from a to b.
    The driving side is V(a) = -H V(b) - Z I_out and the load side draws Y V(b); closed, T = H / (1 + Z Y).
    """
    va1, vb1, i1 = (np.asarray(value, dtype=complex) for value in run_voltage)
    va2, vb2, i2 = (np.asarray(value, dtype=complex) for value in run_current)
    admittance = i1 / vb1
    determinant = vb1 * i2 - i1 * vb2
    gain = -(va1 * i2 - i1 * va2) / determinant
    impedance = -(vb1 * va2 - va1 * vb2) / determinant
    return gain / (1 + impedance * admittance)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first crossing of |T| = 1, with the phase unwrapped from DC."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1, so there is no crossing")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise LoopError(f"the loop gain has the phase {math.degrees(phase[0]):.0f} degrees at DC: the feedback is not negative")

    # interpolate the crossing in log frequency
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    cross_frequency = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return 180.0 + math.degrees(crossing), cross_frequency


def settle_time(time, total, share=SETTLE_SHARE):
    """Time after which a waveform stays within share of its final value."""
    final = total[-1]
    if not math.isfinite(final) or final <= 0:
        raise LoopError(f"the outputs end at {final:.3g} A, so the cell did not start")
    outside = np.nonzero(np.abs(total - final) > share * abs(final))[0]
    if not len(outside):
        return float(time[0])
    settled = float(time[outside[-1] + 1])

    # a start that settles only in the last tenth of the window is taken as one that has not settled
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise LoopError(f"the outputs are still moving at {settled * 1e6:.3g} us, near the end of the transient")
    return settled


def _bench(header, cell, programming, ix, vdd, analysis, solver="klu"):
    """The deck of one run; solver is "klu", or "default" for ngspice's own sparse solver."""
    if solver not in ("klu", "default"):
        raise LoopError(f"no solver {solver!r}")
    lines = ["* E34 holder bench", header, cell,
             f"vdd vdd 0 {'pwl(0 0 10n ' + str(vdd) + ')' if analysis == 'tran' else vdd}",
             *(f"i{name} vdd {name} {'pwl(0 0 10n ' + f'{value:g})' if analysis == 'tran' else f'{value:g}'}"
               for name, value in (("ib", IB), ("ih", programming.ih), ("il", programming.il), ("ir", programming.ir))),
             f"iix ix 0 {'pwl(0 0 10n ' + f'{ix:g})' if analysis == 'tran' else f'{ix:g}'}",
             "vmeter1 load1 i1 0", "vmeter2 load2 i2 0",
             "xload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40",
             "xload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40"]
    if analysis == "ac":
        # A shunt on every node lets the operating point converge on the extracted netlist: 1e12 ohm (1.8 pA at
        # VDD) was needed at ff, 27 C, 1.8 V for 150/250 at the highest sink current with ngspice's default
        # solver (e34_loop at commit 4bd059f plus the base wiring of its own). KLU, which solves the wire
        # network about twice as fast, takes 1e9 ohm (1.8 nA at VDD): with 1e12 ohm its first Newton step gave
        # NaN at ss, 125 C, 1.62 V for 150/250 at ix = 0. Even so it failed 3 of the 108 AC runs of the sign-off
        # run of commit 5a0b39a, which the default solver then solves (see _ngspice). With the 7.4 pF at SG, a
        # 1e9 ohm shunt puts a pole near 20 Hz, five decades below the crossing.
        lines += ["xdut vdd 0 ib ih il ir ix i1 i2 sg sgb pwl_cell_loop",
                  "vtest sgb sg dc 0 ac 0", "itest 0 sgb dc 0 ac 0",
                  ".options rshunt=1e9 klu" if solver == "klu" else ".options rshunt=1e12",
                  ".control", "set num_threads=1", "set wr_singlescale",
                  "alter vtest acmag=1", "ac dec 40 1k 10g", "wrdata voltage.txt v(sg) v(sgb) i(vtest)",
                  "alter vtest acmag=0", "alter itest acmag=1", "ac dec 40 1k 10g", "wrdata current.txt v(sg) v(sgb) i(vtest)",
                  ".endc"]
    else:
        # Gear integration, because the trapezoidal rule rings from point to point on the ammeter currents.
        # A relative tolerance of 1e-4, because with the default of 1e-3 the step collapsed ("timestep too small"
        # at a Q4 unit, about 58 ns in) on both solvers at 4 of the 27 corner points with 32 units a loop
        # transistor (sign-off run of the working tree of commit 759beb9).
        lines += ["xdut vdd 0 ib ih il ir ix i1 i2 pwl_cell", ".options klu" if solver == "klu" else "*",
                  ".control", "set num_threads=1", "set wr_singlescale", "option method=gear", "option reltol=1e-4",
                  f"tran 5n {START_WINDOW_US:g}u uic",
                  "wrdata start.txt i(vmeter1) i(vmeter2)", ".endc"]
    return "\n".join(lines) + "\n.end\n"


def hbt_probes(netlist, cell="pwl_cell"):
    """Probes of the collector and emitter of every npn13G2 of the cell, each pair once, from a schematic or
    extracted netlist, for the cell placed as xdut on DUT_NODES."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise LoopError(f"{netlist} has no subcircuit {cell}")
    ports = [port.upper() for port in match.group(1).split()]
    if len(ports) != len(DUT_NODES):
        raise LoopError(f"{netlist}: {cell} has {len(ports)} ports, where the bench places it on {len(DUT_NODES)}")

    # probe a port on the bench's node, and an inner net inside xdut
    def probe(net):
        if net.upper() not in ports:
            return f"v(xdut.{net})"
        node = DUT_NODES[ports.index(net.upper())]
        return "0" if node == "0" else f"v({node})"

    pairs = []
    for line in match.group(2).replace("\n+", " ").split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() == "npn13g2" for word in words[1:]):
            if len(words) < 6:
                raise LoopError(f"{netlist}: the HBT line {line.strip()!r} has no collector, base, emitter and substrate")
            pairs.append((probe(words[1]), probe(words[3])))
    if not pairs:
        raise LoopError(f"{netlist}: the subcircuit {cell} holds no npn13G2")
    return sorted(set(pairs))


def _turn_on_bench(header, cell, programming, ix, vdd, pairs, solver="klu"):
    """The deck of one turn-on with the supply up; it writes the highest VCE of all pairs and both outputs."""
    if solver not in ("klu", "default"):
        raise LoopError(f"no solver {solver!r}")
    start, end = STEP_DELAY_NS * 1e-9, (STEP_DELAY_NS + STEP_NS) * 1e-9
    lines = ["* HBT VCE while the currents turn on", header, cell, f"vdd vdd 0 {vdd}"]
    for name, value in (("ib", IB), ("ih", programming.ih), ("il", programming.il), ("ir", programming.ir)):
        lines += [f"i{name} vdd {name} pwl(0 0 {start:g} 0 {end:g} {value:g})", f"r{name} vdd {name} {SOURCE_OHM:g}",
                  f"c{name} {name} 0 {SOURCE_F:g}"]
    lines += [f"iix ix 0 {ix:g}", f"rix ix 0 {SINK_OHM:g}", f"cix ix 0 {SINK_F:g}",
              "vmeter1 load1 i1 0", "vmeter2 load2 i2 0",
              "xload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40",
              "xload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40",
              f"xdut {' '.join(DUT_NODES)} pwl_cell", ".options klu" if solver == "klu" else "*",
              ".control", "set num_threads=1", "set wr_singlescale", "option method=gear", "option reltol=1e-4",
              f"tran 2n {end + TURN_ON_WINDOW_US * 1e-6:g}", "let vce_max = 0 * time"]
    for collector, emitter in pairs:
        lines += [f"let vce = {collector} - {emitter}", "let vce_max = (vce gt vce_max) * vce + (vce le vce_max) * vce_max"]
    lines += ["wrdata turn_on.txt vce_max i(vmeter1) i(vmeter2)", ".endc"]
    return "\n".join(lines) + "\n.end\n"


def turn_on_peak(path):
    """Highest VCE from the start of the step to the end of a turn-on, with its time after the step in ns; the
    outputs must have settled before the end."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path} can't be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise LoopError(f"{path} is not a time column with the highest VCE and both outputs")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not a number")
    time, vce, total = data[:, 0], data[:, 1], data[:, 2] + data[:, 3]
    after = time >= STEP_DELAY_NS * 1e-9
    if not after.any():
        raise LoopError(f"{path} ends before the step at {STEP_DELAY_NS:g} ns")
    settle_time(time[after], total[after])
    index = np.flatnonzero(after)[np.argmax(vce[after])]
    return float(vce[index]), float(time[index] * 1e9 - STEP_DELAY_NS)


def _ngspice(folder, deck, fallback=None):
    """Run a deck; where it fails and a fallback deck is given (the same run on ngspice's default solver), run
    that in its place, and fail only if both fail."""
    errors = ngspice.run_deck(folder, deck)
    if errors and fallback is not None:
        print(f"loop: KLU did not solve {Path(folder).name} ({errors[0]}); running it on ngspice's default solver",
              flush=True)
        errors = ngspice.run_deck(folder, fallback)
    if errors:
        raise LoopError(f"ngspice failed in {folder}: {errors}")


def _solve(folder, *bench):
    """Run the deck of _bench(*bench) on KLU, with the same deck on the default solver where KLU fails."""
    _ngspice(folder, _bench(*bench, "klu"), _bench(*bench, "default"))


def _complex(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path} can't be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 7:
        raise LoopError(f"{path} is not a frequency and three complex columns")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(3)]


def measure(folder, header_path, netlist, vdd):
    """Worst phase margin over the loop programmings at their largest sink currents, the slowest start, and the
    highest HBT VCE while the currents turn on with the supply up."""
    header = Path(header_path).read_text()
    pairs = hbt_probes(netlist)
    broken, _ = broken_cell(netlist)
    intact = Path(netlist).read_text()
    margins, starts = [], []
    for name, programming in LOOP.items():
        for ix in (programming.sweep()[0], programming.stop):
            place = Path(folder) / f"loop_{name}_{ix * 1e6:g}u"
            _solve(place, header, broken, programming, ix, vdd, "ac")
            frequency, voltage = _complex(place / "voltage.txt")
            _, current = _complex(place / "current.txt")
            # v(sg) is the driving side a, v(sgb) the load side b, and i(vtest) flows from sgb to sg
            gain = loop_gain((voltage[0], voltage[1], -voltage[2]), (current[0], current[1], -current[2]))
            margin, crossing = phase_margin(frequency, gain)
            print(f"loop: {name} at ix = {ix * 1e6:g} uA: {margin:.1f} degrees at {crossing / 1e6:.3g} MHz", flush=True)
            margins.append(margin)
        place = Path(folder) / f"start_{name}"
        _solve(place, header, intact, programming, (programming.il + programming.ir) / 2, vdd, "tran")
        data = np.loadtxt(place / "start.txt")
        start = settle_time(data[:, 0], data[:, 1] + data[:, 2]) * 1e6
        print(f"loop: {name} starts in {start:.3g} us", flush=True)
        starts.append(start)
    peaks = []
    for name, programming in VCE_START.items():
        place = Path(folder) / f"turn_on_{name}"
        bench = (header, intact, programming, (programming.il + programming.ir) / 2, vdd, pairs)
        _ngspice(place, _turn_on_bench(*bench, "klu"), _turn_on_bench(*bench, "default"))
        peak, after = turn_on_peak(place / "turn_on.txt")
        print(f"loop: {name} turning on with the supply up: highest VCE {peak:.4g} V, {after:.3g} ns after the step", flush=True)
        peaks.append(peak)
    return min(margins), max(starts), max(peaks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.blocks.pwl_cell.loop", description="print the E34 loop's phase margin, its start-up time and the HBT VCE of a turn-on")
    parser.parse_args(argv)
    given = ngspice.command_bench("rioloop.blocks.pwl_cell.loop")
    if given is None:
        return 2
    folder, header, netlist, vdd = given
    try:
        margin, start, vce = measure(folder, header, netlist, vdd)
    except (LoopError, OSError, ValueError) as error:
        print(f"rioloop.blocks.pwl_cell.loop: {error}", file=sys.stderr)
        return 1
    print(f"e34_phase_margin_deg = {margin:.6g}")
    print(f"e34_start_us = {start:.6g}")
    print(f"vce_start_v = {vce:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# Hand formula of the two-pole loop

CMIM_F_PER_UM2 = 1.5e-15


def net_capacitance(netlist, names):
    """Sum of the capacitors of an extracted netlist that touch any of the named nets or their pieces."""
    pattern = re.compile(r"(?i)^(" + "|".join(map(re.escape, names)) + r")(__\w+)?$")
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and (pattern.match(words[1]) or pattern.match(words[2])):
            total += float(words[3].lower().replace("f", "e-15").replace("p", "e-12").replace("a", "e-18"))
    return total


def hand_margin(design, corner, programming, ix, netlist):
    """Phase margin of T = gm_s gm_f / ((g_E34 + s C_E34) (s C_SG)) at one operating point of the model.

    B1 and B2 are fed by current sources and follow E34, so their capacitance is counted with E34's.
    """
    from rioloop.blocks.pwl_cell.model import CellModel, bisect, tables_for

    model = CellModel(design, tables_for(design, corner), corner.vdd)
    point = model.sweep(programming, np.array([ix]))
    vdd = corner.vdd
    _, _, vref, pb, _ = model.biases(programming.ih)
    e34 = float(point["v(xdut.e34)"][0])
    follower = float(model.mos("holder_bias_copy", vdd - pb, vdd - 0.7))
    step = 1e-3
    sg = float(bisect(lambda v: model.mos("holder_shunt", v, e34) - follower - float(point["i3"][0] + point["i4"][0]), 0.0, vdd))
    gm_shunt = float((model.mos("holder_shunt", sg + step, e34) - model.mos("holder_shunt", sg - step, e34)) / (2 * step))
    gm_follower = float((model.mos("holder_follower", vref - e34 + step, sg - e34, e34)
                         - model.mos("holder_follower", vref - e34 - step, sg - e34, e34)) / (2 * step))
    capacitor = design["capacitor"]["holder_compensation"]
    c_sg = CMIM_F_PER_UM2 * capacitor["w"] * capacitor["l"] + net_capacitance(netlist, ["SG"])
    c_e34 = net_capacitance(netlist, ["E34", "B1", "B2"])
    unity = gm_shunt / c_sg
    second = gm_follower / c_e34
    margin = 90.0 - math.degrees(math.atan(unity / second))
    return {"gm_shunt_S": gm_shunt, "gm_follower_S": gm_follower, "c_sg_F": c_sg, "c_e34_F": c_e34,
            "unity_MHz": unity / (2 * math.pi) / 1e6, "second_pole_MHz": second / (2 * math.pi) / 1e6, "margin_deg": margin}
