"""Layout recipe of the cell, run by KLayout: klayout -zz -r rioloop/blocks/pwl_cell/layout.py
-rd netlist=NETLIST -rd design=DESIGN -rd output=GDS"""

import os
import sys
import time
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))

from rioloop.blocks.pwl_cell import DUMMY_ENDS, PROBED  # noqa: E402
from rioloop.layout.devices import Strap, emitter_straps, mirror_groups, mos_block, sense_of  # noqa: E402
from rioloop.layout.draw import Box, Canvas, cut_grid, from_dbox, snap  # noqa: E402
from rioloop.layout.netlist import read  # noqa: E402
from rioloop.layout.route import Channel, Router  # noqa: E402
from rioloop.layout.rows import (EDGE, EMITTER, NARROW, ROW_OFFSET, TIE_OVERHANG, WIDE, block_name,  # noqa: E402
                                 build_core, channel_widths, common_net, fold, log, place_rows, riser_window,
                                 row_places, row_spans, row_width, split, widen)


def option(name):
    """A value given to KLayout as -rd name=value."""
    if name not in globals():
        raise SystemExit(f"layout.py: give -rd {name}=...")
    return globals()[name]


def main():
    started = time.time()
    netlist, output = option("netlist"), option("output")
    circuit = read(netlist)
    kinds = defaultdict(list)
    for device in circuit.devices:
        if device.count("m") != 1:
            raise ValueError(f"{device.name}: m is not drawn; give the fingers or units instead")
        kinds[device.kind].append(device)
    log(f"read {len(circuit.devices)} devices of {circuit.name} from {netlist}: "
        + ", ".join(f"{len(found)} {kind}" for kind, found in sorted(kinds.items())))

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(circuit.name)
    canvas = Canvas(layout, top)
    supply = common_net(kinds["pmos"], 3, "hv PMOS bodies")
    ground = common_net(kinds["nmos"] + kinds["npn"], 3, "hv NMOS bodies and HBT substrates")

    # Draw the device blocks
    upper = [mos_block(layout, group, block_name(group), DUMMY_ENDS) for group in mirror_groups(kinds["pmos"])]
    lower = [mos_block(layout, group, block_name(group), DUMMY_ENDS) for group in mirror_groups(kinds["nmos"])]
    core, core_ports, plates, arrays = build_core(layout, circuit, ground)
    core_box = from_dbox(core.dbbox())
    log(f"drew {len(kinds['pmos'])} hv PMOS in {len(upper)} blocks, {len(kinds['nmos'])} hv NMOS in {len(lower)}, "
        + " and ".join(f"{a.roles[0].name}/{a.roles[1].name} in {a.rows} x {a.columns} units" for a in arrays))
    for array in arrays:
        for role in array.roles:
            if role.diode:
                log(f"{role.base} bases wired apart from the {role.name} collector current, joined at the {role.name} array")

    # Give every net its channels
    upper_nets = {supply} | {strap.net for block in upper for strap in block.straps}
    lower_nets = {ground} | {strap.net for block in lower for strap in block.straps}
    for port in core_ports:
        port.channel = "L" if port.net in lower_nets or port.net not in upper_nets else "U"
        (lower_nets if port.channel == "L" else upper_nets).add(port.net)
    nets = [net for device in circuit.devices for net in device.nets] + [port.net for port in core_ports]
    order = {net: index for index, net in enumerate(dict.fromkeys(nets))}
    emitters = {array.roles[0].emitter for array in arrays}
    width = {net: EMITTER if net in emitters else WIDE if net in (supply, ground) else NARROW for net in order}
    from_core = {name: {port.net for port in core_ports if port.channel == name} for name in ("L", "U")}
    both = sorted(upper_nets & lower_nets, key=order.get)

    # Fold each side into the rows that give the smallest cell
    counts = fold(upper, lower, core_box)
    sides = {"upper": split(upper, counts[0]), "lower": split(lower, counts[1])}
    widths = [row_width(row) for rows in sides.values() for row in rows]
    cell_width = snap(max(widths + [core_box.width]) + 2 * (EDGE + TIE_OVERHANG))
    core_dx = snap((cell_width - core_box.width) / 2 - core_box.x0)
    places = {name: row_places(rows, cell_width) for name, rows in sides.items()}

    # Find how far each net reaches in each channel, so that nets side by side can share a track
    spans = {"U": row_spans(places["upper"], True, "U", supply), "L": row_spans(places["lower"], False, "L", ground)}
    for port in core_ports:
        widen(spans[port.channel], port.net, port.span.x0 + core_dx, port.span.x1 + core_dx)
    blocked = [(plate.x0 + core_dx - 2.0, plate.x1 + core_dx + 2.0) for _, plate in plates]
    risers = {net: riser_window(spans, net, blocked) for net in both}
    for net, (x0, x1) in risers.items():
        for name in ("U", "L"):
            widen(spans[name], net, x0, x1)
    groups = {
        "L": [lower_nets - from_core["L"], from_core["L"] - emitters, lower_nets & emitters],
        "U": [upper_nets & emitters, from_core["U"] - emitters, upper_nets - from_core["U"]],
    }
    channels = {name: Channel(name, [sorted(group, key=order.get) for group in groups[name]], width, spans[name])
                for name in ("L", "U")}

    # Stack the lower rows, the channels, the core and the upper rows
    depth = sum(ROW_OFFSET + max(block.box.y1 for block in row) for row in sides["lower"]) + 1.0
    channels["L"].place(depth)
    ports, _ = place_rows(top, canvas, places["lower"], channels["L"].y0, False, "L", "ptap1", ground)
    core_y = snap(channels["L"].y0 + channels["L"].height + 2.0)
    channels["U"].place(core_y + core_box.height + 2.0)
    found, upper_box = place_rows(top, canvas, places["upper"], channels["U"].y0 + channels["U"].height, True,
                                  "U", "ntap1", supply)
    ports += found
    canvas.box("NWell", upper_box.grown(0.8))
    log(f"channels of {len(channels['L'].tracks)} and {len(channels['U'].tracks)} tracks for "
        f"{len(lower_nets)} and {len(upper_nets)} nets")

    # Place the core between the channels, its unit wrappers straight in the top cell
    shift = (core_dx, snap(core_y - core_box.y0))
    instance = top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(*shift)))
    instance.flatten(1)
    core.delete()
    for port in core_ports:
        port.span = port.span.moved(*shift)
        port.straps = [Strap(strap.net, strap.layer, strap.box.moved(*shift)) for strap in port.straps]
    ports += core_ports
    log(f"placed the rows and the core in a cell {cell_width:g} um wide; {len(ports)} ports on {len(order)} nets")

    # Route every port into its channel, then join the channels
    router = Router(canvas, channels)
    for array in arrays:
        array.moved(*shift)
        for bar in array.bars:
            router.reserve("Metal3", bar, array.roles[0].emitter)
    for net, plate in plates:
        router.reserve("Metal5", plate.moved(*shift), net)
    router.route(ports)
    router.risers(both, "L", "U", {net: sum(risers[net]) / 2 for net in both})
    router.trunks()
    log(f"routed {len(router.verticals)} verticals, {len(both)} risers and "
        f"{sum(len(channel.trunks) for channel in channels.values())} trunks")

    # Estimate the emitter straps up to the spine's landing on its trunk
    for array in arrays:
        emitter = array.roles[0].emitter
        low, high = channels["L" if emitter in channels["L"].trunks else "U"].trunk(emitter)
        columns, rows = cut_grid("Via3", Box(array.spine.x0, low, array.spine.x1, high))
        for corner in ("typical", "high"):
            straps = emitter_straps(array, (low + high) / 2, columns * rows, corner)
            log(f"{emitter} straps at {corner} wire resistance: "
                + ", ".join(f"{name} {total:.3f} ohm, {own:.3f} ohm of it its own" for name, (total, own) in straps.items()))

    # Label the pins and the probed nets on their trunks, in the channel of the devices that carry their current,
    # because a label in the other channel sends all of a pin's current through the riser. A net with base wiring
    # of its own is labelled on that wiring: the extraction keeps the label's node, which parts the bases of the
    # two arrays in the reduced network. Without it every base couples to every other and the DC sweeps take
    # three times as long.
    carried = channel_widths(kinds)
    for net in list(circuit.ports) + [net for net in PROBED if net in order]:
        routed = sense_of(net) if sense_of(net) in order else net
        wired = [channel for channel in channels.values() if channel.trunks.get(routed, [None])[0] is not None]
        if not wired:
            log(f"warning: {net} has no wire to carry its label")
            continue
        channel = max(wired, key=lambda channel: carried[net, channel.name])
        x0, x1, y0, y1 = channel.trunks[routed]
        x = snap((x0 + x1) / 2)
        pin = Box(max(x0, x - 0.5), y0, min(x1, x + 0.5), y1) if net in circuit.ports else None
        canvas.label("Metal4", net, x, (y0 + y1) / 2, pin)

    # Write the layout
    outline = from_dbox(top.dbbox())
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    log(f"wrote {output}: {outline.width:.1f} x {outline.height:.1f} um, {outline.width * outline.height:.0f} um2, "
        f"in {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
