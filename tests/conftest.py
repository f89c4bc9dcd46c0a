"""Shared sweep builders"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from rioloop import ROOT
from rioloop.blocks.pwl_cell.measure import COLUMNS
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS, ideal

CASES = Path(__file__).parent / "cases"


def sweep_of(programming, i1=None, i2=None, points=None, **columns):
    """A sweep of the ideal cell, on the bench's points unless given, with some columns replaced; voltages are plain
    and inside every limit."""
    ix = programming.sweep() if points is None else points
    ideal1, ideal2 = ideal(ix, programming)
    sweep = {"ix": ix, "i1": ideal1 if i1 is None else i1, "i2": ideal2 if i2 is None else i2,
             "v(ix)": np.full_like(ix, 1.0), "v(xdut.c1)": np.full_like(ix, 1.0), "v(xdut.c2)": np.full_like(ix, 1.0),
             "v(xdut.e12)": np.full_like(ix, 0.3), "v(xdut.b1)": np.full_like(ix, 1.0), "v(xdut.b2)": np.full_like(ix, 1.0),
             "v(xdut.e34)": np.full_like(ix, 0.3)}
    for name, value in columns.items():
        key = "v(" + name[2:].replace("_", ".") + ")"
        if key not in sweep:
            raise KeyError(f"no column {key}")
        sweep[key] = value
    return sweep


def write_sweep(path, sweep):
    names = ["i-sweep", *COLUMNS]
    lines = [" ".join(names)]
    for index in range(len(sweep["ix"])):
        lines.append(" ".join(f"{sweep[name][index]:.10e}" for name in ["ix", *COLUMNS]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(params=sorted(PROGRAMMINGS))
def programming(request):
    return PROGRAMMINGS[request.param]


@pytest.fixture(scope="session")
def limits():
    text = (ROOT / "signoff" / "pwl_cell.limits.toml").read_text()
    return {row["figure"].split(".")[1]: row for row in tomllib.loads(text)["spec"] if row["figure"].startswith("dc_150_250.")}
