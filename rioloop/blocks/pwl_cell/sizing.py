"""Sizing search of the cell"""

import copy
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rioloop import ROOT, git_revision
from rioloop.blocks.pwl_cell import LIMITS, decks, design as design_file, measure
from rioloop.blocks.pwl_cell.model import SHIFTS, tables_for
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, RELEASE1
from rioloop.sim import ngspice


# Discrete choices of the search, each with its values; the copy widths are in um
SPACE = {
    "units": [16, 20, 24, 28, 32],
    "ratio": [2, 3, 4],
    "ix_length": [1.0, 2.0, 3.0, 4.0],
    "ix_copy_width": [100.0, 150.0, 200.0, 300.0, 400.0, 600.0],
    "breakpoint_length": [2.0, 3.0, 4.0],
    "breakpoint_copy_width": [50.0, 100.0, 150.0, 200.0, 300.0, 400.0],
    "rectifier_fingers": [10, 20, 30],
    "rectifier_length": [1.0, 2.0, 3.0],
    "matching": ["cascode", "plain"],
    "output_cascode_gate": ["VCG", "VREF"],
}

# The stack of VCG at its committed sizes; a gate at VDD is left out of the search, because the turn-on with the
# supply up, which the search does not run, puts an off collector 1.53 V above E12 with it
OUTPUT_GATE_SIZES = {"out_gate_source": {"fingers": 2, "finger_w": 10.0, "l": 2.0},
                     "out_gate_upper": {"fingers": 1, "finger_w": 10.0, "l": 2.0},
                     "out_gate_lower": {"fingers": 1, "finger_w": 10.0, "l": 4.0}}


