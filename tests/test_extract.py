"""Layout extraction with wire R and C"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from rioloop.extract import capacitance as net_capacitance, extract
from rioloop.layout.stack import ITF, KIT, LAYER_TABLE, read_layer_table

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path("/opt/pdk")
KIT_ITF = PDK_ROOT / KIT / ITF
TABLE = read_layer_table(PDK_ROOT / KIT / LAYER_TABLE)
EPSILON_0 = 8.8541878128e-18


def itf_values(kind, name):
    """{key: value} of one statement of the kit's ITF, read here apart from the extractor."""
    for line in KIT_ITF.read_text().splitlines():
        match = re.match(rf"\s*{kind}\s+{name}\s*\{{([^}}]*)\}}", line)
        if match:
            return {key: value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))}
    raise AssertionError(f"{KIT_ITF} has no {kind} {name}")


def via_values(lower, upper):
    for line in KIT_ITF.read_text().splitlines():
        if re.match(r"\s*VIA\s", line) and f"FROM={lower}" in line.replace(" ", "") and f"TO={upper}" in line.replace(" ", ""):
            return {key: float(value) for key, value in re.findall(r"(AREA|RPV)\s*=\s*([\d.eE+-]+)", line)}
    raise AssertionError(f"{KIT_ITF} has no via from {lower} to {upper}")


def draw(path, boxes, labels=(), top="cell"):
    """A flat layout of ('Layer.purpose', (left, bottom, right, top) um) boxes and (metal, text, x, y) labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in boxes:
        cell.shapes(layout.layer(*TABLE[name])).insert(db.DBox(*box))
    for metal, text, x, y in labels:
        cell.shapes(layout.layer(*TABLE[f"{metal}.text"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(tmp_path, gds, *options):
    output = tmp_path / "out.spice"
    code = extract.main([str(gds), "--output", str(output), *options])
    return code, output


def elements(path, letter):
    """{(node, node): value} of the wire elements of one kind in a written netlist."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(letter + "w"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


# capacitance

def test_plate_between_two_metals(tmp_path):
    side = 100.0
    gds = draw(tmp_path / "plate.gds", [("Metal1.drawing", (0, 0, side, side)), ("Metal2.drawing", (0, 0, side, side))],
               [("Metal1", "A", 50, 50), ("Metal2", "B", 50, 50)])
    code, output = run(tmp_path, gds)
    assert code == 0

    # Metal1 sits at the bottom of ox1, Metal2 on its top, so the gap is ox1 less Metal1.
    ox1, metal1 = itf_values("DIELECTRIC", "ox1"), itf_values("CONDUCTOR", "Metal1")
    gap = float(ox1["THICKNESS"]) - float(metal1["THICKNESS"])
    expected = EPSILON_0 * float(ox1["ER"]) * side * side / gap
    found = elements(output, "C")[("A", "B")]
    print(f"plate {side:g} x {side:g} um over a {gap:g} um gap of er {ox1['ER']}: "
          f"{found * 1e15:.2f} fF extracted, {expected * 1e15:.2f} fF by hand")
    assert found == pytest.approx(expected, rel=0.01)


def test_plate_over_substrate_adds_fringe(tmp_path):
    side = 20.0
    gds = draw(tmp_path / "alone.gds", [("Metal1.drawing", (0, 0, side, side))], [("Metal1", "A", 10, 10)])
    code, output = run(tmp_path, gds)
    assert code == 0

    # Metal1 sits on dummyOx, over nitride, fox and Trench down to the substrate.
    depth = sum(float(values["THICKNESS"]) / float(values["ER"])
                for values in (itf_values("DIELECTRIC", name) for name in ("dummyOx", "nitride", "fox", "Trench")))
    plate = EPSILON_0 * side * side / depth
    found = elements(output, "C")[("A", "substrate")]
    fringe = (found - plate) / (4 * side)
    print(f"Metal1 plate of {side:g} um: {found * 1e15:.2f} fF to the substrate, {plate * 1e15:.2f} fF of it by plate area "
          f"by hand, {fringe * 1e18:.1f} aF for each um of edge")
    assert found > plate and 20e-18 < fringe < 80e-18


