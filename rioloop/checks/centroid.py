"""Loop array and mirror block check"""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from rioloop.blocks import BlockError, facts
from rioloop.layout import gds
from rioloop.layout.gds import LayoutError

DUMMY = "dummy_unit"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
GATPOLY, METAL1, VIA1, METAL2 = (5, 0), (8, 0), (19, 0), (10, 0)

# A block's facts name what is checked: ARRAYS, the HBT arrays by the wrapper cells of their two unit groups, and
# MIRRORS, the mirror blocks whose copies set a breakpoint or copy the input, by the devices that the block's cell
# name joins with "__", in the order of their drain bands from the bottom up.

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


@dataclass
class MirrorResult:
    name: str
    centre_um: float
    devices: dict  # name: (fingers, x centroid of the fingers in um)
    open_ends: list = field(default_factory=list)

    @property
    def centroid_error_um(self):
        return max(abs(x - self.centre_um) for _, x in self.devices.values())

    @property
    def passed(self):
        return self.centroid_error_um <= GRID_UM and not self.open_ends

    def __str__(self):
        devices = ", ".join(f"{name} {count} fingers at {x:.3f} um" for name, (count, x) in self.devices.items())
        text = f"{self.name}: {devices}, block centre {self.centre_um:.3f} um, centroid error {self.centroid_error_um:.4f} um"
        if self.open_ends:
            return text + f", no dummy at the {' and '.join(self.open_ends)} end"
        return text + ", dummies at both ends"


def read(path, top=None):
    return gds.read(path, top)


def unit_centres(layout, cell, arrays):
    """{wrapper cell name: array of (x, y) centres in um} of every unit of the arrays and every dummy unit,
    flattened from the top cell."""
    wanted = {name for pair in arrays.values() for name in pair} | {DUMMY}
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


def boxes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()]


def block_places(layout, cell):
    """(centre x, [(x, band) of every strip from the left], the widest GatPoly box below the fingers) of a MOS block
    in its own coordinates. band is None for the source band, the top one, and k for the k-th drain band from the
    bottom; the gate strap lies below the fingers. A strip counts in a band where one of its Via1 cuts lies in both."""
    import klayout.db as db

    bands = sorted((box for box in boxes(layout, cell, METAL2) if box.bottom >= 0), key=lambda box: box.bottom)
    if len(bands) < 2:
        raise LayoutError(f"block {cell.name} has {len(bands)} Metal2 bands over its fingers")
    cuts = boxes(layout, cell, VIA1)
    places = []
    for strip in boxes(layout, cell, METAL1):
        inside = [index for index, band in enumerate(bands) if band.bottom <= strip.bottom and strip.top <= band.top
                  and any((cut & strip) == cut and (cut & band) == cut for cut in cuts)]
        if inside:
            places.append((strip.center().x, None if inside[0] == len(bands) - 1 else inside[0]))
    places.sort()
    if len(places) < 3 or any(band is not None for _, band in places[::2]):
        raise LayoutError(f"block {cell.name} has no row of strips that alternates source and drain from a source strip")
    bar = max((box for box in boxes(layout, cell, GATPOLY) if box.top <= 0), key=lambda box: box.width(), default=db.DBox())
    return (places[0][0] + places[-1][0]) / 2, places, bar


def placed(layout, top, name):
    """Transformations of every instance of the cell named in top."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if layout.cell(iterator.inst_cell().cell_index()).name == name:
            found.append(iterator.dtrans() * iterator.inst_dtrans())
        iterator.next()
    return found


def check_mirror(name, devices, layout, top):
    import klayout.db as db

    cells = [cell for cell in layout.each_cell() if set(devices) <= set(cell.name.split("__"))]
    if len(cells) != 1:
        raise LayoutError(f"mirror {name} is in {len(cells)} block cells, not one that holds {', '.join(devices)}")
    cell = cells[0]
    owners = cell.name.split("__")
    trans = placed(layout, top, cell.name)
    if len(trans) != 1:
        raise LayoutError(f"block {cell.name} is placed {len(trans)} times in {top.name}")
    centre, places, bar = block_places(layout, cell)
    drains = places[1::2]
    bands = {band for _, band in drains if band is not None}
    if bands != set(range(len(owners))):
        raise LayoutError(f"block {cell.name} has drain bands {sorted(bands)} for its {len(owners)} devices")

    def at(x):
        return (trans[0] * db.DPoint(x, 0)).x

    # each drain strip serves the fingers on either side of it that end on a strip
    fingers = {index: [] for index in range(len(owners))}
    for index in range(1, len(places), 2):
        x, band = places[index]
        if band is not None:
            fingers[band] += [(x + places[side][0]) / 2 for side in (index - 1, index + 1) if side < len(places)]
    found = {owners[band]: (len(xs), at(float(np.mean(xs)))) for band, xs in fingers.items()}

    # a dummy takes the outer drain strip at each end, with its gates off the gate bar
    ends = ("left", "right") if at(places[0][0]) < at(places[-1][0]) else ("right", "left")
    open_ends = []
    if drains[0][1] is not None or not bar.left >= places[2][0]:
        open_ends.append(ends[0])
    if drains[-1][1] is not None or len(places) % 2 == 0 or not bar.right <= places[-3][0]:
        open_ends.append(ends[1])
    open_ends.sort()
    return MirrorResult(name, at(centre), {owner: found[owner] for owner in devices}, open_ends)


def worst(results):
    """The result with the largest centroid error, a failing one first."""
    if not results:
        raise LayoutError("no array was checked")
    return max(results, key=lambda result: (not result.passed, result.centroid_error_um))


def check(path, block, top=None):
    """Results of every array and mirror block that the block's facts name, in the top cell (default the block's)."""
    layout, cell = read(path, top or block.NAME)
    centres, holes = unit_centres(layout, cell, block.ARRAYS), ring_holes(layout, cell)
    arrays = [check_array(name, pair, centres, holes) for name, pair in block.ARRAYS.items()]
    return arrays + [check_mirror(name, devices, layout, cell) for name, devices in block.MIRRORS.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.checks.centroid",
                                     description="check the common-centroid loop arrays and mirror blocks")
    parser.add_argument("gds")
    parser.add_argument("--block", required=True, help="the block, a package of rioloop.blocks, whose arrays and "
                        "mirror blocks are checked")
    parser.add_argument("--top", help="the top cell; default the block's name")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, facts(args.block), args.top)
    except (LayoutError, BlockError) as error:
        print(f"rioloop.checks.centroid: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(("pass " if result.passed else "FAIL ") + str(result))
    failed = worst(results)
    print(f"worst: {failed.name}, centroid error {failed.centroid_error_um:.4f} um (limit {GRID_UM} um)")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
