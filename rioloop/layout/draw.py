"""Layout drawing primitives"""

import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25

# cut: (size, space, enclosure by the layer below, enclosure by the layer above). The vias keep the space that
# arrays of more than three rows need (V1.b1, Vn.b1), so that an array of any size passes.
CUTS = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}


def cut_grid(cut, box, margins=None):
    """Columns and rows of cuts that fit in box."""
    size, space, below, above = CUTS[cut]
    margin = max(below, above) + GRID
    return [max(0, math.floor((length - 2 * edge + space) / (size + space) + 1e-9))
            for length, edge in zip((box.width, box.height), margins or (margin, margin))]


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Box:
    """An axis-parallel rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def overlap(self, other):
        box = Box(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))
        return box if self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1 else None

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def transformed(self, trans):
        box = db.DBox(self.x0, self.y0, self.x1, self.y1).transformed(trans)
        return Box(box.left, box.bottom, box.right, box.top)

    def dbox(self):
        return db.DBox(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


def from_dbox(box):
    return Box(box.left, box.bottom, box.right, box.top)


class Canvas:
    """Shapes of one cell, drawn in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, box):
        if box.width > 0 and box.height > 0:
            self.cell.shapes(self.layer(name)).insert(box.dbox())
        return box

    def cuts(self, cut, box, margins=None):
        """Fill box, the overlap of the two layers, with an array of cuts; returns how many."""
        size, space = CUTS[cut][:2]
        counts = cut_grid(cut, box, margins)
        if not all(counts):
            raise ValueError(f"no {cut} fits in {box}")
        spans = [count * size + (count - 1) * space for count in counts]
        x = snap_down(box.x0 + (box.width - spans[0]) / 2)
        y = snap_down(box.y0 + (box.height - spans[1]) / 2)
        shapes = self.cell.shapes(self.layer(cut))
        for column in range(counts[0]):
            for row in range(counts[1]):
                left, bottom = x + column * (size + space), y + row * (size + space)
                shapes.insert(db.DBox(snap(left), snap(bottom), snap(left + size), snap(bottom + size)))
        return counts[0] * counts[1]

    def label(self, metal, text, x, y, pin=None):
        """A net's name on the metal's text layer, and a pin shape where the net is a port."""
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        if pin is not None:
            self.cell.shapes(self.layout.layer(number, PIN)).insert(pin.dbox())
