"""Interconnect stack of the kit"""

import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"

# Vacuum permittivity in F/um, a physical constant and no value of the kit.
EPSILON_0 = 8.8541878128e-18

CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = (("Activ", "Metal1"), ("GatPoly", "Metal1"), ("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4"),
        ("Metal4", "Metal5"), ("Metal5", "TopMetal1"), ("TopMetal1", "TopMetal2"))

STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")
SETTING = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


class StackError(ValueError):
    pass


@dataclass
class Dielectric:
    name: str
    thickness: float
    permittivity: float
    bottom: float = 0.0

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Conductor:
    name: str
    thickness: float
    sheet_resistance: float
    bottom: float = 0.0

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    area: float
    resistance: float

    @property
    def area_resistance(self):
        """Ohm um2, the resistance of one cut times its area, for a cut of any size."""
        return self.resistance * self.area


@dataclass
class Stack:
    path: Path
    technology: str
    dielectrics: list = field(default_factory=list)
    conductors: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"{self.path} has no CONDUCTOR {name}")
        return self.conductors[name]

    def via(self, lower, upper):
        if (lower, upper) not in self.vias:
            raise StackError(f"{self.path} has no VIA with FROM={lower} TO={upper}")
        return self.vias[(lower, upper)]

    def separation(self, low, high):
        """Thickness over permittivity, in um, of the dielectrics between two heights."""
        if high <= low:
            raise StackError(f"no dielectric between {low:g} and {high:g} um in {self.path}")
        total = sum((min(high, layer.top) - max(low, layer.bottom)) / layer.permittivity
                    for layer in self.dielectrics if layer.top > low and layer.bottom < high)
        if high > self.dielectrics[-1].top + 1e-9:
            raise StackError(f"the dielectrics of {self.path} end at {self.dielectrics[-1].top:g} um, below {high:g} um")
        return total

    def surrounding_permittivity(self, name):
        """Thickness-weighted permittivity beside a conductor, which sets its sidewall coupling."""
        conductor = self.conductor(name)
        weighted = sum((min(conductor.top, layer.top) - max(conductor.bottom, layer.bottom)) * layer.permittivity
                       for layer in self.dielectrics if layer.top > conductor.bottom and layer.bottom < conductor.top)
        return weighted / conductor.thickness

    def plate(self, upper, lower=None):
        """F/um2 between the bottom of a conductor and the top of one below it, or the substrate."""
        low = self.conductor(lower).top if lower else 0.0
        return EPSILON_0 / self.separation(low, self.conductor(upper).bottom)

    def fringe(self, name, low, high):
        """F/um from one edge of a conductor to a plane across the gap from low to high.

        This is the edge term of Yuan and Trick's line over a plane, with the permittivity of the gap.
        """
        conductor = self.conductor(name)
        gap = high - low
        permittivity = gap / self.separation(low, high)
        ratio = 2 * gap / conductor.thickness
        shape = math.pi / math.log(1 + ratio * (1 + math.sqrt(1 + conductor.thickness / gap)))
        return EPSILON_0 * permittivity * max(shape - conductor.thickness / (4 * gap), 0.0)

    def fringe_down(self, name, lower=None):
        low = self.conductor(lower).top if lower else 0.0
        return self.fringe(name, low, self.conductor(name).bottom)

    def fringe_up(self, name, upper):
        return self.fringe(name, self.conductor(name).top, self.conductor(upper).bottom)

    def sidewall(self, name, spacing):
        """F/um between two facing edges of one conductor at a spacing in um."""
        conductor = self.conductor(name)
        return EPSILON_0 * self.surrounding_permittivity(name) * conductor.thickness / spacing


def _number(path, number, statement, key, settings, required=True):
    if key not in settings:
        if required:
            raise StackError(f"{path} line {number}: {statement} has no {key}")
        return None
    try:
        value = float(settings[key])
    except ValueError:
        raise StackError(f"{path} line {number}: {statement} has {key}={settings[key]}, which is no number") from None
    if not math.isfinite(value) or value < 0:
        raise StackError(f"{path} line {number}: {statement} has {key}={settings[key]}, which is no size")
    return value


