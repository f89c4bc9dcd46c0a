"""Translinear model of the cell"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from rioloop.blocks.pwl_cell.design import SHIFT_SEGMENTS
from rioloop.blocks.pwl_cell.programming import IB, ProgrammingError


# Error terms of the translinear core

def translinear(i3, i4, tail, beta=(np.inf, np.inf, np.inf, np.inf), k=1.0):
    """Collector currents i1 and i2 of Q1 and Q2 with base currents and a loop ratio error k.

    i3 and i4 are the currents fed to the bases of Q3 and Q4, tail the emitter current of Q1 and Q2.
    Q3 carries i3 less the base current of Q1, and the loop holds ic1 ic4 = k ic2 ic3.
    """
    inverse1, inverse2, inverse3, inverse4 = (1.0 / np.asarray(value, dtype=float) for value in beta)
    alpha1, alpha2, alpha3, alpha4 = (1.0 / (1.0 + inverse) for inverse in (inverse1, inverse2, inverse3, inverse4))
    i3, i4, tail = (np.asarray(value, dtype=float) for value in (i3, i4, tail))

    # Write i1 = alpha1 e and i2 = alpha2 (tail - e), with e the emitter current of Q1.
    # Then alpha1 e alpha4 (i4 - i2/beta2) = k alpha2 (tail - e) alpha3 (i3 - i1/beta1) is a quadratic in e.
    a = alpha1 * alpha4 * alpha2 * inverse2 - k * alpha2 * alpha3 * alpha1 * inverse1
    b = alpha1 * alpha4 * (i4 - alpha2 * tail * inverse2) + k * alpha2 * alpha3 * (i3 + alpha1 * tail * inverse1)
    c = -k * alpha2 * alpha3 * tail * i3
    with np.errstate(invalid="ignore", divide="ignore"):
        linear = -c / b
        root = (-b + np.sqrt(np.maximum(b * b - 4 * a * c, 0))) / (2 * a)
        emitter = np.where(np.abs(a) * tail < 1e-9 * np.abs(b), linear, root)
    return alpha1 * emitter, alpha2 * (tail - emitter)


# Circuit model of the cell on device tables

def bisect(function, low, high, iterations=40):
    """Root of an increasing function, element by element, between low and high."""
    low, high = (np.asarray(value, dtype=float) for value in (low, high))
    first = function(low)
    shape = np.broadcast(low, high, first).shape

    # solve a single unknown with Brent's method, which needs far fewer device evaluations
    if shape == () or shape == (1,):
        below, above = float(np.ravel(first)[0]), float(np.ravel(function(high))[0])
        if below < 0 < above:
            edges = float(np.ravel(low)[0]), float(np.ravel(high)[0])
            return np.full(shape, brentq(lambda x: float(np.ravel(function(np.full(shape, x)))[0]), *edges, xtol=1e-12))
    low, high = np.broadcast_to(low, shape).copy(), np.broadcast_to(high, shape).copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


@dataclass
class Sample:
    """Mismatch of one Monte Carlo sample: threshold shifts (V) and current gains of MOS devices, HBT area sums."""

    shift: dict
    gain: dict
    area: dict

    @classmethod
    def nominal(cls, units):
        return cls({}, {}, {name: float(units) for name in ("q1", "q2", "q3", "q4")})

    @classmethod
    def draw(cls, design, generator):
        from rioloop.blocks.pwl_cell import design as design_file

        shift, gain = {}, {}
        for name, device in design["device"].items():
            area = design_file.width(device) * device["l"]
            sigma_vt, sigma_gain = MISMATCH[design_file.kind(name)]
            copies = 2 if name in design_file.PAIRED else 1
            for copy in range(copies):
                key = name if copies == 1 else f"{name}_{copy + 1}"
                shift[key] = generator.normal(0, sigma_vt / np.sqrt(area))
                gain[key] = generator.normal(1, sigma_gain / np.sqrt(area))
        units = design["cell"]["units"]
        area = {name: float(np.sum(generator.normal(1, HBT_AREA_SIGMA, units))) for name in ("q1", "q2", "q3", "q4")}
        return cls(shift, gain, area)


# Kit mismatch: VT in V um and current factor in um, over sqrt(W L); HBT area factor per instance
MISMATCH = {"nmos": (0.007, 0.005), "pmos": (0.0045, 0.004)}
HBT_AREA_SIGMA = 0.1

LOAD_FINGERS = 40

# Terms that a model can leave out, one at a time, to show what each costs
TERMS = {
    "shift_a": "side A as in release 1: rectifier A gates at NA and no shift network on NA",
    "shift_b": "side B as in release 1: rectifier B gates at NB and no shift network on NB",
    "shift_error": "shift sources and sinks equal, so that none of their current reaches NA or NB",
    "bleed": "no bleed current into B1 and B2",
    "base_current": "no base current in any HBT",
    "copy_drain": "IX, IR and IL copies at NA and NB at the drain voltage of their diode",
    "rectifier_drain": "rectifier and turn-around copies at the drain voltage of their diode",
}

# The cell of release 1 had its rectifier gates at NA and NB and neither shift network nor bleeds
RELEASE1_TERMS = frozenset({"shift_a", "shift_b", "bleed"})


class CellModel:
    """DC solution of the cell, node by node, from the kit's device tables at one corner; off names terms of TERMS
    that the solution leaves out."""

    def __init__(self, design, tables, vdd, sample=None, off=()):
        from rioloop.sim import devices

        unknown = sorted(set(off) - set(TERMS))
        if unknown:
            raise ProgrammingError(f"the model has no terms {unknown}; it knows {sorted(TERMS)}")
        self.design, self.tables, self.vdd = design, tables, vdd
        self.off = frozenset(off)
        self.sample = sample or Sample.nominal(design["cell"]["units"])
        self.shift_ohm = SHIFT_SEGMENTS * tables.shift_ohm
        self.load = tables.mos[devices.Shape("pmos", 10.0, 1.0)]
        self.shapes = {name: devices.Shape(kind_of(name), device["finger_w"], device["l"])
                       for name, device in design["device"].items()}

    def mos(self, name, vgs, vds, vsb=0.0, instance=None):
        device = self.design["device"][name]
        key = instance or name
        return self.tables.mos[self.shapes[name]].current(vgs, vds, vsb, device["fingers"], self.sample.shift.get(key, 0.0),
                                                         self.sample.gain.get(key, 1.0))

    def diode_voltage(self, name, current):
        """Gate-source voltage of a diode-connected device at a current."""
        return bisect(lambda v: self.mos(name, v, v) - current, 0.0, self.vdd)

    def cascoded_diode(self, name, current, vref):
        """Pin voltage and inner drain of a diode under a low-voltage cascode with its gate at vref."""
        cascode = f"{name}_cascode"

        def drain(pin):
            return bisect(lambda d: self.mos(name, pin, d) - self.mos(cascode, vref - d, pin - d, d), 0.0, np.minimum(pin, vref))

        pin = bisect(lambda v: self.mos(name, v, drain(v)) - current, 0.0, self.vdd)
        return pin, drain(pin)

    def cascoded_inner(self, name, cascode, gate, vref, top):
        """Drain of a copy under a low-voltage cascode whose drain is at top."""
        return bisect(lambda d: self.mos(name, gate, d) - self.mos(cascode, vref - d, top - d, d), 0.0, np.maximum(np.minimum(top, vref), 1e-3))

    def cascoded_copy(self, name, cascode, gate, vref, top):
        """Current of a copy under a low-voltage cascode whose drain is at top."""
        return self.mos(name, gate, self.cascoded_inner(name, cascode, gate, vref, top))

    def biases(self, ih, ib=IB, vref=None):
        """Gates of the IH and IB mirrors, VREF, the holder bias gate PB and the PMOS cascode gate VBP; a given VREF
        takes the place of the reference's own."""
        vdd = self.vdd
        gate_b = self.diode_voltage("ib_diode", ib)
        pb = bisect(lambda v: self.mos("ib_bias_n", gate_b, v) - self.mos("holder_bias_diode", vdd - v, vdd - v), 0.0, vdd)

        def reference(v):
            current = self.mos("holder_reference_copy", vdd - pb, vdd - v)
            top = current * self.tables.resistor_ohm
            return self.mos("holder_replica", v - top, v - top, top) - current

        vref = float(bisect(reference, 0.0, vdd)) if vref is None else float(vref)
        gate_h, _ = self.cascoded_diode("ih_diode", ih, vref)
        vbp = bisect(lambda v: self.mos("ib_bias_p", gate_b, v) - self.mos("cascode_bias_p", vdd - v, vdd - v), 0.0, vdd)
        return float(gate_h), float(gate_b), vref, float(pb), float(vbp)

    def shift_bias(self, gate_b):
        """Gate SN of the shift sources and bleeds, a diode fed by the IB copy ib_shift."""
        vdd = self.vdd
        return bisect(lambda v: self.mos("ib_shift", gate_b, v) - self.mos("shift_bias", vdd - v, vdd - v), 0.0, vdd)

    def cascode_gate(self, vref, sn):
        """Gate of the output cascodes: VDD, VREF, or VCG, the top of two diodes on VSS fed from SN."""
        vdd, gate = self.vdd, self.design["cell"]["output_cascode_gate"]
        if gate == "VDD":
            return vdd
        if gate == "VREF":
            return vref

        def stack(top):
            middle = bisect(lambda m: self.mos("out_gate_lower", m, m) - self.mos("out_gate_upper", top - m, top - m, m), 0.0, top)
            return self.mos("out_gate_lower", middle, middle)

        return float(bisect(lambda v: stack(v) - self.mos("out_gate_source", vdd - sn, vdd - v), 0.0, vdd))

    def sweep(self, programming, ix=None, passes=4, e34=None, vref=None):
        """Predicted sweep in the columns that rioloop.blocks.pwl_cell.measure reads, and the inner nodes of NA and NB.
        A given E34 (V) takes the place of the holder's solution, and a given VREF that of the reference's."""
        p, vdd, off = programming, self.vdd, self.off
        ix = p.sweep() if ix is None else np.asarray(ix, dtype=float)
        area = self.sample.area
        hbt = self.tables.hbt
        gate_h, gate_b, vref, pb, vbp = self.biases(p.ih, vref=vref)
        forced = e34

        def transistor(vbe, vce, units):
            collector, base = hbt.currents(vbe, vce, units)
            return collector, base * (0.0 if "base_current" in off else 1.0)

        # input mirrors; the keeper sinks a little current from IX at every point
        keeper = lambda v: self.mos("ix_keeper", gate_b, vdd - v)
        gate_x = bisect(lambda v: self.mos("ix_diode", v, v) - ix - keeper(v), 0.0, vdd)
        cascoded = self.design["cell"]["matching"] == "cascode"
        if cascoded:
            gate_r, inner_r = self.cascoded_diode("ir_diode", p.ir, vref)
            gate_l, inner_l = self.cascoded_diode("il_diode", p.il, vref)
        else:
            gate_r, gate_l = self.diode_voltage("ir_diode", p.ir), self.diode_voltage("il_diode", p.il)
            inner_r, inner_l = gate_r, gate_l
        level = "copy_drain" not in off

        def breakpoint_copy(name, gate, inner, top):
            if not level:
                return self.mos(f"{name}_copy", gate, inner)
            if cascoded:
                return self.cascoded_copy(f"{name}_copy", f"{name}_copy_cascode", gate, vref, top)
            return self.mos(f"{name}_copy", gate, top)

        # shift currents: sources from SN, sinks from IB, each at its own drain
        sn = self.shift_bias(gate_b)
        resistance = self.shift_ohm
        source_a = lambda g: self.mos("shift_a_source", vdd - sn, vdd - g)
        source_b = lambda v: self.mos("shift_b_source", vdd - sn, vdd - v)
        sink_a = lambda v: self.mos("shift_a_sink", gate_b, v)
        sink_b = lambda g: self.mos("shift_b_sink", gate_b, g)
        error = 0.0 if "shift_error" in off else 1.0
        side_a, side_b = "shift_a" not in off, "shift_b" not in off

        # comparison node NA and rectifier A, solved for GA, which sets NA one shift lower
        def na_of(ga):
            return ga - resistance * source_a(ga) if side_a else ga

        def excess_a(ga):
            v = na_of(ga)
            ix_a = self.mos("ix_copy_a", gate_x, vdd - v if level else gate_x)
            shifted = error * (source_a(ga) - sink_a(v)) if side_a else 0.0
            return breakpoint_copy("ir", gate_r, inner_r, v) - ix_a - self.mos("rect_a_diode", vdd - ga, vdd - v) - shifted

        ga = bisect(excess_a, 0.0, vdd)
        na = na_of(ga)

        # comparison node NB and rectifier B, solved for GB, which sets NB one shift higher
        def ix_top(v):
            return bisect(lambda t: self.mos("ix_cascode_b", t - vbp, t - v, vdd - t) - self.mos("ix_copy_b", gate_x, vdd - t), v, vdd)

        def ix_into_nb(v):
            return self.mos("ix_copy_b", gate_x, vdd - ix_top(v) if level else gate_x)

        def rect_b_inner(gate, v):
            return bisect(lambda d: self.mos("rect_b_diode", gate, d) - self.mos("rect_b_diode_cascode", vref - d, v - d, d),
                          0.0, np.maximum(np.minimum(v, vref), 1e-3))

        def nb_of(gb):
            return gb + resistance * sink_b(gb) if side_b else gb

        def excess_b(gb):
            v = nb_of(gb)
            shifted = error * (source_b(v) - sink_b(gb)) if side_b else 0.0
            return breakpoint_copy("il", gate_l, inner_l, v) + self.mos("rect_b_diode", gb, rect_b_inner(gb, v)) - ix_into_nb(v) - shifted

        gb = bisect(excess_b, 0.0, vdd)
        nb = nb_of(gb)

        # turn-around of rectifier B
        nt = np.full_like(ix, vdd - 0.8)
        for _ in range(3):
            top = nb if "rectifier_drain" in off else nt
            turned = self.cascoded_copy("rect_b_copy", "rect_b_copy_cascode", gb, vref, top)
            nt = vdd - self.diode_voltage("turn_diode", np.maximum(turned, 1e-15))

        # translinear loop, holder and output stack, solved together by passes
        gate_c = self.cascode_gate(vref, sn)
        e34, sg = np.full_like(ix, 0.3 if forced is None else forced), np.full_like(ix, 0.7)
        b1, b2, e12 = np.full_like(ix, 1.0), np.full_like(ix, 1.0), np.full_like(ix, 0.28)
        c1, c2 = np.full_like(ix, 1.0), np.full_like(ix, 1.0)
        bled = 0.0 if "bleed" in off else 1.0
        for _ in range(passes):
            drain_a = na if "rectifier_drain" in off else b1
            drain_t = nt if "rectifier_drain" in off else b2
            i3 = self.mos("rect_a_copy", vdd - ga, vdd - drain_a) + bled * self.mos("bleed", vdd - sn, vdd - b1, instance="bleed_1")
            i4 = self.mos("turn_copy", vdd - nt, vdd - drain_t) + bled * self.mos("bleed", vdd - sn, vdd - b2, instance="bleed_2")

            def base_node(current, diode, coupled, collector, low):
                def excess(v):
                    ic, ib = transistor(v - e34, v - e34, area[diode])
                    _, ib_coupled = transistor(v - e12, collector - e12, area[coupled])
                    return ic + ib + ib_coupled - current
                return bisect(excess, low, low + 1.2)

            b1 = base_node(i3, "q3", "q1", c1, e34)
            b2 = base_node(i4, "q4", "q2", c2, e34)

            def emitters(v):
                ic1, ib1 = transistor(b1 - v, c1 - v, area["q1"])
                ic2, ib2 = transistor(b2 - v, c2 - v, area["q2"])
                return ic1 + ib1 + ic2 + ib2

            e12 = bisect(lambda v: self.mos("ih_tail", gate_h, v) - emitters(v), 0.0, np.maximum(b1, b2))
            i1, _ = transistor(b1 - e12, c1 - e12, area["q1"])
            i2, _ = transistor(b2 - e12, c2 - e12, area["q2"])

            # output stack: bench load, cascode, collector
            pins = [vdd - bisect(lambda v: self.load.current(v, v, 0.0, LOAD_FINGERS) - current, 0.0, vdd) for current in (i1, i2)]
            c1 = bisect(lambda v: current_gap(self, v, gate_c, pins[0], i1, "out_cascode_1"), e12, pins[0])
            c2 = bisect(lambda v: current_gap(self, v, gate_c, pins[1], i2, "out_cascode_2"), e12, pins[1])

            # holder: follower bias, shunt gate and E34, unless E34 is given
            if forced is not None:
                continue
            ic3, ib3 = transistor(b1 - e34, b1 - e34, area["q3"])
            ic4, ib4 = transistor(b2 - e34, b2 - e34, area["q4"])
            sink = ic3 + ib3 + ic4 + ib4
            follower = self.mos("holder_bias_copy", vdd - pb, vdd - sg)
            sg = bisect(lambda v: self.mos("holder_shunt", v, e34) - self.mos("holder_bias_copy", vdd - pb, vdd - v) - sink, 0.0, vdd)
            e34 = bisect(lambda v: follower - self.mos("holder_follower", vref - v, sg - v, v), 0.0, vref)

        # inner nodes of the cascoded copies at NA and NB
        inner = {"xb": ix_top(nb), "bd": rect_b_inner(gb, nb)}
        if cascoded:
            inner |= {"irc": self.cascoded_inner("ir_copy", "ir_copy_cascode", gate_r, vref, na),
                      "ilc": self.cascoded_inner("il_copy", "il_copy_cascode", gate_l, vref, nb)}
        return {"ix": ix, "i1": i1, "i2": i2, "v(ix)": vdd - gate_x, "v(xdut.c1)": c1, "v(xdut.c2)": c2, "v(xdut.e12)": e12,
                "v(xdut.b1)": b1, "v(xdut.b2)": b2, "v(xdut.e34)": e34, "i3": i3, "i4": i4, "na": na, "nb": nb,
                "ga": ga, "gb": gb, "sn": np.full_like(ix, float(sn)), "nt": nt, "vref": vref, "gate_b": gate_b,
                "gate_r": gate_r, "gate_l": gate_l, "vbp": vbp, "vcg": gate_c, **inner}


