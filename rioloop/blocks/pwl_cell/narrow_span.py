"""Narrow-span breakdown"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rioloop import ROOT
from rioloop.blocks.pwl_cell import LIMITS, decks, measure
from rioloop.blocks.pwl_cell.crossing import cases
from rioloop.blocks.pwl_cell.design import SHIFT_SEGMENTS
from rioloop.blocks.pwl_cell.model import RELEASE1_TERMS, TERMS, CellModel, predict, tables_for
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.sim import ngspice

FOLDER = ROOT / "build" / "narrow_span"
BENCH = "250_300"
FIGURES = ("slope_error_pct", "breakpoint_error_pct", "plateau_error_pct", "off_output_pct")
TITLES = ("Slope (%)", "Breakpoint (% of S)", "Plateau (% of I_H)", "Off (% of I_H)")

# Terms that no patch of the netlist can take out, with the reason
UNEXPRESSED = {"base_current": "the base current is part of the kit's npn13G2 model, which the project neither copies nor changes"}

# Order in which the patches of the netlist are applied
PATCHES = ("shift_a", "shift_b", "bleed", "shift_error", "copy_drain", "rectifier_drain")

# Rectifier devices whose gate the shift moves, by side: shifted gate, comparison node, devices
GATES = {"a": ("GA", "NA", ("rect_a_diode", "rect_a_copy")), "b": ("GB", "NB", ("rect_b_diode", "rect_b_copy"))}
SIDE_NETWORK_LINES = 2 + SHIFT_SEGMENTS

# Copies at NA and NB for the headroom table: device, drain, gate and source node
HEADROOM = (("ix_copy_a", "NA", "IX", "VDD"), ("ir_copy", "IRC", "IR", "VSS"), ("ir_copy_cascode", "NA", "VREF", "IRC"),
            ("rect_a_diode", "NA", "GA", "VDD"), ("shift_a_source", "GA", "SN", "VDD"), ("shift_a_sink", "NA", "IB", "VSS"),
            ("ix_copy_b", "XB", "IX", "VDD"), ("ix_cascode_b", "NB", "VBP", "XB"), ("il_copy", "ILC", "IL", "VSS"),
            ("il_copy_cascode", "NB", "VREF", "ILC"), ("rect_b_diode_cascode", "NB", "VREF", "BD"),
            ("rect_b_diode", "BD", "GB", "VSS"), ("shift_b_source", "NB", "SN", "VDD"), ("shift_b_sink", "GB", "IB", "VSS"))
HEADROOM_BENCHES = ("250_300", "50_350")
SIDE_A = ("ix_copy_a", "ir_copy", "ir_copy_cascode", "rect_a_diode", "shift_a_source", "shift_a_sink")
NODES = ("NA", "NB", "GA", "GB", "XB", "IRC", "ILC", "BD", "IX", "IR", "IL", "VREF", "VBP", "SN", "IB")
BENCH_PINS = ("IX", "IR", "IL", "IB")

# Variants of the cost table at the slow corner
COST_ROWS = (("As designed", frozenset()), ("Copies at their diode's drain voltage", frozenset({"copy_drain"})))

# The model's saturation voltage is 2 ID/gm of its table at the device's VGS and VSB, which this step of VGS (V) differentiates
GM_STEP = 2e-3


class BreakdownError(ValueError):
    pass


def rows():
    """Rows of the breakdown as (label, terms off): the shifted cell, each term of TERMS alone, the release 1 cell."""
    release1 = ", ".join(sorted(RELEASE1_TERMS))
    return [("none (shifted cell)", frozenset())] + [(term, frozenset({term})) for term in TERMS] + \
        [(f"{release1} (release 1 cell)", RELEASE1_TERMS)]


def corners():
    """The fast corner of the sign-off at 125 C, 1.98 V, and the slow crossing with low resistors at 125 C, 1.62 V."""
    known = ngspice.corners(LIMITS)
    crossing = [corner for corner in cases() if corner.name == "ss_res_low" and corner.temp == 125 and corner.vdd == 1.62]
    if len(crossing) != 1:
        raise BreakdownError("the corner-crossing study names no single ss_res_low crossing at 125 C, 1.62 V")
    return known["ff"], crossing[0]


def describe(corner):
    return (f"{corner.process} MOS, {corner.res} resistors and capacitors, {corner.hbt} HBT, {corner.temp:g} C, "
            f"{corner.vdd:g} V")


def limits(bench=BENCH, path=LIMITS):
    """The maximum of each figure of FIGURES for a bench, from the locked specification."""
    table = tomllib.loads(Path(path).read_text())
    found = {row["figure"].split(".")[1]: row["max"] for row in table["spec"]
             if row["figure"].split(".")[0] == f"dc_{bench}" and "max" in row and "statistic" not in row}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BreakdownError(f"the specification {path} has no limit of dc_{bench} for {missing}")
    return found


# Netlists of the ngspice rows

def line_of(text, name):
    """The one line of instance x{name}."""
    found = re.findall(rf"(?m)^x{name} .*$", text)
    if len(found) != 1:
        raise BreakdownError(f"the netlist has {len(found)} lines of x{name}, not one")
    return found[0]


def replace(text, name, lines):
    """The netlist with the line of x{name} replaced by lines (none to drop it)."""
    old = line_of(text, name)
    new = "".join(line + "\n" for line in lines)
    return re.sub(rf"(?m)^{re.escape(old)}\n", lambda _: new, text, count=1)


def renode(text, name, position, node):
    """The netlist with node number position (1 is the drain) of x{name} changed."""
    tokens = line_of(text, name).split()
    tokens[position] = node
    return replace(text, name, [" ".join(tokens)])


def held(text, name, voltage, into):
    """The netlist with the drain of x{name} held at the voltage of a node by an ideal source, and the drain current
    put into the node that the drain fed by a current-controlled source."""
    tokens = line_of(text, name).split()
    drain = f"{name.upper()}_HELD"
    meter, hold, copy = f"v{name}_meter", f"e{name}_hold", f"f{name}_copy"

    # the meter reads the current out of a PMOS drain and into an NMOS drain as positive
    if "sg13_hv_pmos" in tokens:
        extra = [f"{meter} {drain} {drain}_E 0", f"{hold} {drain}_E VSS {voltage} VSS 1", f"{copy} VSS {into} {meter} 1"]
    elif "sg13_hv_nmos" in tokens:
        extra = [f"{meter} {drain}_E {drain} 0", f"{hold} {drain}_E VSS {voltage} VSS 1", f"{copy} {into} VSS {meter} 1"]
    else:
        raise BreakdownError(f"x{name} is no sg13_hv device")
    if tokens[1] != into:
        raise BreakdownError(f"x{name} drains at {tokens[1]}, not at {into}")
    tokens[1] = drain
    return replace(text, name, [" ".join(tokens), *extra])


def release1_side(text, side):
    """Side A or B as in release 1: the rectifier gates at the comparison node and no shift network."""
    shifted, node, names = GATES[side]
    for device in names:
        if line_of(text, device).split()[2] != shifted:
            raise BreakdownError(f"x{device} has no gate at {shifted}")
        text = renode(text, device, 2, node)
    text, count = re.subn(rf"(?m)^xshift_{side}_\w+ .*\n?", "", text)
    if count != SIDE_NETWORK_LINES:
        raise BreakdownError(f"the netlist has {count} lines of the shift network of side {side.upper()}, not {SIDE_NETWORK_LINES}")
    return text


def equal_shift_currents(text):
    """Each shift's sink (side A) or source (side B) replaced by an exact copy of the other end's current."""
    if re.search(r"(?m)^xshift_a_source ", text):
        text = renode(text, "shift_a_source", 1, "GA_SOURCED")
        text = replace(text, "shift_a_sink", ["vshift_a_meter GA_SOURCED GA 0", "fshift_a_sink NA VSS vshift_a_meter 1"])
    if re.search(r"(?m)^xshift_b_sink ", text):
        text = renode(text, "shift_b_sink", 1, "GB_SUNK")
        text = replace(text, "shift_b_source", ["vshift_b_meter GB GB_SUNK 0", "fshift_b_source VDD NB vshift_b_meter 1"])
    return text


def ideal_copies(text):
    """The IX, IR and IL copies at NA and NB with their drains at the drain voltage of their diode, without cascodes."""
    for cascode in ("ir_copy_cascode", "il_copy_cascode", "ix_cascode_b"):
        text = replace(text, cascode, [])
    text = renode(text, "ir_copy", 1, "NA")
    text = renode(text, "il_copy", 1, "NB")
    text = renode(text, "ix_copy_b", 1, "NB")
    for name, voltage, into in (("ix_copy_a", "IX", "NA"), ("ir_copy", "IRD", "NA"), ("il_copy", "ILD", "NB"), ("ix_copy_b", "IX", "NB")):
        text = held(text, name, voltage, into)
    return text


def ideal_rectifier_copies(text):
    """The rectifier and turn-around copies with their drains at the drain voltage of their diode."""
    for name, voltage, into in (("rect_a_copy", "NA", "B1"), ("rect_b_copy_cascode", "NB", "NT"), ("turn_copy", "NT", "B2")):
        text = held(text, name, voltage, into)
    return text


def variant(netlist, off):
    """The schematic netlist with the terms off taken out, by a patch of its text. A term that no netlist can express
    fails, and so does a netlist whose lines do not match what the patch expects."""
    off = frozenset(off)
    unknown = sorted(off - set(TERMS))
    if unknown:
        raise BreakdownError(f"no terms {unknown}; the terms are {sorted(TERMS)}")
    unexpressed = sorted(off & set(UNEXPRESSED))
    if unexpressed:
        raise BreakdownError(f"no netlist takes out {unexpressed}: {UNEXPRESSED[unexpressed[0]]}")
    text = netlist
    for term in (term for term in PATCHES if term in off):
        if term in ("shift_a", "shift_b"):
            text = release1_side(text, term[-1])
        elif term == "bleed":
            text = replace(replace(text, "bleed_1", []), "bleed_2", [])
        elif term == "shift_error":
            text = equal_shift_currents(text)
        elif term == "copy_drain":
            text = ideal_copies(text)
        else:
            text = ideal_rectifier_copies(text)

    # drop the shift bias once nothing else hangs on SN
    users = [line for line in text.splitlines() if re.search(r"\bSN\b", line) and not re.match(r"x(ib_shift|shift_bias) ", line)]
    if not users:
        text = replace(replace(text, "ib_shift", []), "shift_bias", [])
    dangling(text)
    return text


def dangling(text):
    """Fail on a node of the subcircuit that only one element touches, the mark of a patch gone wrong."""
    header = re.search(r"(?m)^\.subckt \S+ (.*)$", text)
    if not header:
        raise BreakdownError("the netlist has no .subckt line")
    ports = set(header.group(1).split())
    count = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xvef":
            continue
        if tokens[0][0] == "x":
            nodes = [token for token in tokens[1:] if "=" not in token][:-1]
        else:
            nodes = tokens[1:5] if tokens[0][0] == "e" else tokens[1:3]
        for node in set(nodes):
            count[node] = count.get(node, 0) + 1
    alone = sorted(node for node, touched in count.items() if touched == 1 and node not in ports and node != "0")
    if alone:
        raise BreakdownError(f"nodes {alone} of the patched netlist meet a single element")


# DC runs and the model's figures

@dataclass(frozen=True)
class Failure:
    """A DC run that ngspice did not finish, kept so that the page states it in place of its figures."""

    run: str
    corner: str
    errors: tuple
    stopped: str
    folder: str

    def __getitem__(self, name):
        raise BreakdownError(f"{self.run} at {self.corner} has no figure {name}: ngspice failed")


def stopped_at(log):
    """The sweep point where a failed DC run stopped, from ngspice's doAnalyses line."""
    found = re.search(r"(?m)^doAnalyses: DC:\s*(.*?);\s*vsweep = (\S+): trouble with (\S+)", log)
    return f"vsweep = {found.group(2)} ({found.group(1).lower()}, trouble with {found.group(3)})" if found else "before the sweep"