def test_facing_wires_couple_by_their_sidewalls(tmp_path):
    length, space = 100.0, 0.2
    gds = draw(tmp_path / "pair.gds", [("Metal1.drawing", (0, 0, length, 1)), ("Metal1.drawing", (0, 1 + space, length, 2 + space))],
               [("Metal1", "A", 50, 0.5), ("Metal1", "B", 50, 1.5 + space)])
    code, output = run(tmp_path, gds)
    assert code == 0

    # Metal1 lies wholly in ox1, so its sidewalls face each other through ox1 alone.
    thickness = float(itf_values("CONDUCTOR", "Metal1")["THICKNESS"])
    expected = EPSILON_0 * float(itf_values("DIELECTRIC", "ox1")["ER"]) * thickness * length / space
    found = elements(output, "C")[("A", "B")]
    print(f"two Metal1 wires of {length:g} um at {space:g} um: {found * 1e15:.3f} fF extracted, {expected * 1e15:.3f} fF by hand")
    assert found == pytest.approx(expected, rel=0.01)


def test_a_wire_between_shields_the_fringe_and_sidewall_beyond_it(tmp_path):
    length, width, space, middle = 100.0, 1.0, 0.3, 0.3
    wire_a = ("Metal1.drawing", (0, 0, length, width))
    wire_b = ("Metal1.drawing", (0, width + space, length, width + space + middle))
    wire_c = ("Metal1.drawing", (0, width + 2 * space + middle, length, 2 * width + 2 * space + middle))
    labels = [("Metal1", "A", 50, width / 2), ("Metal1", "B", 50, width + space + middle / 2),
              ("Metal1", "C", 50, 1.5 * width + 2 * space + middle)]
    code, alone = run(tmp_path, draw(tmp_path / "alone.gds", [wire_a], labels[:1]))
    assert code == 0
    alone = elements(alone, "C")[("A", "substrate")]
    three = tmp_path / "three"
    three.mkdir()
    code, output = run(three, draw(three / "three.gds", [wire_a, wire_b, wire_c], labels))
    assert code == 0
    found = elements(output, "C")

    # The fringe reaches as far beside A as Metal1 sits above the substrate, the dielectrics under it. B hides
    # the strip of that band beyond its near edge along the whole length, so C is out of sight of A.
    names = ("dummyOx", "nitride", "fox", "Trench")
    reach = sum(float(itf_values("DIELECTRIC", name)["THICKNESS"]) for name in names)
    depth = sum(float(values["THICKNESS"]) / float(values["ER"]) for values in (itf_values("DIELECTRIC", name) for name in names))
    plate = EPSILON_0 * length * width / depth
    band = (length + 2 * reach) * (width + 2 * reach) - length * width
    hidden = length * (reach - space)
    expected = plate + (alone - plate) * (band - hidden) / band
    sidewall = EPSILON_0 * float(itf_values("DIELECTRIC", "ox1")["ER"]) * float(itf_values("CONDUCTOR", "Metal1")["THICKNESS"])
    print(f"A to the substrate: {alone * 1e15:.3f} fF alone, {found[('A', 'substrate')] * 1e15:.3f} fF beside B, "
          f"{expected * 1e15:.3f} fF by hand with {hidden:g} of {band:.2f} um2 of its band hidden; "
          f"A to B {found[('A', 'B')] * 1e15:.3f} fF, {sidewall * length / space * 1e15:.3f} fF by hand; "
          f"A to C {found.get(('A', 'C'), 0.0) * 1e15:.3f} fF")
    assert found[("A", "substrate")] == pytest.approx(expected, rel=0.01)
    assert found[("A", "B")] == pytest.approx(sidewall * length / space, rel=0.01)
    assert ("A", "C") not in found


def test_parts_add_up_to_the_net(tmp_path, capsys):
    gds = draw(tmp_path / "plate.gds", [("Metal1.drawing", (0, 0, 20, 20)), ("Metal2.drawing", (5, 5, 15, 15))],
               [("Metal1", "A", 2, 2), ("Metal2", "B", 10, 10)])
    code, output = run(tmp_path, gds, "--parts", "b")
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    total = sum(farads for nodes, farads in elements(output, "C").items() if "B" in nodes)
    summary = re.search(r"wire capacitance of B by part: ([\d.]+) fF", printed)
    rows = re.findall(r"^\s+([\d.]+)  (\S+)\s+(\S+)\s+(\S+) (plate|fringe down|fringe up|sidewall) to", printed, re.M)
    assert summary and float(summary.group(1)) == pytest.approx(total * 1e15, abs=0.01)
    assert sum(float(row[0]) for row in rows) == pytest.approx(total * 1e15, abs=0.01)
    assert ("A", "B", "Metal2", "plate") in {row[1:5] for row in rows}


def test_parts_of_an_unknown_net_fail(tmp_path, capsys):
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    code, output = run(tmp_path, gds, "--parts", "nonet")
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "has no net nonet" in error and not output.exists()


# resistance

