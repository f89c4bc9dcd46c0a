"""Datasheet generator"""

import json

import pytest

from rioloop.blocks.pwl_cell import datasheet


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.document("0000000", run=tmp_path)


def test_report_without_verdict_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.document("0000000", run=tmp_path)


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "dc_150_250").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no Monte Carlo samples"):
        datasheet._samples("dc_150_250", "i2_right_shift_pct", run=tmp_path)