def simulate(design, programming, jobs, folder, workers=2):
    """Figures of the DC bench for each (corner, terms off), run on the patched schematic netlist, or a Failure."""
    netlist = decks.cell_netlist(design)
    runs = []
    for corner, off in jobs:
        run = decks.dc_run(design, programming, corner, netlist=variant(netlist, off))
        run.name = f"dc_{programming.name}_{'_'.join(sorted(off)) or 'shifted'}"
        runs.append(run)
    outcomes = ngspice.run_batch(runs, folder, workers)
    found = {}
    for (corner, off), outcome in zip(jobs, outcomes):
        if outcome.ok:
            found[(corner, off)] = measure.figures(measure.read_sweep(outcome.folder / "dc.txt", programming), programming)
        else:
            found[(corner, off)] = Failure(outcome.run.name, corner.label(), tuple(outcome.errors), stopped_at(outcome.log),
                                           str(outcome.folder))
    return found


def expressed(off):
    return not (off & set(UNEXPRESSED))


def breakdown(design, folder=FOLDER, workers=2):
    """{corner: [(label, off, model figures, ngspice figures or None)]} of every row at both corners."""
    programming = PROGRAMMINGS[BENCH]
    chosen = corners()
    jobs = [(corner, off) for corner in chosen for _, off in rows() if expressed(off)]
    simulated = simulate(design, programming, jobs, Path(folder) / "dc", workers)
    return {corner: [(label, off, predict(design, corner, programming, off=off), simulated.get((corner, off)))
                     for label, off in rows()] for corner in chosen}