class SizingError(ValueError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def rows(limits=LIMITS):
    """Binding rows of the DC benches, and the Monte Carlo rows apart."""
    table = tomllib.loads(Path(limits).read_text())
    found = [row for row in table["spec"] if not row.get("stretch") and row["figure"].startswith("dc_")]
    return [row for row in found if "samples" not in row], [row for row in found if "samples" in row]


def margin(row, value):
    """Normalised margin of a value against a row's limit: negative where it misses."""
    if not math.isfinite(value):
        return -math.inf
    size = abs(value) if row["figure"].endswith("_shift_pct") else value
    found = []
    if "max" in row:
        found.append((row["max"] - size) / abs(row["max"]))
    if "min" in row:
        found.append((size - row["min"]) / abs(row["min"]))
    return min(found)


# Fingers of 10 um, or where that count is odd, the fewest even count of fingers up to 12.5 um on the 5 nm grid,
# because the common-centroid mirrors give every drain strip two fingers of one device
FINGER_UM = 10.0
WIDEST_FINGER_UM = 12.5
GRID_UM = 0.005


def even_fingers(width):
    """(fingers, finger width in um) of a copy of the given width."""
    count = round(width / FINGER_UM)
    if math.isclose(count * FINGER_UM, width) and count % 2 == 0:
        return count, FINGER_UM
    for count in range(2, 2 * math.ceil(width / FINGER_UM) + 2, 2):
        finger = width / count
        if finger <= WIDEST_FINGER_UM + 1e-9 and math.isclose(finger / GRID_UM, round(finger / GRID_UM), abs_tol=1e-6):
            return count, round(finger, 3)
    raise SizingError(f"a copy of {width:g} um can't be split into an even count of fingers on the 5 nm grid")


def apply(base, choice):
    """A design file from the base design with the choices of the search."""
    design = copy.deepcopy(base)
    cell, devices = design["cell"], design["device"]
    cell.update(units=choice["units"], ratio=choice["ratio"], matching=choice["matching"],
                output_cascode_gate=choice["output_cascode_gate"])
    ratio = choice["ratio"]

    def set_device(name, fingers, l=None, finger_w=10.0):
        devices[name] = {"fingers": int(fingers), "finger_w": finger_w, "l": l if l is not None else devices.get(name, {}).get("l", 0.45)}

    # input mirrors, each diode K times its copy
    width, length = choice["ix_copy_width"], choice["ix_length"]
    copies, finger = even_fingers(width)
    set_device("ix_copy_a", copies, length, finger)
    set_device("ix_copy_b", copies, length, finger)
    set_device("ix_diode", ratio * copies, length, finger)
    set_device("ix_cascode_b", round(width / FINGER_UM), 0.45)
    width, length = choice["breakpoint_copy_width"], choice["breakpoint_length"]
    copies, finger = even_fingers(width)
    for name in ("ir", "il"):
        set_device(f"{name}_copy", copies, length, finger)
        set_device(f"{name}_diode", ratio * copies, length, finger)
        if choice["matching"] == "cascode":
            set_device(f"{name}_copy_cascode", round(2 * width / FINGER_UM), 0.45)
            set_device(f"{name}_diode_cascode", round(2 * ratio * width / FINGER_UM), 0.45)
        else:
            devices.pop(f"{name}_copy_cascode", None)
            devices.pop(f"{name}_diode_cascode", None)

    # rectifiers; the NMOS devices take half the fingers of the PMOS ones
    fingers, length = choice["rectifier_fingers"], choice["rectifier_length"]
    for name in ("rect_a_diode", "rect_a_copy", "turn_diode", "turn_copy"):
        set_device(name, fingers, length)
    for name in ("rect_b_diode", "rect_b_copy"):
        set_device(name, max(1, fingers // 2), length)
    for name in ("rect_b_diode_cascode", "rect_b_copy_cascode"):
        set_device(name, fingers, 0.45)

    # output cascode gate stack, kept at its base sizes where the base has it
    for name, size in OUTPUT_GATE_SIZES.items():
        if choice["output_cascode_gate"] == "VCG":
            devices[name] = dict(devices.get(name, size))
        else:
            devices.pop(name, None)
    return design_file.check(design)


def choice_of(design):
    """The search's choices that a design file holds, where it holds them exactly."""
    cell, devices = design["cell"], design["device"]
    return {"units": cell["units"], "ratio": cell["ratio"], "ix_length": devices["ix_copy_a"]["l"],
            "ix_copy_width": design_file.width(devices["ix_copy_a"]), "breakpoint_length": devices["ir_copy"]["l"],
            "breakpoint_copy_width": design_file.width(devices["ir_copy"]),
            "rectifier_fingers": devices["rect_a_copy"]["fingers"], "rectifier_length": devices["rect_a_copy"]["l"],
            "matching": cell["matching"], "output_cascode_gate": cell["output_cascode_gate"]}


def gate_area(design):
    return sum(design_file.width(device) * device["l"] * (2 if name in design_file.PAIRED else 1) for name, device in design["device"].items())


# Evaluation with ngspice

def points():
    """Every corner at every temperature and supply of the binding rows."""
    known = ngspice.corners(LIMITS)
    return [corner.at(vdd, temp) for corner in known.values() for temp in (-40, 27, 125) for vdd in (1.62, 1.8, 1.98)]


@dataclass
class Evaluation:
    worst: float
    where: str
    runs: int
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


def least_margin(dc_rows, measured):
    """The least margin of the DC rows over [(bench, label, figures)] of the corner points, and where it falls; a row
    whose bench has no figures at all has no margin."""
    worst, where = math.inf, ""
    for run_name, label, found in measured:
        for row in dc_rows:
            bench, name = row["figure"].split(".")
            if bench == run_name and margin(row, found[name]) < worst:
                worst, where = margin(row, found[name]), f"{row['name']} at {label}"
    benches = {run_name for run_name, _, _ in measured}
    unmeasured = [row["name"] for row in dc_rows if row["figure"].split(".")[0] not in benches]
    if unmeasured:
        return -math.inf, f"{unmeasured[0]}, whose bench has no figures"
    return worst, where


def dc_programmings(dc_rows):
    """The programmings of PROGRAMMINGS, which must hold the bench of every DC row."""
    known = {f"dc_{name}" for name in PROGRAMMINGS}
    missing = sorted({row["figure"].split(".")[0] for row in dc_rows} - known)
    if missing:
        raise SizingError(f"the DC rows read {', '.join(missing)}, which no programming of PROGRAMMINGS runs")
    return list(PROGRAMMINGS.values())


def evaluate(design, folder, mismatch=0, seed=1, workers=None):
    """Worst normalised margin of the DC rows over every corner point, and of the Monte Carlo rows if asked."""
    dc_rows, mc_rows = rows()
    runs = [decks.dc_run(design, programming, corner) for programming in dc_programmings(dc_rows) for corner in points()]
    outcomes = ngspice.run_batch(runs, Path(folder) / "dc", workers)
    measured, figures, failed, failing = [], {}, [], ""
    for outcome in outcomes:
        programming = PROGRAMMINGS[outcome.run.name.removeprefix("dc_")]
        label = f"{outcome.run.name} {outcome.run.corner.label()}"
        try:
            if not outcome.ok:
                raise measure.MeasureError(f"ngspice failed: {outcome.errors[:2]}")
            found = measure.figures(measure.read_sweep(outcome.folder / "dc.txt", programming), programming)
        except measure.MeasureError as error:
            failed.append(f"{label}: {error}")
            failing = label
            continue
        figures[label] = found
        measured.append((outcome.run.name, label, found))
    worst, where = least_margin(dc_rows, measured)
    if failed:
        worst, where = -math.inf, failing
    count = len(runs)
    if mismatch and worst > -math.inf:
        typical = ngspice.corners(LIMITS)["tt"]
        samples = [decks.dc_run(design, programming, typical, seed=seed * 10_000 + index + 1)
                   for programming in (PROGRAMMINGS[name] for name in RELEASE1) for index in range(mismatch)]
        outcomes = ngspice.run_batch(samples, Path(folder) / "mismatch", workers)
        count += len(samples)
        shifts = {}
        for outcome in outcomes:
            programming = PROGRAMMINGS[outcome.run.name.removeprefix("dc_")]
            if not outcome.ok:
                failed.append(f"{outcome.run.name} sample {outcome.run.seed}: ngspice failed")
                worst, where = -math.inf, f"{outcome.run.name} sample {outcome.run.seed}"
                continue
            found = measure.figures(measure.read_sweep(outcome.folder / "dc.txt", programming), programming)
            for name in SHIFTS:
                shifts.setdefault((outcome.run.name, name), []).append(found[name])
        for row in mc_rows:
            bench, name = row["figure"].split(".")
            values = np.array(shifts.get((bench, name), [np.nan]))
            for value in (values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)):
                figures.setdefault("mismatch", {})[row["name"]] = max(abs(value), figures.get("mismatch", {}).get(row["name"], 0))
                if margin(row, value) < worst:
                    worst, where = margin(row, value), f"{row['name']} at tt, 3 sigma of {mismatch}"
    return Evaluation(worst, where, count, figures, failed)


# First proposal from the model

# Keep the search's ngspice runs, device tables included, to two cores, because the machine is shared with other runs
WORKERS = 2

# The IX pin must keep 0.4 V at 1.62 V, which leaves 1.22 V for the diode; 0.12 V of it is kept as margin.
HEADROOM_V = 1.1
MISMATCH_BUDGET_PCT = 4.0
SYSTEMATIC_PCT = 1.0
LOOP_SHIFT_PER_RATIO = 0.195


_DEVICE_FIGURES = {}


def _gm_over_id(table, current, fingers):
    """Gate-source voltage and gm/I of a diode-connected device at a current, from its table."""
    from rioloop.blocks.pwl_cell.model import bisect

    key = (id(table), current, fingers)
    if key not in _DEVICE_FIGURES:
        vgs = float(bisect(lambda v: table.current(v, v, 0.0, fingers) - current, 0.0, 2.0))
        step = 1e-3
        upper, lower = table.current(vgs + step, vgs + step, 0.0, fingers), table.current(vgs - step, vgs - step, 0.0, fingers)
        _DEVICE_FIGURES[key] = (vgs, float((math.log(upper) - math.log(lower)) / (2 * step)))
    return _DEVICE_FIGURES[key]


def _table(tables, design, name):
    device = design["device"][name]
    return tables.mos[next(shape for shape in tables.mos if (shape.kind, shape.finger_w, shape.l) ==
                           (design_file.kind(name), device["finger_w"], device["l"]))]


def mismatch_sigma(design, tables, programming):
    """Sigma of the right and left breakpoint shifts, % of S, from the Pelgrom terms and the loop's area factors."""
    from rioloop.blocks.pwl_cell.model import HBT_AREA_SIGMA, MISMATCH

    cell, devices = design["cell"], design["device"]
    ratio = cell["ratio"]

    def current_sigma(name, current):
        device = devices[name]
        _, gm_over_id = _gm_over_id(_table(tables, design, name), current, device["fingers"])
        sigma_vt, sigma_gain = MISMATCH[design_file.kind(name)]
        area = design_file.width(device) * device["l"]
        return math.hypot(gm_over_id * sigma_vt, sigma_gain) / math.sqrt(area)

    loop = LOOP_SHIFT_PER_RATIO * 2 * HBT_AREA_SIGMA / math.sqrt(cell["units"]) * 100
    found = {}
    for side, reference, name, copy in (("right", programming.ir, "ir", "ix_copy_a"), ("left", programming.il, "il", "ix_copy_b")):
        mirror = math.hypot(current_sigma(f"{name}_diode", reference), current_sigma(f"{name}_copy", reference / ratio))
        input_copy = math.hypot(current_sigma("ix_diode", reference), current_sigma(copy, reference / ratio))
        found[side] = math.hypot(reference / programming.span * math.hypot(mirror, input_copy) * 100, loop)
    return found


def headroom(design, tables_by_corner):
    """Highest gate-source voltage of the IX and IR diodes at their peak currents, over the given corners."""
    worst = 0.0
    for tables in tables_by_corner:
        for name, current in (("ix_diode", max(p.stop for p in PROGRAMMINGS.values())), ("ir_diode", max(p.ir for p in PROGRAMMINGS.values()))):
            worst = max(worst, _gm_over_id(_table(tables, design, name), current, design["device"][name]["fingers"])[0])
    return worst


def sampled_programmings(mc_rows):
    """The programmings of the benches that the Monte Carlo rows read."""
    benches = {row["figure"].split(".")[0] for row in mc_rows}
    unknown = sorted(benches - {f"dc_{name}" for name in PROGRAMMINGS})
    if not benches:
        raise SizingError("there are no Monte Carlo rows to hold the mismatch budget on")
    if unknown:
        raise SizingError(f"the Monte Carlo rows read {', '.join(unknown)}, which no programming of PROGRAMMINGS runs")
    return [programming for programming in PROGRAMMINGS.values() if f"dc_{programming.name}" in benches]


def propose(base, report=say, cache=None):
    """The smallest design of the search space whose headroom and mismatch estimates meet the plan's budgets."""
    known = ngspice.corners(LIMITS)
    slow = [known["ss"], known["ss"].at(temp=125)]
    typical = known["tt"]
    _, mc_rows = rows()
    sampled = sampled_programmings(mc_rows)
    candidates = []
    fixed = choice_of(base)
    import itertools

    names = ("units", "ratio", "ix_length", "ix_copy_width", "breakpoint_length", "breakpoint_copy_width")
    for values in itertools.product(*(SPACE[name] for name in names)):
        choice = fixed | dict(zip(names, values)) | {"matching": "cascode", "output_cascode_gate": "VCG"}
        candidates.append((gate_area(apply(base, choice)), choice))
    candidates.sort(key=lambda entry: entry[0])
    report(f"proposal: {len(candidates)} candidates, smallest gate area first")
    for area, choice in candidates:
        design = apply(base, choice)
        volts = headroom(design, [tables_for(design, corner, cache, WORKERS) for corner in slow])
        if volts > HEADROOM_V:
            continue
        tables = tables_for(design, typical, cache, WORKERS)
        # Hold the mismatch budget on the programmings of the Monte Carlo rows only, because the narrow span of
        # 250_300 has no such row, and no design of the space keeps its breakpoint sigma within the budget there
        # (the least is 1.48% of S against 1.0%)
        sigma = max(max(mismatch_sigma(design, tables, programming).values()) for programming in sampled)
        if SYSTEMATIC_PCT + 3 * sigma > MISMATCH_BUDGET_PCT:
            continue
        report(f"proposal: {choice} with {area:.0f} um2 of gate, gate-source voltage {volts:.3f} V at ss, "
               f"breakpoint sigma {sigma:.2f}% of S")
        return choice
    raise SizingError("no design of the search space meets the headroom and mismatch budgets")


# Search over the discrete choices

def write_design(design, path=design_file.DESIGN, note="written by `rioloop size`"):
    """The design file in the layout of the committed one."""
    cell = design["cell"]
    lines = [f"# pwl_cell sizes, {note}", "", "[cell]"]
    lines += [f"{key} = {_toml(cell[key])}" for key in ("name", "ratio", "units", "matching", "output_cascode_gate")]
    lines += ["", "# Each MOS device is a number of fingers of one finger width (um) and length (um)."]
    for name in design_file.MOS:
        if name in design["device"]:
            device = design["device"][name]
            lines += ["", f"[device.{name}]", f"fingers = {device['fingers']}", f"finger_w = {_toml(float(device['finger_w']))}",
                      f"l = {_toml(float(device['l']))}"]
    for table in ("resistor", "capacitor"):
        for name, part in design[table].items():
            lines += ["", f"[{table}.{name}]", f"w = {_toml(float(part['w']))}", f"l = {_toml(float(part['l']))}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def _toml(value):
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


# Margin that a design must keep on every row before a smaller gate area counts
MARGIN_TARGET = 0.1
AREA_SCALE_UM2 = 1e6


def score(worst, area):
    """The search's objective: the worst margin up to the target, less a small charge for gate area.

    A design that misses a row scores below every design that meets them all, whatever its area.
    """
    if worst < 0:
        return worst - 1.0
    return min(worst, MARGIN_TARGET) - area / AREA_SCALE_UM2


def search(base, trials, seed=1, seeded=True, mismatch=40, folder=ROOT / "build" / "sizing", report=say, cache=None,
           stop_when_met=False, workers=WORKERS, evaluations=None):
    """Optuna's TPE sampler over SPACE, maximising score(); returns (best choice, trial log). A choice found in
    evaluations (by the JSON text of the choice and the sample count) takes that evaluation, and each new one is added there."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=seed))
    if seeded:
        study.enqueue_trial(propose(base, report, cache))
    log, runs = [], 0

    def objective(trial):
        nonlocal runs
        choice = {name: trial.suggest_categorical(name, values) for name, values in SPACE.items()}
        try:
            design = apply(base, choice)
        except design_file.DesignError as error:
            report(f"trial {trial.number}: not a valid design ({error})")
            log.append({"trial": trial.number, "choice": choice, "worst": -math.inf, "where": f"not a valid design ({error})",
                        "runs": runs, "gate_area_um2": None, "failed": 0})
            return -10.0
        key = json.dumps([choice, mismatch], sort_keys=True)
        found = (evaluations or {}).get(key) or evaluate(design, Path(folder) / f"trial{trial.number:03d}", mismatch, workers=workers)
        if evaluations is not None:
            evaluations[key] = found
        runs += found.runs
        log.append({"trial": trial.number, "choice": choice, "worst": found.worst, "where": found.where, "runs": runs,
                    "gate_area_um2": gate_area(design), "failed": len(found.failed)})
        report(f"trial {trial.number}: worst margin {found.worst:+.3f} at {found.where}, {found.runs} runs, "
               f"{runs} in all, gate area {gate_area(design):.0f} um2")
        if stop_when_met and found.worst >= 0:
            study.stop()
        return max(score(found.worst, gate_area(design)), -10.0)

    study.optimize(objective, n_trials=trials)
    best = study.best_trial
    return {name: best.params[name] for name in SPACE}, log


# Benchmark of the seeded search against the blind one

@dataclass
class Count:
    """A count of one search: exact where the search met every DC row, a lower bound where it stopped at the cap."""

    value: float
    met: bool

    def __str__(self):
        return f"{self.value:g}" if self.met else f"more than {self.value:g}"


def spread(counts):
    """(median, least, greatest) of counts, each a Count that is a lower bound where a count at or below it is one."""
    if not counts:
        raise SizingError("no counts to take a median of")
    # Sort a lower bound after an exact count of the same value, because its true count is larger
    ordered = sorted(counts, key=lambda count: (count.value, not count.met))
    middle = len(ordered) // 2
    chosen = ordered[middle - 1:middle + 1] if len(ordered) % 2 == 0 else [ordered[middle]]
    median = Count(float(np.mean([count.value for count in chosen])), all(count.met for count in ordered[:middle + 1]))
    return median, ordered[0], Count(ordered[-1].value, all(count.met for count in ordered))


def search_counts(base, trials, seed, seeded, report=say, workers=WORKERS, evaluations=None):
    """Trials and ngspice runs of one search until every DC row holds, as Counts, its wall time and its trial log."""
    import time

    label = "model-seeded" if seeded else "blind"
    start = time.monotonic()
    _, log = search(base, trials, seed, seeded, mismatch=0, folder=ROOT / "build" / "benchmark" / label / f"seed{seed}",
                    report=lambda text: report(f"{label} seed {seed} {text}"), stop_when_met=True, workers=workers, evaluations=evaluations)
    met = next((entry for entry in log if entry["worst"] >= 0), None)
    runs = log[-1]["runs"] if log else 0
    if met:
        return {"trials": Count(met["trial"] + 1, True), "runs": Count(met["runs"], True), "worst": met["worst"],
                "seconds": time.monotonic() - start, "log": log}
    return {"trials": Count(len(log), False), "runs": Count(runs, False), "worst": None, "seconds": time.monotonic() - start,
            "log": log}


# The cap of trials that the benchmark was first run with
FULL_TRIALS = 12


def benchmark(base, trials, seeds=(1,), report=say, workers=WORKERS, counts=search_counts):
    """ngspice runs until every DC row holds on the schematic, for the seeded and the blind search at each seed, as a
    document."""
    labels = ("model-seeded", "blind")
    evaluations = {}
    results = {(label, seed): counts(base, trials, seed, label == "model-seeded", report, workers, evaluations)
               for seed in seeds for label in labels}
    dc_rows, _ = rows()
    benches = [f"dc_{programming.name}" for programming in dc_programmings(dc_rows)]
    per_trial = len(benches) * len(points())
    revision = git_revision()
    command = f"python -m rioloop benchmark --trials {trials} --seeds {' '.join(str(seed) for seed in seeds)}"
    lines = [f"<!-- Generated by `{command}` at commit {revision}; do not edit. -->",
             "# Sizing benchmark", "",
             "Both searches use Optuna's TPE sampler with the same seed, the same choices and a cap of "
             f"{trials} trials. Each trial runs every DC bench of the sign-off ({', '.join(benches)}) at the "
             f"{len(points())} corner points on the schematic, {per_trial} ngspice runs, with {workers} runs at a time. "
             "The model-seeded search starts from the model's proposal, the blind one from the sampler's own first draws. "
             "A search stops at the first trial whose worst margin over the DC rows is not negative. "
             "The proposal also reads device tables, one ngspice run of a single device for each device shape and corner "
             "(at most 48 for the whole search space), which are kept in build/devices and are not counted here. "
             f"The benchmark was run at seed{'s' if len(seeds) > 1 else ''} {', '.join(str(seed) for seed in seeds)}. A trial whose choices an earlier "
             "search of the benchmark had run takes that evaluation again, because the runs are deterministic. Its runs are "
             "counted all the same, but its wall time is not spent again (the first trial of the model-seeded search is "
             "the proposal at every seed). "
             f"The whole benchmark took {sum(found['seconds'] for found in results.values()) / 60:.0f} minutes of wall time."
             + (f" The cap of {trials} trials is below the {FULL_TRIALS} of the first benchmark, so a search that stops "
                "at the cap gives a lower bound only, and the counts are a check that the search runs over every bench "
                "rather than a measure of its speed." if trials < FULL_TRIALS else ""), "",
             "| Seed | Search | Trials until every DC row held | Worst margin then | ngspice runs until then | Wall time (s) |",
             "|---|---|---|---|---|---|"]
    for (label, seed), found in results.items():
        worst = f"{found['worst']:+.3f}" if found["worst"] is not None else "none met"
        lines.append(f"| {seed} | {label} | {found['trials']} | {worst} | {found['runs']} | {found['seconds']:.0f} |")
    lines += ["", "## Median and spread over the seeds", "",
              "A count of a search that met no trial within the cap is a lower bound, and so is a median or greatest "
              "count that rests on one.", "",
              "| Search | Trials, median | least | greatest | ngspice runs, median | least | greatest |",
              "|---|---|---|---|---|---|---|"]
    for label in labels:
        trial_counts = spread([results[(label, seed)]["trials"] for seed in seeds])
        run_counts = spread([results[(label, seed)]["runs"] for seed in seeds])
        lines.append(f"| {label} | " + " | ".join(str(count) for count in trial_counts + run_counts) + " |")

    # list every trial with its least margin
    lines += ["", "## Trials", "",
              "The worst margin of a trial is the least normalised margin over the DC rows and corner points. A trial with "
              "a failed ngspice run (one that did not converge) has no margin, and its row names the last run that failed.", "",
              "| Seed | Search | Trial | Worst margin | Where | Failed runs | Gate area (um2) | Choices |",
              "|---|---|---|---|---|---|---|---|"]
    for (label, seed), found in results.items():
        for entry in found["log"]:
            worst = "none" if entry["worst"] == -math.inf else f"{entry['worst']:+.3f}"
            area = "" if entry["gate_area_um2"] is None else f"{entry['gate_area_um2']:.0f}"
            choice = ", ".join(f"{name} {value}" for name, value in entry["choice"].items())
            lines.append(f"| {seed} | {label} | {entry['trial']} | {worst} | {entry['where']} | {entry['failed']} | {area} | {choice} |")
    return "\n".join(lines) + "\n"