def test_wire_of_known_squares(tmp_path):
    start, end, width = 0.05, 99.95, 1.0
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 100, width))],
               [("Metal1", "A", start, width / 2), ("Metal1", "B", end, width / 2)])
    code, output = run(tmp_path, gds)
    assert code == 0
    squares = (end - start) / width
    expected = squares * float(itf_values("CONDUCTOR", "Metal1")["RPSQ"])
    found = elements(output, "R")[("A", "B")]
    print(f"Metal1 wire of {squares:g} squares: {found:.4f} ohm extracted, {expected:.4f} ohm by hand")
    assert found == pytest.approx(expected, rel=0.01)


def test_via_chain(tmp_path):
    count, pitch, cut = 10, 5.0, 0.19

    # Strip j spans 5j to 5j + 6 um and overlaps the next by 1 um, where a Via1 joins them.
    boxes = [("Metal1.drawing" if strip % 2 == 0 else "Metal2.drawing", (pitch * strip, 0, pitch * strip + 6, 1))
             for strip in range(count + 1)]
    for via in range(count):
        x = pitch * via + 5.5
        boxes.append(("Via1.drawing", (x - cut / 2, 0.5 - cut / 2, x + cut / 2, 0.5 + cut / 2)))
    gds = draw(tmp_path / "chain.gds", boxes, [("Metal1", "A", 0.5, 0.5), ("Metal1", "B", pitch * count + 5.5, 0.5)])
    code, output = run(tmp_path, gds)
    assert code == 0

    # count the metal between the labels and the via centres, all of it 1 um wide
    via = via_values("Metal1", "Metal2")
    per_via = via["RPV"] * via["AREA"] / (cut * cut)
    metal1 = pitch * (2 + len([strip for strip in range(1, count) if strip % 2 == 0]))
    metal2 = pitch * len([strip for strip in range(1, count) if strip % 2 == 1])
    expected = (count * per_via + metal1 * float(itf_values("CONDUCTOR", "Metal1")["RPSQ"])
                + metal2 * float(itf_values("CONDUCTOR", "Metal2")["RPSQ"]))
    found = elements(output, "R")[("A", "B")]
    print(f"{count} Via1 of {per_via:g} ohm with {metal1:g} um of Metal1 and {metal2:g} um of Metal2: "
          f"{found:.3f} ohm extracted, {expected:.3f} ohm by hand")
    assert found == pytest.approx(expected, rel=0.01)


# devices and names

def mos_pair(path, second_length=0.5):
    """Two hv NMOS fingers of 2 um width that share their drain, the first 0.5 um long and the second second_length,
    with a substrate tie, labelled D G S B. Fingers of two lengths are two devices on the same nets."""
    d = second_length - 0.5
    boxes = [("Activ.drawing", (0, 0, 3 + d, 2)), ("ThickGateOx.drawing", (-0.5, -1, 3.5 + d, 3.5)),
             ("GatPoly.drawing", (0.8, -0.5, 1.3, 3)), ("GatPoly.drawing", (1.7, -0.5, 2.2 + d, 3)),
             ("GatPoly.drawing", (0.8, 2.5, 2.2 + d, 3)),
             ("Cont.drawing", (0.3, 0.9, 0.46, 1.06)), ("Cont.drawing", (1.42, 0.9, 1.58, 1.06)),
             ("Cont.drawing", (2.52 + d, 0.9, 2.68 + d, 1.06)), ("Cont.drawing", (0.9, 2.67, 1.06, 2.83)),
             ("Metal1.drawing", (0.2, -1.5, 0.56, 1.16)), ("Metal1.drawing", (2.42 + d, -1.5, 2.78 + d, 1.16)),
             ("Metal1.drawing", (0.2, -1.5, 2.78 + d, -1.2)), ("Metal1.drawing", (1.32, 0.8, 1.68, 3.5)),
             ("Metal1.drawing", (-1, 2.6, 1.11, 2.9)),
             ("Activ.drawing", (4 + d, 0, 5 + d, 1)), ("pSD.drawing", (3.9 + d, -0.1, 5.1 + d, 1.1)),
             ("Cont.drawing", (4.42 + d, 0.42, 4.58 + d, 0.58)), ("Metal1.drawing", (4.3 + d, 0.3, 4.7 + d, 0.7))]
    labels = [("Metal1", "D", 1.5, 3.3), ("Metal1", "G", -0.8, 2.75), ("Metal1", "S", 1.5, -1.35),
              ("Metal1", "B", 4.5 + d, 0.5)]
    return draw(path, boxes, labels, top="pair")


