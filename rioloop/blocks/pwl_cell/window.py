"""E34 window of the cell"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from rioloop import ROOT
from rioloop.blocks.pwl_cell import decks, measure, sizing
from rioloop.blocks.pwl_cell.model import CellModel, bisect, tables_for
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.sim import ngspice
from rioloop.sim.measure import GRID_TOLERANCE, MeasureError
from rioloop.sim.ngspice import Corner

# Shares of the error budget that each criterion may spend: the tail and the rectifier copies take the line of the
# VDS difference between diode and copy, Q1 and Q2 the line of the plateau following VCE
TAIL_TOLERANCE = 0.01
RECTIFIER_TOLERANCE = 0.01
SATURATION_TOLERANCE = 0.002

# Q1 and Q2 count as out of saturation at this VCE
ACTIVE_VCE = 1.0

# The upper edge is the 1.62 V stack at every corner.
UPPER_VDD = 1.62
LOWER_BENCH = "ih150_150_250"
OUTPUT_BENCH = "ih150_150_250"

# Model search range and precision of E34, in V
SEARCH = (0.1, 0.8)
PRECISION = 0.001

# ngspice moves E34 by the length of the holder's rppd (um), and halves each bracket down to BRACKET (V) or MIN_STEP (um)
LENGTHS = (16.0, 24.0, 32.0, 40.0, 46.0, 56.0, 70.0, 90.0, 120.0)
BRACKET = 0.010
MIN_STEP = 0.5
WORKERS = 2

# Corners of the window: MOS and resistor corners crossed, HBTs with the MOS corner as in the sign-off corners
CORNERS = (Corner("ff_bcs", "ff", 1.98, 125, "bcs", "bcs", "bcs"),
           Corner("ss_wcs", "ss", 1.62, -40, "wcs", "wcs", "wcs"),
           Corner("ss_bcs", "ss", 1.62, 125, "bcs", "bcs", "wcs"),
           Corner("ss_wcs", "ss", 1.62, 125, "wcs", "wcs", "wcs"),
           Corner("ff_bcs", "ff", 1.62, 125, "bcs", "bcs", "bcs"),
           Corner("ff_wcs", "ff", 1.62, 125, "wcs", "wcs", "bcs"))

NETLIST = ROOT / "build" / "netlist" / "pwl_cell.spice"
REFERENCE_LINE = re.compile(r"(?m)^(xholder_reference\s+\S+\s+\S+\s+\S+\s+rppd\s+w=\S+\s+l=)([0-9.eE+-]+)u\s*$")


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """An edge of the window in V; bound is '<' or '>' when the edge lies beyond the searched range at that value."""

    volts: float
    bound: str = ""

    def text(self, digits=3):
        return f"{self.bound}{self.volts:.{digits}f}"


def worst(values, what):
    """The largest of some values; an empty or not finite set fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WindowError(f"no points to judge {what} on")
    if not np.all(np.isfinite(values)):
        raise WindowError(f"{what} holds a value that is not a number")
    return float(np.max(values))


# Criteria: a margin that is negative where the criterion misses

def tail_margin(at_e12, at_diode):
    """TAIL_TOLERANCE less the worst shortfall of the tail copy at V(E12) against its current at its diode's drain."""
    return TAIL_TOLERANCE - worst(1 - np.asarray(at_e12, dtype=float) / np.asarray(at_diode, dtype=float), "the tail")


def rectifier_margin(at_drain, at_diode):
    """RECTIFIER_TOLERANCE less the worst shortfall of a rectifier copy against its current at its diode's drain voltage."""
    return RECTIFIER_TOLERANCE - worst(1 - np.asarray(at_drain, dtype=float) / np.asarray(at_diode, dtype=float),
                                       "the rectifier copies")


def saturation_margin(alpha, alpha_active):
    """SATURATION_TOLERANCE less the worst loss of common-base gain of Q1 or Q2 against its gain at ACTIVE_VCE."""
    return SATURATION_TOLERANCE - worst(np.asarray(alpha_active, dtype=float) - np.asarray(alpha, dtype=float),
                                        "the output transistors")


def _edge(margin, passing, failing, bound, low, high, precision):
    """The E34 between the end where the margin holds and the end where it misses, to precision."""
    if margin(failing) >= 0:
        return Edge(failing, bound)
    if margin(passing) < 0:
        raise WindowError(f"the criterion misses over the whole range of {low:g} to {high:g} V")
    return Edge(float(brentq(margin, low, high, xtol=precision)))


