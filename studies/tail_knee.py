"""Tail headroom at ss_res_low"""

import sys
from pathlib import Path

import numpy as np

from rioloop import ROOT
from rioloop.blocks.pwl_cell import decks, design as design_file, measure
from rioloop.blocks.pwl_cell.crossing import EXTRACTED
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.sim import ngspice
from rioloop.sim.ngspice import Corner

TAIL = "xih_tail E12__49 "
DEVICE = "@n.xdut.xih_tail.nsg13_hv_nmos"
PROBES = ["v(xdut.e34)", "v(xdut.e12)", "v(xdut.tail_drain)", "v(xdut.vss__4)", "v(xdut.ih__4)",
          "i(v.xdut.vtail_meter)", f"{DEVICE}[ids]", f"{DEVICE}[vds]", f"{DEVICE}[vdss]", f"{DEVICE}[vsat]"]


def tail_netlist(text, offset):
    """The extracted cell with a meter in the tail's drain; a positive offset puts the drain that far below E12."""
    if text.count(TAIL) != 1:
        sys.exit(f"the extracted netlist holds {text.count(TAIL)} lines beginning {TAIL!r}, not one")
    return text.replace(TAIL, f"vtail_meter E12__49 tail_drain {offset:g}\nxih_tail tail_drain ")


def probed_run(design, programming, corner, netlist, offset):
    run = decks.dc_run(design, programming, corner, netlist=tail_netlist(netlist, offset))
    # save the tail's operating point beside every node, then write the probes after the bench's own columns
    body = run.body.replace(".control", f".control\nsave all {' '.join(PROBES[-4:])}", 1)
    body = body.replace(".endc", "wrdata probes.txt " + " ".join(PROBES) + "\n.endc", 1)
    run.body, run.name = body, f"{run.name}_offset_{offset * 1000:+.0f}mV"
    return run


def read_probes(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = lines[0]
    data = np.array([[float(word) for word in row] for row in lines[1:]])
    return {name: data[:, index] for index, name in enumerate(header)}


def main():
    design = design_file.load()
    programming = PROGRAMMINGS["150_250"]
    corner = Corner("ss_res_low", "ss", 1.62, 125, "bcs", "bcs", "wcs")
    netlist = Path(EXTRACTED).read_text()
    offsets = (0.0, -0.03, 0.03)
    print(f"running dc_150_250 at {corner.label()} ({corner.res} resistors, {corner.cap} capacitors, {corner.hbt} HBTs) "
          f"on {EXTRACTED.relative_to(ROOT)}, tail drain at E12 + 0, +30 and -30 mV")
    runs = [probed_run(design, programming, corner, netlist, offset) for offset in offsets]
    outcomes = ngspice.run_batch(runs, ROOT / "build" / "case14", workers=2)
    for outcome in outcomes:
        if not outcome.ok:
            sys.exit(f"{outcome.run.name} failed: {outcome.errors}")
        print(f"{outcome.run.name}: {outcome.seconds:.1f} s in {outcome.folder.relative_to(ROOT)}")

    # figures of the bench and the probes of the unshifted run
    nominal = outcomes[0]
    found = measure.figures(measure.read_sweep(nominal.folder / "dc.txt", programming), programming)
    print("figures: " + ", ".join(f"{name} {found[name]:.4g}" for name in
                                  ("slope_error_pct", "breakpoint_error_pct", "plateau_error_pct", "off_output_pct")))
    print(f"plateau margin: {2 - found['plateau_error_pct']:.3f}% of I_H against the 2% row")
    probes = read_probes(nominal.folder / "probes.txt")
    sweep = measure.read_sweep(nominal.folder / "dc.txt", programming)
    tolerance = programming.step / 10
    for name, side in (("i1", sweep["ix"] <= programming.il - programming.span / 10 + tolerance),
                       ("i2", sweep["ix"] >= programming.ir + programming.span / 10 - tolerance)):
        error = np.abs(sweep[name][side] - programming.ih) / programming.ih * 100
        index = np.flatnonzero(side)[int(np.argmax(error))]
        print(f"worst plateau point of {name}: ix = {sweep['ix'][index] * 1e6:.0f} uA, {name} = {sweep[name][index] * 1e6:.3f} uA "
              f"({error.max():.3f}% of I_H), tail {probes['i(v.xdut.vtail_meter)'][index] * 1e6:.3f} uA")
    ix = probes[next(iter(probes))] * 1e6
    e34, e12 = probes["v(xdut.e34)"], probes["v(xdut.e12)"]
    tail = probes["i(v.xdut.vtail_meter)"] * 1e6
    vds = probes["v(xdut.tail_drain)"] - probes["v(xdut.vss__4)"]
    vdss = probes[f"{DEVICE}[vdss]"]
    print(f"E34 {e34.min():.4f} to {e34.max():.4f} V, E12 {e12.min():.4f} to {e12.max():.4f} V ({(e12.max() - e12.min()) * 1000:.1f} mV)")
    print(f"tail current {tail.min():.2f} to {tail.max():.2f} uA (ids {probes[f'{DEVICE}[ids]'].min() * 1e6:.2f} to "
          f"{probes[f'{DEVICE}[ids]'].max() * 1e6:.2f} uA), gate {probes['v(xdut.ih__4)'].min():.4f} to {probes['v(xdut.ih__4)'].max():.4f} V")
    print(f"tail VDS {vds.min():.4f} to {vds.max():.4f} V, VDS,sat {vdss.min():.4f} to {vdss.max():.4f} V, "
          f"VDS - VDS,sat {(vds - vdss).min() * 1000:.1f} to {(vds - vdss).max() * 1000:.1f} mV")
    print("   ix (uA)   E34 (V)   E12 (V)  tail (uA)  VDS (V)  VDS,sat (V)")
    for index in range(0, len(ix), 10):
        print(f"  {ix[index]:7.1f}  {e34[index]:8.4f}  {e12[index]:8.4f}  {tail[index]:9.3f}  {vds[index]:7.4f}  {vdss[index]:9.4f}")

    # tail current with its drain moved against E12, at the same sweep points
    shifted = {offset: read_probes(outcome.folder / "probes.txt") for offset, outcome in zip(offsets, outcomes)}
    for point in (programming.il - programming.span / 10, (programming.il + programming.ir) / 2, programming.ir + programming.span / 10):
        index = int(np.argmin(np.abs(ix - point * 1e6)))
        cells = []
        for offset in (-0.03, 0.0, 0.03):
            p = shifted[offset]
            drain = p["v(xdut.tail_drain)"][index] - p["v(xdut.vss__4)"][index]
            cells.append(f"VDS {drain:.4f} V: {p['i(v.xdut.vtail_meter)'][index] * 1e6:.3f} uA")
        print(f"at ix = {ix[index]:.0f} uA: " + ", ".join(cells))


if __name__ == "__main__":
    main()
