"""Match of the extracted cell with its schematic"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from rioloop.extract.nets import CAPACITOR, MOS, NPN, RESISTOR, TERMINALS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MatchError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    model: str
    nodes: list
    parameters: dict
    text: dict


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def spelling(self):
        """{lower-case name: name as written} of every node of the schematic."""
        names = {port.lower(): port for port in self.ports}
        for instance in self.instances:
            for node in instance.nodes:
                names.setdefault(node.lower(), node)
        return names


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MatchError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(path):
    """[(first line number, text)] of a SPICE file, with comments dropped and continued lines joined."""
    found = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = line.split("$", 1)[0].rstrip() if " $" in line else line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and found:
            found[-1] = (found[-1][0], f"{found[-1][1]} {line.lstrip()[1:]}")
        else:
            found.append((number, line.strip()))
    return found


def read_schematic(path, name=None):
    """The first subcircuit of a SPICE file, or the one named, with its device instances."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"schematic {path} does not exist")
    schematic = None
    models = {model.lower(): model for model in TERMINALS}
    for _, line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and schematic is None and (name is None or words[1].lower() == name.lower()):
            if len(words) < 2:
                raise MatchError(f"{path}: a .subckt line has no name")
            schematic = Schematic(path, words[1], [word for word in words[2:] if "=" not in word])
            continue
        if schematic is None:
            continue
        if keyword.startswith(".ends"):
            return schematic
        if keyword.startswith("."):
            continue
        if keyword[0] != "x":
            raise MatchError(f"{path}: '{line[:60]}' is no subcircuit call of a kit device")
        positional = [word for word in words[1:] if "=" not in word]
        model = next((word for word in positional if word.lower() in models), None)
        if model is None:
            raise MatchError(f"{path}: {words[0]} calls none of the devices that the extraction knows ({', '.join(TERMINALS)})")
        nodes = positional[:positional.index(model)]
        kind = models[model.lower()]
        if len(nodes) != len(TERMINALS[kind]):
            raise MatchError(f"{path}: {words[0]} gives {len(nodes)} nodes to {kind}, which has {len(TERMINALS[kind])}")
        text = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            parameters = {key.lower(): spice_number(value) for key, value in text.items()}
        except MatchError as error:
            raise MatchError(f"{path}: {words[0]}: {error}") from None
        schematic.instances.append(Instance(words[0], kind, nodes, parameters, text))
    if schematic is None:
        raise MatchError(f"{path} has no .subckt{' ' + name if name else ''}")
    raise MatchError(f"{path}: .subckt {schematic.name} has no .ends")


def _classes(netlist):
    """Device classes that pair devices by their connections alone.

    Every parameter is ignored, because the sizes are signoff's LVS to compare and the extraction writes them
    as drawn.
    """
    import klayout.db as db

    classes = {kind: db.DeviceClassMOS4Transistor() for kind in MOS}
    classes[NPN] = db.DeviceClassBJT4Transistor()
    classes[RESISTOR] = db.DeviceClassResistorWithBulk()
    classes[CAPACITOR] = db.DeviceClassCapacitor()
    for kind, device_class in classes.items():
        ignored = None
        for definition in device_class.parameter_definitions():
            rule = db.EqualDeviceParameters.ignore(definition.id())
            ignored = rule if ignored is None else ignored + rule
        device_class.equal_parameters = ignored
        device_class.name = kind
        netlist.add(device_class)
    return classes


def wanted_size(instance):
    """Sizes of a schematic device in um, um2 or emitters, rounded so that equal units sort by place."""
    values = instance.parameters
    if instance.model == NPN:
        sizes = (values.get("nx", 1.0),)
    elif instance.model == CAPACITOR:
        sizes = (values.get("w", 0.0) * values.get("l", 0.0) * 1e12,)
    else:
        sizes = (values.get("w", 0.0) * 1e6, values.get("l", 0.0) * 1e6)
    return tuple(round(size, 4) for size in sizes)


def drawn_size(device):
    """The same sizes of a device as the layout has them."""
    values = device.parameters
    if device.kind == NPN:
        sizes = (values["NE"],)
    elif device.kind == CAPACITOR:
        sizes = (values["A"],)
    else:
        sizes = (values["W"], values["L"])
    return tuple(round(size, 4) for size in sizes)


def _build(name, ports, devices):
    """A KLayout netlist of one circuit from (kind, {terminal: net key}) records."""
    import klayout.db as db

    netlist = db.Netlist()
    netlist.case_sensitive = False
    classes = _classes(netlist)
    circuit = db.Circuit()
    circuit.name = name
    netlist.add(circuit)
    nets = {}

    def net(key):
        if key not in nets:
            nets[key] = circuit.create_net(str(key))
        return nets[key]

    for port in ports:
        pin = circuit.create_pin(str(port))
        circuit.connect_pin(pin, net(port))
    made = []
    for kind, terminals in devices:
        device_class = classes[kind]
        device = circuit.create_device(device_class)
        for terminal, key in terminals.items():
            device.connect_terminal(device_class.terminal_id(terminal), net(key))
        made.append(device)
    return netlist, circuit, nets, made