def lowest_passing(margin, low, high, precision=PRECISION):
    """Lowest E34 at which an increasing margin holds, to precision."""
    return _edge(margin, high, low, "<", low, high, precision)


def highest_passing(margin, low, high, precision=PRECISION):
    """Highest E34 at which a decreasing margin holds, to precision."""
    return _edge(margin, low, high, ">", low, high, precision)


def plateau(ix, programming):
    """Mask of the plateau points: at or below I_L - S/10 and at or above I_R + S/10."""
    p, tolerance = programming, programming.step * GRID_TOLERANCE
    ix = np.asarray(ix, dtype=float)
    return (ix <= p.il - p.span / 10 + tolerance) | (ix >= p.ir + p.span / 10 - tolerance)


def ramp(ix, programming):
    ix = np.asarray(ix, dtype=float)
    return (ix > programming.il) & (ix < programming.ir)


# Model of the window

class Window:
    """The cell model at one corner, with E34 forced: a given E34 takes the place of the holder's solution, and VREF
    sits one replica gate-source voltage above it, at the reference current of the present generator."""

    def __init__(self, design, tables, vdd):
        self.model = CellModel(design, tables, vdd)
        self.vdd = vdd
        self.units = design["cell"]["units"]
        _, _, vref, pb, _ = self.model.biases(PROGRAMMINGS[LOWER_BENCH].ih)
        self.reference = float(self.model.mos("holder_reference_copy", vdd - pb, vdd - vref))

    def vref(self, e34):
        gate = bisect(lambda v: self.model.mos("holder_replica", v, v, e34) - self.reference, 0.0, self.vdd)
        return float(e34 + gate)

    def sweep(self, programming, e34, ix=None):
        vref = self.vref(e34)
        return self.model.sweep(programming, ix, e34=e34, vref=vref), vref

    def generator(self, programming):
        """Sweep of the present generator: E34 as the holder sets it."""
        return self.model.sweep(programming)

    def tail(self, e34):
        """Tail copy current at V(E12) and at its diode's drain voltage HD, on the plateau of LOWER_BENCH."""
        p = PROGRAMMINGS[LOWER_BENCH]
        ix = p.sweep()
        ix = ix[plateau(ix, p)]
        found, vref = self.sweep(p, e34, ix)
        gate, drain = self.model.cascoded_diode("ih_diode", p.ih, vref)
        return self.model.mos("ih_tail", gate, found["v(xdut.e12)"]), self.model.mos("ih_tail", gate, drain), found

    def lower(self):
        return lowest_passing(lambda e34: tail_margin(*self.tail(e34)[:2]), *SEARCH)

    def output(self, e34):
        """Common-base gain of the output that is on, at its VCE and at ACTIVE_VCE, on the plateau of OUTPUT_BENCH."""
        p = PROGRAMMINGS[OUTPUT_BENCH]
        ix = p.sweep()
        ix = ix[plateau(ix, p)]
        found, _ = self.sweep(p, e34, ix)
        on = found["i1"] > found["i2"]
        base = np.where(on, found["v(xdut.b1)"], found["v(xdut.b2)"])
        collector = np.where(on, found["v(xdut.c1)"], found["v(xdut.c2)"])
        vbe, vce = base - found["v(xdut.e12)"], collector - found["v(xdut.e12)"]
        hbt = self.model.tables.hbt

        def alpha(vce):
            ic, ib = hbt.currents(vbe, vce, self.units)
            return ic / (ic + ib)

        return alpha(vce), alpha(np.full_like(vce, ACTIVE_VCE))

    def rectifiers(self, e34, programming):
        """Currents of rect_a_copy and turn_copy at their drains and at their diodes' drain voltages, on the ramp."""
        ix = programming.sweep()
        ix = ix[ramp(ix, programming)]
        found, _ = self.sweep(programming, e34, ix)
        vdd, mos = self.vdd, self.model.mos
        gate_a = vdd - found["na"]
        gate_t = bisect(lambda v: mos("turn_copy", v, vdd - found["v(xdut.b2)"]) - found["i4"], 0.0, vdd)
        at_drain = np.concatenate([mos("rect_a_copy", gate_a, vdd - found["v(xdut.b1)"]),
                                   mos("turn_copy", gate_t, vdd - found["v(xdut.b2)"])])
        at_diode = np.concatenate([mos("rect_a_copy", gate_a, gate_a), mos("turn_copy", gate_t, gate_t)])
        return at_drain, at_diode

    def upper_output(self):
        return highest_passing(lambda e34: saturation_margin(*self.output(e34)), *SEARCH)

    def upper_loop(self):
        edges = [highest_passing(lambda e34: rectifier_margin(*self.rectifiers(e34, p)), *SEARCH) for p in PROGRAMMINGS.values()]
        return least(edges)


