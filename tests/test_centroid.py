"""Common-centroid check"""

import klayout.db as db
import pytest

from rioloop import centroid
from rioloop.centroid import ArrayResult, LayoutError, check, worst

PITCH = 8.0


def array_layout(path, move=None, drop_dummy=None, swap=None):
    """Two 4 x 4 arrays in checkerboard order with full dummy rings; optionally damaged."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pwl_cell")
    cells = {}
    for name in ("q1_unit", "q2_unit", "q3_unit", "q4_unit", "dummy_unit"):
        cells[name] = layout.create_cell(name)
        cells[name].shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 6.7, 7.11))
    placed = []
    for offset, (first, second) in ((0.0, ("q1_unit", "q2_unit")), (60.0, ("q3_unit", "q4_unit"))):
        for column in range(-1, 5):
            for row in range(-1, 5):
                ring = column in (-1, 4) or row in (-1, 4)
                name = "dummy_unit" if ring else (first if (column + row) % 2 == 0 else second)
                placed.append([name, offset + column * PITCH, row * PITCH])
    if swap:
        for entry in placed:
            if entry[1:] == list(swap):
                entry[0] = {"q1_unit": "q2_unit", "q2_unit": "q1_unit"}.get(entry[0], entry[0])
    dummies = [entry for entry in placed if entry[0] == "dummy_unit"]
    if drop_dummy is not None:
        placed.remove(dummies[drop_dummy])
    units = [entry for entry in placed if entry[0] == "q1_unit"]
    if move:
        units[0][1] += move
    for name, x, y in placed:
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def test_symmetric_arrays_pass(tmp_path):
    results = check(array_layout(tmp_path / "good.gds"))
    for result in results:
        print(result)
    assert all(result.passed for result in results)
    assert centroid.main([str(tmp_path / "good.gds")]) == 0


def test_unit_moved_off_centre_fails(tmp_path):
    results = check(array_layout(tmp_path / "moved.gds", move=0.5))
    for result in results:
        print(result)
    assert not results[0].passed and results[0].centroid_error_um == pytest.approx(0.5 / 8, abs=1e-6)
    assert results[1].passed


def test_swapped_unit_fails(tmp_path):
    results = check(array_layout(tmp_path / "swapped.gds", swap=(0.0, 0.0)))
    print(results[0])
    assert not results[0].passed and results[0].centroid_error_um > centroid.GRID_UM


def test_dummy_removed_fails(tmp_path):
    results = check(array_layout(tmp_path / "dummy.gds", drop_dummy=3))
    for result in results:
        print(result)
    assert not results[0].passed and len(results[0].missing_dummies) == 1
    assert centroid.main([str(tmp_path / "dummy.gds")]) == 1


def test_worst_in_both_orders():
    small = ArrayResult("Q1/Q2", 0.01, {})
    large = ArrayResult("Q3/Q4", 0.03, {})
    clean = ArrayResult("Q1/Q2", 0.0, {})
    print(worst([small, large]).name, worst([large, small]).name)
    assert worst([small, large]) is large and worst([large, small]) is large
    assert worst([clean, small]) is small and worst([small, clean]) is small


def test_missing_and_garbled_layout(tmp_path, capsys):
    with pytest.raises(LayoutError, match="does not exist"):
        check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file" * 4)
    with pytest.raises(LayoutError, match="can't be read"):
        check(garbled)
    assert centroid.main([str(garbled)]) == 1
    print(capsys.readouterr().err)


def test_layout_without_units(tmp_path):
    layout = db.Layout()
    layout.create_cell("pwl_cell")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LayoutError, match="no q1_unit"):
        check(tmp_path / "empty.gds")
