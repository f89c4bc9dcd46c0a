"""Verilog-A model of the cell"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rioloop import ROOT, git_revision
from rioloop.blocks.pwl_cell import LIMITS, PINS, decks, measure
from rioloop.blocks.pwl_cell.decks import TEMPLATES
from rioloop.blocks.pwl_cell.model import CellModel, tables_for
from rioloop.blocks.pwl_cell.programming import IB, PROGRAMMINGS
from rioloop.sim import ngspice

SOURCE = ROOT / "views" / "pwl_cell.va"
DOCUMENT = ROOT / "doc" / "verilog_a.md"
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
    kelvin = temp + 273.15
    knee = p["knee"] * (kelvin / 300.15) ** p["knee_power"]
    offset_r = p["offset_r"] + p["offset_r_tc"] * (kelvin - 300.15)
    offset_l = p["offset_l"] + p["offset_l_tc"] * (kelvin - 300.15)
    i3 = p["gain_a"] * softplus(programming.ir * (1 + offset_r) - ix, knee) / ratio
    i4 = p["gain_b"] * softplus(ix - programming.il * (1 + offset_l), knee) / ratio
    share = i3 / (i3 + i4 + 1e-18)
    loss = p["base"] * (kelvin / 300.15) ** p["base_power"] / (i3 + i4 + 1e-12)
    factor = p["alpha"] * (1 - loss) * programming.ih * (1 + PIN_V / p["early"])
    return factor * share, factor * (1 - share)


NAMES = ("alpha", "gain_a", "gain_b", "offset_r", "offset_l", "offset_r_tc", "offset_l_tc", "knee", "knee_power", "base",
         "base_power")
FIT_CORNERS = ("tt", "ss", "ff")


def fit(design, corners):
    """Parameters that match the model's sweeps of every programming at the given corners."""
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

    start = [0.99, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 1e-6, 1.0, 1e-7, 1.0]
    result = least_squares(residual, start, bounds=([0.9, 0.8, 0.8, -0.1, -0.1, -1e-3, -1e-3, 1e-9, -5, 0.0, -5],
                                                    [1.1, 1.2, 1.2, 0.1, 0.1, 1e-3, 1e-3, 2e-5, 10, 1e-5, 10]))
    if not result.success:
        raise ModelError(f"the fit of the Verilog-A parameters did not converge: {result.message}")
    return dict(zip(NAMES, result.x)) | {"early": early}, float(np.max(np.abs(result.fun)))


def bias_pin(model):
    """v_bias and r_bias of the IB pin: the tangent of the ib_diode's voltage over current at IB, from a CellModel."""
    voltage = float(np.ravel(model.diode_voltage("ib_diode", IB))[0])
    step = 1e-3
    conductance = float(np.ravel(model.mos("ib_diode", voltage + step, voltage + step)
                                 - model.mos("ib_diode", voltage - step, voltage - step))[0]) / (2 * step)
    if not (np.isfinite(voltage) and np.isfinite(conductance)) or conductance <= 0 or not 0 < voltage < model.vdd:
        raise ModelError(f"the ib_diode has no usable operating point at {IB * 1e6:g} uA: {voltage:g} V, {conductance:g} S")
    return {"v_bias": voltage - IB / conductance, "r_bias": 1 / conductance}


def revision():
    """The commit of the run, marked when tracked files other than the model's own outputs differ from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":!{SOURCE.relative_to(ROOT)}", f":!{DOCUMENT.relative_to(ROOT)}"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{git_revision()} with uncommitted changes" if changed else git_revision()


def describe(corners):
    """The corners of a fit in words, for the model's source and the document."""
    texts = [f"{corner.name}, {corner.temp:g} C, {corner.vdd:g} V" for corner in corners]
    return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " and " + texts[-1]


def render(design, parameters, path=SOURCE, corners=()):
    text = TEMPLATES.get_template("pwl_cell.va.j2").render(revision=revision(), ratio=design["cell"]["ratio"], ib=IB,
                                                           corners=describe(corners) if corners else "", **parameters)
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


