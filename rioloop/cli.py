"""rioloop command line"""

import argparse
import sys

from . import decks, design, ngspice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render the schematic netlist into build/netlist")
    commands.add_parser("benches", help="render the testbenches into build/benches")
    commands.add_parser("cases", help="print the table of the paper's two programmings")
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
    prediction = commands.add_parser("predict", help="print the model's figures against ngspice for the design")
    prediction.add_argument("--samples", type=int, default=40)
    commands.add_parser("crossing", help="run the DC benches at the crossings of the corner ranges")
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
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            decks.render_netlist()
        elif args.command == "benches":
            decks.render_benches()
        elif args.command == "cases":
            from . import cases
            sys.stdout.write(cases.table())
        elif args.command == "time":
            from . import timing
            sys.stdout.write(timing.report())
        elif args.command == "size":
            from . import sizing
            base = design.load()
            choice, _ = sizing.search(base, args.trials, args.seed, not args.blind, args.mismatch)
            print(f"size: best choice {choice}")
            if not args.no_write:
                sizing.write_design(sizing.apply(base, choice))
                print(f"size: wrote {design.DESIGN}")
        elif args.command == "benchmark":
            from . import sizing
            sys.stdout.write(sizing.benchmark(design.load(), args.trials, args.seed))
        elif args.command == "predict":
            from . import prediction
            sys.stdout.write(prediction.table(design.load(), args.samples))
        elif args.command == "crossing":
            from . import crossing
            text, _ = crossing.study(design.load())
            sys.stdout.write(text)
        elif args.command == "loop-hand":
            from . import loop
            from .model import PROGRAMMINGS
            corner = ngspice.corners()[args.corner].at(args.vdd, args.temp)
            for name, programming in PROGRAMMINGS.items():
                for ix in (programming.sweep()[0], programming.stop):
                    found = loop.hand_margin(design.load(), corner, programming, ix, decks.BUILD / "pex" / "pwl_cell.spice")
                    print(f"{name} ix={ix * 1e6:g}u at {corner.label()}: " + ", ".join(f"{key} {value:.4g}" for key, value in found.items()))
        elif args.command == "veriloga":
            from . import veriloga
            sys.stdout.write(veriloga.report(design.load()))
        elif args.command == "datasheet":
            from . import datasheet
            from . import compliance
            limits = ngspice.corners()
            outputs = compliance.measure([limits[name] for name in ("tt", "ss", "ff")])
            sys.stdout.write(datasheet.document(args.revision, outputs=outputs))
        elif args.command == "bandwidth":
            from . import bandwidth
            sys.stdout.write(bandwidth.document(args.values, args.revision))
        elif args.command == "mismatch":
            from . import mismatch
            runs = []
            for text in args.runs:
                label, separator, path = text.rpartition("=")
                if not separator or not label:
                    raise ValueError(f"a run is given as LABEL=VALUES_CSV, not {text!r}")
                runs.append((label, path))
            sys.stdout.write(mismatch.document(runs, args.model_samples))
        elif args.command == "worst":
            from . import report
            sys.stdout.write(report.table(args.values))
    except (design.DesignError, ngspice.SimulationError, ValueError) as error:
        print(f"rioloop: {error}", file=sys.stderr)
        return 2
    return 0
