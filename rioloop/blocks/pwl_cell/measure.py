"""Figures of a DC sweep of the cell"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rioloop.blocks.pwl_cell.programming import Programming, ProgrammingError, parse
from rioloop.sim.measure import GRID_TOLERANCE, MeasureError, crossing, fit_line, read_table, spacing

COLUMNS = ("i1", "i2", "v(ix)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.e12)", "v(xdut.b1)", "v(xdut.b2)", "v(xdut.e34)")


def read_sweep(path, programming, expected=None):
    """The sweep as {column: array}, from wrdata with wr_singlescale and wr_vecnames, on the programming's sweep
    points (or those given)."""
    data = read_table(path, COLUMNS)
    expected = programming.sweep() if expected is None else np.asarray(expected, dtype=float)
    if len(data) != len(expected) or not np.allclose(data[:, 0], expected, rtol=0, atol=programming.step * GRID_TOLERANCE):
        raise MeasureError(f"sweep file {path}: {len(data)} points, where the sweep of {programming.name} has {len(expected)} "
                           f"from {expected[0]:.4g} A to {expected[-1]:.4g} A")
    return {"ix": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def ramps(sweep, programming):
    """Fitted lines (slope, offset) of i1 and i2 between 10 and 90 percent of I_H."""
    found = {}
    weights = spacing(sweep["ix"])
    for name in ("i1", "i2"):
        current = sweep[name]
        chosen = (current >= 0.1 * programming.ih) & (current <= 0.9 * programming.ih)
        found[name] = fit_line(sweep["ix"][chosen], current[chosen], f"the ramp of {name}", weights[chosen])
    return found


def figures(sweep, programming):
    """Every figure of the DC bench, from a sweep given as {column: array}."""
    p = programming
    ix, i1, i2 = sweep["ix"], sweep["i1"], sweep["i2"]
    tolerance = p.step * GRID_TOLERANCE
    left = ix <= p.il - p.span / 10 + tolerance
    right = ix >= p.ir + p.span / 10 - tolerance
    if not left.any() or not right.any():
        raise MeasureError(f"the sweep reaches neither I_L - S/10 nor I_R + S/10 of {p.name}")

    # ramps between 10 and 90 percent of I_H
    fitted = ramps(sweep, p)
    slope_error = max(abs(fitted["i1"][0] / (-p.slope) - 1), abs(fitted["i2"][0] / p.slope - 1)) * 100

    # breakpoints against the fitted plateau and off levels of the same output
    weights = spacing(ix)
    levels = {("i1", "left"): fit_line(ix[left], i1[left], "the plateau of i1", weights[left]),
              ("i1", "right"): fit_line(ix[right], i1[right], "the off level of i1", weights[right]),
              ("i2", "left"): fit_line(ix[left], i2[left], "the off level of i2", weights[left]),
              ("i2", "right"): fit_line(ix[right], i2[right], "the plateau of i2", weights[right])}
    shifts = {}
    for (name, side), level in levels.items():
        point = crossing(fitted[name], level, f"breakpoint {name} {side}")
        nominal = p.il if side == "left" else p.ir
        shifts[f"{name}_{side}_shift_pct"] = (point - nominal) / p.span * 100

    plateau = max(np.max(np.abs(i1[left] - p.ih)), np.max(np.abs(i2[right] - p.ih))) / p.ih * 100
    off = max(np.max(np.abs(i2[left])), np.max(np.abs(i1[right]))) / p.ih * 100

    # every HBT: Q1 and Q2 from the collectors, diode-connected Q3 and Q4 from the bases
    e12, e34 = sweep["v(xdut.e12)"], sweep["v(xdut.e34)"]
    vce = np.concatenate([sweep["v(xdut.c1)"] - e12, sweep["v(xdut.c2)"] - e12,
                          sweep["v(xdut.b1)"] - e34, sweep["v(xdut.b2)"] - e34])
    return {"slope_error_pct": slope_error,
            "breakpoint_error_pct": max(abs(value) for value in shifts.values()),
            **shifts,
            "plateau_error_pct": plateau,
            "off_output_pct": off,
            "vce_max_v": float(np.max(vce)),
            "ix_compliance_v": float(np.min(sweep["v(ix)"]))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.blocks.pwl_cell.measure", description="print the figures of a DC sweep")
    parser.add_argument("programming", help="a bench's programming, L_R or ihH_L_R in uA (150_250, ih50_150_250)")
    parser.add_argument("--sweep", help="wrdata file; default $SIGNOFF_DIR/dc.txt")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(args.sweep) if args.sweep else Path(folder) / "dc.txt"
    try:
        programming: Programming = parse(args.programming)
    except ProgrammingError as error:
        print(f"rioloop.blocks.pwl_cell.measure: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(read_sweep(path, programming), programming)
    except MeasureError as error:
        print(f"rioloop.blocks.pwl_cell.measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