def test_mos_fingers_merge_with_schematic_names(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair S D G B\nxpair D G S B sg13_hv_nmos w=4u l=0.5u ng=2\n.ends pair\n")
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds"), "--schematic", str(schematic))
    assert code == 0
    text = output.read_text()
    print(text)
    assert ".subckt pair S D G B" in text
    line = next(line for line in text.splitlines() if line.startswith("xpair "))
    words = line.split()
    assert [node.split("__")[0] for node in words[1:5]] == ["D", "G", "S", "B"]
    assert words[5:] == ["sg13_hv_nmos", "w=4u", "l=0.5u", "ng=2"]


def test_mos_drawn_at_another_size_is_written_as_drawn(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair S D G B\nxpair D G S B sg13_hv_nmos w=8u l=1u ng=4\n.ends pair\n")
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds"), "--schematic", str(schematic))
    assert code == 0
    line = next(line for line in output.read_text().splitlines() if line.startswith("xpair "))
    print(f"schematic w=8u l=1u ng=4, written: {line}")
    assert line.split()[5:] == ["sg13_hv_nmos", "w=4u", "l=0.5u", "ng=2"]


@pytest.mark.parametrize("first,second", [("xshort", "xlong"), ("xlong", "xshort")])
def test_parallel_devices_are_named_by_their_sizes(tmp_path, first, second):
    sizes = {"xshort": "w=2u l=0.5u", "xlong": "w=2u l=1u"}
    schematic = tmp_path / "pair.spice"
    schematic.write_text(f".subckt pair S D G B\n{first} D G S B sg13_hv_nmos {sizes[first]} ng=1\n"
                         f"{second} D G S B sg13_hv_nmos {sizes[second]} ng=1\n.ends pair\n")
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds", second_length=1.0), "--schematic", str(schematic))
    assert code == 0
    lines = {line.split()[0]: line.split()[5:] for line in output.read_text().splitlines() if line.startswith("x")}
    print(f"schematic order {first}, {second}: {lines}")
    assert [line[:3] for line in (lines["xshort"], lines["xlong"])] == [["sg13_hv_nmos", "w=2u", "l=0.5u"],
                                                                        ["sg13_hv_nmos", "w=2u", "l=1u"]]


def test_device_without_a_partner_fails(tmp_path, capsys):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair S D G B\nxpair D G S B sg13_hv_nmos w=4u l=0.5u ng=2\n"
                         "xextra D G S B sg13_hv_pmos w=4u l=0.5u ng=2\n.ends pair\n")
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds"), "--schematic", str(schematic))
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "can't be named" in error and "xextra of the schematic has no partner" in error
    assert not output.exists()


def test_label_without_its_net_in_the_schematic_fails(tmp_path, capsys):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair S DRAIN G B\nxpair DRAIN G S B sg13_hv_nmos w=4u l=0.5u ng=2\n.ends pair\n")
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds"), "--schematic", str(schematic))
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "the label d sits on the net that matches DRAIN" in error and not output.exists()


@pytest.mark.parametrize("text,message", [
    (None, "does not exist"),
    (".subckt pair S D G B\nxpair D G S B sg13_hv_nmos w=u4 l=0.5u ng=2\n.ends pair\n", "'u4' is no number"),
    (".subckt pair S D G B\nxpair D G S B nokit_nmos w=4u l=0.5u\n.ends pair\n", "calls none of the devices"),
    (".subckt pair S D G B\nxpair D G S sg13_hv_nmos w=4u l=0.5u ng=2\n.ends pair\n", "gives 3 nodes"),
    (".subckt pair S D G B\nxpair D G S B sg13_hv_nmos w=4u l=0.5u ng=2\n", "has no .ends")])
def test_missing_or_garbled_schematic_fails(tmp_path, capsys, text, message):
    schematic = tmp_path / "pair.spice"
    if text is not None:
        schematic.write_text(text)
    code, output = run(tmp_path, mos_pair(tmp_path / "pair.gds"), "--schematic", str(schematic))
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and message in error and not output.exists()


# failures

def test_missing_itf_section_fails(tmp_path, capsys):
    itf = tmp_path / "cut.itf"
    itf.write_text("\n".join(line for line in KIT_ITF.read_text().splitlines() if not line.startswith("CONDUCTOR Metal3")))
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    code, output = run(tmp_path, gds, "--itf", str(itf))
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "CONDUCTOR Metal3" in error and not output.exists()


def test_unparsed_itf_line_fails(tmp_path, capsys):
    itf = tmp_path / "garbled.itf"
    itf.write_text(KIT_ITF.read_text().replace("RPSQ=0.088 }", "RPSQ }", 1))
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    code, output = run(tmp_path, gds, "--itf", str(itf))
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "can't be parsed" in error and not output.exists()


def test_garbled_layout_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file" * 4)
    code, output = run(tmp_path, gds)
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "can't be read" in error and not output.exists()


def test_missing_layout_and_top_cell_fail(tmp_path, capsys):
    code, output = run(tmp_path, tmp_path / "absent.gds")
    assert code == 1 and "does not exist" in capsys.readouterr().err
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    code, output = run(tmp_path, gds, "--top", "pwl_cell")
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "has no top cell pwl_cell" in error and not output.exists()


def test_other_kit_fails(tmp_path, capsys):
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    code, output = run(tmp_path, gds, "--kit", "nokit")
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "kit nokit is not supported" in error and not output.exists()


def test_failure_keeps_an_earlier_netlist(tmp_path, capsys):
    gds = draw(tmp_path / "wire.gds", [("Metal1.drawing", (0, 0, 10, 1))], [("Metal1", "A", 1, 0.5)])
    output = tmp_path / "out.spice"
    output.write_text("earlier\n")
    code = extract.main([str(gds), "--output", str(output), "--kit", "nokit"])
    print(capsys.readouterr().err)
    assert code == 1 and output.read_text() == "earlier\n"
    assert not list(tmp_path.glob("*.partial"))


# capacitance of each net

def test_net_sums_of_hand_made_netlists(capsys):
    code = net_capacitance.main([str(CASES / "net_caps_own.spice"), str(CASES / "net_caps_magic.spice"), "--count", "3"])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in printed.splitlines() if line.startswith("| ")]
    rows = {row[0]: row[1:] for row in cells[1:]}

    # Own: E12 has 10 + 2 fF to VSS and 2 + 2 fF to E34 on its nodes E12, E12__1 and e12__2, and the 7.5 fF
    # within E34 count for no net. Magic: e12 and E12 have 8 + 4 fF to VSS and 5 + 1 fF to e34.
    assert list(rows) == ["E12", "VSS", "E34", "all nets"]
    assert rows["E12"] == ["16.0", "18.0", "0.89"]
    assert rows["VSS"] == ["12.0", "12.0", "1.00"]
    assert rows["E34"] == ["4.0", "6.0", "0.67"]
    assert rows["all nets"] == ["16.0", "18.0", "0.89"]