def cost(design, corner, folder=FOLDER, workers=2):
    """{bench: [(label, off, model figures, ngspice figures)]} of COST_ROWS for the headroom benches at a corner."""
    jobs = {name: [(corner, off) for _, off in COST_ROWS] for name in HEADROOM_BENCHES}
    result = {}
    for name, entries in jobs.items():
        programming = PROGRAMMINGS[name]
        simulated = simulate(design, programming, entries, Path(folder) / "cost" / name, workers)
        result[name] = [(label, off, predict(design, corner, programming, off=off), simulated[(corner, off)]) for label, off in COST_ROWS]
    return result


# Headroom of the copies at NA and NB

def voltage(node):
    """The bench's vector of a node of the cell: a pin is a node of the bench."""
    return f"v({node.lower()})" if node in BENCH_PINS else f"v(xdut.{node.lower()})"


def cascoded(design):
    if design["cell"]["matching"] != "cascode":
        raise BreakdownError("the headroom table names the cascodes of the IR and IL copies, which a plain matching lacks")


def probe(name):
    return f"@n.xdut.x{name}.nsg13_hv_{kind(name)}"


def points(programming):
    """Sweep indices of the largest current of rectifier A (the first point), I_L, I_R and the largest current of
    rectifier B (the last point)."""
    p = programming
    sweep = p.sweep()
    found = [0]
    for current in (p.il, p.ir):
        index = int(np.argmin(np.abs(sweep - current)))
        if abs(sweep[index] - current) > p.step * 1e-3:
            raise BreakdownError(f"{current * 1e6:g} uA is no point of the sweep of {p.name}")
        found.append(index)
    return found + [len(sweep) - 1]