def least(edges):
    """The lowest of some upper edges."""
    if not edges:
        raise WindowError("no edges to choose from")
    return min(edges, key=lambda edge: edge.volts)


def model_edges(design, corner):
    """Model edges and the present generator's E34 range at a corner: lower at the corner's VDD, upper at UPPER_VDD."""
    lower_corner, upper_corner = corner, corner.at(vdd=UPPER_VDD)
    low = Window(design, tables_for(design, lower_corner), lower_corner.vdd)
    high = low if upper_corner == lower_corner else Window(design, tables_for(design, upper_corner), upper_corner.vdd)
    # run the present generator over every bench of both edges
    generated = [low.generator(PROGRAMMINGS[LOWER_BENCH])["v(xdut.e34)"]]
    generated += [high.generator(p)["v(xdut.e34)"] for p in PROGRAMMINGS.values()]
    values = np.concatenate(generated)
    return {"lower": low.lower(), "output": high.upper_output(), "loop": high.upper_loop(),
            "generator": (float(values.min()), float(values.max()))}


def all_model_edges(design, corners=CORNERS):
    """model_edges of every corner, WORKERS corners at a time."""
    from concurrent.futures import ProcessPoolExecutor

    with ProcessPoolExecutor(WORKERS) as pool:
        return dict(enumerate(pool.map(model_edges, [design] * len(corners), corners)))


# ngspice: E34 moved by the length of the holder's rppd

def netlist_at(text, length):
    """The schematic netlist with the holder's rppd at another length (um)."""
    found = REFERENCE_LINE.findall(text)
    if len(found) != 1:
        raise WindowError(f"the netlist holds {len(found)} lines of the holder's rppd where it should hold one")
    return REFERENCE_LINE.sub(lambda match: f"{match.group(1)}{length:g}u", text)


@dataclass(frozen=True)
class Point:
    """One DC run at one length: E34 read on the plateau and over the sweep, and the rows that it misses."""

    bench: str
    length: float
    e34: float
    lowest: float
    highest: float
    misses: tuple


def judge(outcome, programming, rows, length):
    """A Point from a finished run; a failed run or a missing or garbled sweep fails."""
    where = f"{outcome.run.name} at {outcome.run.corner.label()}"
    if not outcome.ok:
        raise WindowError(f"{where} failed in ngspice: {outcome.errors[:3]}")
    try:
        sweep = measure.read_sweep(Path(outcome.folder) / "dc.txt", programming)
        found = measure.figures(sweep, programming)
    except MeasureError as error:
        raise WindowError(f"{where}: {error}") from None
    bench = f"dc_{programming.name}"
    chosen = [row for row in rows if row["figure"].split(".")[0] == bench]
    if not chosen:
        raise WindowError(f"the specification has no DC row of {bench}")
    misses = tuple(row["name"] for row in chosen if sizing.margin(row, found[row["figure"].split(".")[1]]) < 0)
    e34 = sweep["v(xdut.e34)"]
    return Point(bench, length, float(np.mean(e34[plateau(sweep["ix"], programming)])), float(e34.min()), float(e34.max()),
                 misses)


def cases(corner, edge):
    """(programming, corner) of the runs of one edge: LOWER_BENCH at the corner for the lower edge, every bench at
    UPPER_VDD for the upper."""
    if edge == "lower":
        return [(PROGRAMMINGS[LOWER_BENCH], corner)]
    return [(p, corner.at(vdd=UPPER_VDD)) for p in PROGRAMMINGS.values()]


def deciding(points, edge):
    """(passed, e34) of the runs of one length: whether every run passes, and E34 on the plateau of LOWER_BENCH for
    the lower edge and the lowest of every bench's for the upper."""
    if not points:
        raise WindowError("no runs to judge")
    passed = not any(point.misses for point in points)
    if edge == "upper":
        readable = [point.e34 for point in points if math.isfinite(point.e34)]
        return passed, min(readable) if readable else math.nan
    chosen = [point for point in points if point.bench == f"dc_{LOWER_BENCH}"]
    if not chosen:
        raise WindowError(f"no run of dc_{LOWER_BENCH} among the runs")
    return passed, chosen[0].e34


