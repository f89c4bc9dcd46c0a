"""Tables of signoff's spec values"""

import csv
import math
import tomllib
from pathlib import Path


class ReportError(ValueError):
    pass


def entries(values_csv, error=ReportError):
    """[(row, where, value)] of a signoff values.csv; a missing file, other columns or a value that is not a
    finite number raise error."""
    path = Path(values_csv)
    if not path.is_file():
        raise error(f"{path} does not exist")
    found = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise error(f"{path} is not a values.csv of signoff (no row, where and value columns)")
        for entry in reader:
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise error(f"{path}: row {entry['row']} has the value {entry['value']!r}")
            found.append((entry["row"], entry["where"], value))
    return found


def worst_by_corner(values_csv, limits):
    """{row: {corner: (value, where)}}, the worst value of each row at each corner of a values.csv."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    found = {}
    for name, where, value in entries(values_csv):
        row = rows.get(name)
        if row is None:
            raise ReportError(f"{values_csv}: row {name} is not in the limits file")
        corner = where.split()[0].rstrip(",")

        # signed shifts are judged by their size; the worst has the least margin to the row's limit
        size = abs(value) if row["figure"].endswith("_shift_pct") else value
        margins = ([size - row["min"]] if "min" in row else []) + ([row["max"] - size] if "max" in row else [])
        margin = min(margins, default=-abs(value))
        known = found.setdefault(name, {}).get(corner)
        if known is None or margin < known[2]:
            found[name][corner] = (value, where, margin)
    return {name: {corner: (value, where) for corner, (value, where, _) in corners.items()} for name, corners in found.items()}


def table(values_csv, limits, corners=("tt", "ss", "ff")):
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    found = worst_by_corner(values_csv, limits)
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in (name for name in rows if name in found and set(found[name]) & set(corners)):
        row = rows[name]
        limit = " and ".join(([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else []))
        cells = [f"{found[name][corner][0]:.4g}" if corner in found[name] else "" for corner in corners]
        lines.append(f"| {name} | {limit} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