def headroom_deck(design, programming, corner, indices):
    """The DC bench of a programming as an operating point at each chosen sweep index, printing the nodes and the
    PSP VDS and vdss of every device of HEADROOM."""
    cascoded(design)
    run = decks.dc_run(design, programming, corner)
    start, end = run.body.index(".control"), run.body.index(".endc")
    probes = [voltage(node) for node in NODES]
    probes += [f"{probe(name)}[{key}]" for name, *_ in HEADROOM for key in ("vds", "vdss")]
    control = [".control", "set num_threads=1"]
    for index in indices:
        control += [f"alter vsweep dc={index}", "op", f"echo point {index}", "print " + " ".join(probes)]
    run.body = run.body[:start] + "\n".join(control) + "\n" + run.body[end:]
    run.name = f"headroom_{programming.name}"
    return run, probes


def read_points(log, indices, probes):
    """{index: {probe: value}} from the printout of a headroom deck; a point or value that is missing fails."""
    found = {}
    blocks = re.split(r"(?m)^point (\d+)\s*$", log)
    for number, block in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for line in block.splitlines():
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise BreakdownError(f"point {number}: {line.strip()!r} is not a number") from None
        found[int(number)] = values
    for index in indices:
        if index not in found:
            raise BreakdownError(f"the headroom run printed no point {index}")
        missing = [name for name in probes if name.lower() not in found[index]]
        if missing:
            raise BreakdownError(f"the headroom run printed no {', '.join(missing)} at point {index}")
        if not all(math.isfinite(found[index][name.lower()]) for name in probes):
            raise BreakdownError(f"a value of point {index} is not finite")
    return found


