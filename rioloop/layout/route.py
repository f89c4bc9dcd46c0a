"""Channel router of the cell layout"""

from rioloop.layout.draw import Box, snap

TRUNK_SPACE = 0.8
CHANNEL_MARGIN = 1.5
LANE_SPACE = {"Metal3": 0.6, "Metal5": 1.0}
RISER_WIDTH = 1.0
NARROW_SPAN = 5.0


class Lane:
    """The vertical wires of one metal, so that no two nets come closer than the space."""

    def __init__(self, space):
        self.space, self.taken = space, []

    def fits(self, box, net, strict=False):
        """Whether box keeps the space to every other net's wire, and with strict to every wire at all."""
        return not self.blocking(box, net, strict)

    def blocking(self, box, net, strict=False):
        space = self.space - 1e-6
        return [(other, owner) for other, owner in self.taken if (strict or owner != net) and box.x0 < other.x1 + space
                and other.x0 < box.x1 + space and box.y0 < other.y1 + space and other.y0 < box.y1 + space]

    def take(self, box, net):
        self.taken.append((box, net))


class Channel:
    """Horizontal Metal4 trunks between two rows of blocks. Nets whose spans leave room share a track."""

    def __init__(self, name, groups, widths, spans):
        """groups are lists of nets, from the bottom of the channel up; spans are {net: (x0, x1)}, the reach of
        each net's wires."""
        self.name, self.widths, self.spans = name, widths, spans
        self.tracks, self.trunks, self.y0 = [], {}, 0.0
        for group in groups:
            narrow = min((widths[net] for net in group), default=0.0)
            for net in sorted((net for net in group if widths[net] > narrow), key=lambda net: spans[net][0]):
                self.tracks.append([net])
            lanes = []
            for net in sorted((net for net in group if widths[net] == narrow), key=lambda net: spans[net][0]):
                lane = next((lane for lane in lanes if spans[lane[-1]][1] + 2 * TRUNK_SPACE < spans[net][0]), None)
                if lane is None:
                    lanes.append(lane := [])
                lane.append(net)
            self.tracks += lanes

    @property
    def height(self):
        widths = [max(self.widths[net] for net in track) for track in self.tracks]
        return sum(widths) + TRUNK_SPACE * max(0, len(widths) - 1) + 2 * CHANNEL_MARGIN

    def place(self, y0):
        """Stack the tracks from y0 upwards."""
        self.y0 = snap(y0)
        y = self.y0 + CHANNEL_MARGIN
        for track in self.tracks:
            width = max(self.widths[net] for net in track)
            for net in track:
                self.trunks[net] = [None, None, snap(y), snap(y + self.widths[net])]
            y += width + TRUNK_SPACE

    def trunk(self, net):
        return self.trunks[net][2], self.trunks[net][3]

    def reach(self, net, x0, x1):
        trunk = self.trunks[net]
        trunk[0] = x0 if trunk[0] is None else min(trunk[0], x0)
        trunk[1] = x1 if trunk[1] is None else max(trunk[1], x1)
        low, high = self.spans[net]
        if trunk[0] < low - 1e-6 or trunk[1] > high + 1e-6:
            raise RuntimeError(f"the {net} trunk of channel {self.name} runs past its span {low:g} to {high:g}")