def current_gap(model, collector, gate, pin, current, instance):
    """Current asked of an output cascode less what it passes, increasing in its source voltage."""
    return current - model.mos("out_cascode", gate - collector, pin - collector, collector, instance)


def kind_of(name):
    from rioloop.blocks.pwl_cell import design as design_file
    return design_file.kind(name)


# Predictions of the bench figures

def shapes_of(design):
    from rioloop.blocks.pwl_cell import design as design_file
    from rioloop.sim import devices

    found = {devices.Shape(design_file.kind(name), device["finger_w"], device["l"]) for name, device in design["device"].items()}
    return sorted(found | {devices.Shape("pmos", 10.0, 1.0)}, key=lambda shape: (shape.kind, shape.finger_w, shape.l))


_TABLES = {}


def tables_for(design, corner, cache=None, workers=None):
    """Device tables of a design at a corner, kept in memory once read; workers caps the ngspice runs at a time."""
    from rioloop.sim import devices

    resistors = {name: design["resistor"][name] for name in devices.RESISTORS}
    key = (corner, tuple(shapes_of(design)), tuple((name, part["w"], part["l"]) for name, part in resistors.items()), cache)
    if key not in _TABLES:
        _TABLES[key] = devices.load(corner, shapes_of(design), resistors, workers=workers, **({"cache": cache} if cache else {}))
    return _TABLES[key]


