"""Nets and devices of a layout"""

from collections import defaultdict
from dataclasses import dataclass, field

from rioloop.layout import gds
from rioloop.layout.gds import LayoutError

DRAWN = ("Activ.drawing", "Activ.mask", "GatPoly.drawing", "Cont.drawing", "nSD.drawing", "nSD.block", "pSD.drawing",
         "NWell.drawing", "PWell.block", "ThickGateOx.drawing", "TRANS.drawing", "EmWind.drawing", "SalBlock.drawing",
         "PolyRes.drawing", "EXTBlock.drawing", "RES.drawing", "MIM.drawing", "Vmim.drawing",
         *(f"Metal{level}.{purpose}" for level in range(1, 6) for purpose in ("drawing", "slit", "res", "text")),
         *(f"Via{level}.drawing" for level in range(1, 5)),
         *(f"TopMetal{level}.{purpose}" for level in (1, 2) for purpose in ("drawing", "slit", "res", "text")),
         "TopVia1.drawing", "TopVia2.drawing")

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NPN = "npn13G2"
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
TERMINALS = {**{kind: ("D", "G", "S", "B") for kind in MOS}, NPN: ("C", "B", "E", "S"), RESISTOR: ("A", "B", "W"),
             CAPACITOR: ("A", "B")}

# The npn13G2 models take an emitter of 0.07 x 0.90 um for each of Nx windows.
NPN_EMITTER_UM = (0.07, 0.90)


@dataclass
class Terminal:
    """The net of a device terminal and the (derived layer, polygon) shapes where the terminal meets it."""
    net: int
    polygons: list = field(default_factory=list)


@dataclass
class Device:
    kind: str
    terminals: dict
    parameters: dict
    location: tuple
    fingers: int = 1
    name: str = None
    parts: list = field(default_factory=list)

    def nets(self, *names):
        return tuple(self.terminals[name].net for name in names)


@dataclass
class Label:
    text: str
    conductor: str
    point: object
    net: int = None


@dataclass
class Recognised:
    layout: object
    cell: object
    l2n: object
    regions: dict
    nets: list
    devices: list
    labels: list
    dummies: int = 0
    substrate_net: int = None


def read_layout(path, top=None):
    return gds.read(path, top)


