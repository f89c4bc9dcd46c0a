"""Verilog-A model of the cell"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rioloop import ROOT, git_revision
from rioloop.blocks.pwl_cell import LIMITS, decks, measure
from rioloop.blocks.pwl_cell.decks import TEMPLATES
from rioloop.blocks.pwl_cell.model import CellModel, tables_for
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.sim import ngspice

SOURCE = ROOT / "views" / "pwl_cell.va"
COMPILED = ROOT / "build" / "views" / "pwl_cell.osdi"
# Output pin voltage at which the fit takes the Early factor, the load's drop below 1.8 V at 100 uA
PIN_V = 0.95
# Largest difference from the transistor level over a sweep, % of I_H
LIMIT_PCT = 1.0


class ModelError(RuntimeError):
    pass


def early_voltage(root=None):
    """VEF of the kit's npn13G2."""
    import os

    path = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    found = re.search(r"(?m)^\+\s*vef\s*=\s*([0-9.eE+-]+)", path.read_text(errors="replace"))
    if not found:
        raise ModelError(f"no vef in {path}")
    return float(found.group(1))


def softplus(x, width):
    return np.where(x / width > 40, x, width * np.log1p(np.exp(np.minimum(x / width, 40))))


def currents(ix, programming, parameters, ratio, temp=27.0):
    """The Verilog-A model's i1 and i2, with its parameters as a dict."""
    p = parameters
    knee = p["knee"] * ((temp + 273.15) / 300.15) ** p["knee_power"]
    i3 = p["gain_a"] * softplus(programming.ir * (1 + p["offset_r"]) - ix, knee) / ratio
    i4 = p["gain_b"] * softplus(ix - programming.il * (1 + p["offset_l"]), knee) / ratio
    share = i3 / (i3 + i4 + 1e-18)
    loss = p["base"] * ((temp + 273.15) / 300.15) ** p["base_power"] / (i3 + i4 + 1e-12)
    factor = p["alpha"] * (1 - loss) * programming.ih * (1 + PIN_V / p["early"])
    return factor * share, factor * (1 - share)


NAMES = ("alpha", "gain_a", "gain_b", "offset_r", "offset_l", "knee", "knee_power", "base", "base_power")


def fit(design, corners):
    """Parameters that match the model's sweeps of both programmings at the given corners."""
    sweeps = []
    for corner in corners:
        model = CellModel(design, tables_for(design, corner), corner.vdd)
        sweeps += [(corner, programming, model.sweep(programming)) for programming in PROGRAMMINGS.values()]
    early, ratio = early_voltage(), design["cell"]["ratio"]

    def residual(values):
        parameters = dict(zip(NAMES, values)) | {"early": early}
        found = []
        for corner, programming, sweep in sweeps:
            i1, i2 = currents(sweep["ix"], programming, parameters, ratio, corner.temp)
            found += [(i1 - sweep["i1"]) / programming.ih, (i2 - sweep["i2"]) / programming.ih]
        return np.concatenate(found)

    start = [0.99, 1.0, 1.0, 0.0, 0.0, 1e-6, 1.0, 1e-7, 1.0]
    result = least_squares(residual, start, bounds=([0.9, 0.8, 0.8, -0.1, -0.1, 1e-9, -5, 0.0, -5],
                                                    [1.1, 1.2, 1.2, 0.1, 0.1, 2e-5, 10, 1e-5, 10]))
    if not result.success:
        raise ModelError(f"the fit of the Verilog-A parameters did not converge: {result.message}")
    return dict(zip(NAMES, result.x)) | {"early": early}, float(np.max(np.abs(result.fun)))


def render(design, parameters, path=SOURCE):
    revision = git_revision()
    text = TEMPLATES.get_template("pwl_cell.va.j2").render(revision=revision, ratio=design["cell"]["ratio"], **parameters)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


def compile_model(source=SOURCE, output=COMPILED):
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(output)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed") from None
    if done.returncode or not Path(output).is_file():
        raise ModelError(f"openvaf failed on {source}: {(done.stdout + done.stderr)[-500:]}")
    return output


WRAPPER = """.subckt pwl_cell VDD VSS IH IL IR IX I1 I2
nmodel VDD VSS IH IL IR IX I1 I2 pwl_cell_model
.ends pwl_cell
.model pwl_cell_model pwl_cell_va
"""


def _outputs_only(body):
    return re.sub(r"(?m)^wrdata dc\.txt .*$", "wrdata dc.txt i1 i2", body)