@pytest.mark.parametrize("first,second", [(3.0, 2.0), (2.0, 3.0)])
def test_net_ranking_takes_the_greatest_in_both_orders(tmp_path, first, second):
    netlist = tmp_path / "ranking.spice"
    netlist.write_text(f".subckt cell A B\nC1 A VSS {first}f\nC2 B VSS {second}f\n.ends cell\n")
    sums = net_capacitance.per_net(net_capacitance.read_capacitors(netlist))
    rows = net_capacitance.compare(sums, sums, count=2)
    print(first, second, rows)
    assert [row[0] for row in rows] == ["VSS", "A" if first > second else "B"]


def test_net_sums_of_a_missing_netlist_fail(tmp_path, capsys):
    code = net_capacitance.main([str(tmp_path / "absent.spice"), str(CASES / "net_caps_magic.spice")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "does not exist" in error


@pytest.mark.parametrize("line,message", [("C9 E12 VSS 1x2f", "is no capacitance"), ("C9 E12 1f", "is no capacitor"),
                                          ("C9 E12 VSS c=1f", "is no capacitor")])
def test_net_sums_of_a_garbled_line_fail(tmp_path, capsys, line, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "net_caps_magic.spice").read_text().replace(".ends", f"{line}\n.ends"))
    code = net_capacitance.main([str(CASES / "net_caps_own.spice"), str(netlist)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and message in error and "line" in error


@pytest.mark.parametrize("text", [".subckt cell A\nR1 A 0 1k\n.ends cell\n", ".subckt cell A\nC1 A A__1 1f\n.ends cell\n"])
def test_net_sums_without_a_capacitor_between_nets_fail(tmp_path, text):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(text)
    with pytest.raises(net_capacitance.CapacitanceError, match="holds no capacitor between two nets") as error:
        net_capacitance.read_capacitors(netlist)
    print(error.value)


def test_net_sums_of_a_net_the_reference_lacks_fail():
    sums = net_capacitance.per_net(net_capacitance.read_capacitors(CASES / "net_caps_magic.spice"))
    with pytest.raises(net_capacitance.CapacitanceError, match="no capacitance on NONET") as error:
        net_capacitance.compare(sums, sums, nets=("nonet",))
    print(error.value)
