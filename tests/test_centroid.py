"""Common-centroid check"""

import math
from pathlib import Path

import klayout.db as db
import pytest

from rioloop.blocks import pwl_cell as cell
from rioloop.checks import centroid
from rioloop.checks.centroid import ArrayResult, LayoutError, MirrorResult, check, worst

PITCH = 8.0

# manufacturing grid of SG13G2
GRID_LIMIT_UM = 0.005

# Mirror blocks as mos_block draws them: the band of each drain strip from the left, None for a dummy tied to the
# source, mirror-symmetric about the block's centre
STRIP_PITCH = 4.38
MIRROR_BLOCKS = {
    "ix_diode__ix_copy_a__ix_copy_b": [None, 0, 1, 2, 0, 0, 2, 1, 0, None],
    "ir_diode__ir_copy": [None, 0, 1, 0, 0, 1, 0, None],
    "il_diode__il_copy": [None, 0, 1, 0, 0, 1, 0, None],
}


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


def mirror_block(layout, top, name, owners, origin, moved=(None, 0.0), bar_over_dummies=False, turn=db.DTrans.R0):
    """A block cell of Metal1 strips, each with a Via1 cut into its Metal2 band: the source band on top, one drain
    band for each device below it, and a GatPoly bar under the fingers that leaves out the dummy gates.

    moved shifts the drain strips of one band by dx um, and turn places the block mirrored or rotated.
    """
    cell = layout.create_cell(name)
    bands = len(name.split("__"))
    drains = [(0.15 + 2.0 * band, 1.65 + 2.0 * band) for band in range(bands)]
    source = (0.15 + 2.0 * bands, 1.65 + 2.0 * bands)
    strips = 2 * len(owners) + 1
    width = (strips - 1) * STRIP_PITCH
    for low, high in [*drains, source, (-1.2, -0.7)]:
        cell.shapes(layout.layer(10, 0)).insert(db.DBox(-0.3, low, width + 0.3, high))
    for index in range(strips):
        owner = None if index % 2 == 0 else owners[index // 2]
        x = index * STRIP_PITCH + (moved[1] if owner is not None and owner == moved[0] else 0.0)
        low, high = source if owner is None else drains[owner]
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(x - 0.13, low, x + 0.13, high))
        cell.shapes(layout.layer(19, 0)).insert(db.DBox(x - 0.095, low + 0.2, x + 0.095, low + 0.39))
    reach = 0 if bar_over_dummies else 2
    bar = db.DBox(reach * STRIP_PITCH + 0.2, -1.2, (strips - 1 - reach) * STRIP_PITCH - 0.2, -0.7)
    cell.shapes(layout.layer(5, 0)).insert(bar)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(*origin))))
    return cell


