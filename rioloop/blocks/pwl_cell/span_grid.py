"""Programming grid study"""

import hashlib
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from rioloop import ROOT, git_revision
from rioloop.blocks.pwl_cell import LIMITS, decks, measure, sizing
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, Programming, ProgrammingError, parse
from rioloop.sim import ngspice
from rioloop.sim.measure import MeasureError
from rioloop.sim.ngspice import Corner

EXTRACTED = ROOT / "build" / "pex" / "pwl_cell.spice"
WORKERS = 2

# I_H of the grid and its (I_L, I_R) pairs in uA: both ends of each range, spans of 50 to 300 uA, and the two cells
# of the trapezoid (100_200 and 250_300)
HOLDS = (50, 100, 150)
PAIRS = ((50, 150), (50, 250), (50, 350), (100, 150), (100, 200), (100, 300), (150, 200), (150, 350), (200, 250),
         (200, 350), (250, 300), (250, 350))
MAX_SLOPE = 3.0

# The first cell of the trapezoid, run on the extracted netlist at the corners of the sign-off
FIRST_CELL = "100_200"
SIGNOFF_CORNERS = ("tt", "ss", "ff")

# The row kinds are those of this bench, and every other DC bench must hold the same limit for each kind
REFERENCE = "dc_150_250"

# Files whose changes make the schematic differ from the commit's
DESIGN_SOURCES = ("design", "rioloop/blocks/pwl_cell/templates")


def say(text):
    print(f"span-grid: {text}", file=sys.stderr, flush=True)


@dataclass
class Result:
    """The figures of one run, or why it has none."""

    programming: Programming
    corner: Corner
    figures: dict = None
    error: str = ""

    def where(self):
        return f"{self.programming.name} at {describe(self.corner)}"


def describe(corner):
    return f"{corner.name} ({corner.process} MOS, {corner.res} resistors, {corner.hbt} HBTs, {corner.temp:g} C, {corner.vdd:g} V)"


def corners(limits=LIMITS):
    """The sign-off's fast corner, hot at the high supply, and both resistor crossings, hot at the low supply."""
    known = ngspice.corners(limits)
    if "ff" not in known:
        raise MeasureError(f"the limits {limits} have no corner ff")
    return [known["ff"].at(vdd=1.98, temp=125),
            Corner("ss_res_low", "ss", 1.62, 125, "bcs", "bcs", "wcs"),
            Corner("ff_res_high", "ff", 1.62, 125, "wcs", "wcs", "bcs")]


def signoff_corners(limits=LIMITS):
    known = ngspice.corners(limits)
    missing = [name for name in SIGNOFF_CORNERS if name not in known]
    if missing:
        raise MeasureError(f"the limits {limits} have no corner {', '.join(missing)}")
    return [known[name] for name in SIGNOFF_CORNERS]


def grid():
    """Every programming of the grid, I_H first."""
    found = [parse(f"ih{hold}_{low}_{high}") for hold in HOLDS for low, high in PAIRS]
    steep = [programming.name for programming in found if programming.slope > MAX_SLOPE * (1 + 1e-9)]
    if steep:
        raise ProgrammingError(f"the slope of {', '.join(steep)} is above {MAX_SLOPE:g}")
    return found


def kind_of(row):
    bench = row["figure"].split(".")[0]
    return row["name"].removesuffix("_" + bench.removeprefix("dc_"))


def kinds(limits=LIMITS):
    """The binding DC rows of the reference bench, each with its kind (the row name without the programming)."""
    dc_rows, _ = sizing.rows(limits)
    found = [row | {"kind": kind_of(row)} for row in dc_rows if row["figure"].startswith(f"{REFERENCE}.")]
    if not found:
        raise MeasureError(f"the limits {limits} have no binding row of {REFERENCE}")

    # check that every bench holds the reference's limit for each kind
    bounds = {row["kind"]: (row["figure"].split(".")[1], row.get("max"), row.get("min")) for row in found}
    for row in dc_rows:
        kind = kind_of(row)
        if kind in bounds and (row["figure"].split(".")[1], row.get("max"), row.get("min")) != bounds[kind]:
            raise MeasureError(f"row {row['name']} does not hold the figure and limit of the {REFERENCE} row of {kind}, "
                               "so the grid has no single limit for it")
    return found


def figure_name(row):
    return row["figure"].split(".")[1]