def match(found, schematic):
    """Give the extracted nets and devices the schematic's names, or fail where one can't be named."""
    import klayout.db as db

    spelling = schematic.spelling()
    labelled = {}
    for label in found.labels:
        if label.net is not None:
            labelled.setdefault(label.net, set()).add(label.text.lower())

    # build both netlists with the same device classes
    wanted = [(instance.model, dict(zip(TERMINALS[instance.model], (node.lower() for node in instance.nodes))))
              for instance in schematic.instances]
    reference, reference_circuit, reference_nets, reference_devices = _build(
        schematic.name, [port.lower() for port in schematic.ports], wanted)
    ports = sorted({name for names in labelled.values() for name in names} & {port.lower() for port in schematic.ports})
    port_net = {}
    for net, names in labelled.items():
        for name in names & set(ports):
            port_net[name] = net
    drawn = [(device.kind, {terminal: device.terminals[terminal].net for terminal in TERMINALS[device.kind]})
             for device in found.devices]
    layout, layout_circuit, layout_nets, layout_devices = _build(schematic.name, [], drawn)
    for name, net in port_net.items():
        pin = layout_circuit.create_pin(name)
        layout_circuit.connect_pin(pin, layout_nets[net])

    # tie every label to the schematic net of its name
    comparer = db.NetlistComparer()
    for net, names in labelled.items():
        for name in names:
            if name in reference_nets and net in layout_nets:
                comparer.same_nets(layout_circuit, reference_circuit, layout_nets[net], reference_nets[name])
    cross = db.NetlistCrossReference()
    same = comparer.compare(layout, reference, cross)

    # read the pairs
    pair = next(iter(cross.each_circuit_pair()), None)
    if pair is None:
        raise MatchError(f"the layout gives no circuit that pairs with {schematic.name}")
    key_of = {str(key): key for key in layout_nets}
    names, problems = {}, []
    for net_pair in cross.each_net_pair(pair):
        first, second = net_pair.first(), net_pair.second()
        if first is None or second is None or net_pair.status() in (db.NetlistCrossReference.Mismatch, db.NetlistCrossReference.NoMatch):
            problems.append(f"net {first.name if first else '-'} of the layout against {second.name if second else '-'} of the schematic")
            continue
        names[key_of[first.name]] = spelling.get(second.name.lower(), second.name)
    device_name = {device.id(): instance.name for device, instance in zip(reference_devices, schematic.instances)}
    layout_index = {device.id(): number for number, device in enumerate(layout_devices)}
    for device_pair in cross.each_device_pair(pair):
        first, second = device_pair.first(), device_pair.second()
        if first is None or second is None:
            if first is not None:
                x, y = found.devices[layout_index[first.id()]].location
                problems.append(f"{first.device_class().name} at ({x:.3f}, {y:.3f}) um of the layout has no partner")
            else:
                problems.append(f"{device_name[second.id()]} of the schematic has no partner in the layout")
            continue
        if device_pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            x, y = found.devices[layout_index[first.id()]].location
            problems.append(f"{first.device_class().name} at ({x:.3f}, {y:.3f}) um of the layout can't be paired "
                            f"with {device_name[second.id()]}")
            continue
        found.devices[layout_index[first.id()]].name = device_name[second.id()]
    if not same or problems:
        summary = "; ".join(problems[:6]) or "the comparer found a difference"
        raise MatchError(f"the layout's devices and nets can't be named after {schematic.path}: {summary}")

    # check that every label agrees with its schematic net
    for net, texts in labelled.items():
        for text in texts:
            if names.get(net, "").lower() != text:
                raise MatchError(f"the label {text} sits on the net that matches {names.get(net)} of the schematic")
    _order_units(found, schematic)
    return names


def _order_units(found, schematic):
    """Name the devices that the schematic puts in parallel by size, then in the order of their places, bottom row
    first, so that a parallel device drawn at another size takes the name of the schematic's nearest in size."""
    instances = {instance.name: (number, instance) for number, instance in enumerate(schematic.instances)}
    groups = {}
    for device in found.devices:
        nets = tuple(device.terminals[name].net for name in TERMINALS[device.kind])
        if device.kind in MOS:
            nets = (frozenset(device.nets("D", "S")), *device.nets("G", "B"))
        groups.setdefault((device.kind, nets), []).append(device)
    for devices in groups.values():
        if len(devices) < 2:
            continue
        names = sorted((device.name for device in devices),
                       key=lambda name: (wanted_size(instances[name][1]), instances[name][0]))
        drawn = sorted(devices, key=lambda device: (drawn_size(device), round(device.location[1], 3), device.location[0]))
        for device, name in zip(drawn, names):
            device.name = name
