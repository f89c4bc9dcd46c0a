"""Sizing and sign-off tool of the rioloop piecewise-linear translinear cell."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
