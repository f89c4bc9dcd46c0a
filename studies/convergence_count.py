"""Convergence count of the DC benches"""

import argparse
import re
import sys
from pathlib import Path

from rioloop import ROOT
from rioloop.blocks.pwl_cell import decks, design as design_file
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, Programming
from rioloop.blocks.pwl_cell.sizing import points
from rioloop.sim import ngspice

# Programmings beyond the benches' own, in uA: I_H, I_L, I_R
EXTRA = {"100_200": (100, 100, 200), "50_150": (100, 50, 150), "200_250": (100, 200, 250)}
FURTHER = {"50_250": (100, 50, 250), "100_300": (100, 100, 300), "150_200": (100, 150, 200),
           "ih150_50_350": (150, 50, 350), "ih50_200_350": (50, 200, 350), "ih120_120_230": (120, 120, 230),
           "ih80_220_330": (80, 220, 330), "ih60_60_160": (60, 60, 160)}


def programmings(sets):
    chosen = []
    for name in sets:
        if name == "benches":
            chosen += list(PROGRAMMINGS.values())
        elif name in ("extra", "further"):
            table = EXTRA if name == "extra" else FURTHER
            chosen += [Programming(key, *(value * 1e-6 for value in values)) for key, values in table.items()]
        else:
            sys.exit(f"convergence_count: no set of programmings {name!r} (benches, extra, further)")
    return chosen


def main():
    parser = argparse.ArgumentParser(description="count the DC bench runs that fail to converge over the 27 corner points")
    parser.add_argument("folder", help="run folder, one subfolder a run")
    parser.add_argument("--sets", nargs="+", default=["benches", "extra"])
    parser.add_argument("--netlist", help="a netlist in place of the schematic, such as build/pex/pwl_cell.spice")
    parser.add_argument("--options", default="", help="a line added below the bench's .options line")
    parser.add_argument("--step", default="1", help="step of the sweep index, 1 for the bench's own points")
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args()

    design = design_file.load()
    netlist = Path(args.netlist).read_text() if args.netlist else decks.cell_netlist(design)
    runs = []
    for programming in programmings(args.sets):
        for corner in points():
            run = decks.dc_run(design, programming, corner, netlist=netlist)
            if args.options:
                run.body = run.body.replace(".options itl2=100", f".options itl2=100\n{args.options}", 1)
            run.body, count = re.subn(r"^dc vsweep 0 (\d+) 1$", rf"dc vsweep 0 \g<1> {args.step}", run.body, flags=re.M)
            if count != 1:
                sys.exit("convergence_count: the bench has no dc line to set the step of")
            runs.append(run)

    # Run every deck and count the fallbacks and the runs that stop
    print(f"convergence_count: {len(runs)} runs in {args.folder}", flush=True)
    outcomes = ngspice.run_batch(runs, ROOT / args.folder, workers=args.workers)
    failed = [outcome for outcome in outcomes if not outcome.ok]
    fallbacks = sum(outcome.stepping["gmin"] for outcome in outcomes)
    print(f"runs {len(outcomes)}, failed {len(failed)}, gmin stepping {fallbacks} times "
          f"({fallbacks / len(outcomes):.2f} a run, the initial operating point included)")
    for outcome in failed:
        stopped = re.search(r"vsweep = ([0-9.]+)", outcome.log)
        print(f"  failed: {outcome.run.name} at {outcome.run.corner.label()} ({outcome.run.corner.process} MOS, "
              f"{outcome.run.corner.res} resistors), sweep index {stopped.group(1) if stopped else 'unknown'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
