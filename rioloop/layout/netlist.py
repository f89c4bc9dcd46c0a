"""Schematic netlist reader for the layout"""

import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos"}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        model = self.model.lower()
        if model in MOS:
            return MOS[model]
        if model == "npn13g2":
            return "npn"
        if model in ("rppd", "cap_cmim"):
            return model
        raise ValueError(f"{self.name}: the layout has no drawing for {self.model}")

    def um(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ValueError(f"{self.name} has no {key}")
            return default
        return number(self.params[key]) * 1e6

    def count(self, key, default=1):
        return round(number(self.params[key])) if key in self.params else default

    @property
    def short(self):
        return self.name[1:] if self.name[:1].lower() == "x" else self.name


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(path):
    """The one .subckt of the file, with its kit devices."""
    circuit = None
    for line in logical_lines(open(path).read()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            circuit = Circuit(words[1], [word for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            break
        elif head.startswith("x") and circuit is not None:
            plain = [word for word in words[1:] if "=" not in word]
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            circuit.devices.append(Device(words[0], plain[-1], plain[:-1], params))
        elif circuit is not None and not head.startswith("."):
            raise ValueError(f"only subcircuit calls of kit devices can be drawn: {line}")
    if circuit is None:
        raise ValueError(f"{path} holds no .subckt")
    return circuit
