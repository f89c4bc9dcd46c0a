"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
ERRORS = re.compile(r"(?im)^[ \t]*(error|fatal)\b(?![ \t]*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|could not find a valid modelname|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|iteration limit reached")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def at(self, vdd=None, temp=None):
        return Corner(self.name, self.process, self.vdd if vdd is None else vdd, self.temp if temp is None else temp,
                      self.res, self.cap, self.hbt)

    def label(self):
        return f"{self.name}_{self.temp:g}C_{self.vdd:g}V".replace("-", "m")


def corners(path):
    """The corners of a block's specification (its limits file), by name."""
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
            for entry in table["corner"]}


def kit_root(kit=KIT):
    if kit != KIT:
        raise SimulationError(f"kit {kit!r} is not supported: rioloop simulates {KIT} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"kit {kit} has no ngspice set-up under {root}")
    return root


def header(corner, seed=None, kit=KIT):
    """Model cards of the kit for a corner; a seed draws one mismatch sample."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}"}
    lines = [f".lib {models}/corner{file}.lib {section}{end}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    """One simulation: a deck body (no title, models or .end) and the files that it needs beside it."""

    name: str
    body: str
    corner: Corner
    files: dict = field(default_factory=dict)
    seed: int = None
    minutes: float = 10.0
    init: tuple = ()


@dataclass
class Outcome:
    run: Run
    folder: Path
    log: str
    seconds: float
    errors: list

    @property
    def ok(self):
        return not self.errors

    @property
    def stepping(self):
        """How often ngspice fell back on gmin stepping, source stepping or a transient operating point."""
        return {"gmin": len(re.findall(r"(?im)^note: starting (dynamic|true) gmin stepping", self.log)),
                "source": len(re.findall(r"(?im)^note: starting source stepping", self.log)),
                "transient": len(re.findall(r"(?im)^note: transient op started", self.log))}


def run_one(run, folder, kit=KIT):
    """Run one deck in its own folder, single-threaded."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if run.init:
        with open(folder / ".spiceinit", "a") as stream:
            stream.write("\n".join(run.init) + "\n")
    for name, text in run.files.items():
        (folder / name).write_text(text)
    body = run.body if "set num_threads=1" in run.body else run.body.replace(".control", ".control\nset num_threads=1", 1)
    # Set the supply after the body, because a bench holds its own default and the last .param wins.
    supply = f".param vdd={run.corner.vdd:g}"
    (folder / "deck.sp").write_text(f"* {run.name} at {run.corner.label()}\n{header(run.corner, run.seed, kit)}{body}\n{supply}\n.end\n")
    environment = os.environ | {"PDK": kit, "PDK_ROOT": str(kit_root(kit).parent), "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=run.minutes * 60)
        log, code = done.stdout + done.stderr, done.returncode
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        log, code = f"ngspice had not finished after {run.minutes} minutes", -1
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(log)
    errors = sorted({match.group(0).strip() for match in ERRORS.finditer(log)})
    if code != 0:
        errors.append(f"exit code {code}")
    return Outcome(run, folder, log, seconds, errors)


def run_deck(folder, deck):
    """Run a whole deck in folder, as a command bench of signoff does with its header; returns the errors found."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = sorted({match.group(0) for match in ERRORS.finditer(log)})
    if done.returncode:
        errors.append(f"exit code {done.returncode}")
    return errors


def command_bench(prog):
    """(folder, header, netlist, vdd) that signoff gives a command bench, or None with a message when it is not one."""
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST"))
        return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"{prog}: {error.args[0]} is not set; run this as a command bench of signoff", file=sys.stderr)
        return None


def _work(job):
    run, folder, kit = job
    return run_one(run, folder, kit)


def run_batch(runs, folder, workers=None, kit=KIT):
    """Run decks over a process pool, one folder a run; results in the order given."""
    folder = Path(folder)
    workers = workers or max(1, min(len(runs), os.cpu_count() or 1))
    jobs = [(run, folder / f"{index:04d}_{run.name}", kit) for index, run in enumerate(runs)]
    if workers == 1:
        return [_work(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_work, jobs))


def strip_title(deck):
    """A bench's text without its title line and .end, for Run.body."""
    lines = deck.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")
