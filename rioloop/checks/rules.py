"""Latch-up and wide-line spacing checks"""

import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from rioloop.layout import gds
from rioloop.layout.gds import LayoutError

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD:block": (7, 21),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

TIE_DISTANCE_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float
    exempt: str = None

    def __str__(self):
        text = f"{self.layer} wider than {self.width_um:g} um, run over {self.run_um:g} um"
        return text + (f", outside {self.exempt}" if self.exempt else "")


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(SpacingRule(f"M{level}.{kind}", f"Metal{level}", space, width, run)
      for level in range(2, 6) for kind, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"),
)

GROUPS = {"LU.b": ("LU.b",), "wide-line spacing": tuple(rule.name for rule in SPACING_RULES)}

# Report the smallest space up to this multiple of the limit, so that a passing line still shows its figure.
SEARCH_FACTOR = 2.0


@dataclass
class Finding:
    rule: str
    subject: str
    limit_um: float
    value_um: float = None
    margin_um: float = math.inf
    where: tuple = None
    places: int = 0
    note: str = ""

    @property
    def passed(self):
        return self.margin_um >= 0

    def figure(self):
        if self.value_um is None:
            return self.note
        if math.isinf(self.value_um):
            return f"{self.note}, limit {self.limit_um:g} um"
        more = f" and {self.places - 1} more places" if self.places > 1 else ""
        x, y = self.where
        return f"{self.note} {self.value_um:.3f} um at ({x:.3f}, {y:.3f}) um{more}, limit {self.limit_um:g} um"

    def __str__(self):
        return f"{'pass' if self.passed else 'FAIL'} {self.rule:<6} {self.subject}: {self.figure()}"


def worst(findings):
    """The finding with the least margin, a failing one first."""
    if not findings:
        raise LayoutError("no rule was checked")
    return min(findings, key=lambda finding: (finding.passed, finding.margin_um, finding.rule, finding.where or ()))


def load(path, top=None):
    return gds.read(path, top)


def region(layout, cell, name):
    """The merged shapes of one layer under the cell, flattened; empty when the layer is absent."""
    import klayout.db as db

    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um, what):
    units = value_um / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{what} of {value_um:g} um is not a whole number of database units ({layout.dbu:g} um)")
    return int(round(units))


def places(layout, boxes):
    """The centre of the lowest-left box in um, and how many boxes there are."""
    centres = sorted((box.center().x, box.center().y) for box in boxes)
    x, y = centres[0]
    return (round(x * layout.dbu, 6), round(y * layout.dbu, 6)), len(centres)


def disk(x, y, radius):
    """A polygon inside a circle, within two database units of it for radii below 100 um."""
    import klayout.db as db

    count = min(1024, 8 * math.ceil(math.pi / math.acos(1 - 0.5 / max(radius, 1)) / 8))
    angles = 2 * math.pi * np.arange(count) / count

    # Round the vertices towards the centre, so that the disk never reaches farther than the radius.
    return db.Polygon([db.Point(int(x) + math.trunc(radius * math.cos(angle)), int(y) + math.trunc(radius * math.sin(angle)))
                       for angle in angles])


class TieReach:
    """Parts of the N+ area that lie farther than a distance from every tie, in Euclidean measure."""

    def __init__(self, nplus, ties):
        self.nplus = nplus
        self.ties = ties

        # collect the hull and hole vertices of the ties
        points = [(point.x, point.y) for polygon in ties.each() for point in polygon.each_point_hull()]
        points += [(point.x, point.y) for polygon in ties.each() for hole in range(polygon.holes())
                   for point in polygon.each_point_hole(hole)]
        self.vertices = np.array(points, dtype=float).reshape(-1, 2)

    def beyond(self, distance):
        import klayout.db as db

        # Size with cut corners, which stays inside the true reach, then add a disk at each tie vertex near a leftover.
        rough = self.nplus - self.ties.sized(distance, distance, 0)
        if rough.is_empty() or distance == 0:
            return rough
        near = np.zeros(len(self.vertices), dtype=bool)
        for box in (polygon.bbox() for polygon in rough.each()):
            near |= ((self.vertices[:, 0] >= box.left - distance) & (self.vertices[:, 0] <= box.right + distance) &
                     (self.vertices[:, 1] >= box.bottom - distance) & (self.vertices[:, 1] <= box.top + distance))
        disks = db.Region([disk(x, y, distance) for x, y in self.vertices[near]])
        return rough - disks

    def farthest(self, limit):
        """The smallest whole distance in database units that every N+ point lies within, and the points just beyond it."""

        # bracket the distance, then bisect it
        if self.beyond(limit).is_empty():
            low, high = 0, limit
        else:
            low, high = limit, 2 * limit
            while not self.beyond(high).is_empty():
                low, high = high, 2 * high
        while high - low > 1:
            middle = (low + high) // 2
            if self.beyond(middle).is_empty():
                high = middle
            else:
                low = middle
        return high, self.beyond(high - 1)


