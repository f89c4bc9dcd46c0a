"""Wire resistance and capacitance"""

from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

from rioloop.extract.nets import CAPACITOR, MOS, NPN, RESISTOR

# conductors of the resistance network, bottom up; Activ holds only the contact landings of device terminals
NETWORK_CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
NETWORK_CUTS = {"ContActiv": ("Activ", "Metal1"), "ContPoly": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"),
                "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
                "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}

# conductors whose wiring capacitance is extracted, bottom up
WIRES = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# derived layers that form the Activ level under the wiring
DIFFUSIONS = ("nSD", "pSD", "ntap", "ptap", "collector", "base", "emitter")

GATES = ("ngate_hv", "pgate_hv", "ngate_lv", "pgate_lv")

# terminals reached through contacts, on the derived layer where they meet the contacts
LANDED = {**{(kind, name): ("nSD", "pSD") for kind in MOS for name in ("D", "S")},
          (NPN, "B"): ("base",), (NPN, "C"): ("collector",)}

# Terminals tied to the net's main node: bulk and substrate reach their net through many well and substrate ties.
BULK = {*((kind, "B") for kind in MOS), (NPN, "S"), (RESISTOR, "W")}


# Drop a reduced coupling below this share of its nodes' total conductance. The dense couplings among the
# many terminals of a net made ngspice's DC sweeps nearly three times slower, and dropping them moves no
# emitter path of the loop by 0.1 mohm.
WEAK_COUPLING = 1e-4


class WireError(ValueError):
    pass


@dataclass
class Wiring:
    """Resistors and capacitors of the wiring, and the node of each device terminal."""
    terminal_nodes: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    capacitors: dict = field(default_factory=lambda: defaultdict(float))
    parts: dict = field(default_factory=lambda: defaultdict(float))
    notes: list = field(default_factory=list)


class Shapes:
    """Merged polygons of one layer with their nets, and a box search over them."""

    def __init__(self, items):
        self.polygons = [polygon for _, polygon in items]
        self.nets = np.array([net for net, _ in items], dtype=int)
        boxes = [polygon.bbox() for polygon in self.polygons]
        self.boxes = np.array([(box.left, box.bottom, box.right, box.top) for box in boxes], dtype=float).reshape(-1, 4)

    def near(self, box, margin=0):
        if not len(self.polygons):
            return np.zeros(0, dtype=int)
        hits = ((self.boxes[:, 0] <= box.right + margin) & (self.boxes[:, 2] >= box.left - margin) &
                (self.boxes[:, 1] <= box.top + margin) & (self.boxes[:, 3] >= box.bottom - margin))
        return np.nonzero(hits)[0]

    def region(self, indexes):
        import klayout.db as db

        region = db.Region()
        for index in indexes:
            region.insert(self.polygons[index])
        return region

    def owner(self, edge, indexes):
        """The net of the polygon among indexes on whose outline an edge lies."""
        for index in indexes:
            if self.polygons[index].touches(edge):
                return int(self.nets[index])
        raise WireError(f"the edge {edge} lies on none of the polygons around it")

    def by_net(self, indexes):
        groups = defaultdict(list)
        for index in indexes:
            groups[int(self.nets[index])].append(index)
        return groups


def net_shapes(found, name, nets):
    """[(net index, polygon)] of the merged shapes of a derived layer on the given nets."""
    items = []
    for number in nets:
        region = found.l2n.shapes_of_net(found.nets[number], found.regions[name], True).merged()
        items.extend((number, polygon) for polygon in region.each())
    return items


class Capacitance:
    """Plate and fringe capacitance to the layers below and above, and sidewall capacitance on each wire layer."""

    def __init__(self, stack, found, nets, dbu):
        import klayout.db as db

        self.stack, self.found, self.dbu = stack, found, dbu
        gates = db.Region()
        for name in GATES:
            gates += found.regions[name]
        self.gates = gates.merged()
        self.levels = {"GatPoly": Shapes(net_shapes(found, "GatPoly", nets))}
        for name in WIRES[1:]:
            self.levels[name] = Shapes(net_shapes(found, name, nets))
        diffusion = []
        for name in DIFFUSIONS:
            diffusion += net_shapes(found, name, nets)
        self.levels["Activ"] = Shapes(diffusion)
        self.levels["MIM"] = Shapes(net_shapes(found, "MIM", nets))
        self.levels["NWell"] = Shapes(net_shapes(found, "NWell", nets))
        self.sources = {"GatPoly": Shapes([(net, polygon) for net, polygon in
                                           ((net, part) for net, polygon in net_shapes(found, "GatPoly", nets)
                                            for part in (db.Region(polygon) - self.gates).each())])}
        for name in WIRES[1:]:
            self.sources[name] = self.levels[name]

    def below(self, name):
        """Levels under a wire, nearest first: (level, conductor of the ITF whose top it has)."""
        order = [(level, level) for level in WIRES[:WIRES.index(name)]][::-1]

        # The ITF has no MIM layer, so the MIM plate counts at the top of Metal5.
        if name == "TopMetal1":
            order.insert(0, ("MIM", "Metal5"))
        return order + [("Activ", "Activ")]

    def above(self, name):
        return [(level, level) for level in WIRES[WIRES.index(name) + 1:]]

    def run(self, add):
        """Call add(net, other net or None for the substrate, farads, part) for every part, where part is
        (conductor, kind, level) and level is a conductor, the well or the substrate."""
        import klayout.db as db

        dbu = self.dbu
        for name in WIRES:
            sources = self.sources[name]
            if not len(sources.polygons):
                continue
            conductor = self.stack.conductor(name)

            # Look as far beside an edge as the wire sits above the substrate, where its fringe field ends.
            reach = int(round(conductor.bottom / dbu))
            below, above = self.below(name), self.above(name)
            for index, polygon in enumerate(sources.polygons):
                net = int(sources.nets[index])
                box = polygon.bbox()
                shape = db.Region(polygon)

                # share the plate among the levels below, nearest first
                rest = shape
                for level, top in below:
                    if rest.is_empty():
                        break
                    shapes = self.levels[level]
                    near = shapes.near(box)
                    if not len(near):
                        continue
                    plate = self.stack.plate(name, top)
                    for other, indexes in shapes.by_net(near).items():
                        area = (rest & shapes.region(indexes)).area() * dbu * dbu
                        if area:
                            add(net, other, area * plate, (name, "plate", level))
                    rest = rest - shapes.region(near)
                self._to_ground(add, net, rest, self.stack.plate(name), (name, "plate"), area=True)

                # share the fringe of the edges by what lies beside them and in sight of them
                band = shape.sized(reach) - shape
                band_area = band.area()
                if not band_area:
                    continue
                perimeter = polygon.perimeter() * dbu
                neighbours = sources.near(band.bbox())
                beside = self.levels[name].near(band.bbox())
                if len(beside):
                    band = unshadowed(shape, band, self.levels[name].region(beside) - shape, reach)
                rest = band
                for level, top in below:
                    if rest.is_empty():
                        break
                    shapes = self.levels[level]
                    near = shapes.near(rest.bbox())
                    if not len(near):
                        continue
                    fringe = self.stack.fringe_down(name, top) * perimeter / band_area
                    for other, indexes in shapes.by_net(near).items():
                        area = (rest & shapes.region(indexes)).area()
                        if area:
                            add(net, other, area * fringe, (name, "fringe down", level))
                    rest = rest - shapes.region(near)
                self._to_ground(add, net, rest, self.stack.fringe_down(name) * perimeter / band_area, (name, "fringe down"))
                upper = band
                for level, _ in above:
                    if upper.is_empty():
                        break
                    shapes = self.levels[level]
                    near = shapes.near(upper.bbox())
                    if not len(near):
                        continue
                    fringe = self.stack.fringe_up(name, level) * perimeter / band_area
                    for other, indexes in shapes.by_net(near).items():
                        area = (upper & shapes.region(indexes)).area()
                        if area:
                            add(net, other, area * fringe, (name, "fringe up", level))
                    upper = upper - shapes.region(near)

                # couple the facing edges of other nets on the same layer, each pair once, where no wire lies between
                facing = [other for other in neighbours if other != index]
                if not any(int(sources.nets[other]) > net for other in facing):
                    continue
                pairs = shape.separation_check(sources.region(facing), reach, False, db.Metrics.Projection,
                                               None, None, None, True)
                coupled = defaultdict(float)
                for pair in pairs.each():
                    other = sources.owner(pair.second, facing)
                    if other > net and pair.distance() > 0:
                        coupled[other] += self.stack.sidewall(name, pair.distance() * dbu) * pair.first.length() * dbu
                for other, farads in coupled.items():
                    add(net, other, farads, (name, "sidewall", name))

    def _to_ground(self, add, net, rest, per_unit, part, area=False):
        """The part over the wells goes to each well's net, the rest to the substrate."""
        if rest.is_empty():
            return
        scale = self.dbu * self.dbu if area else 1.0
        wells = self.levels["NWell"]
        near = wells.near(rest.bbox())
        for other, indexes in wells.by_net(near).items():
            covered = (rest & wells.region(indexes)).area()
            if covered:
                add(net, other, covered * scale * per_unit, (*part, "well"))
        if len(near):
            rest = rest - wells.region(near)
        if not rest.is_empty():
            add(net, None, rest.area() * scale * per_unit, (*part, "substrate"))


def unshadowed(shape, band, others, reach):
    """The part of a band around a shape that a straight line out of the shape reaches without crossing another
    polygon of its layer, because such a polygon takes the fringe field that would reach beyond it."""
    import klayout.db as db

    obstacles = others & band
    if obstacles.is_empty():
        return band
    hidden = obstacles.dup()
    for dx, dy in ((reach, 0), (-reach, 0), (0, reach), (0, -reach)):
        stroke = db.Edge(0, 0, dx, dy)
        ahead = obstacles & (shape.minkowski_sum(stroke) - shape)
        if not ahead.is_empty():
            hidden += ahead.minkowski_sum(stroke)
    return band - hidden


def _ports(found, net, devices, labels):
    """Ports of a net in the resistance network, {(conductor, polygon text): [polygon, keys]} and
    [(conductor, point, key)], and the keys of the terminals that join the net's main node directly."""
    import klayout.db as db

    item = found.nets[net]
    cont = found.l2n.shapes_of_net(item, found.regions["Cont"], True)
    polygon_ports, vertex_ports, tied = {}, [], []

    def port(conductor, polygon, key):
        polygon_ports.setdefault((conductor, str(polygon)), [polygon, []])[1].append(key)

    for device_number, device in enumerate(devices):
        for terminal_name, terminal in device.terminals.items():
            if terminal.net != net:
                continue
            key, role = (device_number, terminal_name), (device.kind, terminal_name)
            if role in BULK:
                tied.append(key)
            elif role in LANDED:
                for layer, polygon in terminal.polygons:
                    contacts = cont & db.Region(polygon) if layer in LANDED[role] else db.Region()
                    if not contacts.is_empty():
                        port("Activ", db.Polygon(contacts.bbox()), key)
            elif device.kind in MOS:
                for layer, polygon in terminal.polygons:
                    if layer in GATES:
                        port("GatPoly", polygon, key)
            elif device.kind == NPN:
                for layer, polygon in terminal.polygons:
                    if layer == "emitter":
                        port("Metal1", polygon, key)
            elif device.kind == RESISTOR:
                for layer, polygon in terminal.polygons:
                    if layer == "heads":
                        port("GatPoly", polygon, key)
            elif device.kind == CAPACITOR:
                plate = next(polygon for layer, polygon in device.terminals["A"].polygons if layer == "MIM")
                conductor = "TopMetal1" if terminal_name == "A" else "Metal5"
                metal = found.l2n.shapes_of_net(item, found.regions[conductor], True) & db.Region(plate)
                if not metal.is_empty():
                    port(conductor, db.Polygon(metal.bbox()), key)
    for label in labels:
        if label.net == net:
            vertex_ports.append((label.conductor, label.point, ("label", label.text)))
    return polygon_ports, vertex_ports, tied


def _network_geometry(found, net, polygon_ports):
    import klayout.db as db

    shapes = found.l2n.shapes_of_net
    item = found.nets[net]
    geometry = {name: shapes(item, found.regions[name], True).merged()
                for name in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
    geometry["Activ"] = db.Region([polygon for (layer, _), (polygon, _) in polygon_ports.items() if layer == "Activ"]).merged()
    cont = shapes(item, found.regions["Cont"], True)
    geometry["ContActiv"] = cont & geometry["Activ"]
    geometry["ContPoly"] = (cont & geometry["GatPoly"]) - geometry["Activ"]
    for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        geometry[name] = shapes(item, found.regions[name], True)
    return geometry


def _technology(stack):
    import klayout.pex as pex

    technology = pex.RExtractorTech()
    ids = {name: number for number, name in enumerate((*NETWORK_CONDUCTORS, *NETWORK_CUTS))}
    for name in NETWORK_CONDUCTORS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = stack.conductor(name).sheet_resistance
        technology.add_conductor(conductor)
    for name, (lower, upper) in NETWORK_CUTS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = ids[name], ids[lower], ids[upper]
        via.resistance = stack.via(lower, upper).area_resistance
        technology.add_via(via)
    return technology, ids


class Joiner:
    """Union of node keys."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second, key=repr)] = min(first, second, key=repr)


def resistance(stack, found, names, devices, dbu, wiring):
    """A resistor network between the terminals of every net, reduced to them, with NET__n for every terminal
    node but the net's main one."""
    import klayout.pex as pex

    technology, ids = _technology(stack)
    extractor = pex.RNetExtractor(dbu)
    for net in sorted(names, key=lambda number: names[number]):
        name = names[net]
        polygon_ports, vertex_ports, tied = _ports(found, net, devices, found.labels)
        joiner, located, elements = Joiner(), {}, []

        # extract the network between the ports
        if len(polygon_ports) + len(vertex_ports) > 1:
            geometry = _network_geometry(found, net, polygon_ports)
            by_layer_polygons, by_layer_vertices = defaultdict(list), defaultdict(list)
            polygon_keys, vertex_keys = {}, {}
            for (layer, _), (polygon, port_keys) in polygon_ports.items():
                slot = by_layer_polygons[ids[layer]]
                polygon_keys[(ids[layer], len(slot))] = port_keys
                slot.append(polygon)
            for layer, point, key in vertex_ports:
                slot = by_layer_vertices[ids[layer]]
                vertex_keys[(ids[layer], len(slot))] = key
                slot.append(point)
            try:
                network = extractor.extract(technology, {ids[layer]: region for layer, region in geometry.items()},
                                            dict(by_layer_vertices), dict(by_layer_polygons))
            except RuntimeError as error:
                raise WireError(f"the resistance network of {name} can't be extracted: {str(error).splitlines()[0]}") from None
            for node in network.each_node():
                identity = ("node", node.object_id())
                kind = str(node.type())
                if kind.endswith("PolygonPort"):
                    for key in polygon_keys[(node.layer(), node.port_index())]:
                        joiner.join(identity, key)
                elif kind.endswith("VertexPort"):
                    joiner.join(identity, vertex_keys[(node.layer(), node.port_index())])
                box = node.location()
                located[identity] = (box.center().x, box.center().y)
            for element in network.each_element():
                elements.append((("node", element.a().object_id()), ("node", element.b().object_id()), element.resistance()))

        # join the ports of one terminal, such as the fingers of a merged MOS
        keys = [key for _, port_keys in polygon_ports.values() for key in port_keys]
        keys += [key for *_, key in vertex_ports] + tied
        for key in keys:
            joiner.find(key)
        device_keys = [key for key in keys if is_terminal(key)]
        if ("label", name) in keys:
            main_key = ("label", name)
        elif device_keys:
            main_key = min(device_keys, key=lambda key: (devices[key[0]].name or "", key[1]))
        else:
            main_key = keys[0] if keys else ("net", net)
        for key in tied:
            joiner.join(key, main_key)

        # tie pieces that only the wells or the substrate join, and drop wire that reaches no port
        main = joiner.find(main_key)
        ports = {joiner.find(key) for key in keys}
        links = defaultdict(set)
        for first, second, _ in elements:
            links[joiner.find(first)].add(joiner.find(second))
            links[joiner.find(second)].add(joiner.find(first))
        dangling, seen, ties = set(), set(), 0
        for root in sorted(ports | set(links), key=repr):
            if root in seen:
                continue
            pending, piece = [root], set()
            while pending:
                current = pending.pop()
                if current not in piece:
                    piece.add(current)
                    pending.extend(links[current] - piece)
            seen |= piece
            if main in piece:
                continue
            if piece & ports:
                joiner.join(min(piece & ports, key=repr), main)
                ties += 1
            else:
                dangling |= piece
        if ties:
            wiring.notes.append(f"{name}: {ties} pieces that only wells or the substrate join are tied to its main node")
        main = joiner.find(main_key)
        kept = {joiner.find(key) for key in keys}
        elements = [(joiner.find(first), joiner.find(second), ohms) for first, second, ohms in elements
                    if joiner.find(first) not in dangling]

        # reduce the network to its ports
        conductance = reduce_network(elements, kept)

        # name the nodes: a label's text where one sits, NET__n elsewhere in order of place
        node_names, count = {main: name}, 0
        for key in keys:
            if key[0] == "label" and joiner.find(key) not in node_names:
                node_names[joiner.find(key)] = key[1]
        places = defaultdict(list)
        for identity, place in located.items():
            places[joiner.find(identity)].append(place)
        for root in sorted(set(kept) - set(node_names), key=lambda root: (min(places.get(root, [(0.0, 0.0)])), repr(root))):
            count += 1
            node_names[root] = f"{name}__{count}"
        for key in device_keys:
            wiring.terminal_nodes[key] = node_names[joiner.find(key)]
        wiring.resistors += sorted((*sorted((node_names[a], node_names[b])), 1.0 / siemens)
                                   for (a, b), siemens in conductance.items())
    return wiring


def reduce_network(elements, kept):
    """{(node, node): siemens} of the network as seen from the kept nodes. The inner nodes go by the
    Schur complement, which is exact; couplings weaker than WEAK_COUPLING of both nodes' totals are dropped."""
    import scipy.sparse as sparse
    import scipy.sparse.linalg as linalg

    nodes = sorted({node for first, second, _ in elements for node in (first, second)} | set(kept), key=repr)
    index = {node: number for number, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for first, second, ohms in elements:
        if first == second:
            continue
        a, b, siemens = index[first], index[second], 1.0 / max(ohms, 1e-6)
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [siemens, siemens, -siemens, -siemens]
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))
    outer = [index[node] for node in nodes if node in kept]
    inner = [index[node] for node in nodes if node not in kept]
    reduced = matrix[outer][:, outer].toarray()
    if inner:
        factor = linalg.splu(matrix[inner][:, inner].tocsc())
        reduced -= matrix[outer][:, inner] @ factor.solve(matrix[inner][:, outer].toarray())
    names = [nodes[number] for number in outer]
    links = {}
    for a in range(len(names)):
        for b in range(a + 1, len(names)):
            siemens = -reduced[a, b]
            if siemens > WEAK_COUPLING * min(reduced[a, a], reduced[b, b]):
                links[(names[a], names[b])] = siemens
    return links


def is_terminal(key):
    return isinstance(key[0], int)


def capacitance(stack, found, names, wiring, dbu):
    """Wire capacitance between the nets, on each net's main node.

    Put all of a net's capacitance on its main node, because its wire resistance of a few ohms gives time
    constants of femtoseconds, and capacitors spread over the nodes of the network made ngspice's DC sweeps
    twice as slow.
    """
    substrate = found.substrate_net

    def add(net, other, farads, part):
        other = substrate if other is None else other
        if other is None or other == net or net not in names or other not in names:
            return
        wiring.capacitors[tuple(sorted((names[net], names[other])))] += farads
        wiring.parts[(names[net], names[other], part)] += farads

    Capacitance(stack, found, sorted(names), dbu).run(add)
    return wiring