def _statements(path, text):
    """(line number, text) of each statement, with comments dropped and braces joined across lines."""
    pending, start = "", 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line:
            continue
        if not pending:
            start = number
        pending = f"{pending} {line}".strip()
        if pending.count("{") > pending.count("}"):
            continue
        yield start, pending
        pending = ""
    if pending:
        raise StackError(f"{path} line {start}: the brace opened here is never closed")


def read_stack(path):
    """The dielectrics, conductors and vias of an ITF file, with heights counted up from the substrate."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"interconnect technology file {path} does not exist")
    technology, entries = None, []
    for number, text in _statements(path, path.read_text(errors="replace")):
        if match := re.fullmatch(r"TECHNOLOGY\s*=\s*(\S+)", text):
            technology = match.group(1)
            continue
        match = STATEMENT.fullmatch(text)
        if not match:
            raise StackError(f"{path} line {number} can't be parsed: {text[:80]}")
        kind, name, body = match.groups()
        settings = dict(SETTING.findall(body))
        if SETTING.sub("", body).strip():
            raise StackError(f"{path} line {number} can't be parsed: {text[:80]}")
        statement = f"{kind} {name}"
        if kind == "DIELECTRIC":
            entries.append(Dielectric(name, _number(path, number, statement, "THICKNESS", settings),
                                      _number(path, number, statement, "ER", settings)))
        elif kind == "CONDUCTOR":
            resistance = _number(path, number, statement, "RPSQ", settings, required=name in CONDUCTORS)
            entries.append(Conductor(name, _number(path, number, statement, "THICKNESS", settings), resistance))
        else:
            for key in ("FROM", "TO"):
                if key not in settings:
                    raise StackError(f"{path} line {number}: {statement} has no {key}")
            entries.append(Via(name, settings["FROM"], settings["TO"], _number(path, number, statement, "AREA", settings),
                               _number(path, number, statement, "RPV", settings)))
    if technology is None:
        raise StackError(f"{path} has no TECHNOLOGY line")
    stack = Stack(path, technology)

    # stack the layers from the substrate up; a conductor sits on the dielectric listed below it
    height = 0.0
    for entry in reversed(entries):
        if isinstance(entry, Dielectric):
            if entry.permittivity <= 0 or entry.thickness <= 0:
                raise StackError(f"{path}: DIELECTRIC {entry.name} needs a positive THICKNESS and ER")
            entry.bottom = height
            height = entry.top
            stack.dielectrics.append(entry)
        elif isinstance(entry, Conductor):
            if entry.thickness <= 0:
                raise StackError(f"{path}: CONDUCTOR {entry.name} needs a positive THICKNESS")
            entry.bottom = height
            stack.conductors[entry.name] = entry
        else:
            stack.vias[(entry.lower, entry.upper)] = entry
    if not stack.dielectrics:
        raise StackError(f"{path} has no DIELECTRIC")

    # check every section that the extraction reads
    for name in CONDUCTORS:
        conductor = stack.conductor(name)
        if conductor.top > stack.dielectrics[-1].top + 1e-9:
            raise StackError(f"{path}: CONDUCTOR {name} reaches above the last dielectric")
    for lower, upper in VIAS:
        stack.via(lower, upper)
    return stack


def read_layer_table(path):
    """{'Layer.purpose': (layer, datatype)} from the kit's KLayout layer properties."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"layer table {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise StackError(f"layer table {path} can't be read: {error}") from None
    table = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise StackError(f"layer table {path} names no layer")
    return table


def kit_files(kit, pdk_root):
    """The ITF file and the layer table of a kit that the extraction knows."""
    if kit != KIT:
        raise StackError(f"kit {kit} is not supported; rioloop.extract knows only {KIT}")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise StackError(f"kit {kit} is not installed under {pdk_root}")
    return root / ITF, root / LAYER_TABLE
