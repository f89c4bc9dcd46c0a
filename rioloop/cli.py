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
        elif args.command == "worst":
            from . import report
            sys.stdout.write(report.table(args.values))
    except (design.DesignError, ngspice.SimulationError, ValueError) as error:
        print(f"rioloop: {error}", file=sys.stderr)
        return 2
    return 0
