"""Datasheet generator"""

import json

import pytest

from rioloop.blocks.pwl_cell import PINS, datasheet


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


def test_pin_table_has_every_pin_and_the_ranges():
    lines = datasheet.pin_table()
    print("\n".join(lines))
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in lines[2:]}
    assert list(rows) == list(PINS)
    assert rows["IB"][:2] == ["current into the cell", "37.5 uA, fixed"]
    assert rows["IH"][1] == "50 to 150 uA"
    assert rows["IL"][1] == "50 to 250 uA"
    assert rows["IR"][1] == "150 to 350 uA, at least 50 uA above I_L"


def test_pin_table_refuses_a_pin_it_lacks(monkeypatch):
    monkeypatch.setattr(datasheet, "PINS", (*PINS[:2], "IQ", *PINS[2:]))
    with pytest.raises(datasheet.DatasheetError, match="the cell VDD VSS IQ IB") as caught:
        datasheet.pin_table()
    print(caught.value)
