"""Extracted against schematic slope"""

import argparse
import os
import sys
from pathlib import Path

from . import ROOT, decks, design as design_file, measure, ngspice
from .model import PROGRAMMINGS

SCHEMATIC = ROOT / "build" / "netlist" / "pwl_cell.spice"


class PexError(RuntimeError):
    pass


def slope_delta(extracted_sweeps, schematic_sweeps):
    """Worst abs(extracted slope / schematic slope - 1) x 100 over i1, i2 and every programming given."""
    worst = 0.0
    for name, programming in PROGRAMMINGS.items():
        if name not in extracted_sweeps or name not in schematic_sweeps:
            raise PexError(f"programming {name} has no sweep of both netlists")
        extracted = measure.ramps(extracted_sweeps[name], programming)
        schematic = measure.ramps(schematic_sweeps[name], programming)
        for output in ("i1", "i2"):
            worst = max(worst, abs(extracted[output][0] / schematic[output][0] - 1) * 100)
    return worst


def _deck(header, body, netlist, vdd):
    name = "pwl_cell"
    body = body.replace(f".include ../netlist/{name}.spice", f'.include "{netlist}"')
    return f"* pex bench\n{header}\n{body}\n.param vdd={vdd}\n.end\n"


def run(folder, header_path, extracted, schematic=SCHEMATIC, vdd=1.8):
    """Both DC benches on both netlists in folder; returns the sweeps by netlist and programming."""
    import subprocess

    header = Path(header_path).read_text()
    design = design_file.load()
    sweeps = {"extracted": {}, "schematic": {}}
    for label, netlist in (("extracted", extracted), ("schematic", schematic)):
        if not Path(netlist).is_file():
            raise PexError(f"netlist {netlist} does not exist")
        for name, programming in PROGRAMMINGS.items():
            place = Path(folder) / f"{label}_{name}"
            place.mkdir(parents=True, exist_ok=True)
            body = ngspice.strip_title(decks.dc_bench(design, programming))
            (place / "deck.sp").write_text(_deck(header, body, Path(netlist).resolve(), vdd))
            print(f"pex: {label} netlist, {name}", flush=True)
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True)
            (place / "run.log").write_text(done.stdout + done.stderr)
            errors = sorted({match.group(0) for match in ngspice.ERRORS.finditer(done.stdout + done.stderr)})
            if done.returncode or errors:
                raise PexError(f"ngspice failed on the {label} netlist for {name}: {errors or done.returncode}; see {place}/run.log")
            sweeps[label][name] = measure.read_sweep(place / "dc.txt", programming)
    return sweeps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.pex", description="print pex.slope_delta_pct at signoff's corner")
    parser.parse_args(argv)
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"rioloop.pex: {error.args[0]} is not set; run this as a command bench of signoff", file=sys.stderr)
        return 2
    try:
        sweeps = run(folder, header, netlist, vdd=vdd)
        delta = slope_delta(sweeps["extracted"], sweeps["schematic"])
    except (PexError, measure.MeasureError, design_file.DesignError) as error:
        print(f"rioloop.pex: {error}", file=sys.stderr)
        return 1
    print(f"slope_delta_pct = {delta:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