def predict(design, corner, programming, sample=None, cache=None, off=()):
    """Figures of the DC bench at one corner, as rioloop.blocks.pwl_cell.measure reads them from the predicted sweep."""
    from rioloop.blocks.pwl_cell import measure

    model = CellModel(design, tables_for(design, corner, cache), corner.vdd, sample, off)
    return measure.figures(model.sweep(programming), programming)


def _sample_figures(job):
    design, corner, programming, seed, cache = job
    sample = Sample.draw(design, np.random.default_rng(seed))
    return predict(design, corner, programming, sample, cache)


SHIFTS = ("i1_left_shift_pct", "i1_right_shift_pct", "i2_left_shift_pct", "i2_right_shift_pct")


def predict_mismatch(design, corner, programming, samples=40, seed=1, workers=None, cache=None):
    """Mean, sigma and mean plus and minus 3 sigma of each signed breakpoint shift over model samples."""
    from concurrent.futures import ProcessPoolExecutor

    tables_for(design, corner, cache)
    jobs = [(design, corner, programming, seed * 100_003 + index, cache) for index in range(samples)]
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_sample_figures, jobs))
    result = {}
    for name in SHIFTS:
        values = np.array([figures[name] for figures in found])
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        result[name] = {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    return result


# Area and bandwidth estimates

EPSILON_OXIDE = 3.9 * 8.854e-12
UNIT_UM = (6.7, 7.11)
# Routed area over the sum of the PCell footprints, fitted to the first-cut layout (44,501 um2 at commit e3aa3b2)
ROUTING_FACTOR = 1.83


def oxide_thickness(kind, root=None):
    """toxo of an sg13_hv device, read from the kit's PSP parameter file."""
    import os
    import re
    from pathlib import Path

    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (root / "sg13g2_moshv_parm.lib").read_text()
    found = re.findall(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_{kind}_toxo'", text)
    if not found:
        raise ProgrammingError(f"no toxo of sg13_hv_{kind} in {root / 'sg13g2_moshv_parm.lib'}")
    return float(found[0])


def footprint(device):
    """Rough outline of one MOS PCell in um2: fingers side by side, with contacts, gate ends and a tie margin."""
    return (device["fingers"] * (device["l"] + 1.1) + 1.5) * (device["finger_w"] + 3.0)


def estimate_area(design):
    from rioloop.blocks.pwl_cell import design as design_file

    devices = design["device"]
    mos = sum(footprint(device) * (2 if name in design_file.PAIRED else 1) for name, device in devices.items())
    units = design["cell"]["units"]
    columns = 8
    rows = -(-2 * units // columns)
    arrays = 2 * (columns + 2) * (rows + 2) * UNIT_UM[0] * UNIT_UM[1]
    capacitor = design["capacitor"]["holder_compensation"]
    resistor, shift = design["resistor"]["holder_reference"], design["resistor"]["shift"]
    passives = (capacitor["w"] + 4) * (capacitor["l"] + 4) + (resistor["w"] + 4) * (resistor["l"] + 4)

    # two shifts of SHIFT_SEGMENTS segments each
    passives += 2 * design_file.SHIFT_SEGMENTS * (shift["w"] + 4) * (shift["l"] + 4)
    del design_file
    return ROUTING_FACTOR * (mos + arrays + passives)


def estimate_bandwidth(design, tables, programming, vdd):
    """-3 dB frequency of i2 over ix mid-ramp, from the time constants of the nodes on the path IX, NB, NT and B2."""
    from rioloop.blocks.pwl_cell import design as design_file

    model = CellModel(design, tables, vdd)
    ix = np.array([(programming.il + programming.ir) / 2])
    found = model.sweep(programming, ix)
    devices = design["device"]
    ratio = design["cell"]["ratio"]

    def gate_capacitance(names):
        return sum(2 / 3 * EPSILON_OXIDE / oxide_thickness(design_file.kind(name)) * design_file.width(devices[name]) * devices[name]["l"] * 1e-12
                   for name in names)

    def diode_gm(name, current):
        vgs = bisect(lambda v: model.mos(name, v, v) - current, 0.0, vdd)
        step = 1e-3
        return float((model.mos(name, vgs + step, vgs + step) - model.mos(name, vgs - step, vgs - step)) / (2 * step))

    i4 = float(found["i4"][0])
    thermal = tables.hbt.vt
    unit_capacitance = 2 * 8.418e-15 * 0.25 ** 0.975 + 8.0e-16 * 0.25 ** 0.975
    nodes = {
        "IX": (diode_gm("ix_diode", float(ix[0])), gate_capacitance(["ix_diode", "ix_copy_a", "ix_copy_b"])),
        "NB": (diode_gm("rect_b_diode", i4), gate_capacitance(["rect_b_diode", "rect_b_copy"])),
        "NT": (diode_gm("turn_diode", i4), gate_capacitance(["turn_diode", "turn_copy"])),
        "B2": (i4 / thermal, 2 * design["cell"]["units"] * unit_capacitance),
    }
    del ratio
    constants = {name: capacitance / gm for name, (gm, capacitance) in nodes.items()}
    return 1 / (2 * np.pi * sum(constants.values())) / 1e6, constants