def array_layout(path, move=None, drop_dummy=None, swap=None, ring_gap=None, well_over_ring=False, shift=None, drop=(),
                 mirrors=None, **damage):
    """Two 4 x 4 arrays in checkerboard order with full dummy rings and ptap guard rings, and the three mirror
    blocks below them; optionally damaged.

    shift moves every q1_unit by (dx, dy) um, and drop leaves out the units at the given (x, y) places. mirrors
    replaces the blocks (name: owners, a name without owners is left out), and damage goes to mirror_block for
    the IR block.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pwl_cell")
    blocks = MIRROR_BLOCKS | (mirrors or {})
    for row, (name, owners) in enumerate(blocks.items()):
        if owners is not None:
            mirror_block(layout, top, name, owners, (0.0, -60.0 - 20.0 * row), **(damage if name.startswith("ir_") else {}))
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
    results = check(array_layout(tmp_path / "good.gds"), cell)
    for result in results:
        print(result)
    assert all(result.passed for result in results)
    assert centroid.main([str(tmp_path / "good.gds"), "--block", "pwl_cell"]) == 0


def test_unit_moved_off_centre_fails(tmp_path):
    results = check(array_layout(tmp_path / "moved.gds", move=0.5), cell)
    for result in results:
        print(result)
    assert not results[0].passed and results[0].centroid_error_um == pytest.approx(0.5 / 8, abs=1e-6)
    assert results[1].passed


def test_swapped_unit_fails(tmp_path):
    results = check(array_layout(tmp_path / "swapped.gds", swap=(0.0, 0.0)), cell)
    print(results[0])
    assert not results[0].passed and results[0].centroid_error_um > centroid.GRID_UM


def test_dummy_removed_fails(tmp_path):
    results = check(array_layout(tmp_path / "dummy.gds", drop_dummy=3), cell)
    for result in results:
        print(result)
    assert not results[0].passed and len(results[0].missing_dummies) == 1
    assert centroid.main([str(tmp_path / "dummy.gds"), "--block", "pwl_cell"]) == 1


def test_broken_guard_ring_fails(tmp_path):
    results = check(array_layout(tmp_path / "ring.gds", ring_gap=10.0), cell)
    for result in results:
        print(result)
    assert not results[0].guard_ring and not results[0].passed
    assert results[1].guard_ring and results[1].passed
    assert centroid.main([str(tmp_path / "ring.gds"), "--block", "pwl_cell"]) == 1


def test_guard_ring_cut_by_a_well_fails(tmp_path):
    # an n-well across the bar turns its p+ diffusion there into no substrate tie
    results = check(array_layout(tmp_path / "well.gds", well_over_ring=True), cell)
    print(results[0])
    assert not results[0].guard_ring


def test_centroid_error_at_the_grid_limit(tmp_path):
    # every q1_unit moved by less than the 5 nm grid in x and y, so that every unit stays on its place
    for shift, within in (((0.004, 0.002), True), ((0.004, 0.004), False)):
        results = check(array_layout(tmp_path / "shifted.gds", shift=shift), cell)
        print(results[0], "limit", GRID_LIMIT_UM, "um")
        assert results[0].centroid_error_um == pytest.approx(math.hypot(*shift), abs=1e-6)
        assert not results[0].holes and not results[0].missing_dummies and results[0].guard_ring
        assert results[0].passed is within and results[1].passed


def test_unit_just_off_its_place_reads_as_one_hole(tmp_path):
    # a q1_unit 6 nm off its place leaves that place empty and moves no other place
    results = check(array_layout(tmp_path / "off.gds", move=0.006), cell)
    print(results[0])
    assert len(results[0].holes) == 1 and not results[0].missing_dummies and not results[0].passed
    assert results[1].passed


def test_units_missing_inside_fail(tmp_path):
    # the q1_unit places (8, 8) and (16, 16) mirror each other about the centre, so the centroids still agree
    path = array_layout(tmp_path / "holes.gds", drop=((PITCH, PITCH), (2 * PITCH, 2 * PITCH)))
    results = check(path, cell)
    for result in results:
        print(result)
    assert results[0].centroid_error_um == pytest.approx(0, abs=1e-6) and not results[0].missing_dummies
    assert len(results[0].holes) == 2 and not results[0].passed and results[1].passed
    assert centroid.main([str(path), "--block", "pwl_cell"]) == 1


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
        check(tmp_path / "absent.gds", cell)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file" * 4)
    with pytest.raises(LayoutError, match="can't be read"):
        check(garbled, cell)
    assert centroid.main([str(garbled), "--block", "pwl_cell"]) == 1
    print(capsys.readouterr().err)


def test_layout_without_units(tmp_path):
    layout = db.Layout()
    layout.create_cell("pwl_cell")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LayoutError, match="no q1_unit"):
        check(tmp_path / "empty.gds", cell)


def built_layout(tmp_path, fault=None):
    """The cell built from a copy of the package, with a planted bug from tests/faults if given."""
    import os
    import shutil
    import subprocess

    from rioloop import ROOT
    from rioloop.blocks.pwl_cell import decks

    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rioloop", tree / "rioloop", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        patched = subprocess.run(["patch", "-p1", "-d", str(tree), "-i", str(ROOT / "tests" / "faults" / fault)],
                                 capture_output=True, text=True)
        assert patched.returncode == 0, patched.stdout + patched.stderr
    netlist = decks.render_netlist(build=tmp_path / "build")
    gds = tmp_path / "pwl_cell.gds"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    built = subprocess.run(["klayout", "-zz", "-r", str(tree / "rioloop" / "blocks" / "pwl_cell" / "layout.py"), "-rd", f"netlist={netlist}",
                            "-rd", f"design={ROOT / 'design' / 'pwl_cell.toml'}", "-rd", f"output={gds}"],
                           capture_output=True, text=True, env=os.environ | {"KLAYOUT_PATH": str(kit)})
    assert built.returncode == 0 and gds.is_file(), built.stdout + built.stderr
    return gds


def test_layout_built_without_a_guard_ring_bar_fails(tmp_path):
    results = check(built_layout(tmp_path, "no_guard_ring_bar.patch"), cell)
    for result in results:
        print(result)
    arrays, mirrors = results[:2], results[2:]
    assert not any(result.guard_ring for result in arrays)
    assert all(result.centroid_error_um <= centroid.GRID_UM and not result.missing_dummies for result in arrays)
    assert [result.name for result in mirrors] == ["IX", "IR", "IL"] and all(result.passed for result in mirrors)


def test_built_layout_passes(tmp_path):
    gds = built_layout(tmp_path)
    results = check(gds, cell)
    for result in results:
        print(result)
    assert [result.name for result in results] == ["Q1/Q2", "Q3/Q4", "IX", "IR", "IL"]
    assert all(result.passed for result in results) and centroid.main([str(gds), "--block", "pwl_cell"]) == 0
    for result in results[2:]:
        assert all(abs(x - result.centre_um) <= centroid.GRID_UM for _, x in result.devices.values())


# Mirror blocks

def test_mirror_centroid_at_the_grid_limit(tmp_path):
    # moving the ir_copy drain strips by dx moves each of their fingers, which lie midway to the next strip, by dx/2
    for error, within in ((0.004, True), (0.006, False)):
        for sign in (1, -1):
            results = check(array_layout(tmp_path / "mirror.gds", moved=(1, 2 * sign * error)), cell)
            mirror = results[3]
            print(mirror, "limit", GRID_LIMIT_UM, "um")
            assert mirror.name == "IR" and mirror.centroid_error_um == pytest.approx(error, abs=1e-6)
            assert mirror.devices["ir_copy"][1] - mirror.centre_um == pytest.approx(sign * error, abs=1e-6)
            assert not mirror.open_ends and mirror.passed is within
            assert all(result.passed for index, result in enumerate(results) if index != 3)


def test_copy_with_an_odd_strip_at_the_end_fails(tmp_path):
    # the order that the layout drew before: 15 diode and 7 copy strips interleaved, the copy's last one at the end
    from rioloop.layout.devices import interleave

    path = array_layout(tmp_path / "odd.gds", mirrors={"ir_diode__ir_copy": interleave([15, 7]) + [1]})
    mirror = check(path, cell)[3]
    print(mirror)
    assert not mirror.passed and mirror.centroid_error_um > 1.0 and mirror.open_ends == ["left", "right"]
    assert mirror.devices["ir_copy"][1] > mirror.centre_um > mirror.devices["ir_diode"][1]
    assert centroid.main([str(path), "--block", "pwl_cell"]) == 1


@pytest.mark.parametrize("owners,turn,open_ends", [
    ([0, 1, 0, 0, 1, 0, None], db.DTrans.R0, ["left"]),
    ([None, 0, 1, 0, 0, 1, 0], db.DTrans.R0, ["right"]),
    ([0, 1, 0, 0, 1, 0, None], db.DTrans.M0, ["left"]),
    ([0, 1, 0, 0, 1, 0, None], db.DTrans.R180, ["right"]),
])
def test_missing_dummy_fails(tmp_path, owners, turn, open_ends):
    # a diode strip in place of one dummy; M0 keeps the left end on the left, and R180 turns it to the right
    path = array_layout(tmp_path / "end.gds", mirrors={"ir_diode__ir_copy": owners}, turn=turn)
    mirror = check(path, cell)[3]
    print(mirror)
    assert mirror.open_ends == open_ends and not mirror.passed


def test_dummy_gates_on_the_gate_bar_fail(tmp_path):
    mirror = check(array_layout(tmp_path / "bar.gds", bar_over_dummies=True), cell)[3]
    print(mirror)
    assert mirror.open_ends == ["left", "right"] and mirror.centroid_error_um == pytest.approx(0, abs=1e-6)
    assert not mirror.passed


def test_mirror_error_in_both_orders():
    low = MirrorResult("IR", 160.0, {"ir_diode": (24, 159.996), "ir_copy": (12, 160.006)})
    high = MirrorResult("IR", 160.0, {"ir_copy": (12, 160.006), "ir_diode": (24, 159.996)})
    print(low, high, sep="\n")
    assert low.centroid_error_um == pytest.approx(0.006) and high.centroid_error_um == pytest.approx(0.006)
    assert not low.passed and not high.passed
    near = MirrorResult("IX", 160.0, {"ix_diode": (40, 160.004)})
    array = ArrayResult("Q1/Q2", 0.003, {})
    print(worst([near, array]).name, worst([array, near]).name, worst([low, near]).name, worst([near, low]).name)
    assert worst([near, array]) is near and worst([array, near]) is near
    assert worst([low, near]) is low and worst([near, low]) is low
    open_end = MirrorResult("IL", 160.0, {"il_diode": (24, 160.0)}, ["left"])
    assert worst([open_end, near]) is open_end and worst([near, open_end]) is open_end


def test_missing_and_garbled_mirror_blocks(tmp_path):
    with pytest.raises(LayoutError, match="mirror IR is in 0 block cells"):
        check(array_layout(tmp_path / "none.gds", mirrors={"ir_diode__ir_copy": None}), cell)
    # a block whose strips all go to one band has no drain band of its copy
    with pytest.raises(LayoutError, match="drain bands \\[0\\] for its 2 devices"):
        check(array_layout(tmp_path / "one.gds", mirrors={"ir_diode__ir_copy": [None, 0, 0, 0, 0, 0, 0, None]}), cell)
    with pytest.raises(LayoutError, match="drain bands"):
        check(array_layout(tmp_path / "all.gds", mirrors={"il_diode__il_copy": [None] * 7}), cell)
    path = array_layout(tmp_path / "none.gds", mirrors={"ix_diode__ix_copy_a__ix_copy_b": None})
    assert centroid.main([str(path), "--block", "pwl_cell"]) == 1


def test_block_without_strips_is_garbled(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pwl_cell")
    cell = layout.create_cell("ir_diode__ir_copy")
    for low in (0.15, 2.15, 4.15):
        cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, low, 30, low + 1.5))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    print(cell.name, "has bands but no strips")
    with pytest.raises(LayoutError, match="no row of strips"):
        centroid.check_mirror("IR", ("ir_diode", "ir_copy"), layout, top)