def figures_of(outcome, programming):
    """The figures of a finished run; a failed run, a missing sweep or a garbled one raises MeasureError."""
    if not outcome.ok:
        raise MeasureError(f"ngspice failed: {'; '.join(outcome.errors[:2])}")
    return measure.figures(measure.read_sweep(Path(outcome.folder) / "dc.txt", programming), programming)


def collect(outcomes, cases):
    """A Result for every outcome of the runs of cases [(programming, corner)], in their order."""
    results = []
    for outcome, (programming, corner) in zip(outcomes, cases, strict=True):
        try:
            results.append(Result(programming, corner, figures_of(outcome, programming)))
        except MeasureError as error:
            results.append(Result(programming, corner, error=str(error)))
    return results


def figure(row, result):
    """A result's figure of a row, or None where the run has none."""
    if result.figures is None or figure_name(row) not in result.figures:
        return None
    return result.figures[figure_name(row)]


def row_margin(row, result):
    """The margin of a result on a row; a run without the figure has none."""
    value = figure(row, result)
    return -math.inf if value is None else sizing.margin(row, value)


def worst(rows, results):
    """For each row kind, (margin, result) of the least margin over the results, the first of equal margins."""
    if not results:
        raise MeasureError("no results to pick a worst figure from")
    found = {}
    for row in rows:
        for result in results:
            value = row_margin(row, result)
            if row["kind"] not in found or value < found[row["kind"]][0]:
                found[row["kind"]] = (value, result)
    return found


def misses(rows, results):
    """[(result, rows missed)] of every result that misses at least one row."""
    found = []
    for result in results:
        missed = [row for row in rows if row_margin(row, result) < 0]
        if missed:
            found.append((result, missed))
    return found


def run(design, cases, folder, netlist=None, workers=WORKERS):
    """Results of the DC bench at cases [(programming, corner)], on the schematic of the design unless given a netlist."""
    runs = [decks.dc_run(design, programming, corner, netlist=netlist) for programming, corner in cases]
    say(f"{len(runs)} runs in {folder}, {workers} at a time")
    results = collect(ngspice.run_batch(runs, folder, workers), cases)
    say(f"{sum(result.figures is not None for result in results)} of {len(results)} runs gave figures")
    return results


def read_netlist(path):
    """(text, SHA-256 prefix) of a netlist file, which must hold the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist at {path}; build it with `make layout extract`")
    text = path.read_text()
    if ".subckt pwl_cell " not in text.lower():
        raise MeasureError(f"{path} holds no .subckt pwl_cell")
    return text, hashlib.sha256(text.encode()).hexdigest()[:12]


def source_state():
    """The commit and whether the design or templates differ from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_SOURCES], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    revision = git_revision()
    return f"{revision} with uncommitted changes to {', '.join(DESIGN_SOURCES)}" if changed else revision


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + unit


def value_text(row, result):
    value = figure(row, result)
    return "no figure" if value is None else f"{value:.4g}"


def margin_text(value):
    return "none" if value == -math.inf else f"{100 * value:+.1f}%"


def miss_text(result, missed):
    found = "; ".join(f"{row['kind']} {value_text(row, result)} ({limit_text(row)})" for row in missed)
    return f"- {result.where()}: {found}" + (f". The run has no figures: {result.error}" if result.error else "")


