"""Common-centroid check"""

import math
from pathlib import Path

import klayout.db as db
import pytest

from rioloop.checks import centroid
from rioloop.checks.centroid import ArrayResult, LayoutError, check, worst

PITCH = 8.0

# manufacturing grid of SG13G2
GRID_LIMIT_UM = 0.005


def guard_ring(top, layout, x0, y0, x1, y1, width=1.0, gap=None):
    """A ptap ring of Activ and pSD bars around a box; gap leaves out a 2 um piece of the left bar."""
    bars = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    if gap:
        left = bars.pop(2)
        bars += [(left[0], left[1], left[2], gap), (left[0], gap + 2.0, left[2], left[3])]
    for box in bars:
        for spec in ((1, 0), (14, 0)):
            top.shapes(layout.layer(*spec)).insert(db.DBox(*box))


def array_layout(path, move=None, drop_dummy=None, swap=None, ring_gap=None, well_over_ring=False, shift=None, drop=()):
    """Two 4 x 4 arrays in checkerboard order with full dummy rings and ptap guard rings; optionally damaged.

    shift moves every q1_unit by (dx, dy) um, and drop leaves out the units at the given (x, y) places.
    """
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
    placed = [entry for entry in placed if (entry[1], entry[2]) not in drop]
    units = [entry for entry in placed if entry[0] == "q1_unit"]
    if move:
        units[0][1] += move
    for entry in units if shift else ():
        entry[1] += shift[0]
        entry[2] += shift[1]
    for name, x, y in placed:
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, y)))

    # guard rings 1 um outside the dummy rings, the first one optionally broken or under an n-well
    for index, offset in enumerate((0.0, 60.0)):
        box = (offset - PITCH - 1.0, -PITCH - 1.0, offset + 4 * PITCH + 7.7, 4 * PITCH + 8.11)
        guard_ring(top, layout, *box, gap=ring_gap if index == 0 else None)
        if well_over_ring and index == 0:
            top.shapes(layout.layer(31, 0)).insert(db.DBox(box[0] - 2, box[1] + 10, box[0] + 2, box[1] + 12))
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


def test_broken_guard_ring_fails(tmp_path):
    results = check(array_layout(tmp_path / "ring.gds", ring_gap=10.0))
    for result in results:
        print(result)
    assert not results[0].guard_ring and not results[0].passed
    assert results[1].guard_ring and results[1].passed
    assert centroid.main([str(tmp_path / "ring.gds")]) == 1


def test_guard_ring_cut_by_a_well_fails(tmp_path):
    # an n-well across the bar turns its p+ diffusion there into no substrate tie
    results = check(array_layout(tmp_path / "well.gds", well_over_ring=True))
    print(results[0])
    assert not results[0].guard_ring


def test_centroid_error_at_the_grid_limit(tmp_path):
    # every q1_unit moved by less than the 5 nm grid in x and y, so that every unit stays on its place
    for shift, within in (((0.004, 0.002), True), ((0.004, 0.004), False)):
        results = check(array_layout(tmp_path / "shifted.gds", shift=shift))
        print(results[0], "limit", GRID_LIMIT_UM, "um")
        assert results[0].centroid_error_um == pytest.approx(math.hypot(*shift), abs=1e-6)
        assert not results[0].holes and not results[0].missing_dummies and results[0].guard_ring
        assert results[0].passed is within and results[1].passed


def test_unit_just_off_its_place_reads_as_one_hole(tmp_path):
    # a q1_unit 6 nm off its place leaves that place empty and moves no other place
    results = check(array_layout(tmp_path / "off.gds", move=0.006))
    print(results[0])
    assert len(results[0].holes) == 1 and not results[0].missing_dummies and not results[0].passed
    assert results[1].passed


def test_units_missing_inside_fail(tmp_path):
    # the q1_unit places (8, 8) and (16, 16) mirror each other about the centre, so the centroids still agree
    path = array_layout(tmp_path / "holes.gds", drop=((PITCH, PITCH), (2 * PITCH, 2 * PITCH)))
    results = check(path)
    for result in results:
        print(result)
    assert results[0].centroid_error_um == pytest.approx(0, abs=1e-6) and not results[0].missing_dummies
    assert len(results[0].holes) == 2 and not results[0].passed and results[1].passed
    assert centroid.main([str(path)]) == 1


def test_worst_in_both_orders():
    small = ArrayResult("Q1/Q2", 0.01, {})
    large = ArrayResult("Q3/Q4", 0.03, {})
    clean = ArrayResult("Q1/Q2", 0.0, {})
    print(worst([small, large]).name, worst([large, small]).name)
    assert worst([small, large]) is large and worst([large, small]) is large
    assert worst([clean, small]) is small and worst([small, clean]) is small
    # a passing array with some centroid error against a failing one without it
    open_ring = ArrayResult("Q1/Q2", 0.0, {}, guard_ring=False)
    near = ArrayResult("Q3/Q4", 0.003, {})
    print(worst([open_ring, near]).name, worst([near, open_ring]).name)
    assert worst([open_ring, near]) is open_ring and worst([near, open_ring]) is open_ring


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


def test_layout_built_without_a_guard_ring_bar_fails(tmp_path):
    # build the cell from a copy of the package with the planted bug, and check the copy's layout
    import os
    import shutil
    import subprocess

    from rioloop import ROOT
    from rioloop.blocks.pwl_cell import decks

    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rioloop", tree / "rioloop", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-d", str(tree), "-i", str(ROOT / "tests" / "faults" / "no_guard_ring_bar.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    netlist = decks.render_netlist(build=tmp_path / "build")
    gds = tmp_path / "pwl_cell.gds"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    built = subprocess.run(["klayout", "-zz", "-r", str(tree / "rioloop" / "blocks" / "pwl_cell" / "layout.py"), "-rd", f"netlist={netlist}",
                            "-rd", f"design={ROOT / 'design' / 'pwl_cell.toml'}", "-rd", f"output={gds}"],
                           capture_output=True, text=True, env=os.environ | {"KLAYOUT_PATH": str(kit)})
    assert built.returncode == 0 and gds.is_file(), built.stdout + built.stderr
    results = check(gds)
    for result in results:
        print(result)
    assert not any(result.guard_ring for result in results)
    assert all(result.centroid_error_um <= centroid.GRID_UM and not result.missing_dummies for result in results)
