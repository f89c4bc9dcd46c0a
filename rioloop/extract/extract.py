"""Layout extraction with wire R and C"""

import argparse
import os
import sys
import time
from pathlib import Path

from rioloop.extract import match as extract_match, nets as extract_nets, wires as extract_wires
from rioloop.extract.nets import MOS, NPN, RESISTOR, TERMINALS
from rioloop.layout import stack as extract_stack

ERRORS = (extract_stack.StackError, extract_nets.LayoutError, extract_match.MatchError, extract_wires.WireError, OSError)


class Extraction:
    """Devices of the cell with their nodes, and the wiring between them."""

    def __init__(self, name, ports, found, names, wiring, sources):
        self.name, self.ports, self.found, self.names, self.wiring, self.sources = name, ports, found, names, wiring, sources

    @property
    def wiring_farads(self):
        return sum(self.wiring.capacitors.values())

    def device_lines(self):
        lines = []
        for number, device in enumerate(self.found.devices):
            nodes = [self.wiring.terminal_nodes.get((number, terminal), self.names[device.terminals[terminal].net])
                     for terminal in TERMINALS[device.kind]]
            lines.append(" ".join([device.name, *nodes, device.kind, *_sizes(device, self.found.layout.dbu)]))
        return lines

    def text(self):
        wiring = self.wiring
        lines = [f"* {self.name}: devices of the layout with wire R and C, written by rioloop.extract",
                 *(f"* {label} {source}" for label, source in self.sources),
                 f"* {len(self.found.devices)} devices ({self.found.dummies} dummies left out), "
                 f"{len(wiring.resistors)} resistors, {len(wiring.capacitors)} capacitors, "
                 f"{self.wiring_farads * 1e15:.1f} fF of wiring",
                 f".subckt {self.name} {' '.join(self.ports)}", "", "* devices", *self.device_lines(), "",
                 "* wire resistance"]
        lines += [f"Rw{number} {a} {b} {max(ohms, 1e-3):.6g}" for number, (a, b, ohms) in enumerate(wiring.resistors, 1)]
        lines += ["", "* wire capacitance"]
        lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, ((a, b), farads)
                  in enumerate(sorted(wiring.capacitors.items()), 1) if farads > 0]
        return "\n".join([*lines, f".ends {self.name}", ""])


def parts_table(extraction, net, rows_shown=30):
    """Lines of a table of one net's wire capacitance by part, largest first: the other net, the net whose
    conductor's plate, edge or sidewall it is, and the level that it reaches."""
    spelling = {name.lower(): name for name in extraction.names.values()}
    if net.lower() not in spelling:
        raise extract_wires.WireError(f"the extraction has no net {net}")
    net = spelling[net.lower()]
    rows = [(farads, second if first == net else first, first, part)
            for (first, second, part), farads in extraction.wiring.parts.items() if net in (first, second) and farads > 0]
    total = sum(row[0] for row in rows)
    lines = [f"wire capacitance of {net} by part: {total * 1e15:.2f} fF", f"{'fF':>8}  {'other net':10} {'conductor of':12} part"]
    rows.sort(key=lambda row: (-row[0], row[1:]))
    for farads, other, source, (conductor, kind, level) in rows[:rows_shown]:
        target = f"the {level}" if level in ("substrate", "well") else level
        lines.append(f"{farads * 1e15:8.3f}  {other:10} {source:12} {conductor} {kind} to {target}")
    if len(rows) > rows_shown:
        rest = sum(row[0] for row in rows[rows_shown:])
        lines.append(f"{rest * 1e15:8.3f}  in {len(rows) - rows_shown} smaller parts")
    return lines


def _sizes(device, dbu):
    parameters = device.parameters
    if device.kind in MOS:
        return [f"w={parameters['W']:.6g}u", f"l={parameters['L']:.6g}u", f"ng={device.fingers}"]
    if device.kind == NPN:
        count = int(round(parameters["NE"]))
        return [] if count == 1 else [f"Nx={count}"]
    if device.kind == RESISTOR:
        return [f"w={parameters['W']:.6g}u", f"l={parameters['L']:.6g}u"]
    plate = next(polygon for layer, polygon in device.terminals["A"].polygons if layer == "MIM").bbox()
    return [f"w={plate.width() * dbu:.6g}u", f"l={plate.height() * dbu:.6g}u"]


