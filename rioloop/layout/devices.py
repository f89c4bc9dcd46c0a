"""Device blocks of the cell layout"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from rioloop.layout.draw import LAYERS, Box, Canvas, from_dbox, snap
from rioloop.layout.stack import KIT, StackError, kit_files, read_stack

LIBRARY = "SG13_dev"

# Metal2 bands over MOS fingers as (margin, gap, least height), tight ones on short fingers
BANDS = {"wide": (0.15, 0.6, 0.4), "tight": (0.05, 0.3, 0.3)}
SHORT_FINGER = 3.0
MIN_FINGER = 1.0
GATE_BAR = (-1.2, -0.7)
STRIP_HALF = 0.13
COLUMN_PITCH = 1.2

# A block that holds one of the devices a recipe names in dummy_ends takes a dummy at each end: the two fingers of
# one drain strip, with drain, gate and source on the block's source net
DUMMY_FINGERS = 2

# npn13G2 unit with Nx = 1, in its PCell's coordinates. Units abut at their pSD outline, which passes the deck.
UNIT_PITCH = (6.7, 7.11)
UNIT_BOX = Box(-3.35, -3.33, 3.35, 3.78)
EMITTER_PAD = Box(-0.925, -0.785, 0.925, 0.77)
COLLECTOR_STRIP = Box(-0.925, 1.01, 0.925, 1.25)
BASE_STRIP = Box(-0.975, -1.26, 0.975, -1.02)
STUB_HALF = 0.3


def um(value):
    return f"{snap(value):g}u"


@dataclass
class Strap:
    net: str
    layer: str
    box: Box


# Order in which the router places flexible wires: the core's, the rows from the nearest out, and last the ties,
# which can go anywhere along their strips
CORE_RANK, ROW_RANK, TIE_RANK = 1, 2, 99


@dataclass
class Port:
    """A connection that a vertical wire carries from a block into a routing channel."""

    net: str
    straps: list
    span: Box  # where the vertical may run, across its width; its far end is the strap end away from the channel
    layer: str = "Metal3"
    width: float = 0.6
    count: int = 1
    fixed: bool = False
    channel: str = ""
    targets: list = field(default_factory=list)
    rank: int = None


@dataclass
class Block:
    name: str
    cell: object
    box: Box
    straps: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    plate: Box = None


def shapes_of(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    boxes = [from_dbox(shape.dbbox()) for shape in cell.each_shape(index) if not shape.is_text()]
    return sorted(boxes, key=lambda box: box.x0)


def interleave(counts):
    """An order of units in which each device is spread evenly, mirror-symmetric where the counts allow."""
    if len(counts) > 1 and all(count % 2 == 0 for count in counts):
        half = interleave([count // 2 for count in counts])
        return half + half[::-1]
    total, given, order = sum(counts), [0] * len(counts), []
    for place in range(total):
        pick = max(range(len(counts)), key=lambda k: (counts[k] * (place + 1) / total - given[k], counts[k]))
        order.append(pick)
        given[pick] += 1
    return order


def drain_strips(devices, dummies=False):
    """The device of each drain strip of a PCell that holds all fingers of devices, None for a dummy at each end
    if dummies. Each drain strip serves two fingers, so only one device may have an odd count, and it takes the
    last strip; a block with dummies takes none."""
    fingers = [device.count("ng") for device in devices]
    odd = [index for index, count in enumerate(fingers) if count % 2]
    if len(odd) > 1 or (odd and dummies):
        names = ", ".join(devices[index].name for index in odd)
        raise ValueError(f"{names} have odd finger counts and can't share a row of fingers"
                         + (" between dummy ends" if dummies else ""))
    order = interleave([count // 2 for count in fingers]) + odd
    return [None, *order, None] if dummies else order


def mos_block(layout, devices, name, dummy_ends=()):
    """The devices, which share gate, source, length and finger width, as one pmosHV or nmosHV PCell with
    interleaved drains. The source strips join in a Metal2 band over the upper half of the fingers, each drain
    net in a band of its own over the lower half, in the devices' order from the bottom up, and the gates in a
    contacted poly bar below. A block with a device of dummy_ends ties the two fingers at each end to the source."""
    first = devices[0]
    kind, length = first.kind, first.um("l")
    dummies = any(device.short in dummy_ends for device in devices)
    owners = drain_strips(devices, dummies)
    fingers = sum(device.count("ng") for device in devices) + (2 * DUMMY_FINGERS if dummies else 0)
    finger_width = first.um("w") / first.count("ng")
    pcell = layout.create_cell("pmosHV" if kind == "pmos" else "nmosHV", LIBRARY,
                               {"w": um(finger_width * fingers), "l": um(length), "ng": str(fingers)})
    if pcell is None:
        raise RuntimeError(f"{first.name}: the PCell library {LIBRARY} is not loaded")
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    canvas = Canvas(layout, cell)

    active = max(shapes_of(layout, pcell, "Activ"), key=lambda box: box.width * box.height)
    strips = [box for box in shapes_of(layout, pcell, "Metal1") if box.height > active.height - 0.05]
    gates = shapes_of(layout, pcell, "GatPoly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    gate, source = first.nets[1], first.nets[2]
    drains = list(dict.fromkeys(device.nets[0] for device in devices))

    # Split the fingers into a source band and one band for each drain net
    if active.height < MIN_FINGER:
        raise ValueError(f"{name}: fingers under {MIN_FINGER:g} um are not drawn, and these are {active.height:g} um")
    margin, gap, least = bands(active.height)
    middle = snap(active.height / 2)
    source_band = (snap(middle + gap / 2), snap(active.height - margin))
    step = (middle - gap / 2 - margin + gap) / len(drains)
    if step - gap < least - 1e-9:
        raise ValueError(f"{name}: fingers of {active.height:g} um leave no room for {len(drains)} drain bands")
    drain_bands = {net: (snap(margin + k * step), snap(margin + (k + 1) * step - gap)) for k, net in enumerate(drains)}

    # Widen the strips under their Via1 columns
    for index, strip in enumerate(strips):
        owner = None if index % 2 == 0 else owners[index // 2]
        low, high = source_band if owner is None else drain_bands[devices[owner].nets[0]]
        box = canvas.box("Metal1", Box(strip.cx - STRIP_HALF, low, strip.cx + STRIP_HALF, high))
        canvas.cuts("Via1", box, (0.015, 0.055))

    # Join the gates in a contacted poly bar
    used = gates[DUMMY_FINGERS:-DUMMY_FINGERS] if dummies else gates
    bar = Box(used[0].x0, GATE_BAR[0], used[-1].x1, GATE_BAR[1])
    for poly in gates:
        canvas.box("GatPoly", Box(poly.x0, GATE_BAR[1] - 0.01, poly.x1, poly.y0 + 0.01))
    canvas.box("GatPoly", bar)
    canvas.box("Metal1", bar)
    canvas.cuts("Cont", bar)
    canvas.cuts("Via1", bar)

    # Tie the dummy gates at each end to the outer source strip
    for pair, strip in ((gates[:DUMMY_FINGERS], strips[0]), (gates[-DUMMY_FINGERS:], strips[-1])) if dummies else ():
        end = Box(pair[0].x0, GATE_BAR[0], pair[-1].x1, GATE_BAR[1])
        canvas.box("GatPoly", end)
        canvas.cuts("Cont", end)
        canvas.box("Metal1", end.union(Box(strip.cx - STRIP_HALF, GATE_BAR[0], strip.cx + STRIP_HALF, GATE_BAR[1])))
        canvas.box("Metal1", Box(strip.cx - STRIP_HALF, GATE_BAR[0], strip.cx + STRIP_HALF, strip.y0 + 0.2))

    # Size the straps for one vertical of each net at least
    nets = len({gate, source, *drains})
    need = nets * COLUMN_PITCH + 0.2
    left, right = min(active.x0, active.cx - need / 2), max(active.x1, active.cx + need / 2)
    straps = [Strap(source, "Metal2", Box(left, source_band[0], right, source_band[1]))]
    straps += [Strap(net, "Metal2", Box(left, low, right, high)) for net, (low, high) in drain_bands.items()]
    straps.append(Strap(gate, "Metal2", Box(left, bar.y0, right, bar.y1)))
    for strap in straps:
        canvas.box("Metal2", strap.box)
    outline = from_dbox(cell.dbbox()).union(Box(left, bar.y0, right, bar.y1))
    return Block(name, cell, outline, straps)


def bands(finger):
    """(margin, gap, least height) of the Metal2 bands over fingers of this width."""
    return BANDS["tight" if finger < SHORT_FINGER - 1e-6 else "wide"]


def drain_room(finger):
    """How many drain bands fit under the source band of a finger of this width."""
    margin, gap, least = bands(finger)
    lower = snap(finger / 2) - gap / 2 - margin
    return max(1, int((lower + gap) / (least + gap) + 1e-9))


def mirror_groups(devices):
    """Devices that share kind, gate, source, body, length and finger width, in the netlist's order, as one
    group each. A group takes at most one odd finger count and as many drain nets as its fingers have room for."""
    groups = {}
    for device in devices:
        finger = snap(device.um("w") / device.count("ng"))
        key = (device.kind, device.nets[1], device.nets[2], device.nets[3], round(device.um("l"), 3), round(finger, 3))
        lists = groups.setdefault(key, [])
        for group in lists:
            pairs = device.count("ng") % 2 == 0 or all(other.count("ng") % 2 == 0 for other in group)
            drains = {other.nets[0] for other in group} | {device.nets[0]}
            if pairs and len(drains) <= drain_room(finger):
                group.append(device)
                break
        else:
            lists.append([device])
    return [group for lists in groups.values() for group in lists]


# Substrate ties

def tie(layout, canvas, kind, box):
    """A ptap1 or ntap1 with its Activ on box; returns its Metal1."""
    pcell = layout.create_cell(kind, LIBRARY, {"w": um(box.width), "l": um(box.height)})
    canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(box.x0), snap(box.y0))))
    return Box(box.x0 + 0.08, box.y0 + 0.08, box.x1 - 0.08, box.y1 - 0.08)


def guard_ring(layout, canvas, inner, width=1.0, gap=0.4):
    """A closed ptap ring around inner: ptap1 bars, with contactless corners so that no two contact grids meet."""
    outer = inner.grown(width)
    bottom = tie(layout, canvas, "ptap1", Box(outer.x0, outer.y0, outer.x1, inner.y0))
    top = tie(layout, canvas, "ptap1", Box(outer.x0, inner.y1, outer.x1, outer.y1))
    left = tie(layout, canvas, "ptap1", Box(outer.x0, inner.y0 + gap, inner.x0, inner.y1 - gap))
    right = tie(layout, canvas, "ptap1", Box(inner.x1, inner.y0 + gap, outer.x1, inner.y1 - gap))
    for side in (Box(outer.x0, inner.y0, inner.x0, inner.y0 + gap), Box(outer.x0, inner.y1 - gap, inner.x0, inner.y1),
                 Box(inner.x1, inner.y0, outer.x1, inner.y0 + gap), Box(inner.x1, inner.y1 - gap, outer.x1, inner.y1)):
        canvas.box("Activ", side)
        canvas.box("pSD", side.grown(0.03))
        canvas.box("Metal1", Box(side.x0 + 0.08, side.y0 - 0.2, side.x1 - 0.08, side.y1 + 0.2))
    return {"bottom": bottom, "top": top, "left": left, "right": right, "outer": outer}


# HBT arrays

@dataclass
class Role:
    name: str
    collector: str
    base: str
    emitter: str
    count: int

    @property
    def diode(self):
        return self.collector == self.base


def sense_of(net):
    """The routing name of the base wiring of a net that a diode-connected role feeds with its collector current."""
    return f"{net}:sense"


def grid_shape(total):
    """Rows and columns of an array of total units, about twice as wide as tall."""
    best = None
    for rows in range(1, total + 1):
        columns = -(-total // rows)
        waste = rows * columns - total
        score = (waste, abs(columns - 2 * rows))
        if best is None or score < best[0]:
            best = (score, rows, columns)
    return best[1], best[2]


def common_centroid(rows, columns, counts):
    """{(row, column): role index or None}, point-symmetric about the array centre, checkerboard where it can be."""
    left = list(counts)
    places = {}
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    for row, column in cells:
        if (row, column) in places:
            continue
        twin = (rows - 1 - row, columns - 1 - column)
        if twin == (row, column):
            odd = [index for index, count in enumerate(left) if count % 2]
            places[row, column] = odd[0] if odd else None
            if odd:
                left[odd[0]] -= 1
            continue
        wanted = (row + column) % len(left)
        order = [wanted] + [index for index in range(len(left)) if index != wanted]
        role = next((index for index in order if left[index] >= 2), None)
        if role is None:
            role = next((index for index in order if left[index] == 1), None)
            places[row, column], places[twin] = role, None
            if role is not None:
                left[role] -= 1
            continue
        places[row, column] = places[twin] = role
        left[role] -= 2
    if any(left):
        raise ValueError(f"the array of {rows} x {columns} has no place for {left} units")
    return places


def unit_pcell(layout):
    pcell = layout.create_cell("npn13G2", LIBRARY, {"Nx": 1})
    if pcell is None:
        raise RuntimeError(f"the PCell library {LIBRARY} is not loaded")
    return pcell


def wrapper(layout, pcell, name):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
        if name == "dummy_unit":
            # Tie collector, base and emitter together so that LVS drops the unit as a shorted dummy
            canvas = Canvas(layout, cell)
            canvas.box("Metal1", Box(-0.35, -1.03, 0.35, -0.775))
            canvas.box("Metal1", Box(0.6, BASE_STRIP.y0, 0.9, COLLECTOR_STRIP.y1))
    return cell


# Track offsets above a unit row's emitters: collectors of the row below, the dummies' VSS, bases of the row above
TRACKS = (1.25, 2.25, 3.25, 4.25, 5.25)
TRACK_HEIGHT = 0.6
VERTICAL_WIDTH = 1.0
VERTICAL_PITCH = 1.6
SPINE_WIDTH = 10.0
EMITTER_BAR = 0.9


@dataclass
class Array:
    roles: list
    rows: int
    columns: int
    outline: Box
    ports: list
    bars: list
    spine: Box
    centres: dict  # (row, column) of the grid with its dummy ring: (x, y, role index or None)
    pad_vias: int

    def moved(self, dx, dy):
        self.outline, self.spine = self.outline.moved(dx, dy), self.spine.moved(dx, dy)
        self.bars = [bar.moved(dx, dy) for bar in self.bars]
        self.centres = {place: (x + dx, y + dy, role) for place, (x, y, role) in self.centres.items()}


def hbt_array(layout, canvas, roles, origin, ground, sensed=()):
    """Two roles of unit npn13G2 in a common-centroid array inside a ring of dummies and a ptap guard ring.

    origin is the lower left corner of the outline. The ports are the wires that the router carries into the
    channels: the emitter spine, a vertical for each collector and base net, and the ring's ties.

    The bases on a net of sensed take a wiring of their own, routed as sense_of(net). A diode-connected role
    joins it to its collector vertical at one bridge, so that its collector current never runs through the
    wire between its bases and the bases that copy them."""
    pitch_x, pitch_y = UNIT_PITCH
    rows, columns = grid_shape(sum(role.count for role in roles))
    places = common_centroid(rows, columns, [role.count for role in roles])
    pcell = unit_pcell(layout)
    bases = [sense_of(role.base) if role.base in sensed else role.base for role in roles]
    left_nets = list(dict.fromkeys([roles[0].collector, bases[0]]))
    right_nets = list(dict.fromkeys([roles[1].collector, bases[1]]))
    side = max(len(left_nets), len(right_nets))

    # Place the unit grid with its dummy ring
    reach = 1.0 + side * VERTICAL_PITCH
    units = Box(0, 0, (columns + 1) * pitch_x, (rows + 1) * pitch_y)
    inner = Box(units.x0 + UNIT_BOX.x0, units.y0 + UNIT_BOX.y0, units.x1 + UNIT_BOX.x1, units.y1 + UNIT_BOX.y1).grown(0.6)
    x0 = snap(origin[0] + reach + 1.0 - inner.x0)
    y0 = snap(origin[1] + 1.0 - inner.y0)
    centres = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            inside = 1 <= row <= rows and 1 <= column <= columns
            role = places.get((row - 1, column - 1)) if inside else None
            name = f"{roles[role].name}_unit" if role is not None else "dummy_unit"
            x, y = snap(x0 + column * pitch_x), snap(y0 + row * pitch_y)
            canvas.cell.insert(db.DCellInstArray(wrapper(layout, pcell, name).cell_index(), db.DTrans(x, y)))
            centres[row, column] = (x, y, role)
    inner = inner.moved(x0, y0)
    ring = guard_ring(layout, canvas, inner)
    outer = ring["outer"]

    # Lay the Metal2 tracks in the gap above each unit row
    track_nets = {}
    verticals_left = [Box(outer.x0 - 1.0 - k * VERTICAL_PITCH - VERTICAL_WIDTH, 0, outer.x0 - 1.0 - k * VERTICAL_PITCH, 0)
                      for k in range(len(left_nets))]
    verticals_right = [Box(outer.x1 + 1.0 + k * VERTICAL_PITCH, 0, outer.x1 + 1.0 + k * VERTICAL_PITCH + VERTICAL_WIDTH, 0)
                       for k in range(len(right_nets))]
    span = Box(verticals_left[-1].x0 - 0.3, 0, verticals_right[-1].x1 + 0.3, 0)
    per_net = {}
    for row in range(rows + 1):
        base_y = y0 + row * pitch_y
        wanted = {}
        if 1 <= row <= rows:
            wanted[0], wanted[1] = roles[0].collector, roles[1].collector
        wanted[2] = ground
        if row + 1 <= rows:
            wanted[3], wanted[4] = bases
        for slot, net in wanted.items():
            low = snap(base_y + TRACKS[slot])
            if slot == 2:
                box = Box(ring["left"].x0, low, ring["right"].x1, low + TRACK_HEIGHT)
                canvas.box("Metal2", box)
                for bar in (ring["left"], ring["right"]):
                    canvas.cuts("Via1", box.overlap(bar))
            else:
                box = canvas.box("Metal2", Box(span.x0, low, span.x1, low + TRACK_HEIGHT))
                per_net.setdefault(net, []).append(box)
            track_nets[row, slot] = box

    # Drop each unit's collector and base onto its tracks
    for (row, column), (x, y, role) in centres.items():
        if role is None:
            if row <= rows:
                target = track_nets[row, 2]
                stub = canvas.box("Metal1", Box(x - STUB_HALF, y + COLLECTOR_STRIP.y0, x + STUB_HALF, target.y1))
                canvas.cuts("Via1", Box(stub.x0, target.y0, stub.x1, target.y1))
            else:
                canvas.box("Metal1", Box(x - STUB_HALF, y + COLLECTOR_STRIP.y0, x + STUB_HALF, ring["top"].y0 + 0.5))
            continue
        collector = track_nets[row, role]
        stub = canvas.box("Metal1", Box(x - STUB_HALF, y + COLLECTOR_STRIP.y0, x + STUB_HALF, collector.y1))
        canvas.cuts("Via1", Box(stub.x0, collector.y0, stub.x1, collector.y1))
        base = track_nets[row - 1, 3 + role]
        stub = canvas.box("Metal1", Box(x - STUB_HALF, base.y0, x + STUB_HALF, y + BASE_STRIP.y1))
        canvas.cuts("Via1", Box(stub.x0, base.y0, stub.x1, base.y1))
        pad_vias = canvas.cuts("Via2", EMITTER_PAD.moved(x, y))

    # Join the emitters in Metal3 bars on each row and a spine down the middle
    metal3 = []
    emitter = roles[0].emitter
    first, last = centres[1, 1], centres[rows, columns]
    for row in range(1, rows + 1):
        y = centres[row, 1][1]
        metal3.append(canvas.box("Metal3", Box(first[0] - 1.2, y - EMITTER_BAR, last[0] + 1.2, y + EMITTER_BAR)))
    middle = snap(x0 + (columns + 1) * pitch_x / 2)
    spine = Box(middle - SPINE_WIDTH / 2, first[1] - EMITTER_BAR, middle + SPINE_WIDTH / 2, last[1] + EMITTER_BAR)
    ports = [Port(emitter, [], spine, width=SPINE_WIDTH, fixed=True)]

    # Bridge the sense vertical of a diode-connected role to its collector vertical beside the middle row
    bridges = {}
    for role, base, nets, boxes in ((roles[0], bases[0], left_nets, verticals_left),
                                    (roles[1], bases[1], right_nets, verticals_right)):
        if role.diode and base != role.collector:
            force, sense = (boxes[nets.index(net)] for net in (role.collector, base))
            track = track_nets[(rows + 1) // 2, roles.index(role)]
            bridge = canvas.box("Metal3", Box(min(force.x0, sense.x0), track.y0, max(force.x1, sense.x1), track.y1))
            bridges[role.collector] = bridges[base] = bridge

    # Hand the side verticals to the router at the tracks they join
    for nets, boxes in ((left_nets, verticals_left), (right_nets, verticals_right)):
        for net, box in zip(nets, boxes):
            tracks = per_net[net]
            reach = tracks + [bridges[net]] if net in bridges else tracks
            vertical = Box(box.x0, min(t.y0 for t in reach), box.x1, max(t.y1 for t in reach))
            for track in tracks:
                canvas.cuts("Via2", Box(vertical.x0, track.y0, vertical.x1, track.y1))
            ports.append(Port(net, [], vertical, width=VERTICAL_WIDTH, fixed=True))

    # Tie the ring down to the ground trunk
    bar = ring["bottom"]
    ports.append(Port(ground, [Strap(ground, "Metal1", bar)], bar, count=max(2, round(bar.width / 12)), rank=TIE_RANK))
    outline = Box(span.x0, outer.y0, span.x1, outer.y1)
    return Array(roles, rows, columns, outline, ports, metal3, spine, centres, pad_vias)


# Passives

def resistor_block(layout, device, upright):
    """An rppd PCell, upright or laid on its side, with a Metal1 tab from each contact. The tabs point away from
    each other, so that the wires from both ends can run past the body side by side."""
    width, length = device.um("w"), device.um("l")
    pcell = layout.create_cell("rppd", LIBRARY, {"w": um(width), "l": um(length)})
    cell = layout.create_cell(device.short)
    turn = db.DTrans(db.DTrans.R0 if upright else db.DTrans.R90)
    cell.insert(db.DCellInstArray(pcell.cell_index(), turn))
    canvas = Canvas(layout, cell)
    pads = sorted((box.transformed(turn) for box in shapes_of(layout, pcell, "Metal1")), key=lambda box: (box.y0, box.x0))
    if len(pads) != 2:
        raise RuntimeError(f"{device.name}: the rppd PCell drew {len(pads)} contacts")
    low, high = pads if upright else sorted(pads, key=lambda box: box.x0)
    reach = 4.0 if upright else 6.0
    tabs = [canvas.box("Metal1", Box(low.x0 - reach, low.y0, low.x1, low.y1)),
            canvas.box("Metal1", Box(high.x0, high.y0, high.x1 + reach, high.y1))]
    straps = [Strap(device.nets[index], "Metal1", tabs[index]) for index in range(2)]
    return Block(device.short, cell, from_dbox(cell.dbbox()).union(tabs[0]).union(tabs[1]), straps)


def capacitor_block(layout, device):
    """A cmim PCell, bottom plate on Metal5 and top plate brought out on TopMetal1 below it."""
    width, length = device.um("w"), device.um("l")
    pcell = layout.create_cell("cmim", LIBRARY, {"w": um(width), "l": um(length)})
    cell = layout.create_cell(device.short)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    canvas = Canvas(layout, cell)
    plate = max(shapes_of(layout, pcell, "Metal5"), key=lambda box: box.width)
    top, bottom = device.nets[:2]
    feed = min(6.0, snap(width / 4))

    # Bring the top plate down onto a Metal5 island of its own, 1 um clear of the bottom plate
    island = Box(plate.x1 - 1.0 - feed, plate.y0 - 1.0 - 2.4, plate.x1 - 1.0, plate.y0 - 1.0)
    canvas.box("TopMetal1", Box(island.x0, island.y0, island.x1, plate.y0 + 2.5))
    canvas.box("Metal5", island)
    canvas.cuts("TopVia1", island)
    ports = [Port(bottom, [], Box(plate.x0 + 1.0, plate.y0, plate.x0 + 1.0 + feed, plate.y0 + 1.0), layer="Metal5",
                  width=feed, fixed=True),
             Port(top, [], island, layer="Metal5", width=feed, fixed=True)]
    return Block(device.short, cell, from_dbox(cell.dbbox()).union(island), [], ports, plate)


# Emitter strap estimate
UNIT_VIA1 = 8
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
HIGH_VARIANT = "hrhc"
MAGIC_NAMES = {"(allm3)/metal3": "sheet", "via1": "via1", "via2": "via2", "via3": "via3"}


@dataclass(frozen=True)
class Wiring:
    sheet: float
    via1: float
    via2: float
    via3: float


def magic_wiring(path, variant):
    """Wiring of one variant of Magic's extraction rules, which are given in milliohms per square and per cut."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"Magic extraction rules {path} do not exist")

    # read the lines of this variant and of every variant, up to the next variants line
    values, inside = {}, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("variants", "style", "end"):
            inside = words[0] == "variants" and (words[1:] == ["*"] or f"({variant})" in "".join(words[1:]).split(","))
            continue
        if not inside or words[0] not in ("resist", "contact") or len(words) < 2 or words[1] not in MAGIC_NAMES:
            continue
        key = MAGIC_NAMES[words[1]]
        if key in values:
            raise StackError(f"{path} line {number}: {words[1]} is given twice in variant {variant}")
        try:
            values[key] = float(words[2]) / 1000
        except (IndexError, ValueError):
            raise StackError(f"{path} line {number} can't be parsed: {line.strip()[:80]}") from None
        if not (math.isfinite(values[key]) and values[key] > 0):
            raise StackError(f"{path} line {number}: {words[1]} has {words[2]}, which is no resistance")

    missing = [name for name, key in MAGIC_NAMES.items() if key not in values]
    if missing:
        raise StackError(f"{path} gives no {', '.join(missing)} in variant {variant}")
    return Wiring(**values)


