"""LEF abstract and xschem views"""

import re
import shutil
import subprocess

import klayout.db as db
import pytest

from rioloop import ROOT
from rioloop.blocks import pwl_cell as cell
from rioloop.blocks.pwl_cell import decks
from rioloop.views import handover as views
from rioloop.views.handover import ViewError

METAL1, METAL2, METAL4 = (8, 0), (10, 0), (50, 0)
TEXT4, PIN4 = (50, 25), (50, 2)
PLANTED_PINS = ("VDD", "IX")


def planted(path, labels=PLANTED_PINS, off_metal=()):
    """A top cell with Metal4 trunks for VDD, IX and E12, a loose Metal4 piece, and Metal1 and Metal2 in a child."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pwl_cell")
    metal4, text4, pin4 = (layout.layer(*layer) for layer in (METAL4, TEXT4, PIN4))
    trunks = {"VDD": db.DBox(2, 10, 42, 12), "IX": db.DBox(2, 20, 42, 20.8), "E12": db.DBox(2, 30, 20, 30.8)}
    for name, box in trunks.items():
        top.shapes(metal4).insert(box)
        if name in labels:
            point = db.DPoint(box.left + 1, box.center().y)
            if name in off_metal:
                point = db.DPoint(box.left + 1, box.top + 5)
            top.shapes(text4).insert(db.DText(name, db.DTrans(db.DVector(point.x, point.y))))
            top.shapes(pin4).insert(db.DBox(point.x - 0.5, box.bottom, point.x + 0.5, box.top))
    top.shapes(text4).insert(db.DText("E12", db.DTrans(db.DVector(3, 30.4))))
    top.shapes(metal4).insert(db.DBox(30, 30, 36, 31))

    # draw an L of Metal1 and a Metal2 strap in a child cell, reaching past the trunks
    child = layout.create_cell("child")
    child.shapes(layout.layer(*METAL1)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(10, 0), db.DPoint(10, 2),
                                                            db.DPoint(2, 2), db.DPoint(2, 8), db.DPoint(0, 8)]))
    child.shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 40))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 5))))
    layout.write(str(path))
    return path


def parse_lef(path):
    """{(PIN name or OBS, layer): [(left, bottom, right, top)]} and the macro's SIZE and ORIGIN."""
    shapes, owner, layer = {}, None, None
    size = origin = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.setdefault((owner, layer), []).append(tuple(float(word) for word in words[1:5]))
        elif words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "POLYGON":
            raise AssertionError(f"unexpected POLYGON in a Manhattan layout: {line}")
    return shapes, size, origin


def region(boxes):
    return db.Region([db.DBox(*box).to_itype(0.001) for box in boxes]).merged()