def latchup(layout, cell):
    subject = "N+ Activ outside NWell and PWell:block to a pSD tie"
    activ, psd = region(layout, cell, "Activ"), region(layout, cell, "pSD")
    wells = region(layout, cell, "NWell") + region(layout, cell, "PWell:block")

    # derive N+ area and substrate ties in PWell
    nplus = (activ - psd - region(layout, cell, "nSD:block") - wells).merged()
    ties = ((activ & psd) - wells).merged()
    finding = Finding("LU.b", subject, TIE_DISTANCE_UM)
    if activ.is_empty():
        finding.note = "Activ has no shapes, so there is no N+ area"
        return finding
    if nplus.is_empty():
        finding.note = "no N+ Activ lies outside the wells"
        return finding
    if psd.is_empty():
        raise LayoutError(f"pSD {LAYERS['pSD'][0]}/{LAYERS['pSD'][1]} has no shapes under {cell.name}, "
                          "so N+ and P+ Activ can't be told apart and no substrate tie can be found")
    if ties.is_empty():
        finding.value_um, finding.margin_um = math.inf, -math.inf
        finding.note = f"no substrate tie in {cell.name}, so no N+ area is tied"
        return finding

    # measure the farthest N+ point
    limit = to_dbu(layout, TIE_DISTANCE_UM, "LU.b distance")
    distance, beyond = TieReach(nplus, ties).farthest(limit)
    finding.value_um = distance * layout.dbu
    finding.margin_um = round(TIE_DISTANCE_UM - finding.value_um, 6)
    finding.where, finding.places = places(layout, [polygon.bbox() for polygon in beyond.each()])
    finding.note = "largest distance"
    return finding


def spacing(layout, cell, rule):
    import klayout.db as db

    finding = Finding(rule.name, str(rule), rule.space_um)
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        finding.note = f"{rule.layer} has no shapes"
        return finding

    # open the metal by half the width to keep the wide lines
    judged = metal - region(layout, cell, rule.exempt) if rule.exempt else metal
    half = to_dbu(layout, rule.width_um / 2, f"{rule.name} half width")
    wide = judged.sized(-half).sized(half)
    if wide.is_empty():
        finding.note = f"no {rule.layer} line is wider than {rule.width_um:g} um"
        return finding

    # Check without shielding: a wide edge that lies on its own metal edge shields the pair in KLayout,
    # which hides the space between two wide lines.
    search_um = SEARCH_FACTOR * rule.space_um
    pairs = metal.separation_check(
        wide, to_dbu(layout, search_um, f"{rule.name} search distance"), False, db.Metrics.Projection, None,
        to_dbu(layout, rule.run_um, f"{rule.name} run") + 1, None, False, db.Region.NoOppositeFilter,
        db.Region.NoRectFilter, False, db.Region.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)
    if pairs.is_empty():
        finding.note = f"no space under {search_um:g} um beside a wide line over a run of more than {rule.run_um:g} um"
        return finding

    # keep the smallest space
    smallest = min(pair.distance() for pair in pairs.each())
    finding.value_um = smallest * layout.dbu
    finding.margin_um = round(finding.value_um - rule.space_um, 6)
    finding.where, finding.places = places(layout, [pair.bbox() for pair in pairs.each() if pair.distance() == smallest])
    finding.note = "smallest space"
    return finding


def each_finding(path, top=None):
    layout, cell = load(path, top)
    yield latchup(layout, cell)
    for rule in SPACING_RULES:
        yield spacing(layout, cell, rule)


def check(path, top=None):
    return list(each_finding(path, top))


def verdicts(findings):
    """{group: (passed, worst finding)} over the findings of each rule group."""
    result = {}
    for group, names in GROUPS.items():
        members = [finding for finding in findings if finding.rule in names]
        if len(members) != len(names):
            raise LayoutError(f"{group}: {len(members)} of {len(names)} cases were checked")
        result[group] = (all(finding.passed for finding in members), worst(members))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.checks.rules", description="check LU.b and the wide-line spacing rules")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the top cell; default the layout's only top cell")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    print(f"checking {args.gds}, top cell {args.top}", flush=True)

    # report each finding as it is measured
    findings = []
    try:
        for finding in each_finding(args.gds, args.top):
            print(finding, flush=True)
            findings.append(finding)
        result = verdicts(findings)
    except LayoutError as error:
        print(f"rioloop.checks.rules: {error}", file=sys.stderr)
        return 1

    # judge each rule group
    for group, (passed, failed) in result.items():
        print(f"{group} {'PASS' if passed else 'FAIL'}, worst {failed.rule}: {failed.figure()}")
    print(f"checked in {time.perf_counter() - start:.2f} s")
    return 0 if all(passed for passed, _ in result.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