def top_labels(layout, cell, table):
    """Texts of the top cell itself on the metal text layers, so that PCell texts don't name nets."""
    import klayout.db as db

    found = []
    for metal in METALS:
        index = layout.find_layer(*table[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                place = shape.text.trans.disp
                found.append(Label(shape.text.string, metal, db.Point(place.x, place.y)))
    return found


def bipolar_extractor():
    """npn13G2: one device for each TRANS marker in the p-well, with its emitter windows, base and collector."""
    import klayout.db as db

    class Extractor(db.GenericDeviceExtractor):
        def setup(self):
            self.name = NPN
            for name in ("MK", "C", "B", "E", "S"):
                self.define_layer(name, name)
            self.bipolar = db.DeviceClassBJT4Transistor()
            self.bipolar.name = NPN
            self.register_device_class(self.bipolar)

        def get_connectivity(self, layout, layers):
            connectivity = db.Connectivity()
            for layer in layers[1:]:
                connectivity.connect(layers[0], layer)
            return connectivity

        def extract_devices(self, geometry):
            marker, collector, base, emitter, _ = geometry
            for polygon in marker.merged().each():
                inside = db.Region(polygon)
                emitters = emitter.interacting(inside).merged()
                collectors = collector.interacting(inside).merged()
                bases = base.interacting(inside).merged()
                if emitters.is_empty() or collectors.is_empty() or bases.is_empty():
                    self.error("a TRANS marker lacks an emitter window, a base or a collector", polygon)
                    continue

                # check the emitter windows against the model's size
                sizes = {tuple(sorted((round(part.bbox().width() * self.dbu(), 4), round(part.bbox().height() * self.dbu(), 4))))
                         for part in emitters.each()}
                if sizes != {NPN_EMITTER_UM}:
                    shown = ", ".join(f"{width:g} x {length:g} um" for width, length in sorted(sizes))
                    self.error(f"emitter windows of {shown}, where npn13G2 takes {NPN_EMITTER_UM[0]:g} x {NPN_EMITTER_UM[1]:g} um", polygon)
                    continue
                device = self.create_device()
                device.set_parameter("NE", emitters.count())
                device.set_parameter("AE", emitters.area() * self.dbu() ** 2)
                for index, region, name in ((1, collectors, "C"), (2, bases, "B"), (3, emitters, "E")):
                    for part in region.each():
                        self.define_terminal(device, self.bipolar.terminal_id(name), index, part)
                self.define_terminal(device, self.bipolar.terminal_id("S"), 4, polygon)

    return Extractor()


def recognise(path, table, top=None):
    """The nets of the layout as the kit's layers connect them, and its devices."""
    import klayout.db as db

    layout, cell = read_layout(path, top)
    missing = [name for name in DRAWN if name not in table]
    if missing:
        raise LayoutError(f"the kit's layer table names no {', '.join(missing)}")
    labels = top_labels(layout, cell, table)
    flat = db.Layout()
    flat.assign(layout)
    flat_cell = flat.cell(cell.name)
    flat.flatten(flat_cell.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_cell, []))

    def drawn(name):
        return l2n.make_layer(flat.layer(*table[name]), name)

    layer = {name: drawn(name) for name in DRAWN if not name.endswith(".text")}
    regions = {}

    def keep(name, region):
        if not l2n.is_persisted(region):
            l2n.register(region, name)
        regions[name] = region
        return region

    # derive wells, diffusions and gates
    chip = db.Region(flat_cell.bbox().enlarged(1000))
    nwell = keep("NWell", layer["NWell.drawing"])
    pwell = keep("PWell", chip - layer["PWell.block"] - nwell)
    activ, psd = layer["Activ.drawing"], layer["pSD.drawing"]
    nactiv = activ - psd - layer["nSD.block"]
    pactiv = activ & psd
    resistor_mark = layer["PolyRes.drawing"] + layer["RES.drawing"]
    poly = keep("GatPoly", layer["GatPoly.drawing"] - resistor_mark)
    gate = (layer["GatPoly.drawing"] & activ) - resistor_mark
    not_mos = layer["TRANS.drawing"] + layer["SalBlock.drawing"] + resistor_mark
    thick = layer["ThickGateOx.drawing"]
    ngate, pgate = (gate & nactiv) - nwell - not_mos, (gate & pactiv & nwell) - not_mos
    gates = {"sg13_hv_nmos": keep("ngate_hv", ngate & thick), "sg13_hv_pmos": keep("pgate_hv", pgate & thick),
             "sg13_lv_nmos": keep("ngate_lv", ngate - thick), "sg13_lv_pmos": keep("pgate_lv", pgate - thick)}
    nsd = keep("nSD", (nactiv - nwell).interacting(ngate) - ngate)
    psd_fet = keep("pSD", (pactiv & nwell).interacting(pgate) - pgate)
    ntap = keep("ntap", (nactiv & nwell) - layer["GatPoly.drawing"] - layer["TRANS.drawing"])
    ptap = keep("ptap", (pactiv - nwell) - layer["GatPoly.drawing"] - layer["TRANS.drawing"])

    # derive the npn13G2 parts inside each TRANS marker
    marker = keep("npn", layer["TRANS.drawing"] & pwell)
    emitter = keep("emitter", layer["EmWind.drawing"] & marker)
    base = keep("base", (layer["nSD.block"] & marker) - layer["Activ.mask"] - layer["EmWind.drawing"])
    collector = keep("collector", (activ & marker) - layer["nSD.block"] - layer["Activ.mask"])

    # derive the rppd body and heads and the MIM plates
    body = keep("rppd", (layer["PolyRes.drawing"] & layer["EXTBlock.drawing"] & psd & layer["SalBlock.drawing"])
                - layer["nSD.drawing"] - layer["nSD.block"])
    heads = keep("heads", poly.interacting(body))
    metal = {name: keep(name, layer[f"{name}.drawing"] - layer[f"{name}.slit"] - layer[f"{name}.res"]) for name in METALS}
    mim = keep("MIM", layer["MIM.drawing"])
    mim_via = keep("Vmim", (layer["Vmim.drawing"] + layer["TopVia1.drawing"]) & mim)
    cuts = {name: keep(name, layer[f"{name}.drawing"] - (mim_via if name == "TopVia1" else db.Region()))
            for name in CUTS}
    cont = keep("Cont", layer["Cont.drawing"])

    # recognise devices
    extractors = []
    for kind, gate_region in gates.items():
        diffusion, well = (nsd, pwell) if "nmos" in kind else (psd_fet, nwell)
        extractors.append((db.DeviceExtractorMOS4Transistor(kind), {"SD": diffusion, "G": gate_region, "W": well, "tB": well}))
    extractors.append((bipolar_extractor(), {"MK": marker, "C": collector, "B": base, "E": emitter, "S": marker}))
    extractors.append((db.DeviceExtractorResistorWithBulk(RESISTOR, 1.0), {"R": body, "C": heads, "W": pwell, "tW": pwell}))
    extractors.append((db.DeviceExtractorCapacitor(CAPACITOR, 1.0), {"P1": mim, "P2": metal["Metal5"]}))
    for extractor, layers in extractors:
        l2n.extract_devices(extractor, layers)
        errors = [str(error) for error in extractor.each_error()]
        if errors:
            raise LayoutError(f"{extractor.name} devices in {path} can't be recognised: {'; '.join(errors[:3])}")

    # connect the conductors as the kit's LVS deck does
    for region in (nwell, pwell, poly, cont, ntap, ptap, nsd, psd_fet, emitter, base, collector, heads, mim, mim_via,
                   *metal.values(), *cuts.values(), *gates.values()):
        l2n.connect(region)
    l2n.connect(pwell, ptap)
    l2n.connect(nwell, ntap)
    l2n.connect(pwell, marker)
    for region in gates.values():
        l2n.connect(region, poly)
    for region in (ntap, ptap, poly, nsd, psd_fet, base, collector, heads):
        l2n.connect(region, cont)
    l2n.connect(cont, metal["Metal1"])
    l2n.connect(emitter, metal["Metal1"])
    for name, (lower, upper) in CUTS.items():
        l2n.connect(metal[lower], cuts[name])
        l2n.connect(cuts[name], metal[upper])
    l2n.connect(mim, mim_via)
    l2n.connect(mim_via, metal["TopMetal1"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(flat_cell.name)
    if circuit is None:
        raise LayoutError(f"layout {path} gave no circuit for {cell.name}")
    return _collect(layout, cell, l2n, regions, circuit, labels)


def _collect(layout, cell, l2n, regions, circuit, labels):
    """Plain records of the nets, devices and labels of the extracted circuit."""
    nets = list(circuit.each_net())
    index = {net.cluster_id: number for number, net in enumerate(nets)}
    found = Recognised(layout, cell, l2n, regions, nets, [], labels)

    # place each label on its net
    for label in labels:
        net = l2n.probe_net(regions[label.conductor], label.point)
        label.net = index.get(net.cluster_id) if net is not None else None

    # index the terminal references, since a large net holds hundreds
    references = {}
    for net in nets:
        for reference in net.each_terminal():
            references[(reference.device().id(), reference.terminal_id())] = reference

    layer_names = {l2n.layer_of(region): name for name, region in regions.items()}
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            if net is None:
                raise LayoutError(f"{kind} at {device.trans.disp} has no net on its terminal {definition.name}")
            terminals[definition.name] = Terminal(index[net.cluster_id])
        parameters = {definition.name: device.parameter(definition.id())
                      for definition in device.device_class().parameter_definitions()}
        location = (device.trans.disp.x, device.trans.disp.y)
        found.devices.append(Device(kind, terminals, parameters, location))

        # keep the shapes where each terminal meets its net
        for definition in device.device_class().terminal_definitions():
            shapes = l2n.shapes_of_terminal(references[(device.id(), definition.id())])
            terminal = terminals[definition.name]
            for layer_index, region in shapes.items():
                name = layer_names.get(layer_index, "")
                terminal.polygons.extend((name, polygon) for polygon in region.each())

    # find the substrate net
    for net_number, net in enumerate(nets):
        if not l2n.shapes_of_net(net, regions["PWell"], True).is_empty():
            found.substrate_net = net_number
            break
    return found


def drop_dummies(found):
    """Drop devices that can't carry current: MOS with source on drain, npn13G2 with base on collector and a
    loose or shorted emitter. Their wiring stays on the nets."""
    used = defaultdict(int)
    for device in found.devices:
        for terminal in device.terminals.values():
            used[terminal.net] += 1
    labelled = {label.net for label in found.labels}
    kept = []
    for device in found.devices:
        if device.kind in MOS:
            dummy = device.terminals["S"].net == device.terminals["D"].net
        elif device.kind == NPN:
            emitter = device.terminals["E"].net
            loose = used[emitter] == 1 and emitter not in labelled
            dummy = device.terminals["B"].net == device.terminals["C"].net and (loose or emitter == device.terminals["B"].net)
        else:
            dummy = False
        if not dummy:
            kept.append(device)
    found.dummies = len(found.devices) - len(kept)
    found.devices = kept
    return found


def merge_fingers(found):
    """Join the parallel fingers of each MOS into one device with its total width and finger count."""
    groups, merged = {}, []
    for device in found.devices:
        if device.kind not in MOS:
            merged.append(device)
            continue
        drain, gate, source, bulk = device.nets("D", "G", "S", "B")
        key = (device.kind, round(device.parameters["L"], 6), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = Device(device.kind, {}, {"L": device.parameters["L"], "W": 0.0}, device.location, fingers=0)
            merged.append(groups[key])
        group = groups[key]
        group.parts.append(device)
        group.fingers += 1
        group.parameters["W"] += device.parameters["W"]

    # orient every finger as the first one, then gather the terminals
    for device in merged:
        if not device.parts:
            continue
        first = device.parts[0]
        drain = first.terminals["D"].net
        for part in device.parts:
            swap = part.terminals["D"].net != drain
            for name in ("D", "G", "S", "B"):
                source_name = {"D": "S", "S": "D"}.get(name, name) if swap else name
                terminal = part.terminals[source_name]
                device.terminals.setdefault(name, Terminal(terminal.net)).polygons.extend(terminal.polygons)
        device.location = min(part.location for part in device.parts)
    found.devices = merged
    return found
