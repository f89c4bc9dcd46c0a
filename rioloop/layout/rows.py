"""Layout of a block from its netlist: the loop core, the rows of MOS blocks, the channels and their routing"""

import re
from collections import defaultdict

import klayout.db as db

from rioloop.layout.devices import (COLUMN_PITCH, CORE_RANK, ROW_RANK, TIE_RANK, Port, Role, Strap, capacitor_block,
                                    hbt_array, resistor_block, tie)
from rioloop.layout.draw import Box, Canvas, snap

DEVICE_GAP = 2.0
CORE_GAP = 6.0
EDGE = 4.0
WIDE, NARROW, EMITTER = 3.0, 0.8, 6.0
STUB_EVERY = 20.0
TIE_EVERY = 15.0
RISER_WINDOW = 16.0

# Row stack from the channel outwards: gap, tie strip, gap to the gate bar, which lies 1.2 um past the row's line,
# and the thick oxide, which covers the gate bar
TIE_GAP, TIE_WIDTH, GATE_CLEARANCE = 1.0, 1.0, 2.7
ROW_OFFSET = TIE_GAP + TIE_WIDTH + GATE_CLEARANCE
OXIDE_REACH = 1.5
TIE_OVERHANG = 2.0
MOST_ROWS = 4
CHANNELS_GUESS = 50.0


def log(text):
    print(f"layout: {text}", flush=True)


def roles_of(circuit, ground):
    """The unit groups of the loop, by instance name without the unit index, paired by their emitter net."""
    groups = {}
    for device in circuit.devices:
        if device.kind != "npn":
            continue
        name = re.sub(r"_\d+$", "", device.short)
        collector, base, emitter = device.nets[:3]
        if len(device.nets) > 3 and device.nets[3] != ground:
            raise ValueError(f"{device.name}: the substrate of every npn13G2 is {ground}")
        if device.count("nx") != 1:
            raise ValueError(f"{device.name}: the arrays are drawn of units with Nx = 1")
        role = groups.setdefault(name, Role(name, collector, base, emitter, 0))
        if (role.collector, role.base, role.emitter) != (collector, base, emitter):
            raise ValueError(f"{device.name} is not wired as the other units of {name}")
        role.count += 1
    arrays = defaultdict(list)
    for role in groups.values():
        arrays[role.emitter].append(role)
    for emitter, pair in arrays.items():
        if len(pair) != 2:
            raise ValueError(f"the array on {emitter} holds {len(pair)} unit groups; it is drawn for two")
    return list(arrays.values())


def build_core(layout, circuit, ground):
    """Both HBT arrays, the resistors and the capacitors side by side, in a cell of their own."""
    cell = layout.create_cell("core")
    canvas = Canvas(layout, cell)
    ports, plates, arrays = [], [], []
    pairs = roles_of(circuit, ground)
    sensed = {role.collector for pair in pairs for role in pair if role.diode}
    x = 0.0
    for pair in pairs:
        array = hbt_array(layout, canvas, pair, (x, 0.0), ground, sensed)
        ports += array.ports
        arrays.append(array)
        x = array.outline.x1 + CORE_GAP
    capacitors = {device.name: capacitor_block(layout, device) for device in circuit.devices if device.kind == "cap_cmim"}
    height = max([array.outline.height for array in arrays] + [block.box.height for block in capacitors.values()],
                 default=0.0)
    for device in circuit.devices:
        if device.kind == "rppd":
            block = resistor_block(layout, device, upright=device.um("l") + 3.0 < height)
        elif device.kind == "cap_cmim":
            block = capacitors[device.name]
        else:
            continue
        dx, dy = snap(x - block.box.x0), snap(1.0 - block.box.y0)
        cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(dx, dy)))
        for strap in block.straps:
            moved = Strap(strap.net, strap.layer, strap.box.moved(dx, dy))
            ports.append(Port(strap.net, [moved], moved.box, rank=CORE_RANK))
        for port in block.ports:
            port.span = port.span.moved(dx, dy)
            ports.append(port)
        if device.kind == "cap_cmim":
            plates.append((device.nets[1], block.plate.moved(dx, dy)))
        x += block.box.width + CORE_GAP
    return cell, ports, plates, arrays


