"""Device tables from the kit's models"""

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from rioloop import ROOT
from rioloop.sim import ngspice

CACHE = ROOT / "build" / "devices"
THERMAL = 8.617333e-5
VGS = np.round(np.arange(0.0, 2.0001, 0.01), 4)
VDS = np.round(np.concatenate([[0.001, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075], np.arange(0.1, 2.0001, 0.05)]), 4)
VSB = np.round(np.arange(0.0, 1.6001, 0.2), 4)
VBE = np.round(np.arange(0.2, 1.1001, 0.005), 4)
VCE = np.round(np.concatenate([[0.0, 0.05, 0.1, 0.15, 0.2, 0.3], np.arange(0.4, 1.8001, 0.2)]), 4)

# Resistors of the passives deck, each an rppd of the design's resistor table
RESISTORS = ("holder_reference", "shift")


def thermal_voltage(temp):
    return THERMAL * (temp + 273.15)


@dataclass(frozen=True)
class Shape:
    """One finger of an sg13_hv device; every device of the cell is a number of these in parallel."""

    kind: str
    finger_w: float
    l: float

    def card(self, drain, gate, source, bulk):
        return (f"x {drain} {gate} {source} {bulk} sg13_hv_{self.kind} w={self.finger_w:g}u l={self.l:g}u ng=1")