def simulated_headroom(design, corner, folder, workers=2, benches=HEADROOM_BENCHES):
    """{(bench, index): {device: (VDS, vdss)} | {"nodes": {node: V}}} from operating points of ngspice, as magnitudes."""
    jobs = [(PROGRAMMINGS[name], points(PROGRAMMINGS[name])) for name in benches]
    built = [headroom_deck(design, programming, corner, indices) for programming, indices in jobs]
    outcomes = ngspice.run_batch([run for run, _ in built], folder, workers)
    found = {}
    for (programming, indices), (_, probes), outcome in zip(jobs, built, outcomes):
        if not outcome.ok:
            raise ngspice.SimulationError(f"headroom of {programming.name} at {corner.label()} failed: {outcome.errors}")
        values = read_points(outcome.log, indices, probes)
        for index in indices:
            nodes = {node: values[index][voltage(node)] for node in NODES} | {"VDD": corner.vdd, "VSS": 0.0}
            devices = {name: (abs(nodes[drain] - nodes[source]), abs(values[index][f"{probe(name)}[vdss]"]))
                       for name, drain, _, source in HEADROOM}
            found[(programming.name, index)] = devices | {"nodes": nodes}
    return found


def model_headroom(design, corner, benches=HEADROOM_BENCHES):
    """{(bench, index): {device: (VDS, saturation voltage)} | {"nodes": {node: V}}} of the model. The saturation
    voltage is 2 ID/gm of the device's table at its VGS and VSB."""
    cascoded(design)
    model = CellModel(design, tables_for(design, corner), corner.vdd)
    vdd = corner.vdd
    found = {}
    for name in benches:
        programming = PROGRAMMINGS[name]
        indices = points(programming)
        sweep = model.sweep(programming, programming.sweep()[indices])
        count = len(indices)
        nodes = {"VDD": np.full(count, vdd), "VSS": np.zeros(count), "IX": sweep["v(ix)"],
                 **{node: np.full(count, sweep[key]) for node, key in (("IR", "gate_r"), ("IL", "gate_l"), ("IB", "gate_b"),
                                                                       ("VREF", "vref"), ("VBP", "vbp"))}}
        nodes |= {node: np.asarray(sweep[node.lower()], dtype=float) for node in ("NA", "NB", "GA", "GB", "XB", "IRC", "ILC", "BD", "SN")}
        for position, index in enumerate(indices):
            devices = {}
            for device, drain, gate, source in HEADROOM:
                rail = vdd if kind(device) == "pmos" else 0.0
                vgs = abs(nodes[gate][position] - nodes[source][position])
                vds = abs(nodes[drain][position] - nodes[source][position])
                vsb = abs(nodes[source][position] - rail)
                devices[device] = (float(vds), saturation_voltage(model, device, vgs, vsb))
            found[(name, index)] = devices | {"nodes": {node: float(values[position]) for node, values in nodes.items()}}
    return found


def saturation_voltage(model, name, vgs, vsb):
    """2 ID/gm of a device in saturation (at VDS of 1 V), from the model's table."""
    current = [float(model.mos(name, vgs + step, 1.0, vsb)) for step in (-GM_STEP, 0.0, GM_STEP)]
    gm = (current[2] - current[0]) / (2 * GM_STEP)
    if not gm > 0:
        raise BreakdownError(f"{name} has no transconductance at VGS {vgs:.3f} V in the model")
    return 2 * current[1] / gm


def kind(name):
    from rioloop.blocks.pwl_cell import design as design_file
    return design_file.kind(name)


def state(name, device, ix):
    """Whether the rectifier of the device's node conducts at ix: on, at its knee or off."""
    p = PROGRAMMINGS[name]
    excess = p.ir - ix if device in SIDE_A else ix - p.il
    if abs(excess) < p.step * 1e-3:
        return "knee"
    return "on" if excess > 0 else "off"


def chosen_points(name, device):
    """The headroom points of a device: the two knees and the largest current of its own rectifier."""
    first, left, right, last = points(PROGRAMMINGS[name])
    return (first, left, right) if device in SIDE_A else (left, right, last)


