"""Extracted against schematic slope"""

import argparse
import math
import sys
from pathlib import Path

from rioloop import ROOT
from rioloop.blocks.pwl_cell import decks, design as design_file, measure
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, RELEASE1
from rioloop.sim import ngspice

SCHEMATIC = ROOT / "build" / "netlist" / "pwl_cell.spice"


class PexError(RuntimeError):
    pass


def slope_delta(extracted_sweeps, schematic_sweeps):
    """Worst abs(extracted slope / schematic slope - 1) x 100 over i1, i2 and every programming given."""
    worst = 0.0
    for name in RELEASE1:
        programming = PROGRAMMINGS[name]
        if name not in extracted_sweeps or name not in schematic_sweeps:
            raise PexError(f"programming {name} has no sweep of both netlists")
        extracted = measure.ramps(extracted_sweeps[name], programming)
        schematic = measure.ramps(schematic_sweeps[name], programming)
        for output in ("i1", "i2"):
            delta = abs(extracted[output][0] / schematic[output][0] - 1) * 100
            # Fail a NaN here, because max() would drop it and the row would read 0.
            if not math.isfinite(delta):
                raise PexError(f"the {output} slopes of {name} give no finite ratio (extracted {extracted[output][0]!r}, "
                               f"schematic {schematic[output][0]!r})")
            worst = max(worst, delta)
    return worst


def _deck(header, body, netlist, vdd):
    name = "pwl_cell"
    body = body.replace(f".include ../netlist/{name}.spice", f'.include "{netlist}"')
    return f"* pex bench\n{header}\n{body}\n.param vdd={vdd}\n.end\n"


def run(folder, header_path, extracted, schematic=SCHEMATIC, vdd=1.8):
    """Both DC benches on both netlists in folder; returns the sweeps by netlist and programming."""
    header = Path(header_path).read_text()
    design = design_file.load()
    sweeps = {"extracted": {}, "schematic": {}}
    for label, netlist in (("extracted", extracted), ("schematic", schematic)):
        if not Path(netlist).is_file():
            raise PexError(f"netlist {netlist} does not exist")
        for name in RELEASE1:
            programming = PROGRAMMINGS[name]
            place = Path(folder) / f"{label}_{name}"

            # Sweep only from I_L - S/10 to I_R + S/10, where both ramps lie, because the whole sweep of 50_350 on
            # the schematic fails to converge at its second point (ix = 8 uA) at ss, -40 C, 1.62 V
            points = programming.ramp_sweep()
            body = ngspice.strip_title(decks.dc_bench(design, programming, points))
            print(f"pex: {label} netlist, {name}", flush=True)
            errors = ngspice.run_deck(place, _deck(header, body, Path(netlist).resolve(), vdd))
            if errors:
                raise PexError(f"ngspice failed on the {label} netlist for {name}: {errors}; see {place}/run.log")
            sweeps[label][name] = measure.read_sweep(place / "dc.txt", programming, points)
    return sweeps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.blocks.pwl_cell.pex", description="print pex.slope_delta_pct at signoff's corner")
    parser.parse_args(argv)
    given = ngspice.command_bench("rioloop.blocks.pwl_cell.pex")
    if given is None:
        return 2
    folder, header, netlist, vdd = given
    try:
        sweeps = run(folder, header, netlist, vdd=vdd)
        delta = slope_delta(sweeps["extracted"], sweeps["schematic"])
    except (PexError, measure.MeasureError, design_file.DesignError) as error:
        print(f"rioloop.blocks.pwl_cell.pex: {error}", file=sys.stderr)
        return 1
    print(f"slope_delta_pct = {delta:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