class Router:
    """Verticals from the ports into their channels, the trunks along the channels and the risers between them."""

    def __init__(self, canvas, channels):
        self.canvas, self.channels = canvas, channels
        self.lanes = {layer: Lane(space) for layer, space in LANE_SPACE.items()}
        self.verticals = []  # (net, layer, box, channel)
        self.waiting = {}

    def reserve(self, layer, box, net):
        self.lanes[layer].take(box, net)

    def extent(self, port, x0, x1):
        """The vertical of port at x0..x1, from its far end to the far edge of its trunk."""
        low, high = self.channels[port.channel].trunk(port.net)
        if low > port.span.y1:
            return Box(x0, port.span.y0, x1, high)
        return Box(x0, low, x1, port.span.y1)

    def place(self, port):
        """The verticals of a port: its own span for a fixed one, else as many as its count near its targets."""
        lane = self.lanes[port.layer]
        if port.fixed:
            box = self.extent(port, port.span.x0, port.span.x1)
            if not lane.fits(box, port.net):
                crossed = ", ".join(f"{owner} at {other}" for other, owner in lane.blocking(box, port.net)[:3])
                raise RuntimeError(f"the {port.net} wire at {box} crosses {crossed} on {port.layer}")
            lane.take(box, port.net)
            return [box]
        width, chosen = port.width, []
        first, last = port.span.x0 + width / 2, port.span.x1 - width / 2
        if last < first - 1e-9:
            raise RuntimeError(f"the {port.net} strap at {port.span} is narrower than a wire")
        steps = max(0, int(round((last - first) / 0.05)))
        candidates = [snap(first + step * 0.05) for step in range(steps + 1)]
        count = min(port.count, max(1, int((last - first) / (width + lane.space)) + 1))
        targets = port.targets or [first + (last - first) * (k + 0.5) / count for k in range(count)]
        for target in targets:
            fitting = None
            for x in sorted(candidates, key=lambda x: abs(x - target)):
                box = self.extent(port, snap(x - width / 2), snap(x + width / 2))
                space = lane.space - 1e-6
                apart = all(box.x0 > other.x1 + space or other.x0 > box.x1 + space for other in chosen)
                if apart and lane.fits(box, port.net, strict=True):
                    fitting = fitting or box
                    if not self.shades(box, port):
                        fitting = box
                        break
            if fitting:
                chosen.append(fitting)
                lane.take(fitting, port.net)
        if not chosen:
            box = self.extent(port, port.span.x0, port.span.x1)
            near = ", ".join(f"{owner} at {other}" for other, owner in lane.blocking(box, port.net, strict=True)[:4])
            raise RuntimeError(f"no room for a {port.layer} wire of {port.net} over {port.span}, beside {near}")
        return chosen

    def route(self, ports):
        """Run the verticals of every port into its channel."""
        # Place the fixed wires first, then by rank, within a rank those of narrow straps first
        order = sorted(ports, key=lambda port: (not port.fixed, port.rank or 0, port.span.width > NARROW_SPAN,
                                                port.span.width))

        # Keep the other wires off the narrow straps that wait for theirs, where there is a choice
        self.waiting = {id(port): (port, self.extent(port, port.span.x0, port.span.x1))
                        for port in order if not port.fixed and port.span.width <= NARROW_SPAN}
        for port in order:
            self.waiting.pop(id(port), None)
            for box in self.place(port):
                self.connect(port, box)

    def shades(self, box, port):
        """Whether box takes room over a narrow strap of another net that has no wire yet."""
        space = LANE_SPACE[port.layer]
        return any(other.net != port.net and other.layer == port.layer and box.x0 < zone.x1 + space
                   and zone.x0 < box.x1 + space and box.y0 < zone.y1 and zone.y0 < box.y1
                   for other, zone in self.waiting.values())

    def connect(self, port, box):
        canvas = self.canvas
        canvas.box(port.layer, box)
        for strap in port.straps:
            overlap = box.overlap(strap.box)
            if overlap is None:
                continue
            if strap.layer == "Metal1":
                canvas.box("Metal2", overlap)
                canvas.cuts("Via1", overlap)
            canvas.cuts("Via2", overlap)
        self.land(port.net, port.layer, box, port.channel)

    def land(self, net, layer, box, channel):
        trunk = self.channels[channel]
        low, high = trunk.trunk(net)
        self.canvas.cuts("Via3" if layer == "Metal3" else "Via4", Box(box.x0, low, box.x1, high))
        trunk.reach(net, box.x0, box.x1)
        self.verticals.append((net, layer, box, channel))

    def risers(self, nets, below, above, near):
        """Join the two trunks of each net with a Metal5 riser, inside the trunks' spans, as close to near[net] as
        there is room."""
        lane, width = self.lanes["Metal5"], RISER_WIDTH
        for net in nets:
            low = self.channels[below].trunk(net)[0]
            high = self.channels[above].trunk(net)[1]
            left = max(self.channels[below].spans[net][0], self.channels[above].spans[net][0]) + width / 2
            right = min(self.channels[below].spans[net][1], self.channels[above].spans[net][1]) - width / 2
            steps = max(0, int((right - left) / 0.05))
            places = sorted((snap(left + step * 0.05) for step in range(steps + 1)), key=lambda x: abs(x - near[net]))
            boxes = (Box(x - width / 2, low, x + width / 2, high) for x in places)
            box = next((box for box in boxes if lane.fits(box, net, strict=True)), None)
            if box is None:
                raise RuntimeError(f"no room for a riser of {net} between {left:g} and {right:g}")
            lane.take(box, net)
            self.canvas.box("Metal5", box)
            self.land(net, "Metal5", box, below)
            self.land(net, "Metal5", box, above)

    def trunks(self):
        for channel in self.channels.values():
            for net, (x0, x1, y0, y1) in channel.trunks.items():
                if x0 is None:
                    continue
                self.canvas.box("Metal4", Box(x0, y0, x1, y1))
