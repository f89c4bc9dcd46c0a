"""Netlist and testbench rendering of the cell"""

from pathlib import Path

from rioloop.blocks.pwl_cell import design as design_file
from rioloop.blocks.pwl_cell.programming import COARSE, IB, PROGRAMMINGS
from rioloop.sim.decks import BUILD, templates, write

TEMPLATES = templates(Path(__file__).parent / "templates")


def cell_netlist(design):
    return TEMPLATES.get_template("pwl_cell.spice.j2").render(**design, segments=design_file.SHIFT_SEGMENTS)


def dc_bench(design, programming, points=None):
    p = programming
    points = p.sweep() if points is None else points
    pairs = [f", {index}, {value:.12g}" for index, value in enumerate(points)]
    pwl = ["".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    return TEMPLATES.get_template("dc.sp.j2").render(
        **design, bench=f"dc_{p.name}", ib=IB, ih=p.ih, il=p.il, ir=p.ir, step=p.step, coarse=p.step * COARSE, points=points,
        pwl=pwl)


def ac_bench(design, programming):
    p = programming
    return TEMPLATES.get_template("ac.sp.j2").render(**design, ib=IB, ih=p.ih, il=p.il, ir=p.ir, ix=(p.il + p.ir) / 2)


def render_netlist(design=None, build=BUILD):
    design = design or design_file.load()
    return write(Path(build) / "netlist" / f"{design['cell']['name']}.spice", cell_netlist(design))


def render_benches(design=None, build=BUILD):
    design = design or design_file.load()
    written = [write(Path(build) / "benches" / f"dc_{p.name}.sp", dc_bench(design, p)) for p in PROGRAMMINGS.values()]
    return written + [write(Path(build) / "benches" / "ac.sp", ac_bench(design, PROGRAMMINGS["150_250"]))]


def dc_run(design, programming, corner, seed=None, netlist=None):
    """The DC bench as a run of rioloop.sim.ngspice, with the cell netlist (the schematic unless given) beside it."""
    from rioloop.sim.ngspice import Run, strip_title

    name = design["cell"]["name"]
    body = strip_title(dc_bench(design, programming)).replace(f".include ../netlist/{name}.spice", f".include {name}.spice")
    return Run(f"dc_{programming.name}", body, corner, {f"{name}.spice": netlist or cell_netlist(design)}, seed)