WRAPPER = f""".subckt pwl_cell {' '.join(PINS)}
nmodel {' '.join(PINS)} pwl_cell_model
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
    return {"corner": corner, "programming": programming.name, "ih_ua": round(programming.ih * 1e6, 6), "i1_pct": i1_pct,
            "i2_pct": i2_pct, "at_ua": float(transistor[worst[0], 0] * 1e6), "miss": max(i1_pct, i2_pct) > LIMIT_PCT}


def worst_by_height(found):
    """The comparison entry with the largest difference at each I_H in uA, over every corner and programming."""
    if not found:
        raise ModelError("there is no comparison to take the worst of")
    worst = {}
    for entry in found:
        key = entry["ih_ua"]
        if key not in worst or max(entry["i1_pct"], entry["i2_pct"]) > max(worst[key]["i1_pct"], worst[key]["i2_pct"]):
            worst[key] = entry
    return dict(sorted(worst.items()))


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
    corners = [known[name] for name in FIT_CORNERS]
    parameters, residual = fit(design, corners)
    parameters |= bias_pin(CellModel(design, tables_for(design, known["tt"]), known["tt"].vdd))
    render(design, parameters, corners=corners)
    print(f"veriloga: wrote {SOURCE.relative_to(ROOT)}", file=sys.stderr, flush=True)
    compile_model()
    print(f"veriloga: compiled {COMPILED.relative_to(ROOT)}", file=sys.stderr, flush=True)
    found = compare(design)
    heights = sorted({entry["ih_ua"] for entry in found})
    bias_voltage = parameters["v_bias"] + parameters["r_bias"] * IB
    lines = [f"<!-- Generated by `python -m rioloop veriloga` at commit {revision()}; do not edit. -->",
             "# Verilog-A model", "",
             "views/pwl_cell.va is a behavioural model of the cell for system simulation. It gives the outputs i1 and i2 "
             "from the currents into its pins, with no transistor inside. Every branch is referred to VSS.", "",
             "| Pin | Model |", "|---|---|",
             "| VDD, VSS | supply and ground of the branches |",
             f"| IB | v_bias + r_bias I to VSS, which sinks the fixed {IB * 1e6:g} uA bias at {bias_voltage:.3f} V as the "
             "ib_diode does at tt |",
             "| IH, IL, IR | v_pin + r_pin I to VSS; the branch current is the programming current |",
             "| IX | v_pin + r_pin I from VDD; the current drawn out of the pin is ix |",
             "| I1, I2 | the output current into the pin, with the Early slope and a conductance g_out of 1 nS to VSS |", "",
             f"The outputs assume the fixed bias of {IB * 1e6:g} uA and do not follow the current into IB. Note that a "
             "testbench that leaves IB open still gives the outputs of a biased cell, so the model cannot show a missing "
             "bias.", "",
             "The rectified currents i3 and i4 of equations (7) of the Iasi paper are rounded at their knees by a softplus "
             "whose width grows with temperature, and their breakpoints I_R (1 + offset_r) and I_L (1 + offset_l) drift "
             "linearly with temperature (offset_r_tc and offset_l_tc a kelvin). The outputs share I_H in the ratio of i3 "
             "and i4 as in equations (11). Their sum is scaled by the plateau factor, less the base current that the loop "
             "draws from the diode currents (a loss of base / (i3 + i4), which grows with temperature), and by the Early "
             "slope of the kit's npn13G2 (VEF read from the kit). The parameters are fitted by least squares to the "
             "sweeps that rioloop.blocks.pwl_cell.model predicts for the programmings "
             f"{', '.join(PROGRAMMINGS)} at {describe(corners)}. The model sees only the temperature, so the fit folds "
             "the process corners into its temperature terms. At -40 C it follows ss, and at 125 C it follows ff. "
             "The fit covers these programmings only, and its residual is measured against the Python model, not the "
             "transistors. At any other programming the model is not fitted, so check a result there on the transistor "
             "netlist.", "",
             "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.5g} |" for name, value in parameters.items()]
    lines += ["", f"The largest fit residual against rioloop.blocks.pwl_cell.model is {residual * 100:.2f}% of I_H.", "",
              "## Against the transistor level", "",
              "The model is compiled by OpenVAF, loaded by ngspice as an OSDI device and run in the DC benches beside the "
              "transistor-level schematic, with the same sources and loads. The table gives the largest difference over "
              f"each sweep, in % of I_H, against the limit of {LIMIT_PCT:g}% of I_H. The figures on this page, except those "
              "under Forms that were not kept, come from the run named in its first line.", "",
              "| Corner | Programming | I_H (uA) | i1 | i2 | At ix (uA) | |", "|---|---|---|---|---|---|---|"]
    misses = []
    for entry in found:
        miss = entry["miss"]
        if miss:
            misses.append(f"{entry['programming']} at {entry['corner']}")
        lines.append(f"| {entry['corner']} | {entry['programming']} | {entry['ih_ua']:g} | {entry['i1_pct']:.3f} | "
                     f"{entry['i2_pct']:.3f} | {entry['at_ua']:g} | {'miss' if miss else ''} |")
    lines += ["", "Misses: " + (", ".join(misses) if misses else "none") + ".", "",
              f"The worst difference at each I_H of the benches ({', '.join(f'{value:g}' for value in heights)} uA), "
              "over every corner and programming:", "",
              "| I_H (uA) | Worst (% of I_H) | Output | Corner | Programming | At ix (uA) |", "|---|---|---|---|---|---|"]
    for height, entry in worst_by_height(found).items():
        output = "i1" if entry["i1_pct"] >= entry["i2_pct"] else "i2"
        lines.append(f"| {height:g} | {entry[f'{output}_pct']:.3f} | {output} | {entry['corner']} | {entry['programming']} "
                     f"| {entry['at_ua']:g} |")
    lines += ["", "## Forms that were not kept", "",
              "A form without the base-current loss reached 1.24% of I_H at ff for 150/250, just past the left knee, because "
              "its plateau could not fall as ix rises toward I_L. Three further forms without it reached 1.28% (rectifier "
              "gains and plateau factor linear in temperature), 1.30% (the same with a left knee width of its own) and "
              "1.11% (plateau factors of i1 and i2 of their own, each linear in temperature), all on 24 December at "
              "commit ab72bb1.", "",
              "With the programmings at I_H = 50 and 150 uA added, the form with breakpoint offsets fixed over temperature "
              "reached 1.158% of I_H at ss for ih150_150_250 when fitted at tt and ff, and 1.022% at ff for ih150_150_250 "
              "when fitted at tt, ss and ff, in both cases just past the left knee, where the breakpoint of the schematic "
              "moves over the corners. Computed by the Python twin of the model against the same transistor-level sweeps, "
              "a loss of base / (i3 + i4) scaled with I_H reached 1.20% (fitted at tt and ff) and 1.04% (fitted at tt, ss "
              "and ff). These runs were made on 24 December at commit 78c14e0 with the changes that bring in the IB pin."]
    return "\n".join(lines) + "\n"