def extract(gds, schematic=None, top=None, kit=extract_stack.KIT, pdk_root="/opt/pdk", itf=None, report=print):
    """The extraction of one cell, ready to write."""
    start = time.perf_counter()

    def step(text):
        report(f"{time.perf_counter() - start:6.2f} s  {text}")

    # read the kit
    itf_path, layer_path = extract_stack.kit_files(kit, pdk_root)
    itf_path = Path(itf) if itf else itf_path
    stack = extract_stack.read_stack(itf_path)
    table = extract_stack.read_layer_table(layer_path)
    step(f"read {itf_path} ({len(stack.conductors)} conductors, {len(stack.vias)} vias) and {layer_path}")

    # find the nets and devices
    reference = extract_match.read_schematic(schematic, top) if schematic else None
    found = extract_nets.recognise(gds, table, top or (reference.name if reference else None))
    extract_nets.drop_dummies(found)
    extract_nets.merge_fingers(found)
    step(f"found {len(found.nets)} nets and {len(found.devices)} devices in {found.cell.name} "
         f"({found.dummies} dummies left out), {len(found.labels)} labels")

    # name nets and devices after the schematic
    if reference:
        names = extract_match.match(found, reference)
        ports = reference.ports
        step(f"matched {len(names)} nets and {len(found.devices)} devices with {schematic}")
    else:
        names = _own_names(found)
        ports = sorted({label.text for label in found.labels if label.net is not None})
    for number, device in enumerate(found.devices):
        device.name = device.name or f"x{device.kind}_{number}"
    if reference:
        order = {instance.name: number for number, instance in enumerate(reference.instances)}
        found.devices.sort(key=lambda device: order[device.name])

    # extract the wiring
    dbu = found.layout.dbu
    wiring = extract_wires.resistance(stack, found, names, found.devices, dbu, extract_wires.Wiring())
    step(f"extracted {len(wiring.resistors)} wire resistors")
    extract_wires.capacitance(stack, found, names, wiring, dbu)
    step(f"extracted {len(wiring.capacitors)} wire capacitors, {sum(wiring.capacitors.values()) * 1e15:.1f} fF")
    for note in wiring.notes:
        report(f"note: {note}")
    sources = [("layout", gds), ("schematic", schematic or "none"), ("stack", itf_path)]
    return Extraction(found.cell.name if not reference else reference.name, ports, found, names, wiring, sources)


def _own_names(found):
    """Net names from the labels alone, and netN for a net without one."""
    names = {}
    for label in sorted(found.labels, key=lambda label: label.text):
        if label.net is not None:
            names.setdefault(label.net, label.text)
    taken = {}
    for net, name in names.items():
        if name in taken:
            raise extract_nets.LayoutError(f"the label {name} sits on two nets")
        taken[name] = net
    used = {terminal.net for device in found.devices for terminal in device.terminals.values()}
    for net in sorted(used - set(names)):
        names[net] = f"net{net}"
    if found.substrate_net is not None and found.substrate_net not in names:
        names[found.substrate_net] = "substrate"
    return names


def write(extraction, output):
    """Write the netlist whole, or nothing."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(extraction.text())
    os.replace(partial, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.extract", description="extract the devices and wire R and C of a layout")
    parser.add_argument("gds")
    parser.add_argument("--schematic", help="SPICE netlist whose names and port order the extraction takes")
    parser.add_argument("--output", required=True)
    parser.add_argument("--top", help="top cell (default: the schematic's subcircuit, or the layout's only top cell)")
    parser.add_argument("--kit", default=extract_stack.KIT)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--itf", help="interconnect technology file in place of the kit's")
    parser.add_argument("--parts", action="append", default=[], metavar="NET",
                        help="print the wire capacitance of NET by part (may be given more than once)")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    print(f"extracting {args.gds} with kit {args.kit}", flush=True)
    try:
        extraction = extract(args.gds, args.schematic, args.top, args.kit, args.pdk_root, args.itf,
                             report=lambda text: print(text, flush=True))
        tables = [parts_table(extraction, net) for net in args.parts]
        write(extraction, args.output)
    except ERRORS as error:
        print(f"rioloop.extract: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}: {len(extraction.found.devices)} devices, {len(extraction.wiring.resistors)} resistors, "
          f"{extraction.wiring_farads * 1e15:.1f} fF of wiring in {time.perf_counter() - start:.2f} s")
    for table in tables:
        print("\n".join(table))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
