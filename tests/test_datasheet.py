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


def values_csv(path, entries):
    path.write_text("row,where,value\n" + "".join(f"{row},{where},{value}\n" for row, where, value in entries))
    return path


@pytest.mark.parametrize("first,second", [(0.8, 0.9), (0.9, 0.8)])
def test_breakdown_takes_the_highest_of_each_condition(tmp_path, first, second):
    path = values_csv(tmp_path / "values.csv", [("vce_150_250", "ff temp=125 vdd=1.98", first),
                                                ("vce_250_300", "ss temp=-40 vdd=1.98", second),
                                                ("slope_150_250", "ff temp=125 vdd=1.98", 4.9),
                                                ("vce_start", "tt temp=27 vdd=1.98", 1.1),
                                                ("vce_start", "ff temp=125 vdd=1.98", 1.2)])
    dc, turn_on = datasheet.breakdown(path)
    print(dc, turn_on)
    expected = ("vce_150_250", "ff temp=125 vdd=1.98") if first > second else ("vce_250_300", "ss temp=-40 vdd=1.98")
    assert dc == (0.9, *expected)
    assert turn_on == (1.2, "vce_start", "ff temp=125 vdd=1.98")


@pytest.mark.parametrize("value,fails", [(1.4999, False), (1.5001, True)])
def test_breakdown_section_says_when_the_turn_on_fails(tmp_path, value, fails):
    path = values_csv(tmp_path / "values.csv", [("vce_50_350", "tt temp=27 vdd=1.8", 0.8),
                                                ("vce_start", "ff temp=125 vdd=1.98", value)])
    files = [datasheet.ROOT / "doc" / "datasheet" / name for name in ("transfer.png", "mismatch.png", "vce.png")]
    text = "\n".join(datasheet._breakdown_section(path, files))
    print(text)
    assert f"| {value:.4g} | vce_start | ff temp=125 vdd=1.98 |" in text
    assert ("This turn-on fails the row vce_start" in text) is fails


def test_breakdown_fails_without_its_rows(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no vce_start"):
        datasheet.breakdown(values_csv(tmp_path / "values.csv", [("vce_50_350", "tt temp=27 vdd=1.8", 0.8)]))
    with pytest.raises(datasheet.DatasheetError, match="no DC vce"):
        datasheet.breakdown(values_csv(tmp_path / "values.csv", [("vce_start", "tt temp=27 vdd=1.8", 0.8)]))
    with pytest.raises(datasheet.DatasheetError, match="value 'garbled'"):
        datasheet.breakdown(values_csv(tmp_path / "values.csv", [("vce_start", "tt temp=27 vdd=1.8", "garbled")]))
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.breakdown(tmp_path / "missing.csv")