def drawn(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("pwl_cell")
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()


def test_planted_abstract(tmp_path):
    gds = planted(tmp_path / "planted.gds")
    lef = tmp_path / "planted.lef"
    print("writing the LEF of a planted layout with pins VDD and IX")
    views.write_lef(gds, lef, cell, pins=PLANTED_PINS)
    shapes, size, origin = parse_lef(lef)
    print(f"SIZE {size}, ORIGIN {origin}, shapes on {sorted(shapes)}")

    # check the outline: the child reaches from (1, 5) to y = 45, the trunks to x = 42
    assert size == (41.0, 40.0) and origin == (-1.0, -5.0)

    # check each pin on its own trunk
    assert shapes[("VDD", "Metal4")] == [(2.0, 10.0, 42.0, 12.0)]
    assert shapes[("IX", "Metal4")] == [(2.0, 20.0, 42.0, 20.8)]
    text = lef.read_text()
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN IX\n    DIRECTION INPUT ;\n    USE ANALOG ;" in text

    # check the obstructions against the drawn metal that no pin takes
    print("comparing OBS with the unlabelled metal")
    pins = region(shapes[("VDD", "Metal4")] + shapes[("IX", "Metal4")])
    assert (region(shapes[("OBS", "Metal4")]) ^ (drawn(gds, METAL4) - pins)).is_empty()
    assert (region(shapes[("OBS", "Metal1")]) ^ drawn(gds, METAL1)).is_empty()
    assert (region(shapes[("OBS", "Metal2")]) ^ drawn(gds, METAL2)).is_empty()
    assert (region(shapes[("OBS", "Metal4")]) & pins).is_empty()
    assert {layer for owner, layer in shapes if owner == "OBS"} == {"Metal1", "Metal2", "Metal4"}


def test_same_layout_same_bytes(tmp_path):
    gds = planted(tmp_path / "planted.gds")
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    views.write_lef(gds, first, cell, pins=PLANTED_PINS)
    views.write_lef(planted(tmp_path / "again.gds"), second, cell, pins=PLANTED_PINS)
    print(f"{first.stat().st_size} and {second.stat().st_size} bytes")
    assert first.read_bytes() == second.read_bytes()


def test_missing_pin_label(tmp_path):
    gds = planted(tmp_path / "no_ix.gds", labels=("VDD",))
    with pytest.raises(ViewError, match="pin IX has no label in pwl_cell") as error:
        views.write_lef(gds, tmp_path / "out.lef", cell, pins=PLANTED_PINS)
    print(error.value)
    assert views.main(["--block", "pwl_cell", "lef", str(gds), "--output", str(tmp_path / "cell.lef")]) == 1
    assert not (tmp_path / "cell.lef").exists()


def test_label_off_its_metal(tmp_path):
    gds = planted(tmp_path / "off.gds", off_metal=("IX",))
    with pytest.raises(ViewError, match="label IX at .* is not on Metal4") as error:
        views.write_lef(gds, tmp_path / "out.lef", cell, pins=PLANTED_PINS)
    print(error.value)


def test_pin_on_another_net(tmp_path):
    gds = planted(tmp_path / "short.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("pwl_cell").shapes(layout.layer(*TEXT4)).insert(db.DText("E12", db.DTrans(db.DVector(30, 11))))
    layout.write(str(gds))
    with pytest.raises(ViewError, match="metal of pin VDD also carries the label E12") as error:
        views.write_lef(gds, tmp_path / "out.lef", cell, pins=PLANTED_PINS)
    print(error.value)


def test_missing_and_garbled_layout(tmp_path):
    with pytest.raises(ViewError, match="does not exist") as error:
        views.write_lef(tmp_path / "none.gds", tmp_path / "out.lef", cell)
    print(error.value)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(ViewError, match="can't be read") as error:
        views.write_lef(garbled, tmp_path / "out.lef", cell)
    print(error.value)
    other = tmp_path / "other.gds"
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(other))
    with pytest.raises(ViewError, match="has no top cell pwl_cell") as error:
        views.write_lef(other, tmp_path / "out.lef", cell)
    print(error.value)
    assert views.main(["--block", "pwl_cell", "lef", str(garbled), "--output", str(tmp_path / "out.lef")]) == 1


def test_kit_layers():
    metals, units = views.metal_layers()
    print(metals, units)
    assert list(metals) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert metals["Metal4"] == (METAL4, TEXT4) and units == 1000


def test_symbol_pins():
    pins = views.symbol_pins(cell.SYMBOL)
    print(pins)
    assert pins == [("VDD", "inout"), ("VSS", "inout"), ("IB", "in"), ("IH", "in"), ("IL", "in"), ("IR", "in"),
                    ("IX", "in"), ("I1", "out"), ("I2", "out")]
    views.check_symbol(cell.SYMBOL, cell)


def test_committed_lef_pins():
    lef = (ROOT / "views" / "pwl_cell.lef").read_text()
    found = re.findall(r"(?m)^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", lef)
    print(found)
    assert found == [(pin, *views.LEF_PIN[cell.FLOW[pin]]) for pin in cell.PINS]
    assert found[2] == ("IB", "INPUT", "ANALOG")


def project_copy(tmp_path, monkeypatch, fault=None):
    """The committed views and a freshly rendered cell netlist in a project tree of their own, under an empty home,
    with a planted bug from tests/faults if given."""
    (tmp_path / "views").mkdir()
    for name in ("pwl_cell.sym", "pwl_cell_tb.sch"):
        shutil.copy(ROOT / "views" / name, tmp_path / "views" / name)
    if fault:
        patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / fault)],
                                 capture_output=True, text=True)
        print(patched.stdout.strip())
        assert patched.returncode == 0, patched.stdout + patched.stderr
    decks.render_netlist(build=tmp_path / "build")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return tmp_path