def study(design, extracted=EXTRACTED, folder=ROOT / "build" / "span_grid", workers=WORKERS):
    """The grid on the schematic and the first trapezoid cell on the extracted netlist, as a document and the misses."""
    rows = kinds()
    grid_corners = corners()
    programmings = grid()
    netlist, digest = read_netlist(extracted)
    cases = [(programming, corner) for corner in grid_corners for programming in programmings]
    results = run(design, cases, Path(folder) / "grid", workers=workers)
    first = [(parse(FIRST_CELL), corner) for corner in signoff_corners()]
    extracted_results = run(design, first, Path(folder) / "extracted", netlist=netlist, workers=workers)
    missed = misses(rows, results)
    state = source_state()
    names = [figure_name(row) for row in rows]

    # describe the grid and its corners
    lines = [f"<!-- Generated by `python -m rioloop span-grid` at commit {state}; do not edit. -->",
             "# Programming grid study", "",
             f"The sign-off runs the cell's DC bench at {len(PROGRAMMINGS)} programmings, a sample of the pin ranges. "
             f"This study runs the same bench once, outside CI, on the schematic of commit {state} (rendered from "
             f"design/pwl_cell.toml) over a grid of {len(programmings)} programmings that covers the pin ranges, at "
             f"{len(grid_corners)} hot corners. The figures of every programming are held to the limits of the "
             f"{REFERENCE} rows of the specification, which every DC bench shares. A run that does not converge, or "
             "whose sweep can't be read, misses every row.", "",
             "## Grid", "",
             f"Each of the {len(PAIRS)} pairs of I_L and I_R below is run at I_H of "
             f"{', '.join(str(hold) for hold in HOLDS)} uA, so that the slope m = I_H/S spans "
             f"{min(p.slope for p in programmings):.2g} to {max(p.slope for p in programmings):.2g}.", "",
             "| I_L (uA) | I_R (uA) | S (uA) | " + " | ".join(f"m at I_H = {hold} uA" for hold in HOLDS) + " |",
             "|---|---|---|" + "---|" * len(HOLDS)]
    lines += [f"| {low} | {high} | {high - low} | " + " | ".join(f"{hold / (high - low):.3g}" for hold in HOLDS) + " |"
              for low, high in PAIRS]
    lines += ["", "| Corner | MOS | res, cap | HBT | Temp (C) | VDD (V) |", "|---|---|---|---|---|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.res} | {corner.hbt} | {corner.temp:g} | {corner.vdd:g} |"
              for corner in grid_corners]

    # pick the worst figure of each row kind
    worst_found = worst(rows, results)
    lines += ["", "## Worst figures", "",
              "The worst figure of a row is the one with the least margin over the whole grid. The margin is the distance "
              "of the figure from the limit in % of the limit, so a negative margin is a miss.", "",
              "| Row | Figure | Limit | Worst | Programming | Corner | Margin |", "|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: worst_found[row["kind"]][0]):
        value, result = worst_found[row["kind"]]
        lines.append(f"| {row['kind']} | {figure_name(row)} | {limit_text(row)} | {value_text(row, result)} | "
                     f"{result.programming.name} | {result.corner.name} | {margin_text(value)} |")
    missing_programmings = sorted({result.programming.name for result, _ in missed})
    lines += ["", "## Misses", ""]
    if missed:
        lines += [f"{len(missing_programmings)} of the {len(programmings)} programmings miss at least one row at one "
                  f"corner ({len(missed)} of {len(results)} runs): {', '.join(missing_programmings)}.", ""]
    lines += [miss_text(result, rows_missed) for result, rows_missed in missed] or ["No programming of the grid misses a row."]

    # give the first trapezoid cell on the extracted netlist
    cell = parse(FIRST_CELL)
    missed_extracted = misses(rows, extracted_results)
    lines += ["", "## First trapezoid cell on the extracted netlist", "",
              f"The first cell of the trapezoid ({FIRST_CELL}: I_H {cell.ih * 1e6:g} uA, I_L {cell.il * 1e6:g} uA, "
              f"I_R {cell.ir * 1e6:g} uA) was run once on the extracted netlist {extracted} (SHA-256 {digest}...), "
              f"built from commit {state}, at the corners of the sign-off, each at its own temperature and supply. "
              f"Its figures are held to the same limits.", "",
              "| Corner | MOS | res, cap | HBT | Temp (C) | VDD (V) | " + " | ".join(names) + " | Misses |",
              "|---|---|---|---|---|---|" + "---|" * len(names) + "---|"]
    for result in extracted_results:
        corner = result.corner
        missed_here = [row["kind"] for row in rows if row_margin(row, result) < 0]
        lines.append(f"| {corner.name} | {corner.process} | {corner.res} | {corner.hbt} | {corner.temp:g} | {corner.vdd:g} | "
                     + " | ".join(value_text(row, result) for row in rows) + f" | {', '.join(missed_here) or 'none'} |")
    if missed_extracted:
        lines += [""] + [miss_text(result, rows_missed) for result, rows_missed in missed_extracted]

    # list every run of the grid
    lines += ["", "## Every run", "",
              "| Corner | Programming | I_H (uA) | S (uA) | m | " + " | ".join(names) + " | |",
              "|---|---|---|---|---|" + "---|" * len(names) + "---|"]
    for result in results:
        p = result.programming
        missed_here = any(row_margin(row, result) < 0 for row in rows)
        lines.append(f"| {result.corner.name} | {p.name} | {p.ih * 1e6:g} | {p.span * 1e6:g} | {p.slope:.3g} | "
                     + " | ".join(value_text(row, result) for row in rows) + (" | miss |" if missed_here else " | |"))
    return "\n".join(lines) + "\n", missed + missed_extracted
