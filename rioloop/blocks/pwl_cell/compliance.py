"""Output compliance"""

import math
from pathlib import Path

import numpy as np

from rioloop import ROOT
from rioloop.blocks.pwl_cell.programming import IB, PROGRAMMINGS
from rioloop.sim import ngspice

# An output holds while its current stays within this share of I_H of its value at the nominal load.
TOLERANCE = 0.01
STEP_V = 0.005
NETLIST = ROOT / "build" / "pex" / "pwl_cell.spice"


class ComplianceError(ValueError):
    pass


def lowest_voltage(volts, amps, reference_v, full_scale, tolerance=TOLERANCE):
    """The lowest pin voltage down to which the current stays within tolerance x full_scale of its value at
    reference_v, walking down from reference_v; interpolated between sweep points."""
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or len(volts) < 3:
        raise ComplianceError(f"a sweep needs three or more points of voltage and current, not {volts.shape} and {amps.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ComplianceError("the sweep holds a value that is not a number")
    if not (full_scale > 0 and math.isfinite(full_scale)):
        raise ComplianceError(f"the full scale {full_scale!r} is not a positive number")
    order = np.argsort(volts)
    volts, amps = volts[order], amps[order]
    if not volts[0] <= reference_v <= volts[-1]:
        raise ComplianceError(f"the reference {reference_v:g} V lies outside the sweep from {volts[0]:g} to {volts[-1]:g} V")
    reference = float(np.interp(reference_v, volts, amps))
    error = np.abs(amps - reference) - tolerance * full_scale
    below = np.flatnonzero((volts <= reference_v) & (error > 0))
    if not len(below):
        return float(volts[0])
    last = below[-1]
    if last + 1 >= len(volts) or volts[last + 1] > reference_v:
        raise ComplianceError(f"the current is already off by more than {tolerance:.0%} of full scale next to the reference")
    # the edge between the failing point and the passing one above it
    low, high = error[last], error[last + 1]
    return float(volts[last] + (volts[last + 1] - volts[last]) * low / (low - high))


def worst(found):
    """(key, volts) of the highest compliance voltage in {key: volts}: the output that needs the most headroom."""
    if not found:
        raise ComplianceError("no compliance voltages were given")
    key = max(found, key=found.get)
    return key, found[key]


def _body(programming, output, ix, vdd, netlist_name):
    # The other output keeps its diode load; the measured one is held by a swept source through its ammeter.
    other = "2" if output == "1" else "1"
    return "\n".join([
        f".include {netlist_name}",
        "vdd vdd 0 {vdd}",
        f"iib vdd ib {IB * 1e6:g}u", f"iih vdd ih {programming.ih * 1e6:g}u", f"iil vdd il {programming.il * 1e6:g}u",
        f"iir vdd ir {programming.ir * 1e6:g}u", f"iix ix 0 {ix * 1e6:g}u",
        f"vmeter{other} load{other} i{other} 0",
        f"xload{other} load{other} load{other} vdd vdd sg13_hv_pmos w=400u l=1u ng=40",
        f"vpin{output} pin{output} 0 {vdd:g}", f"vmeter{output} pin{output} i{output} 0",
        "xdut vdd 0 ib ih il ir ix i1 i2 pwl_cell",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"dc vpin{output} {vdd:g} 0 -{STEP_V:g}",
        f"let iout = i(vmeter{output})",
        "wrdata sweep.txt iout v(xdut.e12) v(xdut.c1) v(xdut.c2)",
        ".endc"])


def _nominal_pin(corner, folder):
    """The voltage at the pin of the diode-connected 400/1 um load when it carries I_H."""
    body = "\n".join(["vdd vdd 0 {vdd}", "iload load 0 100u", "xload load load vdd vdd sg13_hv_pmos w=400u l=1u ng=40",
                      ".control", "set num_threads=1", "op", "print v(load)", ".endc"])
    outcome = ngspice.run_one(ngspice.Run("load", body, corner), Path(folder) / "load")
    if not outcome.ok:
        raise ngspice.SimulationError(f"the load run failed at {corner.label()}: {outcome.errors}")
    for line in outcome.log.splitlines():
        if line.strip().lower().startswith("v(load)"):
            return float(line.split("=")[1])
    raise ngspice.SimulationError(f"the load run at {corner.label()} printed no v(load)")


def measure(corners, netlist=NETLIST, folder=ROOT / "build" / "compliance", programming=PROGRAMMINGS["150_250"]):
    """{(corner, output): (lowest volts, nominal volts)} of both outputs at their full current I_H: i1 at ix = 0
    and i2 at ix = I_R + S/2."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ComplianceError(f"netlist {netlist} does not exist")
    found = {}
    for corner in corners:
        nominal = _nominal_pin(corner, Path(folder) / corner.label())
        for output, ix in (("1", 0.0), ("2", programming.ir + (programming.ir - programming.il) / 2)):
            run = ngspice.Run(f"i{output}", _body(programming, output, ix, corner.vdd, netlist.name), corner,
                              {netlist.name: netlist.read_text()})
            outcome = ngspice.run_one(run, Path(folder) / corner.label() / f"i{output}")
            if not outcome.ok:
                raise ngspice.SimulationError(f"the compliance run of i{output} failed at {corner.label()}: {outcome.errors}")
            data = np.loadtxt(outcome.folder / "sweep.txt", ndmin=2)
            found[corner.name, f"i{output}"] = (lowest_voltage(data[:, 0], data[:, 1], nominal, programming.ih), nominal)
    return found


def table(found):
    lines = ["| Corner | Output | Pin voltage with the 400/1 um load (V) | Lowest pin voltage (V) | Headroom (V) |",
             "|---|---|---|---|---|"]
    for (corner, output), (lowest, nominal) in found.items():
        lines.append(f"| {corner} | {output} | {nominal:.3f} | {lowest:.3f} | {nominal - lowest:.3f} |")
    return "\n".join(lines) + "\n"
