"""Sizing and sign-off tool of the rioloop piecewise-linear translinear cell."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def git_revision():
    """Short hash of the checked-out commit, for the first line of a generated file."""
    import subprocess

    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