def fold(upper, lower, core_box, channels=CHANNELS_GUESS):
    """How many rows each side takes, for the least area, from the widths and heights of the blocks alone."""
    def side(blocks, count):
        rows = split(blocks, count)
        return max(row_width(row) for row in rows), sum(ROW_OFFSET + max(block.box.y1 for block in row) for row in rows)

    best = None
    for above in range(1, min(len(upper), MOST_ROWS) + 1):
        for below in range(1, min(len(lower), MOST_ROWS) + 1):
            (upper_width, upper_height), (lower_width, lower_height) = side(upper, above), side(lower, below)
            area = max(upper_width, lower_width, core_box.width) * (upper_height + lower_height + core_box.height + channels)
            if best is None or area < best[0]:
                best = (area, above, below)
    return best[1], best[2]


def split(blocks, count):
    """The blocks in count rows of about equal width, the first row nearest the core. The narrow blocks go into the
    near rows, because the wires of the far rows pass over the near ones and find no room over a narrow block;
    each row keeps the netlist's order."""
    total = sum(block.box.width for block in blocks)
    rows, width = [[]], 0.0
    for block in sorted(blocks, key=lambda block: block.box.width):
        if rows[-1] and width + block.box.width / 2 > total * len(rows) / count and len(rows) < count:
            rows.append([])
        rows[-1].append(block)
        width += block.box.width
    return [sorted(row, key=blocks.index) for row in rows]


def row_width(row):
    return sum(block.box.width for block in row) + DEVICE_GAP * (len(row) - 1)


def row_places(rows, cell_width):
    """[(block, x shift)] of each row, centred in the cell."""
    places = []
    for row in rows:
        x = snap((cell_width - row_width(row)) / 2)
        placed = []
        for block in row:
            placed.append((block, snap(x - block.box.x0)))
            x += block.box.width + DEVICE_GAP
        places.append(placed)
    return places


def turn(shift, line, upward):
    """Blocks face the channel with their gate bars, so the lower rows are mirrored."""
    vector = db.DVector(shift, line)
    return db.DTrans(vector) if upward else db.DTrans(db.DTrans.M0, vector)


def strip_metal(outline, y0, y1):
    """The Metal1 of a tie strip, which the PCell draws 0.08 um inside its Activ."""
    return Box(outline.x0 - TIE_OVERHANG + 0.08, y0 + 0.08, outline.x1 + TIE_OVERHANG - 0.08, y1 - 0.08)


def row_spans(places, upward, channel, tie_net):
    """{net: (x0, x1)} that the wires of the rows reach, before the rows have their heights."""
    spans, extents = {}, []
    for placed in places:
        for block, shift in placed:
            trans = turn(shift, 0.0, upward)
            extents.append(block.box.transformed(trans))
            for port in mos_ports(block, trans, channel):
                widen(spans, port.net, port.span.x0, port.span.x1)
    metal = strip_metal(union(extents), 0.0, TIE_WIDTH)
    widen(spans, tie_net, metal.x0, metal.x1)
    return spans


def riser_window(spans, net, blocked, half=RISER_WINDOW / 2):
    """Where the Metal5 riser of a net that has trunks in both channels may go: a stretch where its trunks meet
    or come closest, moved off the capacitor plates, which take Metal5."""
    (upper_low, upper_high), (lower_low, lower_high) = spans["U"][net], spans["L"][net]
    low, high = max(upper_low, lower_low), min(upper_high, lower_high)
    centre = (low + high) / 2
    for x0, x1 in sorted(blocked):
        if centre + half > x0 and centre - half < x1:
            centre = x0 - half if centre < (x0 + x1) / 2 else x1 + half
    return snap(centre - half), snap(centre + half)


def union(boxes):
    found = None
    for box in boxes:
        found = box if found is None else found.union(box)
    return found