class MosTable:
    """Drain current of one finger against VGS, VDS and VSB, all as magnitudes."""

    def __init__(self, shape, temp, current):
        self.shape = shape
        self.vt = thermal_voltage(temp)
        # Interpolate log(ID / (1 - exp(-VDS/VT))), which stays smooth down to VDS = 0 in every region.
        scaled = current / (1 - np.exp(-VDS[None, None, :] / self.vt))
        self.grid = RegularGridInterpolator((VSB, VGS, VDS), np.log(np.maximum(scaled, 1e-30)), bounds_error=False, fill_value=None)

    def current(self, vgs, vds, vsb=0.0, fingers=1, shift=0.0, gain=1.0):
        """Current of a device of some fingers; shift moves its threshold up and gain scales its current."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        sign = np.sign(vds)
        magnitude = np.clip(np.abs(vds), VDS[0] * 1e-3, VDS[-1])
        points = np.stack([np.clip(vsb, VSB[0], VSB[-1]), np.clip(vgs - shift, VGS[0], VGS[-1]), np.clip(magnitude, VDS[0], VDS[-1])], axis=-1)
        log_scaled = self.grid(points.reshape(-1, 3)).reshape(vgs.shape)
        return sign * fingers * gain * np.exp(log_scaled) * (1 - np.exp(-magnitude / self.vt))


class HbtTable:
    """Collector and base current of one npn13G2 unit against VBE and VCE."""

    def __init__(self, temp, collector, base):
        self.vt = thermal_voltage(temp)
        self.collector = RegularGridInterpolator((VBE, VCE), np.log(np.maximum(collector, 1e-30)), bounds_error=False, fill_value=None)
        self.base = RegularGridInterpolator((VBE, VCE), np.log(np.maximum(base, 1e-30)), bounds_error=False, fill_value=None)

    def currents(self, vbe, vce, area=1.0):
        vbe, vce = np.broadcast_arrays(np.asarray(vbe, dtype=float), np.asarray(vce, dtype=float))
        points = np.stack([np.clip(vbe, VBE[0] - 0.2, VBE[-1]), np.clip(vce, VCE[0], VCE[-1])], axis=-1).reshape(-1, 2)
        return (area * np.exp(self.collector(points)).reshape(vbe.shape), area * np.exp(self.base(points)).reshape(vbe.shape))


@dataclass
class Tables:
    corner: ngspice.Corner
    mos: dict
    hbt: HbtTable
    resistor_ohm: float
    shift_ohm: float


def _mos_deck(shapes):
    """One deck that sweeps every shape at every VSB; PMOS is drawn upside down so that all values are magnitudes."""
    lines, control = ["vd d 0 1", "vg g 0 1", "vb b 0 0"], []
    for index, shape in enumerate(shapes):
        if shape.kind == "nmos":
            lines.append(shape.card("d", "g", "0", "b").replace("x ", f"xm{index} ", 1).replace(" d ", f" d{index} ", 1))
            lines.append(f"vm{index} d d{index} 0")
        else:
            lines.append(shape.card(f"d{index}", "gp", "0", "bp").replace("x ", f"xm{index} ", 1))
            lines.append(f"vm{index} d{index} dp 0")
    lines += ["ep gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    for step, vsb in enumerate(VSB):
        control += [f"alter vb dc={-vsb:g}"]
        for drain in VDS:
            control += [f"alter vd dc={drain:g}", f"dc vg {VGS[0]:g} {VGS[-1]:g} 0.01",
                        f"wrdata mos{step}.txt " + " ".join(f"i(vm{index})" for index in range(len(shapes)))]
    return lines, control


def _passives_deck(resistors):
    body = ["* HBT and resistor characterisation", "vc c 0 1", "vbe be 0 0.8", "xq c be 0 0 npn13G2"]
    for name in RESISTORS:
        body += [f"vr_{name} r_{name} 0 1", f"xr_{name} r_{name} 0 0 rppd w={resistors[name]['w']:g}u l={resistors[name]['l']:g}u"]
    control = [".control", "set wr_singlescale", "set appendwrite", "op", *(f"print i(vr_{name})" for name in RESISTORS)]
    for collector in VCE:
        control += [f"alter vc dc={collector:g}", f"dc vbe {VBE[0]:g} {VBE[-1]:g} 0.005", "wrdata hbt.txt i(vc) i(vbe)"]
    return "\n".join(body + control + [".endc"])


def _mos_only_deck(shape):
    lines, control = _mos_deck([shape])
    return "\n".join(["* MOS characterisation", *lines, ".control", "set wr_singlescale", "set appendwrite", *control, ".endc"])


def _folder(kind, key, cache):
    text = json.dumps([kind, key, VGS.tolist(), VDS.tolist(), VSB.tolist(), VBE.tolist(), VCE.tolist()], sort_keys=True)
    return Path(cache) / f"{kind}_{hashlib.sha256(text.encode()).hexdigest()[:16]}", text


def _cached(kind, key, deck, corner, cache):
    """The folder of one characterisation run, simulated when it is not in the cache yet."""
    folder, text = _folder(kind, key, cache)
    if not (folder / "done").is_file():
        outcome = ngspice.run_one(ngspice.Run(kind, deck(), corner, minutes=20), folder)
        if not outcome.ok:
            raise ngspice.SimulationError(f"{kind} characterisation at {corner.label()} failed: {outcome.errors}; see {folder}")
        (folder / "done").write_text(text)
    return folder


def _mos_folder(job):
    corner, shape, cache = job
    return _cached("mos", [corner.process, corner.temp, vars(shape)], lambda: _mos_only_deck(shape), corner, cache)


def load(corner, shapes, resistors, cache=CACHE, workers=None):
    """Device tables for a corner; each device shape is simulated once and then read from the cache. resistors holds
    w and l of each name of RESISTORS."""
    from concurrent.futures import ProcessPoolExecutor

    absent = [name for name in RESISTORS if not isinstance(resistors.get(name), dict)]
    if absent:
        raise ngspice.SimulationError(f"no w and l of the resistors {absent} to characterise")
    chosen = {name: resistors[name] for name in RESISTORS}
    shapes = sorted(set(shapes), key=lambda shape: (shape.kind, shape.finger_w, shape.l))
    jobs = [(corner, shape, cache) for shape in shapes]
    missing = [job for job in jobs if not (_folder("mos", [corner.process, corner.temp, vars(job[1])], cache)[0] / "done").is_file()]
    if len(missing) > 1 and workers != 1:
        with ProcessPoolExecutor(workers) as pool:
            folders = list(pool.map(_mos_folder, jobs))
    else:
        folders = [_mos_folder(job) for job in jobs]
    passives = _cached("passives", [corner.res, corner.hbt, corner.temp, chosen], lambda: _passives_deck(chosen), corner, cache)
    return _read(folders, passives, corner, shapes)


def _read(folders, passives, corner, shapes):
    mos = {}
    for folder, shape in zip(folders, shapes):
        current = np.zeros((len(VSB), len(VGS), len(VDS)))
        for step in range(len(VSB)):
            data = np.loadtxt(folder / f"mos{step}.txt")
            if data.shape != (len(VDS) * len(VGS), 2):
                raise ngspice.SimulationError(f"device table {folder}/mos{step}.txt has shape {data.shape}")
            current[step] = np.abs(data[:, 1]).reshape(len(VDS), len(VGS)).T
        mos[shape] = MosTable(shape, corner.temp, current)
    hbt = np.loadtxt(passives / "hbt.txt")
    if hbt.shape != (len(VCE) * len(VBE), 3):
        raise ngspice.SimulationError(f"device table {passives}/hbt.txt has shape {hbt.shape}")
    collector = np.abs(hbt[:, 1]).reshape(len(VCE), len(VBE)).T
    base = np.abs(hbt[:, 2]).reshape(len(VCE), len(VBE)).T
    return Tables(corner, mos, HbtTable(corner.temp, collector, base), *resistances(passives))


def resistances(passives):
    """Ohms of each resistor of RESISTORS at 1 V, from the currents that the passives deck printed."""
    log = (Path(passives) / "run.log").read_text()
    ohms = []
    for name in RESISTORS:
        found = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().lower().startswith(f"i(vr_{name})")]
        try:
            current = abs(float(found[0]))
        except (IndexError, ValueError):
            raise ngspice.SimulationError(f"characterisation in {passives} printed no current of the {name} resistor") from None
        if not current > 0:
            raise ngspice.SimulationError(f"characterisation in {passives} printed a current of {current} A for the {name} resistor")
        ohms.append(1.0 / current)
    return ohms