def kit_wiring(pdk_root=None):
    """{corner: Wiring} of the straps in ohms per square of Metal3 and ohms per cut.

    The typical corner is read from the kit's ITF, as the extraction reads it. The ITF holds the process targets
    only, so the high corner is taken from the high-resistance variant of Magic's extraction rules, whose values
    are the maxima of the process specification.
    """
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    itf, _ = kit_files(KIT, root)
    stack = read_stack(itf)
    typical = Wiring(stack.conductor("Metal3").sheet_resistance, stack.via("Metal1", "Metal2").resistance,
                     stack.via("Metal2", "Metal3").resistance, stack.via("Metal3", "Metal4").resistance)
    return {"typical": typical, "high": magic_wiring(Path(root) / KIT / MAGIC_EXTRACT, HIGH_VARIANT)}


def emitter_straps(array, star, landing, corner="typical", pdk_root=None):
    """{role name: (ohms, ohms)} from the emitters of each role, all its units carrying equal current, to the star
    at height star on the spine, and the part of it that the other role does not share. landing is the number of
    Via3 cuts onto the star's trunk. The wires beyond the star carry no loop current."""
    wiring = kit_wiring(pdk_root)[corner]
    sheet = wiring.sheet
    pitch_x = UNIT_PITCH[0]
    places = [(row, column) for row in range(1, array.rows + 1) for column in range(1, array.columns + 1)]
    bar = {place: index for index, place in enumerate(places)}
    unit = {place: len(places) + index for index, place in enumerate(places)}
    spine = {row: 2 * len(places) + row - 1 for row in range(1, array.rows + 1)}
    size = 2 * len(places) + array.rows
    conductance = np.zeros((size, size))

    def join(a, b, ohms):
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    middle = array.spine.cx
    for row, column in places:
        x, y, _ = array.centres[row, column]
        join(unit[row, column], bar[row, column], wiring.via1 / UNIT_VIA1 + wiring.via2 / array.pad_vias)
        if column < array.columns:
            join(bar[row, column], bar[row, column + 1], sheet * pitch_x / (2 * EMITTER_BAR))
        if abs(x - middle) < pitch_x * 0.75:
            gap = max(abs(x - middle) - SPINE_WIDTH / 2, 0.1)
            join(bar[row, column], spine[row], sheet * gap / (2 * EMITTER_BAR))
    for row in range(1, array.rows):
        rise = array.centres[row + 1, 1][1] - array.centres[row, 1][1]
        join(spine[row], spine[row + 1], sheet * rise / SPINE_WIDTH)
    drop = abs(array.centres[1, 1][1] - star)
    conductance[spine[1], spine[1]] += 1 / (sheet * drop / SPINE_WIDTH + wiring.via3 / landing)

    members = [[place for place in places if array.centres[place][2] == index] for index in range(len(array.roles))]
    straps = {}
    for index, role in enumerate(array.roles):
        current = np.zeros(size)
        for place in members[index]:
            current[unit[place]] = 1 / len(members[index])
        volts = np.linalg.solve(conductance, current)
        own = float(np.mean([volts[unit[place]] for place in members[index]]))
        other = float(np.mean([volts[unit[place]] for place in members[1 - index]]))
        straps[role.name] = (own, own - other)
    return straps
