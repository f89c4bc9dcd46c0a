"""Hand-over views of a block: its LEF abstract and its netlisted xschem testbench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

from rioloop import ROOT
from rioloop.blocks import BlockError, facts
from rioloop.layout import gds
from rioloop.layout.stack import StackError, read_layer_table

KIT = "ihp-sg13g2"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
XSCHEMRC = "libs.tech/xschem/xschemrc"

# A block's FLOW gives each pin one of these directions.
LEF_PIN = {"supply": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "in": ("INPUT", "ANALOG"),
           "out": ("OUTPUT", "ANALOG")}
SYMBOL_DIRECTION = {"supply": "inout", "ground": "inout", "in": "in", "out": "out"}


def bench_net(pin):
    """The testbench's net on a pin of the block: named after the pin, and VSS is the ground."""
    return "GND" if pin == "VSS" else pin.lower()


# Read xschem's log and netlist as well as its exit code, because it exits 0 when a symbol is missing and leaves
# a comment in the netlist in place of the instance. It also exits 0 when a symbol's pins differ from the included
# .subckt, and then writes the instance with the symbol's pins only.
LOG_TROUBLE = re.compile(r"(?im)^.*\b(symbol not found|unable to open|error|warning|pins do not match)\b.*$")
NETLIST_TROUBLE = re.compile(r"(?im)^\*.*\bis missing\b.*$")


class ViewError(ValueError):
    pass


def log(text):
    print(f"views: {text}", flush=True)


def kit_root():
    """The kit's folder under PDK_ROOT; PDK is not read, because it may name another kit."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise ViewError(f"kit {KIT} is not installed under {root.parent}")
    return root


def routing_layers(path):
    """Names of the ROUTING layers of a technology LEF, bottom up, and its database units a micron."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"technology LEF {path} does not exist")
    text = path.read_text()
    names = [match.group(1) for match in re.finditer(r"(?m)^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\b", text)]
    units = re.search(r"DATABASE\s+MICRONS\s+(\d+)", text)
    if not names or not units:
        raise ViewError(f"technology LEF {path} names no routing layer or no database units")
    return names, int(units.group(1))


def metal_layers(root=None):
    """{metal: (drawing, text)} as (layer, datatype) pairs, with the database units of the kit."""
    root = Path(root) if root else kit_root()
    names, units = routing_layers(root / TECH_LEF)
    try:
        table = read_layer_table(root / LAYER_TABLE)
    except StackError as error:
        raise ViewError(str(error)) from None
    missing = [f"{name}.{purpose}" for name in names for purpose in ("drawing", "text") if f"{name}.{purpose}" not in table]
    if missing:
        raise ViewError(f"layer table {root / LAYER_TABLE} has no {', '.join(missing)}")
    return {name: (table[f"{name}.drawing"], table[f"{name}.text"]) for name in names}, units


def read_layout(path, top):
    layout, cell = gds.read(path, top, ViewError)
    if cell.bbox().empty():
        raise ViewError(f"cell {top} of {path} is empty")
    return layout, cell


class Abstract:
    """Pin and obstruction shapes of a cell, by metal, in database units."""

    def __init__(self, layout, cell, metals, pins):
        import klayout.db as db

        self.layout, self.cell, self.pins = layout, cell, pins
        self.metal, self.texts = {}, {}
        for name, (drawing, text) in metals.items():
            index = layout.find_layer(*drawing)
            if index is not None:
                region = db.Region(cell.begin_shapes_rec(index)).merged()
                if not region.is_empty():
                    self.metal[name] = region
            index = layout.find_layer(*text)
            if index is not None:
                self.texts[name] = [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(index).each()
                                    if shape.is_text()]
        self.ports = {pin: self._port(pin) for pin in pins}
        self._check_nets()
        self.obstructions = {}
        for name, region in self.metal.items():
            rest = region.dup()
            for port in self.ports.values():
                if name in port:
                    rest -= port[name]
            if not rest.is_empty():
                self.obstructions[name] = rest

    def _under(self, name, point):
        import klayout.db as db

        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return self.metal[name].interacting(probe) if name in self.metal else db.Region()

    def _port(self, pin):
        dbu = self.layout.dbu
        port = {}
        for name, texts in self.texts.items():
            for string, point in texts:
                if string != pin:
                    continue
                under = self._under(name, point)
                if under.is_empty():
                    raise ViewError(f"label {pin} at ({point.x * dbu:g}, {point.y * dbu:g}) um is not on {name} "
                                    f"in {self.cell.name}")
                port[name] = port[name] + under if name in port else under
        if not port:
            raise ViewError(f"pin {pin} has no label in {self.cell.name}")
        return port

    def _check_nets(self):
        """Refuse pin metal that carries a second net's label or another pin's metal."""
        for pin, port in self.ports.items():
            for name, region in port.items():
                for string, point in self.texts.get(name, []):
                    if string != pin and not self._under(name, point).interacting(region).is_empty():
                        raise ViewError(f"the {name} metal of pin {pin} also carries the label {string}")


