"""rioloop command line: netlist, benches and worst for any block, the other commands for pwl_cell"""

import argparse
import importlib
import sys

from rioloop.blocks import BlockError, facts
from rioloop.blocks.pwl_cell import LIMITS, design
from rioloop.sim import ngspice
from rioloop.sim.decks import BUILD


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("netlist", "render a block's schematic netlist into build/netlist"),
                       ("benches", "render a block's testbenches into build/benches")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--block", default="pwl_cell", help="the block, a package of rioloop.blocks")
    commands.add_parser("cases", help="print the table of the benches' programmings")
    commands.add_parser("time", help="time one single-thread run of each DC bench at three corners")
    size = commands.add_parser("size", help="size the cell: a model proposal, then an Optuna search with ngspice")
    size.add_argument("--trials", type=int, default=20)
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--mismatch", type=int, default=40, help="Monte Carlo samples of each programming a trial")
    size.add_argument("--blind", action="store_true", help="start the search without the model's proposal")
    size.add_argument("--no-write", action="store_true", help="leave design/pwl_cell.toml as it is")
    benchmark = commands.add_parser("benchmark", help="ngspice runs until the DC rows hold, model-seeded against blind")
    benchmark.add_argument("--trials", type=int, default=12)
    benchmark.add_argument("--seed", type=int, default=1)
    benchmark.add_argument("--seeds", type=int, nargs="+", help="run the benchmark at each of these seeds in place of --seed")
    prediction = commands.add_parser("predict", help="print the model's figures against ngspice for the design")
    prediction.add_argument("--samples", type=int, default=40)
    commands.add_parser("crossing", help="run the DC benches at the crossings of the corner ranges")
    grid = commands.add_parser("span-grid", help="run the DC bench over a grid of programmings, for doc/programming_grid.md")
    grid.add_argument("--extracted", default="build/pex/pwl_cell.spice", help="the extracted netlist of the first trapezoid cell's runs")
    commands.add_parser("window", help="write the E34 window page: the model's and ngspice's edges at six corners")
    commands.add_parser("narrow-span", help="write the narrow-span page: the terms of 250/300 uA and the headroom at NA and NB")
    loop_hand = commands.add_parser("loop-hand", help="print the two-pole hand formula of the E34 loop at a corner")
    loop_hand.add_argument("--corner", default="ff")
    loop_hand.add_argument("--temp", type=float)
    loop_hand.add_argument("--vdd", type=float)
    commands.add_parser("veriloga", help="fit, write and compile the Verilog-A model and compare it with the transistor level")
    sheet = commands.add_parser("datasheet", help="write doc/datasheet.md and its plots from the latest signoff run")
    sheet.add_argument("--revision", required=True, help="the commit that the signoff run was made from")
    width = commands.add_parser("bandwidth", help="write the bandwidth report from a signoff run's values.csv")
    width.add_argument("--revision", required=True, help="the commit that the signoff run was made from")
    width.add_argument("--values", default="build/signoff/pwl_cell/spec/values.csv")
    spread = commands.add_parser("mismatch", help="write the mismatch report from signoff Monte Carlo runs")
    spread.add_argument("runs", nargs="+", metavar="LABEL=VALUES_CSV", help="a label and the values.csv of each run, the largest last")
    spread.add_argument("--model-samples", type=int, default=200)
    worst = commands.add_parser("worst", help="print the worst value of each row at each corner of a signoff values.csv")
    worst.add_argument("values")
    worst.add_argument("--block", default="pwl_cell", help="the block whose limits the values.csv holds")
    args = parser.parse_args(argv)

    try:
        if args.command in ("netlist", "benches"):
            facts(args.block)
            decks = importlib.import_module(f"rioloop.blocks.{args.block}.decks")
            decks.render_netlist() if args.command == "netlist" else decks.render_benches()
        elif args.command == "cases":
            from rioloop.blocks.pwl_cell import cases
            sys.stdout.write(cases.table())
        elif args.command == "time":
            from rioloop.blocks.pwl_cell import timing
            sys.stdout.write(timing.report())
        elif args.command == "size":
            from rioloop.blocks.pwl_cell import sizing
            base = design.load()
            choice, _ = sizing.search(base, args.trials, args.seed, not args.blind, args.mismatch)
            print(f"size: best choice {choice}")
            if not args.no_write:
                sizing.write_design(sizing.apply(base, choice))
                print(f"size: wrote {design.DESIGN}")
        elif args.command == "benchmark":
            from rioloop.blocks.pwl_cell import sizing
            sys.stdout.write(sizing.benchmark(design.load(), args.trials, args.seeds or [args.seed]))
        elif args.command == "predict":
            from rioloop.blocks.pwl_cell import prediction
            sys.stdout.write(prediction.table(design.load(), args.samples))
        elif args.command == "crossing":
            from rioloop.blocks.pwl_cell import crossing
            text, _ = crossing.study(design.load())
            sys.stdout.write(text)
        elif args.command == "span-grid":
            from rioloop.blocks.pwl_cell import span_grid
            text, _ = span_grid.study(design.load(), extracted=args.extracted)
            sys.stdout.write(text)
        elif args.command == "window":
            from rioloop import git_revision
            from rioloop.blocks.pwl_cell import window
            sys.stdout.write(window.document(design.load(), git_revision()))
        elif args.command == "narrow-span":
            from rioloop import git_revision
            from rioloop.blocks.pwl_cell import narrow_span
            sys.stdout.write(narrow_span.document(design.load(), git_revision()))
        elif args.command == "loop-hand":
            from rioloop.blocks.pwl_cell import loop
            from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
            corner = ngspice.corners(LIMITS)[args.corner].at(args.vdd, args.temp)
            for name, programming in PROGRAMMINGS.items():
                for ix in (programming.sweep()[0], programming.stop):
                    found = loop.hand_margin(design.load(), corner, programming, ix, BUILD / "pex" / "pwl_cell.spice")
                    print(f"{name} ix={ix * 1e6:g}u at {corner.label()}: " + ", ".join(f"{key} {value:.4g}" for key, value in found.items()))
        elif args.command == "veriloga":
            from rioloop.blocks.pwl_cell import veriloga
            sys.stdout.write(veriloga.report(design.load()))
        elif args.command == "datasheet":
            from rioloop.blocks.pwl_cell import datasheet
            from rioloop.blocks.pwl_cell import compliance
            limits = ngspice.corners(LIMITS)
            outputs = compliance.measure([limits[name] for name in ("tt", "ss", "ff")])
            sys.stdout.write(datasheet.document(args.revision, outputs=outputs))
        elif args.command == "bandwidth":
            from rioloop.blocks.pwl_cell import bandwidth
            sys.stdout.write(bandwidth.document(args.values, args.revision))
        elif args.command == "mismatch":
            from rioloop.blocks.pwl_cell import mismatch
            runs = []
            for text in args.runs:
                label, separator, path = text.rpartition("=")
                if not separator or not label:
                    raise ValueError(f"a run is given as LABEL=VALUES_CSV, not {text!r}")
                runs.append((label, path))
            sys.stdout.write(mismatch.document(runs, args.model_samples))
        elif args.command == "worst":
            from rioloop.views import report
            sys.stdout.write(report.table(args.values, facts(args.block).LIMITS))
    except (design.DesignError, ngspice.SimulationError, BlockError, ValueError) as error:
        print(f"rioloop: {error}", file=sys.stderr)
        return 2
    return 0
