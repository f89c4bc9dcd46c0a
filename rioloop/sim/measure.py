"""Measurement machinery, shared by every block: ngspice's wrdata tables, fitted lines and their crossings"""

import math
from pathlib import Path

import numpy as np

# Points that stand within this share of a step of a region's edge belong to it.
GRID_TOLERANCE = 1e-3


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """The rows of a wrdata file written with wr_singlescale and wr_vecnames, as an array whose first column is the
    sweep and whose others are the named columns in their order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"sweep file {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"sweep file {path} is empty")
    header, rows = lines[0], lines[1:]
    if len(header) < 2 or header[1:] != list(columns):
        raise MeasureError(f"sweep file {path}: header {' '.join(header)!r} is not the sweep and {' '.join(columns)}")
    table = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"sweep file {path}, line {number}: {len(row)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"sweep file {path}, line {number}: not a row of numbers: {' '.join(row)!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"sweep file {path}, line {number}: a value is not finite: {' '.join(row)!r}")
        table.append(values)
    return np.array(table).reshape(-1, len(header))


def spacing(x):
    """The stretch of the sweep that each point stands for: half the gaps to its neighbours, and the whole gap at
    either end. On an even sweep every point has the step."""
    x = np.asarray(x, dtype=float)
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"a sweep of {len(x)} points that does not rise at every step has no spacing")
    gaps = np.diff(x)
    return np.concatenate([[gaps[0]], (gaps[:-1] + gaps[1:]) / 2, [gaps[-1]]])


def fit_line(x, y, what, weights=None):
    """(slope, offset) of the least-squares line through the points, each squared error weighted by weights
    (the spacing of an uneven sweep, so that the fit reads the curve as an even sweep does)."""
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError(f"{what} has {len(x)} points, too few for a fitted line")
    if weights is not None and (len(weights) != len(x) or not np.all(np.asarray(weights) > 0)):
        raise MeasureError(f"{what}: the weights are not one positive number a point")
    slope, offset = np.polyfit(x, y, 1, w=None if weights is None else np.sqrt(weights))
    return slope, offset


def crossing(first, second, what):
    """Where two lines, each (slope, offset), cross."""
    if first[0] == second[0]:
        raise MeasureError(f"{what}: the fitted lines are parallel and never cross")
    return (second[1] - first[1]) / (first[0] - second[0])