def _pieces(region):
    """Rectangles and, where an edge is slanted, polygons that tile a region, in a fixed order."""
    import klayout.db as db

    rectangles, polygons = [], []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                rectangles.append((box.bottom, box.left, box.top, box.right))
            else:
                polygons.append(tuple((point.x, point.y) for point in piece.each_point()))
    return sorted(rectangles), sorted(polygons)


def lef_text(abstract, units, flow):
    """The LEF of an abstract; the same layout gives the same text."""
    dbu = Decimal(str(abstract.layout.dbu))
    if (dbu * units) % 1:
        raise ViewError(f"the layout's grid of {dbu} um is finer than the kit's {units} database units a micron")

    def um(value):
        return format((value * dbu).normalize(), "f")

    def shapes(region, indent):
        rectangles, polygons = _pieces(region)
        lines = [f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;" for bottom, left, top, right in rectangles]
        lines += [f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;" for points in polygons]
        return lines

    box, name = abstract.cell.bbox(), abstract.cell.name
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for pin in abstract.pins:
        direction, use = LEF_PIN[flow[pin]]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in abstract.metal:
            if layer in abstract.ports[pin]:
                lines += [f"      LAYER {layer} ;", *shapes(abstract.ports[pin][layer], "        ")]
        lines += ["    END", f"  END {pin}"]
    if abstract.obstructions:
        lines.append("  OBS")
        for layer, region in abstract.obstructions.items():
            lines += [f"    LAYER {layer} ;", *shapes(region, "      ")]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, output, block, top=None, pins=None, kit=None):
    """Write the LEF abstract of a block's layout; a failure leaves no LEF behind."""
    top, pins = top or block.NAME, pins or block.PINS
    output = Path(output)
    output.unlink(missing_ok=True)
    metals, units = metal_layers(kit)
    log(f"reading {gds}")
    layout, cell = read_layout(gds, top)
    abstract = Abstract(layout, cell, metals, pins)
    text = lef_text(abstract, units, block.FLOW)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    dbu = layout.dbu
    box = cell.bbox()
    log(f"wrote {output}: {box.width() * dbu:g} x {box.height() * dbu:g} um, {len(pins)} pins, "
        f"obstructions on {', '.join(abstract.obstructions) or 'no layer'}")
    return abstract


def symbol_pins(path):
    """[(pin, direction)] of an xschem symbol, in the order of its pin boxes."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"symbol {path} does not exist")
    pins = []
    for match in re.finditer(r"(?m)^B 5 [^{]*\{([^}]*)\}", path.read_text()):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" in attributes:
            pins.append((attributes["name"], attributes.get("dir", "")))
    return pins


def check_symbol(path, block):
    found = symbol_pins(path)
    expected = [(pin, SYMBOL_DIRECTION[block.FLOW[pin]]) for pin in block.PINS]
    if found != expected:
        raise ViewError(f"symbol {path} has pins {found}, the cell has {expected}")


def subckt_ports(path, cell):
    """Ports of a subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"netlist {path} does not exist")
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", path.read_text())
    if match is None:
        raise ViewError(f"netlist {path} has no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def instances(netlist, cell):
    """[(name, nodes)] of every instance of a cell in a SPICE netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = []
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    return found


def check_bench(netlist, pins, cell):
    """The one instance of the cell, with the bench's nets on its pins in the schematic's order."""
    found = instances(netlist, cell)
    if len(found) != 1:
        raise ViewError(f"netlist {netlist} holds {len(found)} instances of {cell}, not one")
    name, nodes = found[0]
    expected = [bench_net(pin) for pin in pins]
    if nodes != expected:
        raise ViewError(f"{name} in {netlist} has nodes {' '.join(nodes)}, the pins {' '.join(pins)} need "
                        f"{' '.join(expected)}")
    return name, nodes


def netlist_bench(block, schematic=None, output=None, subckt=None, kit=None):
    """Netlist a block's xschem testbench with the kit's xschemrc, and check the block's instance in it."""
    schematic = Path(schematic or block.SCHEMATIC).resolve()
    output = Path(output or ROOT / "build" / "views" / f"{schematic.stem}.spice").resolve()
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not installed")
    if not schematic.is_file():
        raise ViewError(f"schematic {schematic} does not exist")
    root = Path(kit) if kit else kit_root()
    rcfile = root / XSCHEMRC
    if not rcfile.is_file():
        raise ViewError(f"kit has no xschemrc at {rcfile}")
    check_symbol(schematic.parent / block.SYMBOL.name, block)
    if subckt is not None and subckt_ports(subckt, block.NAME) != list(block.PINS):
        raise ViewError(f"netlist {subckt} has ports {' '.join(subckt_ports(subckt, block.NAME))}, "
                        f"the symbol {' '.join(block.PINS)}")

    # Make the user folder first, because runs that start together in a fresh home race to make it and exit 1.
    home = Path.home()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # Keep undo in memory, because xschem names its temporary folders from the clock and runs started in the
    # same second collide.
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(output.parent), "-N", output.name, str(schematic)]
    environment = os.environ | {"HOME": str(home), "PDK_ROOT": str(root.parent), "PDK": KIT,
                                "XSCHEM_USER_LIBRARY_PATH": str(schematic.parent)}
    log(f"netlisting {schematic.name} into {output.parent}")
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise ViewError("xschem had not finished after 120 s") from None
    report = done.stdout + done.stderr
    output.with_suffix(".log").write_text(report)
    trouble = [match.group(0).strip() for match in LOG_TROUBLE.finditer(report)]
    if done.returncode != 0:
        raise ViewError(f"xschem exited with {done.returncode}: {' | '.join(trouble) or report.strip()[-400:]}")
    if not output.is_file() or not output.read_text().strip():
        raise ViewError(f"xschem wrote no netlist {output}")
    trouble += [match.group(0).strip() for match in NETLIST_TROUBLE.finditer(output.read_text())]
    if trouble:
        raise ViewError(f"xschem reported: {' | '.join(trouble)}")
    name, nodes = check_bench(output, block.PINS, block.NAME)
    log(f"wrote {output}: {name} {' '.join(nodes)} {block.NAME}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.views", description="write the hand-over views of a block")
    parser.add_argument("--block", required=True, help="the block, a package of rioloop.blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    lef = commands.add_parser("lef", help="write the LEF abstract of a layout")
    lef.add_argument("gds")
    lef.add_argument("--output", required=True)
    lef.add_argument("--top", help="the top cell; default the block's name")
    xschem = commands.add_parser("xschem", help="netlist the xschem testbench and check the cell's pins in it")
    xschem.add_argument("schematic", nargs="?", help="default the block's testbench in views/")
    xschem.add_argument("--output")
    xschem.add_argument("--subckt", help="the cell's netlist, whose port order the symbol must have")
    args = parser.parse_args(argv)
    try:
        block = facts(args.block)
        if args.command == "lef":
            write_lef(args.gds, args.output, block, args.top)
        else:
            netlist_bench(block, args.schematic, args.output, args.subckt)
    except (ViewError, BlockError, OSError) as error:
        print(f"rioloop.views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
