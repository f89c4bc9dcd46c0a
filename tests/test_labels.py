"""Net labels of the top cell"""

import klayout.db as db
import pytest

from rioloop.blocks import pwl_cell as cell
from rioloop.checks import labels
from rioloop.checks.labels import LabelError

NAMES = cell.PINS + cell.PROBED


def labelled(path, names, off_metal=(), text_only=(), beside=(), on_metal3=()):
    """Metal4 shapes with their texts; beside puts a text 10 nm right of its shape, on_metal3 on the Metal3 text layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pwl_cell")
    metal, text = layout.layer(50, 0), layout.layer(50, 25)
    for index, name in enumerate(names):
        x = index * 10.0
        if name not in off_metal:
            top.shapes(metal).insert(db.DBox(x, 0, x + 5, 2))
        layer = layout.layer(30, 25) if name in on_metal3 else text
        top.shapes(layer).insert(db.DText(name, db.DTrans(x + 5.01 if name in beside else x + 2.5, 1)))
    for name in text_only:
        child = layout.create_cell("child")
        child.shapes(metal).insert(db.DBox(0, 0, 5, 2))
        child.shapes(text).insert(db.DText(name, db.DTrans(2.5, 1)))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(500, 0)))
    layout.write(str(path))
    return path


def test_every_net_labelled(tmp_path):
    path = labelled(tmp_path / "good.gds", NAMES)
    assert labels.check(path, NAMES) == [] and labels.main([str(path), "--block", "pwl_cell"]) == 0


def test_missing_label(tmp_path):
    path = labelled(tmp_path / "missing.gds", [name for name in NAMES if name != "E34"])
    print(labels.check(path, NAMES))
    assert labels.check(path, NAMES) == ["E34"] and labels.main([str(path), "--block", "pwl_cell"]) == 1


def test_label_off_metal(tmp_path):
    path = labelled(tmp_path / "off.gds", NAMES, off_metal=("C2",))
    assert labels.check(path, NAMES) == ["C2"]


def test_label_just_off_its_metal(tmp_path):
    path = labelled(tmp_path / "beside.gds", NAMES, beside=("C2",))
    print(labels.labels(path))
    assert labels.check(path, NAMES) == ["C2"] and labels.main([str(path), "--block", "pwl_cell"]) == 1


def test_label_on_the_wrong_metal(tmp_path):
    path = labelled(tmp_path / "wrong.gds", NAMES, on_metal3=("B1",))
    print(labels.labels(path))
    assert labels.check(path, NAMES) == ["B1"] and labels.main([str(path), "--block", "pwl_cell"]) == 1


def test_label_only_in_a_subcell(tmp_path):
    names = [name for name in NAMES if name != "NB"]
    path = labelled(tmp_path / "sub.gds", names, text_only=("NB",))
    assert labels.check(path, NAMES) == ["NB"]


def test_missing_and_garbled_layout(tmp_path):
    with pytest.raises(LabelError, match="does not exist"):
        labels.check(tmp_path / "absent.gds", NAMES)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"garbled stream" * 8)
    with pytest.raises(LabelError, match="can't be read"):
        labels.check(garbled, NAMES)
    assert labels.main([str(garbled), "--block", "pwl_cell"]) == 1


def test_missing_top_cell(tmp_path, capsys):
    path = labelled(tmp_path / "other.gds", NAMES)
    with pytest.raises(LabelError, match="no top cell nocell"):
        labels.check(path, NAMES, top="nocell")
    assert labels.main([str(path), "--block", "pwl_cell", "--top", "nocell"]) == 1
    print(capsys.readouterr().err)


def test_unknown_block(tmp_path, capsys):
    path = labelled(tmp_path / "good.gds", NAMES)
    assert labels.main([str(path), "--block", "noblock"]) == 1
    assert "there is no block noblock" in capsys.readouterr().err
