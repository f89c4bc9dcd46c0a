"""Capacitance of each net of two extractions"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from rioloop.extract.match import MatchError, spice_number, statements


class CapacitanceError(ValueError):
    pass


def net_of(node):
    """The net of a node, in capitals: rioloop.extract names the nodes of a net NET__n, and Magic writes the
    schematic's inner nets in lower case."""
    return node.split("__", 1)[0].upper()


def read_capacitors(path):
    """[(net, net, farads)] of every capacitor of a SPICE netlist, each written as 'Cname node node value'."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"netlist {path} does not exist")

    # read the capacitors
    capacitors = []
    for number, text in statements(path):
        words = text.split()
        if words[0][0] not in "cC":
            continue
        if len(words) != 4 or "=" in text:
            raise CapacitanceError(f"{path} line {number}: '{text[:60]}' is no capacitor of two nodes and a value")
        try:
            farads = spice_number(words[3])
        except MatchError:
            raise CapacitanceError(f"{path} line {number}: {words[3]} is no capacitance") from None
        capacitors.append((net_of(words[1]), net_of(words[2]), farads))
    if not total(capacitors) > 0:
        raise CapacitanceError(f"{path} holds no capacitor between two nets")
    return capacitors


def per_net(capacitors):
    """{net: farads} of the capacitance between each net and all others, the substrate's net included."""
    totals = defaultdict(float)
    for first, second, farads in capacitors:
        if first != second:
            totals[first] += farads
            totals[second] += farads
    return dict(totals)


def total(capacitors):
    """Farads between different nets, each capacitor once."""
    return sum(farads for first, second, farads in capacitors if first != second)


def compare(own, reference, count=10, nets=()):
    """(net, own farads, reference farads, own over reference) of the count nets of most reference capacitance,
    largest first and equal ones by name, then of the nets named that these leave out."""
    ranked = sorted((net for net, farads in reference.items() if farads > 0), key=lambda net: (-reference[net], net))
    shown = ranked[:count]
    for net in (net.upper() for net in nets):
        if reference.get(net, 0.0) <= 0:
            raise CapacitanceError(f"the reference extraction has no capacitance on {net}")
        if net not in shown:
            shown.append(net)
    return [(net, own.get(net, 0.0), reference[net], own.get(net, 0.0) / reference[net]) for net in shown]


def table(rows, own_total, reference_total):
    lines = ["| Net | Own extractor (fF) | Magic (fF) | Own / Magic |", "|---|---|---|---|"]
    lines += [f"| {net} | {own * 1e15:,.1f} | {reference * 1e15:,.1f} | {ratio:.2f} |" for net, own, reference, ratio in rows]
    lines.append(f"| all nets | {own_total * 1e15:,.1f} | {reference_total * 1e15:,.1f} | {own_total / reference_total:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.extract.capacitance",
                                     description="compare the capacitance of each net of two extracted netlists")
    parser.add_argument("own", help="netlist of rioloop.extract")
    parser.add_argument("reference", help="netlist of the other extraction, such as Magic's through signoff extract")
    parser.add_argument("--count", type=int, default=10, help="nets shown, those of most reference capacitance")
    parser.add_argument("--net", action="append", default=[], help="a net shown as well (may be given more than once)")
    args = parser.parse_args(argv)
    try:
        own, reference = read_capacitors(args.own), read_capacitors(args.reference)
        print(f"read {len(own)} capacitors from {args.own} and {len(reference)} from {args.reference}")
        rows = compare(per_net(own), per_net(reference), args.count, args.net)
    except CapacitanceError as error:
        print(f"rioloop.extract.capacitance: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows, total(own), total(reference))))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
