"""Programmings of the cell: the currents I_H, I_L and I_R, the sweep of ix and the ideal outputs"""

import re
from dataclasses import dataclass

import numpy as np


class ProgrammingError(ValueError):
    pass


# Ranges of the programming currents and the fixed bias current of the IB pin, in amperes
RANGES = {"ih": (50e-6, 150e-6), "il": (50e-6, 250e-6), "ir": (150e-6, 350e-6)}
LABELS = {"ih": "I_H", "il": "I_L", "ir": "I_R"}
MIN_SPAN = 50e-6
RANGE_TOLERANCE = 1e-12
IB = 37.5e-6

# The DC sweep takes S/50 steps within KNEE_REACH * S of each knee and COARSE times that step elsewhere.
KNEE_REACH = 0.2
COARSE = 5


@dataclass(frozen=True)
class Programming:
    """Programming currents in amperes."""

    name: str
    ih: float
    il: float
    ir: float

    def __post_init__(self):
        for key in ("ih", "il", "ir"):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise ProgrammingError(f"{self.name}: {key} must be a finite current of at least 0 A, not {value!r}")
        if self.ih <= 0:
            raise ProgrammingError(f"{self.name}: I_H must be above 0 A")
        if self.il >= self.ir:
            raise ProgrammingError(f"{self.name}: I_L ({self.il:g} A) must lie below I_R ({self.ir:g} A)")
        for key, (low, high) in RANGES.items():
            value = getattr(self, key)
            if not low - RANGE_TOLERANCE <= value <= high + RANGE_TOLERANCE:
                raise ProgrammingError(f"{self.name}: {LABELS[key]} of {value * 1e6:g} uA lies outside the range of "
                                       f"{low * 1e6:g} to {high * 1e6:g} uA")
        if self.span < MIN_SPAN - RANGE_TOLERANCE:
            raise ProgrammingError(f"{self.name}: the span I_R - I_L of {self.span * 1e6:g} uA is below "
                                   f"{MIN_SPAN * 1e6:g} uA")

    @property
    def span(self):
        return self.ir - self.il

    @property
    def slope(self):
        return self.ih / self.span

    @property
    def step(self):
        return self.span / 50

    @property
    def stop(self):
        return self.ir + self.span / 2

    @property
    def start(self):
        # Anchor the grid at I_L - S/10, so that both knee points are sweep points.
        left = self.il - self.span / 10
        return max(0.0, round(left - np.floor(left / self.step + 1e-9) * self.step, 12))

    def grid(self):
        """Every point of the even grid of S/50 steps from start to stop."""
        count = int(np.floor((self.stop - self.start) / self.step + 1e-9)) + 1
        return np.round(self.start + self.step * np.arange(count), 12)

    def sweep(self):
        """The points of the DC bench: the grid's S/50 steps within S/5 of each knee, where the breakpoints, the
        ramps' ends and the knees' figures lie, and every COARSE-th point of the grid elsewhere, with both ends.
        The coarse points are counted from I_L - S/10, so they fall on the same places in every run."""
        grid = self.grid()
        index = np.round((grid - (self.il - self.span / 10)) / self.step).astype(int)
        reach = KNEE_REACH * self.span + self.step * 1e-3
        near = (np.abs(grid - self.il) <= reach) | (np.abs(grid - self.ir) <= reach)
        ends = np.zeros(len(grid), dtype=bool)
        ends[[0, -1]] = True
        return grid[near | (index % COARSE == 0) | ends]

    def ramp_sweep(self):
        """The points of sweep() from I_L - S/10 to I_R + S/10, which hold both ramps and both knees."""
        points = self.sweep()
        tolerance = self.step * 1e-3
        return points[(points >= self.il - self.span / 10 - tolerance) & (points <= self.ir + self.span / 10 + tolerance)]


# The two cases of Fig. 5 of the Iasi paper at I_H = 100 uA, the ends of the I_H range, and the second cell of the
# trapezoid, whose span of 50 uA is the narrowest of the range
PROGRAMMINGS = {
    "150_250": Programming("150_250", 100e-6, 150e-6, 250e-6),
    "50_350": Programming("50_350", 100e-6, 50e-6, 350e-6),
    "ih50_150_250": Programming("ih50_150_250", 50e-6, 150e-6, 250e-6),
    "ih150_150_250": Programming("ih150_150_250", 150e-6, 150e-6, 250e-6),
    "250_300": Programming("250_300", 100e-6, 250e-6, 300e-6),
}
RELEASE1 = ("150_250", "50_350")

# The E34 loop bench runs the release 1 cases and the highest sink current at the top of the I_H range
LOOP = {name: PROGRAMMINGS[name] for name in RELEASE1} | {"ih150_50_350": Programming("ih150_50_350", 150e-6, 50e-6, 350e-6)}

# The turn-on with the supply up runs the release 1 cases and the top of the I_H range, each with ix mid-ramp
VCE_START = {name: PROGRAMMINGS[name] for name in (*RELEASE1, "ih150_150_250")}


def parse(name):
    """The programming named as the benches name theirs: L_R in uA at I_H = 100 uA, or ihH_L_R."""
    if name in PROGRAMMINGS:
        return PROGRAMMINGS[name]
    match = re.fullmatch(r"(?:ih(\d+(?:\.\d+)?)_)?(\d+(?:\.\d+)?)_(\d+(?:\.\d+)?)", name)
    if not match:
        raise ProgrammingError(f"{name!r} names no programming: write L_R or ihH_L_R in uA, for example ih120_100_200")
    ih, il, ir = (float(value) / 1e6 if value else 100e-6 for value in match.groups())
    return Programming(name, ih, il, ir)


def ideal(ix, programming):
    """Equations (11): outputs i1 (falling) and i2 (rising) of the ideal cell."""
    ix = np.asarray(ix, dtype=float)
    if np.any(~np.isfinite(ix)) or np.any(ix < 0):
        raise ProgrammingError("ix must be finite and at least 0 A")
    p = programming
    i1 = np.clip(-p.slope * (ix - p.ir), 0.0, p.ih)
    i2 = np.clip(p.slope * (ix - p.il), 0.0, p.ih)
    return i1, i2


def rectified(ix, programming, ratio=1):
    """Equations (7): diode currents i3 and i4, scaled by 1/K."""
    ix = np.asarray(ix, dtype=float)
    return np.maximum(programming.ir - ix, 0.0) / ratio, np.maximum(ix - programming.il, 0.0) / ratio
