"""CPU seconds of a bench at every corner and sample of a sign-off run, run again outside signoff.

    python studies/bench_cost.py RUN_FOLDER OUTPUT_FOLDER SCRIPT [--workers N]
    python studies/bench_cost.py RUN_FOLDER OUTPUT_FOLDER --deck [--post "COMMAND"] [--workers N]

RUN_FOLDER is a bench's folder of a finished sign-off run (build/signoff/pwl_cell/spec/e34_loop). For a command
bench, its corner folders hold the header.spice and cells.spice that signoff gave the command, and SCRIPT is the
bench's Python file (rioloop/blocks/pwl_cell/loop.py, or an older copy of it). For a deck bench (--deck), each run
folder holds the run.sp and cells.spice that signoff ran, and --post names the bench's post command. Each run
goes in a copy of its folder, with the environment that signoff sets, and the table gives the figures it printed
and the CPU seconds of its ngspice runs.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
SAMPLE = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<seed>\d+)$")


def cpu_of(command, **options):
    """(completed process, CPU seconds of it and of every process it waited for)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True, **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def run(job):
    source, target, script, post = job
    if not (CORNER.match(source.name) or SAMPLE.match(source.name)):
        raise ValueError(f"{source} is not a corner or sample folder of a sign-off run")
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    names = ("run.sp", "cells.spice") if script is None else ("header.spice", "cells.spice")
    for name in names:
        shutil.copy(source / name, target / name)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", target)
    corner = CORNER.match(source.name)
    environment = os.environ | {"SIGNOFF_DIR": str(target), "SIGNOFF_HEADER": str(target / "header.spice"),
                                "SIGNOFF_NETLIST": str(target / "cells.spice"), "PDK": "ihp-sg13g2",
                                "PYTHONPATH": str(ROOT), "SPICE_USERINIT_DIR": str(target)}
    if corner:
        environment |= {"SIGNOFF_VDD": corner["vdd"], "SIGNOFF_TEMP": corner["temp"], "SIGNOFF_CORNER": corner["corner"]}
    if script is None:
        done, cpu = cpu_of(["ngspice", "-b", "run.sp"], cwd=target, env=environment)
        output = done.stdout
        if done.returncode == 0 and post:
            done, _ = cpu_of(post.split(), cwd=ROOT, env=environment)
            output = done.stdout
    else:
        done, cpu = cpu_of([sys.executable, str(script)], cwd=ROOT, env=environment)
        output = done.stdout
    if done.returncode:
        raise RuntimeError(f"{source.name}: exit code {done.returncode}: {done.stderr.strip()[-400:]}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))
    if not figures:
        raise RuntimeError(f"{source.name}: no figures in {done.stdout[-400:]!r}")
    return source.name, cpu, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output_folder", type=Path)
    parser.add_argument("script", type=Path, nargs="?")
    parser.add_argument("--deck", action="store_true", help="rerun each folder's run.sp")
    parser.add_argument("--post", help="the bench's post command, run after each deck")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    if args.deck == (args.script is not None):
        raise SystemExit("give a SCRIPT or --deck, not both")
    corners = sorted(folder for folder in args.run_folder.iterdir()
                     if CORNER.match(folder.name) or (args.deck and SAMPLE.match(folder.name)))
    if not corners:
        raise SystemExit(f"{args.run_folder} holds no corner or sample folders")
    script = None if args.deck else args.script.resolve()
    jobs = [(folder, args.output_folder / folder.name, script, args.post) for folder in corners]
    with ProcessPoolExecutor(args.workers) as pool:
        results = list(pool.map(run, jobs))
    names = list(results[0][2])
    print("| Corner | CPU s | " + " | ".join(names) + " |")
    print("|---" * (2 + len(names)) + "|")
    for name, cpu, figures in results:
        print(f"| {name} | {cpu:.1f} | " + " | ".join(figures.get(key, "missing") for key in names) + " |")
    print(f"| total of {len(results)} runs | {sum(cpu for _, cpu, _ in results):.1f} | |")


if __name__ == "__main__":
    main()
