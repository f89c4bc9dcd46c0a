"""Worst change of each row between two sign-off runs, over the points that both ran.

    python studies/compare_runs.py BEFORE_VALUES_CSV AFTER_VALUES_CSV

Prints a table of each row's largest absolute change over its corner points (and samples), with the point, and
the worst value of each run.
"""

import sys
from collections import defaultdict

from rioloop.views.report import entries


def main(before_path, after_path):
    before, after = (defaultdict(dict) for _ in range(2))
    for table, path in ((before, before_path), (after, after_path)):
        for row, where, value in entries(path):
            table[row][where] = value
    print("| Row | Points | Worst change | At | Worst before | Worst after |")
    print("|---|---|---|---|---|---|")
    for row in before:
        shared = sorted(set(before[row]) & set(after[row]))
        if not shared:
            continue
        change, where = max((abs(after[row][key] - before[row][key]), key) for key in shared)
        worst = [max(table[row].values(), key=abs) for table in (before, after)]
        print(f"| {row} | {len(shared)} | {change:.3g} | {where} | {worst[0]:.4g} | {worst[1]:.4g} |")


if __name__ == "__main__":
    main(*sys.argv[1:3])
