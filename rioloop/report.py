"""Tables of signoff's spec values"""

import csv
import tomllib
from pathlib import Path

from . import ROOT

LIMITS = ROOT / "signoff" / "pwl_cell.limits.toml"


class ReportError(ValueError):
    pass


def worst_by_corner(values_csv, limits=LIMITS):
    """{row: {corner: (value, where)}}, the worst value of each row at each corner of a values.csv."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    path = Path(values_csv)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} is not a values.csv of signoff (no row, where and value columns)")
        for entry in reader:
            row = rows.get(entry["row"])
            if row is None:
                raise ReportError(f"{path}: row {entry['row']} is not in the limits file")
            try:
                value = float(entry["value"])
            except ValueError:
                raise ReportError(f"{path}: row {entry['row']} has the value {entry['value']!r}") from None
            corner = entry["where"].split()[0].rstrip(",")

            # signed shifts are judged by their size; the worst has the least margin to the row's limit
            size = abs(value) if row["figure"].endswith("_shift_pct") else value
            margins = ([size - row["min"]] if "min" in row else []) + ([row["max"] - size] if "max" in row else [])
            margin = min(margins, default=-abs(value))
            known = found.setdefault(entry["row"], {}).get(corner)
            if known is None or margin < known[2]:
                found[entry["row"]][corner] = (value, entry["where"], margin)
    return {name: {corner: (value, where) for corner, (value, where, _) in corners.items()} for name, corners in found.items()}


def table(values_csv, corners=("tt", "ss", "ff"), limits=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    found = worst_by_corner(values_csv, limits)
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in (name for name in rows if name in found and set(found[name]) & set(corners)):
        row = rows[name]
        limit = " and ".join(([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else []))
        cells = [f"{found[name][corner][0]:.4g}" if corner in found[name] else "" for corner in corners]
        lines.append(f"| {name} | {limit} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