def short_of_saturation(simulated, column=0):
    """(bench, ix, device, headroom) of every device below its saturation voltage at its points while the rectifier of
    its node conducts or stands at its knee, lowest headroom first."""
    found = []
    for (name, index), devices in simulated.items():
        ix = PROGRAMMINGS[name].sweep()[index]
        for device, values in devices.items():
            if device == "nodes" or index not in chosen_points(name, device) or state(name, device, ix) == "off":
                continue
            vds, saturation = values[column], values[column + 1]
            if vds < saturation:
                found.append((name, ix, device, vds - saturation))
    return sorted(found, key=lambda entry: entry[3])


# The document

def cell(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def simulated_cell(simulated, name):
    if simulated is None:
        return "no netlist"
    if isinstance(simulated, Failure):
        return "failed"
    return cell(simulated[name])


def shown(folder):
    folder = Path(folder)
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def agreement(found):
    """The largest difference between the model and ngspice of each figure over the rows that ngspice ran."""
    pairs = [(model, simulated) for _, _, model, simulated in found if simulated is not None and not isinstance(simulated, Failure)]
    if not pairs:
        return ["ngspice ran no row of this corner."]
    units = [title.split(" (")[1].rstrip(")") for title in TITLES]
    spread = ", ".join(f"{max(abs(model[name] - simulated[name]) for model, simulated in pairs):.2g} {unit}"
                       for name, unit in zip(FIGURES, units))
    return [f"Over the {len(pairs)} rows that ngspice ran, the model differs from it by at most {spread} in the slope, "
            "breakpoint, plateau and off output, in that order."]


def failures(found):
    """Lines that state each failed ngspice run of a table."""
    failed = [simulated for *_, simulated in found if isinstance(simulated, Failure)]
    if not failed:
        return []
    lines = ["ngspice did not finish these runs, so their figures are missing:", ""]
    for failure in failed:
        folder = Path(failure.folder)
        lines.append(f"- {failure.run} at {failure.corner} stopped at {failure.stopped} (run folder {shown(folder)})")
    return lines + [""]


def breakdown_table(entries, limit):
    """Markdown rows of one corner: each figure by the model and, where a netlist expresses the row, by ngspice."""
    lines = ["| Terms off | " + " | ".join(f"{title} model | ngspice" for title in TITLES) + " |",
             "|---|" + "---|---|" * len(FIGURES),
             "| Limit | " + " | ".join(f"{limit[name]:g} | {limit[name]:g}" for name in FIGURES) + " |"]
    for label, _, model, simulated in entries:
        values = " | ".join(f"{cell(model[name])} | {simulated_cell(simulated, name)}" for name in FIGURES)
        lines.append(f"| {label} | {values} |")
    return lines


def dominant(entries):
    """For each figure, the row of a single term that moves the model's figure furthest from the shifted cell's, as
    (label, shifted cell's figure, row's figure)."""
    base = next(model for label, off, model, _ in entries if not off)
    single = [(label, model) for label, off, model, _ in entries if len(off) == 1]
    if not single:
        raise BreakdownError("the breakdown has no row that leaves out a single term")
    found = {}
    for name in FIGURES:
        label, model = max(single, key=lambda entry: abs(entry[1][name] - base[name]))
        found[name] = (label, base[name], model[name])
    return found


def headroom_table(name, simulated, model):
    lines = ["| Device | ix (uA) | Rectifier | VDS ngspice (V) | vdss ngspice (V) | Headroom ngspice (V) | VDS model (V) | "
             "2 ID/gm model (V) | Headroom model (V) |", "|---|---|---|---|---|---|---|---|---|"]
    sweep = PROGRAMMINGS[name].sweep()
    for device, *_ in HEADROOM:
        for index in chosen_points(name, device):
            if (name, index) not in simulated or (name, index) not in model:
                raise BreakdownError(f"the headroom of {name} has no point {index}")
            vds, vdss = simulated[(name, index)][device]
            model_vds, saturation = model[(name, index)][device]
            lines.append(f"| {device} | {sweep[index] * 1e6:g} | {state(name, device, sweep[index])} | {vds:.3f} | {vdss:.3f} | "
                         f"{vds - vdss:+.3f} | {model_vds:.3f} | {saturation:.3f} | {model_vds - saturation:+.3f} |")
    return lines


def cost_table(entries, limit):
    lines = ["| Cell | " + " | ".join(f"{title} model | ngspice" for title in TITLES) + " |", "|---|" + "---|---|" * len(FIGURES),
             "| Limit | " + " | ".join(f"{limit[name]:g} | {limit[name]:g}" for name in FIGURES) + " |"]
    for label, _, model, simulated in entries:
        lines.append(f"| {label} | " + " | ".join(f"{cell(model[name])} | {simulated_cell(simulated, name)}" for name in FIGURES) + " |")
    return lines


def short_lines(short, source):
    if not short:
        return [f"{source} finds every copy at or above its saturation voltage at these points while its rectifier conducts."]
    return [f"{source} finds these copies below their saturation voltage while the rectifier of their node conducts or "
            "stands at its knee, lowest headroom first:", ""] + \
        [f"- {device} at {name}, ix = {ix * 1e6:g} uA ({margin * 1e3:+.1f} mV)" for name, ix, device, margin in short]


def rails_lines(simulated):
    """Where NA and NB stand at the largest current of their rectifier, by ngspice."""
    lines = []
    for name in HEADROOM_BENCHES:
        first, *_, last = points(PROGRAMMINGS[name])
        sweep = PROGRAMMINGS[name].sweep()
        na, nb = simulated[(name, first)]["nodes"]["NA"], simulated[(name, last)]["nodes"]
        lines.append(f"At {name}, NA falls to {na:.3f} V at ix = {sweep[first] * 1e6:g} uA, and NB rises to {nb['NB']:.3f} V, "
                     f"{nb['VDD'] - nb['NB']:.3f} V below VDD, at ix = {sweep[last] * 1e6:g} uA.")
    return lines


def cost_lines(costs):
    """The change of each figure when the copies are held at their diode's drain voltage, by ngspice where it ran."""
    lines = []
    for name, found in costs.items():
        (_, _, designed_model, designed), (_, _, ideal_model, ideal) = found
        if isinstance(designed, Failure) or isinstance(ideal, Failure):
            designed, ideal, source = designed_model, ideal_model, "the model, because an ngspice run failed"
        else:
            source = "ngspice"
        changes = ", ".join(f"{title.split(' (')[0].lower()} {designed[figure]:.3g} to {ideal[figure]:.3g}"
                            for title, figure in zip(TITLES, FIGURES))
        lines.append(f"At {name} the copies at their diode's drain voltage take the {changes} (by {source}).")
    return lines


def document(design, revision, entries=None, headroom=None, costs=None, folder=FOLDER, workers=2):
    """The narrow-span page: the breakdown of 250/300 uA at two corners, the headroom of the copies at NA and NB and
    what the copies' drain voltages cost at the slow corner."""
    entries = breakdown(design, folder, workers) if entries is None else entries
    slow = ngspice.corners(LIMITS)["ss"]
    if headroom is None:
        headroom = simulated_headroom(design, slow, Path(folder) / "headroom", workers), model_headroom(design, slow)
    costs = cost(design, slow, folder, workers) if costs is None else costs
    simulated, model = headroom
    shift = design["resistor"]["shift"]
    limit = limits()
    lines = [f"<!-- Generated by `python -m rioloop narrow-span` at commit {revision}; do not edit. -->",
             "# Narrow span", "",
             "At I_L/I_R = 250/300 uA the span S is 50 uA and m = 2, so each comparison node (NA, NB) balances copies of "
             "125 to 150 uA against a difference of at most 25 uA, and every error of a copy counts five times as much in % "
             "of S as it does at 150/250 uA. The gates of rectifier A (rect_a_diode, rect_a_copy) therefore sit at GA, one "
             "resistor drop above NA, and those of rectifier B (rect_b_diode, rect_b_copy) at GB, one drop below NB. "
             f"Each drop is a copy of IB (about 6 uA) through {SHIFT_SEGMENTS} rppd segments of {shift['w']:g}/{shift['l']:g} um. "
             "The shift current is sourced at one end and sunk at the other by matched copies, so only their difference "
             "reaches NA or NB. Two bleeds hold B1 and B2 while their rectifier is off.", "",
             "## Breakdown at 250/300 uA", "",
             "Each row gives the figures of the dc_250_300 bench (I_H = 100 uA). The model (rioloop.blocks.pwl_cell.model) "
             "leaves out one term of its TERMS table at a time, and the last row leaves out the three terms that make up the "
             "release 1 cell. The terms are:", "",
             "| Term | Left out |", "|---|---|", *(f"| {term} | {text} |" for term, text in TERMS.items()), "",
             "The ngspice runs take the schematic netlist with the same term taken out by a patch of its text "
             "(rioloop.blocks.pwl_cell.narrow_span.variant). For shift_a and shift_b the rectifier gates go back to their node "
             "and that side's shift network is removed, and for bleed the bleeds are removed. For shift_error, copy_drain and "
             "rectifier_drain the patch uses ideal elements: the sink of side A and the source of side B become current-"
             "controlled copies of the other end's current, and each copy named by the term keeps its kit device but has its "
             "drain held at its diode's drain voltage by a voltage-controlled source, with its current put into its node by a "
             "current-controlled source. These patched netlists serve this study only. "
             f"No netlist expresses base_current, because {UNEXPRESSED['base_current']}, so that row has no ngspice figure. "
             "The release 1 row keeps every size of the present design and only takes out the shift networks and the bleeds, "
             "so it does not reproduce the figures of the release 1 cell itself.", "",
             f"The ngspice runs of this page lie in {shown(Path(folder))}: the breakdown in dc, the operating points of the "
             "headroom tables in headroom and the runs of the cost tables in cost.", ""]
    for corner, found in entries.items():
        lines += [f"### {describe(corner)}", "", *breakdown_table(found, limit), "", *failures(found)]
        lines += [*agreement(found), ""]
        strongest = dominant(found)
        lines += ["The single term that moves each figure of the model furthest from the shifted cell is:", ""]
        lines += [f"- {title.split(' (')[0].lower()}: {strongest[name][0]} ({strongest[name][1]:.3g} to {strongest[name][2]:.3g})"
                  for title, name in zip(TITLES, FIGURES)] + [""]
    lines += ["## Headroom of the copies at NA and NB", "",
              f"The tables give the drain-source voltage (magnitude) of every device that meets NA or NB at {describe(slow)}. "
              "Each device is shown at both knees (I_L and I_R) and at the largest current of its own rectifier, which is "
              "the first point of the sweep for rectifier A (NA) and the last for rectifier B (NB). ngspice gives VDS and the "
              "saturation voltage vdss of the PSP model from an operating point of the DC bench at each current. The model "
              "gives VDS from its node solution and, as its saturation voltage, 2 ID/gm of the device's table at the same VGS "
              "and VSB. A negative headroom marks a device below its saturation voltage. The Rectifier column says whether "
              "the rectifier of the device's node (A for NA, B for NB) conducts. While it is off, its node leaves the range "
              "of the copies by design.", ""]
    for name in HEADROOM_BENCHES:
        lines += [f"### {name}", "", *headroom_table(name, simulated, model), ""]
    lines += short_lines(short_of_saturation(simulated), "ngspice") + [""] + short_lines(short_of_saturation(model), "The model") + [""]
    short = sorted({device for _, _, device, _ in short_of_saturation(simulated)}, key=[name for name, *_ in HEADROOM].index)
    lines += ["The model's 2 ID/gm reads up to half as much again as PSP's vdss in strong inversion, so its list is the longer "
              f"one. By ngspice the devices that fall short are {', '.join(short) or 'none'}. NA stands one gate-source "
              "voltage of rectifier A and one drop below VDD, and NB one gate-source voltage of rectifier B (with its cascode) "
              "and one drop above VSS, so the drop that keeps the rectifiers on near their knees comes out of the headroom of "
              "the IR stack at NA and of the IX cascode at NB when the rectified current is large.", "",
              *rails_lines(simulated), ""]
    lines += ["## What the copies' drain voltages cost", "",
              f"The cost in the rows is the change of each figure at {describe(slow)} when the IX, IR and IL copies at NA "
              "and NB have their drains held at their diode's drain voltage (the copy_drain term), which takes out both a "
              "copy below its saturation voltage and the finite output resistance of one above it.", ""]
    for name, found in costs.items():
        lines += [f"### {name}", "", *cost_table(found, limits(name)), "", *failures(found)]
    lines += cost_lines(costs)
    return "\n".join(lines) + "\n"