def bracket(found, edge):
    """(outside, inside) lengths around an edge from {length: passed}: the lowest passing length and the one below it
    for the lower edge, the highest length of that passing run and the one above it for the upper. outside is None
    where the lengths do not reach the edge."""
    lengths = sorted(found)
    passing = [index for index, length in enumerate(lengths) if found[length]]
    if not passing:
        raise WindowError("no length passes every row")
    index = passing[0]
    if edge == "lower":
        return (lengths[index - 1] if index > 0 else None), lengths[index]
    while index + 1 < len(lengths) and found[lengths[index + 1]]:
        index += 1
    return (lengths[index + 1] if index + 1 < len(lengths) else None), lengths[index]


def ngspice_edges(design, netlist=NETLIST, folder=ROOT / "build" / "window", corners=CORNERS, lengths=LENGTHS, rounds=6):
    """ngspice edges of every corner, bracketed by halving the rppd length, and the present generator's E34 range.
    Returns ({corner label: {"lower": Edge, "upper": Edge, "width": {edge: V}, "misses": {edge: rows},
    "generator": (lowest, highest), "lower_above": None or (passing E34, missing E34, rows)}}, failed runs)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WindowError(f"netlist {netlist} does not exist; run make netlist")
    text = netlist.read_text()
    present = float(design["resistor"]["holder_reference"]["l"])
    if present not in lengths:
        raise WindowError(f"the lengths {lengths} leave out the present rppd of {present:g} um")
    rows, _ = sizing.rows()
    # run every length, then halve each bracket that is still wider than BRACKET
    points, failures = {}, []
    wanted = {(index, edge, length) for index in range(len(corners)) for edge in ("lower", "upper") for length in lengths}
    for round_number in range(rounds + 1):
        jobs = sorted({(programming.name, where, length) for index, edge, length in wanted
                       for programming, where in cases(corners[index], edge)} - set(points), key=str)
        runs = []
        for name, where, length in jobs:
            run = decks.dc_run(design, PROGRAMMINGS[name], where, netlist=netlist_at(text, length))
            run.name = f"{run.name}_{length:g}um"
            runs.append(run)
        outcomes = ngspice.run_batch(runs, Path(folder) / f"round{round_number}", workers=WORKERS) if runs else []
        if len(outcomes) != len(jobs):
            raise WindowError(f"{len(jobs)} runs were started and {len(outcomes)} came back")

        # count a run that fails as a miss of its bench, with no E34, and list it
        for (name, where, length), outcome in zip(jobs, outcomes):
            try:
                points[name, where, length] = judge(outcome, PROGRAMMINGS[name], rows, length)
            except WindowError as error:
                failures.append(str(error))
                points[name, where, length] = Point(f"dc_{name}", length, math.nan, math.nan, math.nan, ("ngspice failed",))
        wanted = set()
        if round_number == rounds:
            break
        for index, corner in enumerate(corners):
            for edge in ("lower", "upper"):
                found = lengths_of(points, corner, edge)
                outside, inside = bracket({length: passed for length, (passed, _) in found.items()}, edge)
                width = abs(readable(found, outside, edge) - found[inside][1]) if outside is not None else 0.0
                if outside is not None and not width <= BRACKET and abs(outside - inside) > MIN_STEP:
                    wanted.add((index, edge, round((outside + inside) / 2, 3)))
        if not wanted:
            break
    # read each edge as the middle of its bracket
    result = {}
    for index, corner in enumerate(corners):
        entry = {"corner": corner, "misses": {}, "width": {}}
        for edge in ("lower", "upper"):
            found = lengths_of(points, corner, edge)
            outside, inside = bracket({length: passed for length, (passed, _) in found.items()}, edge)
            if outside is None:
                entry[edge] = Edge(found[inside][1], "<" if edge == "lower" else ">")
                entry["width"][edge] = math.nan
                entry["misses"][edge] = ()
            else:
                beyond = readable(found, outside, edge)
                entry[edge] = Edge(0.5 * (beyond + found[inside][1]))
                entry["width"][edge] = abs(beyond - found[inside][1])
                entry["misses"][edge] = tuple(sorted({miss for programming, where in cases(corner, edge)
                                                      for miss in points[programming.name, where, outside].misses}))
        # take the present generator's range over every run at the present length
        generated = [points[programming.name, where, present] for edge in ("lower", "upper") for programming, where in cases(corner, edge)]
        if any(point.misses == ("ngspice failed",) for point in generated):
            raise WindowError(f"a run of the present rppd failed at {label(corner)}")
        entry["generator"] = (min(point.lowest for point in generated), max(point.highest for point in generated))

        # note where the lower-edge bench misses above its passing lengths too
        found = lengths_of(points, corner, "lower")
        above, inside = bracket({length: passed for length, (passed, _) in found.items()}, "upper")
        entry["lower_above"] = None if above is None else (found[inside][1], found[above][1], points[LOWER_BENCH, corner, above].misses)
        result[corner.label() + f"_{corner.res}"] = entry
    return result, failures


def readable(found, length, edge):
    """E34 of a length outside an edge, or where its runs failed, of the nearest length further out whose runs gave one;
    NaN when none did."""
    lengths = sorted(found)
    further = [value for value in lengths if (value <= length if edge == "lower" else value >= length)]
    for value in sorted(further, reverse=edge == "lower"):
        if math.isfinite(found[value][1]):
            return found[value][1]
    return math.nan


def lengths_of(points, corner, edge):
    """{length: (passed, e34)} of one corner and edge over the lengths run so far."""
    chosen = cases(corner, edge)
    lengths = {length for (_, _, length) in points}
    found = {}
    for length in lengths:
        runs = [points.get((programming.name, where, length)) for programming, where in chosen]
        if all(run is not None for run in runs):
            found[length] = deciding(runs, edge)
    return found


# Document

def label(corner):
    return f"{corner.process} MOS, {corner.res} resistors, {corner.temp:g} C, {corner.vdd:g} V"


def document(design, revision, model=None, simulated=None):
    """The page: the model's and ngspice's edges, the present generator's range and its margins at every corner."""
    model = model if model is not None else all_model_edges(design)
    simulated, failures = simulated if simulated is not None else ngspice_edges(design)
    present = design["resistor"]["holder_reference"]["l"]
    rows = []
    margins = []
    for index, (key, entry) in enumerate(simulated.items()):
        corner = entry["corner"]
        edges = model[index]
        low, high = entry["generator"]
        lower_margin, upper_margin = low - entry["lower"].volts, entry["upper"].volts - high
        margins.append((min(lower_margin, upper_margin), label(corner), entry))
        rows.append(f"| {label(corner)} | {edges['lower'].text()} | {entry['lower'].text()} | {edges['output'].text()} | "
                    f"{edges['loop'].text()} | {entry['upper'].text()} | {edges['generator'][0]:.3f} to {edges['generator'][1]:.3f} | "
                    f"{low:.3f} to {high:.3f} | {1e3 * lower_margin:+.0f}{' or more' if entry['lower'].bound else ''} | "
                    f"{1e3 * upper_margin:+.0f}{' or more' if entry['upper'].bound else ''} |")
    unread = [name for margin, name, _ in margins if not math.isfinite(margin)]
    if unread:
        raise WindowError(f"no E34 could be read outside an edge at {', '.join(unread)}")
    thinnest = min(margins, key=lambda item: item[0])
    fits = all(item[0] > 0 for item in margins)
    lines = [f"<!-- Generated by `python -m rioloop window` at commit {revision}; do not edit. -->",
             "# E34 window", "",
             f"E34 is held by the flipped voltage follower at IB times the rppd reference (1/{present:g} um) on a replica. "
             "It must stay high enough for the tail copy (ih_tail) to stay in saturation at I_H = 150 uA, and low enough for "
             "the output stack (load, cascode, Q1) and the loop stack (rectifier copy, Q3) at 1.62 V. This page gives both "
             "edges at six corners, from the model and from ngspice, and the E34 that the present generator gives there.", "",
             "## Edges from the model", "",
             "The model (rioloop.blocks.pwl_cell.window) forces E34: a given E34 takes the place of the holder's solution, "
             "and VREF sits one replica gate-source voltage above it, at the reference current of the present generator, "
             "so the cascode gates on VREF move with E34 as they do when the rppd length changes. Each edge is found to "
             f"{1e3 * PRECISION:g} mV with these criteria:", "",
             "| Edge | Criterion | Where | Tolerance |",
             "|---|---|---|---|",
             f"| lower | current of ih_tail at V(E12) against its current at its diode's drain (HD), same gate | every plateau point of "
             f"{LOWER_BENCH} at the corner's VDD | {100 * TAIL_TOLERANCE:g}% short, the budget line of the VDS difference between diode and copy |",
             f"| upper, output stack | common-base gain of Q1 or Q2, whichever is on, at its VCE against its gain at VCE = {ACTIVE_VCE:g} V | "
             f"every plateau point of {OUTPUT_BENCH} at {UPPER_VDD:g} V, with the 400/1 um load | {100 * SATURATION_TOLERANCE:g}% lower, "
             "the budget line of the plateau following VCE |",
             f"| upper, loop stack | current of rect_a_copy (into B1) and turn_copy (into B2) at their drains against their currents "
             f"at their diodes' drain voltage | every ramp point of every DC bench at {UPPER_VDD:g} V | {100 * RECTIFIER_TOLERANCE:g}% short, "
             "the budget line of the VDS difference between diode and copy |", "",
             "The lower edge is judged at the corner's own supply and the upper edges at 1.62 V with the same MOS, resistor "
             "and temperature corner. HBTs take the corner of the MOS devices (wcs with ss, bcs with ff), as in the sign-off "
             "corners. An edge written with < or > lies beyond the searched range of "
             f"{SEARCH[0]:g} to {SEARCH[1]:g} V.", "",
             "## Edges from ngspice", "",
             f"ngspice runs the schematic netlist (build/netlist/pwl_cell.spice) with the length of the holder's rppd changed from "
             f"{LENGTHS[0]:g} to {LENGTHS[-1]:g} um, which moves E34 and VREF together. The lower edge is the E34 below which the "
             f"first DC row of dc_{LOWER_BENCH} misses at the corner, and the upper edge the E34 above which the first DC row of "
             f"any of the {len(PROGRAMMINGS)} DC benches misses at {UPPER_VDD:g} V. Both are read as v(xdut.e34) averaged over the "
             "plateau points of the bench that decides, and each is the middle of a bracket that is halved in length until it "
             f"spans at most {1e3 * BRACKET:g} mV. An edge written with < or > was not reached by the lengths run, and its value "
             "is the E34 at the last length.", "",
             "## Window and the present generator", "",
             "All values are in V, the margins in mV. The generator's range is the lowest and the highest E34 over every point "
             "of every sweep run at the corner with the present rppd. A margin is the generator's lowest E34 less the lower "
             "edge of ngspice, and the upper edge of ngspice less the generator's highest E34.", "",
             "| Corner | Lower, model | Lower, ngspice | Upper, output stack, model | Upper, loop stack, model | Upper, ngspice | "
             "Generator, model | Generator, ngspice | Margin, lower | Margin, upper |",
             "|---|---|---|---|---|---|---|---|---|---|", *rows, ""]
    lines += ["The first rows missed past each ngspice edge, and the bracket widths, are:", "",
              "| Corner | Past the lower edge | Bracket (mV) | Past the upper edge | Bracket (mV) |", "|---|---|---|---|---|"]
    for entry in simulated.values():
        width = entry["width"]
        cells = [f"{', '.join(entry['misses'][edge]) or 'not reached'} | "
                 f"{'' if math.isnan(width[edge]) else format(1e3 * width[edge], '.0f')}" for edge in ("lower", "upper")]
        lines.append(f"| {label(entry['corner'])} | {cells[0]} | {cells[1]} |")
    notes = [f"At {label(entry['corner'])} the bench of the lower edge also misses between E34 = {entry['lower_above'][0]:.3f} "
             f"and {entry['lower_above'][1]:.3f} V ({', '.join(entry['lower_above'][2])}), above the lengths that pass."
             for entry in simulated.values() if entry["lower_above"]]
    notes += [f"A run failed in ngspice and counts as a miss of its bench: {failure}" for failure in failures]
    if notes:
        lines += ["", *[f"- {note}" for note in notes]]
    verdict = ("The present generator's spread fits inside the window at every corner of the table."
               if fits else "The present generator's spread does not fit inside the window at every corner of the table.")
    lines += ["", "## Verdict", "", f"{verdict} The thinnest margin is {1e3 * thinnest[0]:+.0f} mV, at {thinnest[1]}.", ""]
    return "\n".join(lines) + "\n"