def widen(spans, net, x0, x1):
    low, high = spans.get(net, (x0, x1))
    spans[net] = (min(low, x0), max(high, x1))


def place_rows(top, canvas, places, start, upward, channel, tie_kind, tie_net):
    """Stack rows of MOS blocks away from a channel edge at start, each behind its own tie strip. Only the strip
    nearest the channel is wired to it; the others join it in Metal1 past both ends of the rows. Returns the ports
    and the outline of the rows."""
    layout = top.layout()
    ports, placed, strips = [], [], []
    sign = 1 if upward else -1
    edge = start
    for index, row in enumerate(places):
        near = edge + sign * TIE_GAP
        line = snap(edge + sign * ROW_OFFSET)
        reach = max(block.box.y1 for block, _ in row)
        extents = []
        for block, shift in row:
            trans = turn(shift, line, upward)
            top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
            extents.append(block.box.transformed(trans))
            ports += mos_ports(block, trans, channel, ROW_RANK + index)
        extent = union(extents)
        canvas.box("ThickGateOx", Box(extent.x0, line - sign * OXIDE_REACH, extent.x1, line + sign * reach))
        placed.append(extent)
        strips.append(Box(0, near, 0, near + sign * TIE_WIDTH))
        edge = line + sign * reach

    # Run the strips past every row and join them at both ends
    outline = union(placed)
    metals = []
    for strip in strips:
        tie(layout, canvas, tie_kind, Box(outline.x0 - TIE_OVERHANG, strip.y0, outline.x1 + TIE_OVERHANG, strip.y1))
        metals.append(strip_metal(outline, strip.y0, strip.y1))
    count = max(2, round(metals[0].width / TIE_EVERY))
    ports.append(Port(tie_net, [Strap(tie_net, "Metal1", metals[0])], metals[0], count=count, channel=channel,
                      rank=TIE_RANK))
    for inner, outer in zip(metals, metals[1:]):
        for x0, x1 in ((inner.x0, outline.x0 - 1.0), (outline.x1 + 1.0, inner.x1)):
            canvas.box("Metal1", Box(x0, min(inner.y0, outer.y0), x1, max(inner.y1, outer.y1)))
    return ports, union(placed + metals)


def mos_ports(block, trans, channel, rank=None):
    """One port for each net of the block, its verticals on every nets-th column so that the nets interleave.
    Most columns stay free for the wires of the rows behind."""
    straps = [Strap(strap.net, strap.layer, strap.box.transformed(trans)) for strap in block.straps]
    nets = list(dict.fromkeys(strap.net for strap in straps))
    reach = union(strap.box for strap in straps)
    columns = [reach.x0 + 0.6 + COLUMN_PITCH * k for k in range(int((reach.width - 1.2) / COLUMN_PITCH + 1e-9) + 1)]
    ports = []
    for index, net in enumerate(nets):
        mine = [strap for strap in straps if strap.net == net]
        slots = columns[index::len(nets)]
        count = max(1, min(len(slots) // 3, round(reach.width / STUB_EVERY)))
        targets = [slots[round((k + 0.5) * len(slots) / count - 0.5)] for k in range(count)]
        ports.append(Port(net, mine, union(strap.box for strap in mine), count=count, channel=channel, targets=targets,
                          rank=rank))
    return ports


def channel_widths(kinds):
    """{(net, channel): um of MOS channel width with its drain or source on the net}, the current a net carries
    in each channel by proxy."""
    widths = defaultdict(float)
    for kind, channel in (("pmos", "U"), ("nmos", "L")):
        for device in kinds[kind]:
            for net in {device.nets[0], device.nets[2]}:
                widths[net, channel] += device.um("w")
    return widths


def block_name(group):
    return "__".join(device.short for device in group)


def common_net(devices, index, what):
    nets = {device.nets[index] for device in devices}
    if len(nets) > 1:
        raise ValueError(f"the {what} are on {sorted(nets)}; the layout ties them all to one net")
    return nets.pop() if nets else None
