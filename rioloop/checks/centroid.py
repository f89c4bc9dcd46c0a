"""Loop array check"""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from rioloop.layout import gds
from rioloop.layout.gds import LayoutError

ARRAYS = {"Q1/Q2": ("q1_unit", "q2_unit"), "Q3/Q4": ("q3_unit", "q4_unit")}
DUMMY = "dummy_unit"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# Centroids must agree to the kit's manufacturing grid.
GRID_UM = 0.005

# Unit positions closer than this share a column or row; the unit pitch is 8 um.
COLUMN_UM = 1.0


@dataclass
class ArrayResult:
    name: str
    centroid_error_um: float
    units: dict
    missing_dummies: list = field(default_factory=list)
    holes: list = field(default_factory=list)
    guard_ring: bool = True

    @property
    def passed(self):
        return self.centroid_error_um <= GRID_UM and not self.missing_dummies and not self.holes and self.guard_ring

    def __str__(self):
        counts = ", ".join(f"{name} {count}" for name, count in self.units.items())
        text = f"{self.name}: {counts}, centroid error {self.centroid_error_um:.4f} um"
        if self.missing_dummies:
            text += f", {len(self.missing_dummies)} dummy places empty, first at {self.missing_dummies[0]}"
        if self.holes:
            text += f", {len(self.holes)} places inside the array empty, first at {self.holes[0]}"
        text += ", closed ptap guard ring" if self.guard_ring else ", no closed ptap guard ring around the array"
        return text


def read(path, top="pwl_cell"):
    return gds.read(path, top)


def unit_centres(layout, cell):
    """{wrapper cell name: array of (x, y) centres in um} of every unit, flattened from the top cell."""
    wanted = {name for pair in ARRAYS.values() for name in pair} | {DUMMY}
    found = {name: [] for name in wanted}
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        child = layout.cell(iterator.inst_cell().cell_index())
        if child.name in wanted:
            box = child.dbbox().transformed(iterator.dtrans() * iterator.inst_dtrans())
            found[child.name].append((box.center().x, box.center().y))
        iterator.next()
    return {name: np.array(points).reshape(-1, 2) for name, points in found.items()}


def ring_holes(layout, cell):
    """The holes of the merged p+ substrate diffusion (Activ and pSD outside NWell), as polygons in um."""
    import klayout.db as db

    def layer(spec):
        index = layout.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    ptap = (layer(ACTIV) & layer(PSD)) - layer(NWELL)
    holes = []
    for polygon in ptap.merged().each():
        for hole in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(hole))).to_dtype(layout.dbu))
    return holes


def enclosed(points, holes):
    """Whether one hole of a ring holds every point."""
    import klayout.db as db

    return any(all(hole.inside(db.DPoint(float(x), float(y))) for x, y in points) for hole in holes)


def _pitch(values):
    # Measure the steps between the first values of each column or row, because a unit that sits off its place
    # would otherwise shorten the step to the next one and shift every place beyond it. Such a unit then reads as
    # a hole at its place.
    values = np.unique(np.round(values, 3))
    firsts = values[np.concatenate([[True], np.diff(values) > COLUMN_UM])]
    steps = np.diff(firsts)
    return float(np.min(steps)) if len(steps) else None


def check_array(name, pair, centres, holes=None):
    first, second = (centres[unit] for unit in pair)
    if not len(first) or not len(second):
        raise LayoutError(f"array {name} has no {pair[0] if not len(first) else pair[1]} in the layout")
    error = float(np.hypot(*(first.mean(axis=0) - second.mean(axis=0))))
    active = np.vstack([first, second])
    pitch_x, pitch_y = _pitch(active[:, 0]), _pitch(active[:, 1])
    if pitch_x is None or pitch_y is None:
        raise LayoutError(f"array {name} is a single row or column, so its dummy ring can't be placed on a grid")
    origin = active.min(axis=0)
    columns = int(round(np.ptp(active[:, 0]) / pitch_x)) + 1
    rows = int(round(np.ptp(active[:, 1]) / pitch_y)) + 1

    # place every unit and dummy near this array on the array's grid
    dummies = centres[DUMMY]
    near = (dummies[:, 0] > origin[0] - 1.5 * pitch_x) & (dummies[:, 0] < origin[0] + (columns + 0.5) * pitch_x) & \
           (dummies[:, 1] > origin[1] - 1.5 * pitch_y) & (dummies[:, 1] < origin[1] + (rows + 0.5) * pitch_y)
    taken = set()
    for x, y in np.vstack([active, dummies[near]]):
        column, row = (x - origin[0]) / pitch_x, (y - origin[1]) / pitch_y
        if abs(column - round(column)) * pitch_x > GRID_UM or abs(row - round(row)) * pitch_y > GRID_UM:
            continue
        taken.add((int(round(column)), int(round(row))))
    ring = [(column, row) for column in range(-1, columns + 1) for row in range(-1, rows + 1)
            if column in (-1, columns) or row in (-1, rows)]
    inside = [(column, row) for column in range(columns) for row in range(rows)]

    def where(place):
        return f"({origin[0] + place[0] * pitch_x:.3f}, {origin[1] + place[1] * pitch_y:.3f}) um"

    # the guard ring must enclose the units and the dummy ring
    closed = holes is None or enclosed(np.vstack([active, dummies[near]]), holes)
    return ArrayResult(name, error, {unit: len(centres[unit]) for unit in pair},
                       [where(place) for place in ring if place not in taken],
                       [where(place) for place in inside if place not in taken], closed)


def worst(results):
    """The result with the largest centroid error, a failing one first."""
    if not results:
        raise LayoutError("no array was checked")
    return max(results, key=lambda result: (not result.passed, result.centroid_error_um))


def check(path, top="pwl_cell"):
    layout, cell = read(path, top)
    centres, holes = unit_centres(layout, cell), ring_holes(layout, cell)
    return [check_array(name, pair, centres, holes) for name, pair in ARRAYS.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.checks.centroid", description="check the common-centroid loop arrays")
    parser.add_argument("gds")
    parser.add_argument("--top", default="pwl_cell")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.top)
    except LayoutError as error:
        print(f"rioloop.checks.centroid: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(("pass " if result.passed else "FAIL ") + str(result))
    failed = worst(results)
    print(f"worst: {failed.name}, centroid error {failed.centroid_error_um:.4f} um (limit {GRID_UM} um)")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