def test_bench_netlist(tmp_path, monkeypatch):
    project = project_copy(tmp_path, monkeypatch)
    netlist = project / "build" / "netlist" / "pwl_cell.spice"
    output = project / "build" / "views" / "pwl_cell_tb.spice"
    print("netlisting the testbench with xschem and the kit's xschemrc")
    views.netlist_bench(cell, project / "views" / "pwl_cell_tb.sch", output, subckt=netlist)
    text = output.read_text()
    print(text)
    assert views.instances(output, cell.NAME) == [("xdut", ["vdd", "GND", "ib", "ih", "il", "ir", "ix", "i1", "i2"])]
    assert f".include {netlist}" in text
    for line in ("iib vdd ib 37.5u", "iih vdd ih 100u", "iil vdd il 150u", "iir vdd ir 250u", "iix ix GND 200u",
                 "vdd vdd GND 1.8", "vmeter1 load1 i1 0", "vmeter2 load2 i2 0"):
        assert line in text
    assert re.search(r"(?m)^Xxload1 load1 load1 vdd vdd sg13_hv_pmos w=400u l=1u ng=40\b", text)
    assert re.search(r"(?m)^Xxload2 load2 load2 vdd vdd sg13_hv_pmos w=400u l=1u ng=40\b", text)
    assert (project / "home" / ".xschem").is_dir()


def test_bench_follows_the_cell_netlist(tmp_path, monkeypatch):
    project = project_copy(tmp_path, monkeypatch)
    netlist = project / "build" / "netlist" / "pwl_cell.spice"
    netlist.write_text(netlist.read_text().replace(".subckt pwl_cell VDD VSS", ".subckt pwl_cell VSS VDD"))
    print("xschem orders the instance's nodes by the included .subckt, so a swapped cell netlist must fail")
    with pytest.raises(ViewError, match="xdut in .* has nodes GND vdd") as error:
        views.netlist_bench(cell, project / "views" / "pwl_cell_tb.sch", project / "build" / "views" / "tb.spice")
    print(error.value)
    with pytest.raises(ViewError, match="has ports VSS VDD") as error:
        views.netlist_bench(cell, project / "views" / "pwl_cell_tb.sch", project / "build" / "views" / "tb.spice",
                            subckt=netlist)
    print(error.value)


def test_symbol_without_ib(tmp_path, monkeypatch):
    project = project_copy(tmp_path, monkeypatch, fault="symbol_without_ib.patch")
    symbol, schematic = project / "views" / "pwl_cell.sym", project / "views" / "pwl_cell_tb.sch"
    output = project / "build" / "views" / "tb.spice"
    print("a symbol without the IB pin must fail the symbol check and the netlisting")
    with pytest.raises(ViewError, match=r"has pins \[\('VDD', 'inout'\), \('VSS', 'inout'\), \('IH'") as error:
        views.check_symbol(symbol, cell)
    print(error.value)
    with pytest.raises(ViewError, match="symbol .* has pins") as error:
        views.netlist_bench(cell, schematic, output, subckt=project / "build" / "netlist" / "pwl_cell.spice")
    print(error.value)
    assert views.main(["--block", "pwl_cell", "xschem", str(schematic), "--output", str(output)]) == 1

    # skip the symbol check to show that xschem's own complaint about the unmatched pins fails the netlisting too
    monkeypatch.setattr(views, "check_symbol", lambda path, block: None)
    with pytest.raises(ViewError, match="pins do not match") as error:
        views.netlist_bench(cell, schematic, output)
    print(error.value)
    nodes = views.instances(output, cell.NAME)
    print(nodes)
    assert nodes == [("xdut", ["vdd", "GND", "ih", "il", "ir", "ix", "i1", "i2"])]
    with pytest.raises(ViewError, match="xdut in .* has nodes vdd GND ih il") as error:
        views.check_bench(output, cell.PINS, cell.NAME)
    print(error.value)


def test_bench_with_missing_symbol(tmp_path, monkeypatch):
    project = project_copy(tmp_path, monkeypatch)
    schematic = project / "views" / "pwl_cell_tb.sch"
    schematic.write_text(schematic.read_text().replace("sg13g2_pr/sg13_hv_pmos.sym", "sg13g2_pr/no_such_pmos.sym"))
    print("xschem exits 0 on a missing symbol; the command must not")
    with pytest.raises(ViewError, match="(?i)symbol not found") as error:
        views.netlist_bench(cell, schematic, project / "build" / "views" / "tb.spice")
    print(error.value)
    assert views.main(["--block", "pwl_cell", "xschem", str(schematic), "--output", str(project / "build" / "views" / "tb.spice")]) == 1


def test_bench_missing_schematic(tmp_path, monkeypatch):
    project = project_copy(tmp_path, monkeypatch)
    with pytest.raises(ViewError, match="does not exist") as error:
        views.netlist_bench(cell, project / "views" / "none.sch", project / "build" / "views" / "tb.spice")
    print(error.value)