def sweep_difference(transistor, behavioural, corner, programming):
    """Largest difference of i1 and i2 between two sweeps of (ix, i1, i2) rows, % of I_H, and whether it misses."""
    transistor, behavioural = np.atleast_2d(transistor), np.atleast_2d(behavioural)
    if transistor.shape != behavioural.shape or transistor.shape[1] != 3 \
            or not np.allclose(transistor[:, 0], behavioural[:, 0], rtol=0, atol=programming.step * measure.GRID_TOLERANCE):
        raise ModelError(f"the sweeps of {programming.name} at {corner} do not line up")
    if not (np.isfinite(transistor).all() and np.isfinite(behavioural).all()):
        raise ModelError(f"a sweep of {programming.name} at {corner} holds a value that is not finite")
    difference = np.abs(transistor[:, 1:] - behavioural[:, 1:]) / programming.ih * 100
    worst = np.unravel_index(np.argmax(difference), difference.shape)
    i1_pct, i2_pct = float(difference[:, 0].max()), float(difference[:, 1].max())
    return {"corner": corner, "programming": programming.name, "i1_pct": i1_pct, "i2_pct": i2_pct,
            "at_ua": float(transistor[worst[0], 0] * 1e6), "miss": max(i1_pct, i2_pct) > LIMIT_PCT}


def compare(design, folder=ROOT / "build" / "veriloga", compiled=COMPILED):
    """Largest difference of i1 and i2 between the Verilog-A model and the transistor level, % of I_H, by corner."""
    known = ngspice.corners(LIMITS)
    runs, keys = [], []
    for name in ("tt", "ss", "ff"):
        for programming in PROGRAMMINGS.values():
            transistor = decks.dc_run(design, programming, known[name])
            transistor.body = _outputs_only(transistor.body)
            behavioural = decks.dc_run(design, programming, known[name], netlist=WRAPPER)
            behavioural.body = _outputs_only(behavioural.body)
            behavioural.init = (f"osdi {Path(compiled).resolve()}",)
            runs += [transistor, behavioural]
            keys.append((name, programming))
    outcomes = ngspice.run_batch(runs, folder)
    found = []
    for index, (name, programming) in enumerate(keys):
        pair = outcomes[2 * index: 2 * index + 2]
        for outcome in pair:
            if not outcome.ok:
                raise ModelError(f"{outcome.run.name} at {name} failed: {outcome.errors}; see {outcome.folder}")
        transistor, behavioural = (np.loadtxt(outcome.folder / "dc.txt", skiprows=1) for outcome in pair)
        found.append(sweep_difference(transistor, behavioural, name, programming))
    return found


def report(design):
    """Fit, write and compile the model, compare it with the transistor level, and return the document."""
    known = ngspice.corners(LIMITS)
    parameters, residual = fit(design, [known["tt"], known["ff"]])
    render(design, parameters)
    print(f"veriloga: wrote {SOURCE.relative_to(ROOT)}", file=sys.stderr, flush=True)
    compile_model()
    print(f"veriloga: compiled {COMPILED.relative_to(ROOT)}", file=sys.stderr, flush=True)
    found = compare(design)
    revision = git_revision()
    lines = [f"<!-- Generated by `python -m rioloop veriloga` at commit {revision}; do not edit. -->",
             "# Verilog-A model", "",
             "views/pwl_cell.va is a behavioural model of the cell for system simulation. The IH, IL, IR and IX pins are "
             "diode-like inputs whose branch currents are the programming currents. The rectified currents i3 and i4 of "
             "equations (7) of the Iasi paper are rounded at their knees by a softplus whose width grows with temperature, "
             "and the outputs share I_H in their ratio as in equations (11). Their sum is scaled by the plateau factor, "
             "less the base current that the loop draws from the diode currents (a loss of base / (i3 + i4), which grows "
             "with temperature), and by the Early slope of the kit's npn13G2 (VEF read from the kit). Its parameters are fitted by least squares to the sweeps that "
             "rioloop.blocks.pwl_cell.model predicts for both programmings at tt, 27 C, 1.8 V and at ff, 125 C, 1.98 V.", "",
             "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.5g} |" for name, value in parameters.items()]
    lines += ["", f"The largest fit residual against the model is {residual * 100:.2f}% of I_H.", "",
              "The model is compiled by OpenVAF, loaded by ngspice as an OSDI device and run in the DC benches beside the "
              "transistor-level schematic. The table gives the largest difference over each sweep, in % of I_H, "
              f"against the limit of {LIMIT_PCT:g}% of I_H.", "",
              "| Corner | Programming | i1 | i2 | At ix (uA) | |", "|---|---|---|---|---|---|"]
    misses = []
    for entry in found:
        miss = entry["miss"]
        if miss:
            misses.append(f"{entry['programming']} at {entry['corner']}")
        lines.append(f"| {entry['corner']} | {entry['programming']} | {entry['i1_pct']:.3f} | {entry['i2_pct']:.3f} | {entry['at_ua']:g} | {'miss' if miss else ''} |")
    lines += ["", "Misses: " + (", ".join(misses) if misses else "none") + ".", "",
              "A form without the base-current loss reached 1.24% of I_H at ff for 150/250, just past the left knee, because "
              "its plateau could not fall as ix rises toward I_L. Three further forms without it reached 1.28% (rectifier "
              "gains and plateau factor linear in temperature), 1.30% (the same with a left knee width of its own) and "
              "1.11% (plateau factors of i1 and i2 of their own, each linear in temperature), all on 24 December at "
              "commit ab72bb1."]
    return "\n".join(lines) + "\n"
