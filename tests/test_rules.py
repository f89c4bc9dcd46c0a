"""Latch-up and wide-line spacing checks"""

import klayout.db as db
import pytest

from rioloop.checks import rules
from rioloop.checks.rules import LAYERS, SPACING_RULES, Finding, LayoutError, check, worst

GRID = 0.005
RULES = {rule.name: rule for rule in SPACING_RULES}

# Narrow neighbours at the layer's minimum width or above it, never wide themselves.
NEIGHBOUR_WIDTH = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


def draw(path, shapes, top="pwl_cell", dbu=0.001):
    """A flat layout of (layer name, (left, bottom, right, top) in um) boxes."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def finding_of(findings, rule):
    return next(finding for finding in findings if finding.rule == rule)


def show(findings):
    for finding in findings:
        print(finding)


def tie(x, y, size=2.0):
    return [("Activ", (x, y, x + size, y + size)), ("pSD", (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top))]


# latch-up distance

@pytest.mark.parametrize("reach, passed", [(19.9, True), (20.0, True), (20.1, False)])
def test_tie_distance_along_an_axis(tmp_path, reach, passed):
    findings = check(draw(tmp_path / "axis.gds", tie(0, 0) + nplus(4, 0, 2 + reach, 2)))
    found = finding_of(findings, "LU.b")
    print(found)
    assert found.value_um == pytest.approx(reach, abs=1e-9)
    assert found.passed is passed


@pytest.mark.parametrize("reach, passed", [(19.9, True), (20.1, False)])
def test_tie_distance_is_euclidean(tmp_path, reach, passed):
    across, up = 0.6 * reach, 0.8 * reach
    findings = check(draw(tmp_path / "diagonal.gds", tie(0, 0) + nplus(1 + across, 1 + up, 2 + across, 2 + up)))
    found = finding_of(findings, "LU.b")
    print(found, f"(square measure would give {max(across, up):.3f} um)")
    assert found.value_um == pytest.approx(reach, abs=0.002)
    assert found.passed is passed


def test_far_part_of_a_near_area_fails(tmp_path):
    found = finding_of(check(draw(tmp_path / "long.gds", tie(0, 0) + nplus(3, 0, 25, 2))), "LU.b")
    print(found)
    assert not found.passed and found.value_um == pytest.approx(23.0, abs=1e-9)
    assert found.where == pytest.approx((25.0, 1.0), abs=0.002)


NEAR = nplus(4, 0, 6, 2)
FAR = nplus(40, 0, 42, 2)


@pytest.mark.parametrize("label, extra, distance", [
    ("N+ inside NWell is not judged", FAR + [("NWell", (39, -1, 43, 3))], 4.0),
    ("N+ over PWell:block is not judged", FAR + [("PWell:block", (39, -1, 43, 3))], 4.0),
    ("Activ under nSD:block is no N+", FAR + [("nSD:block", (39.5, -0.5, 42.5, 2.5))], 4.0),
    ("P+ Activ inside NWell is no tie", FAR + tie(44, 0) + [("NWell", (43, -1, 47, 3))], 40.0),
    ("pSD without Activ is no tie", FAR + [("pSD", (44, 0, 46, 2))], 40.0),
])
def test_layer_meaning(tmp_path, label, extra, distance):
    found = finding_of(check(draw(tmp_path / "meaning.gds", tie(0, 0) + NEAR + extra)), "LU.b")
    print(label, "-", found)
    assert found.value_um == pytest.approx(distance, abs=1e-9)
    assert found.passed is (distance <= rules.TIE_DISTANCE_UM)


def test_worst_tie_distance_in_both_orders(tmp_path):
    shapes = tie(0, 0) + nplus(4, 0, 27, 2) + tie(100, 0) + nplus(104, 0, 132, 2)
    forward = finding_of(check(draw(tmp_path / "forward.gds", shapes)), "LU.b")
    backward = finding_of(check(draw(tmp_path / "backward.gds", shapes[::-1])), "LU.b")
    print(forward, "|", backward)
    assert forward.value_um == backward.value_um == pytest.approx(30.0, abs=1e-9)
    assert forward.where == backward.where == pytest.approx((132.0, 1.0), abs=0.002)


def test_no_nplus_area_is_said(tmp_path):
    found = finding_of(check(draw(tmp_path / "ptap.gds", tie(0, 0) + tie(5, 0) + [("NWell", (4, -1, 8, 3))])), "LU.b")
    print(found)
    assert found.passed and found.value_um is None and "no N+" in found.note


def test_no_activ_is_said(tmp_path):
    found = finding_of(check(draw(tmp_path / "metal.gds", [("Metal1", (0, 0, 1, 1))])), "LU.b")
    print(found)
    assert found.passed and "Activ has no shapes" in found.note


def test_untied_nplus_fails(tmp_path):
    findings = check(draw(tmp_path / "untied.gds", NEAR + tie(10, 0) + [("NWell", (9, -1, 13, 3))]))
    found = finding_of(findings, "LU.b")
    print(found)
    assert not found.passed and "no substrate tie" in str(found)
    assert rules.main([str(tmp_path / "untied.gds")]) == 1


def test_missing_psd_is_an_error(tmp_path, capsys):
    path = draw(tmp_path / "nopsd.gds", NEAR + [("Metal1", (0, 0, 1, 1))])
    with pytest.raises(LayoutError, match="pSD 14/0 has no shapes"):
        check(path)
    assert rules.main([str(path)]) == 1
    print(capsys.readouterr().err)


# wide-line spacing

def line_pair(rule, width, space, run):
    """A wide line along x with a narrow neighbour above it over the whole run."""
    extra = 2.0
    neighbour = NEIGHBOUR_WIDTH[rule.layer]
    return [(rule.layer, (0, 0, run + 2 * extra, width)),
            (rule.layer, (extra, width + space, extra + run, width + space + neighbour))]


def spacing_cases():
    for rule in SPACING_RULES:
        for kind, offset, passed in (("space", -GRID, False), ("space", 0, True), ("space", GRID, True),
                                     ("width", 0, True), ("width", GRID, False),
                                     ("run", 0, True), ("run", GRID, False)):
            yield pytest.param(rule.name, kind, offset, passed, id=f"{rule.name}-{kind}{offset:+.3f}")


@pytest.mark.parametrize("name, kind, offset, passed", list(spacing_cases()))
def test_wide_spacing_limits(tmp_path, name, kind, offset, passed):
    rule = RULES[name]
    width, space, run = 2 * rule.width_um, rule.space_um - GRID, 2 * rule.run_um
    if kind == "space":
        space = rule.space_um + offset
    elif kind == "width":
        width = rule.width_um + offset
    else:
        run = rule.run_um + offset
    findings = check(draw(tmp_path / "pair.gds", line_pair(rule, round(width, 3), round(space, 3), round(run, 3))))
    found = finding_of(findings, name)
    print(f"{kind} {offset:+.3f}:", found)
    assert found.passed is passed
    assert [finding.rule for finding in findings if not finding.passed] == ([] if passed else [name])
    if kind == "space":
        assert found.value_um == pytest.approx(space, abs=1e-9)


def test_two_wide_lines_facing(tmp_path):
    rule = RULES["M2.e"]
    shapes = [("Metal2", (0, 0, 5, 0.5)), ("Metal2", (0, 0.735, 5, 1.235))]
    found = finding_of(check(draw(tmp_path / "two.gds", shapes)), rule.name)
    print(found)
    assert not found.passed and found.value_um == pytest.approx(0.235, abs=1e-9)


def test_notch_beside_a_wide_line(tmp_path):
    shapes = [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (0, 0.5, 0.2, 0.915)), ("Metal1", (0, 0.715, 4, 0.915))]
    found = finding_of(check(draw(tmp_path / "notch.gds", shapes)), "M1.e")
    print(found)
    assert not found.passed and found.value_um == pytest.approx(0.215, abs=1e-9)


@pytest.mark.parametrize("length, passed", [(1.0, True), (1.005, False)])
def test_run_counts_beside_the_wide_part_only(tmp_path, length, passed):
    shapes = [("Metal1", (0, 0, length, 0.5)), ("Metal1", (length, 0, 6, 0.2)), ("Metal1", (0, -0.415, 6, -0.215))]
    found = finding_of(check(draw(tmp_path / "tail.gds", shapes)), "M1.e")
    print(f"wide part {length} um long:", found)
    assert found.passed is passed


def test_topmetal2_inside_ind_is_exempt(tmp_path):
    rule = RULES["TM2.bR"]
    shapes = line_pair(rule, 10.0, 4.995, 100.0) + [("IND", (-1, -1, 106, 18))]
    found = finding_of(check(draw(tmp_path / "ind.gds", shapes)), rule.name)
    print(found)
    assert found.passed and found.value_um is None


def test_worst_space_in_both_orders(tmp_path):
    shapes = [("Metal2", (0, 0, 5, 0.5)), ("Metal2", (1, 0.735, 3, 0.935)),
              ("Metal2", (20, 0, 25, 0.5)), ("Metal2", (21, 0.73, 23, 0.93))]
    forward = finding_of(check(draw(tmp_path / "forward.gds", shapes)), "M2.e")
    backward = finding_of(check(draw(tmp_path / "backward.gds", shapes[::-1])), "M2.e")
    print(forward, "|", backward)
    assert forward.value_um == backward.value_um == pytest.approx(0.23, abs=1e-9)
    assert forward.where == backward.where and forward.places == backward.places == 1


def test_worst_finding_in_both_orders():
    near = Finding("M1.e", "", 0.22, 0.25, 0.03, (0.0, 0.0), 1)
    close = Finding("M2.e", "", 0.24, 0.26, 0.02, (1.0, 0.0), 1)
    failing = Finding("M1.f", "", 0.6, 0.595, -0.005, (2.0, 0.0), 1)
    empty = Finding("M3.e", "", 0.24, note="Metal3 has no shapes")
    print(worst([near, close]).rule, worst([close, near]).rule, worst([failing, near, close]).rule)
    assert worst([near, close]) is close and worst([close, near]) is close
    assert worst([failing, close, near, empty]) is failing and worst([empty, near, close, failing]) is failing
    assert worst([empty, near]) is near and worst([near, empty]) is near


# unreadable input

def test_missing_and_garbled_layout(tmp_path, capsys):
    with pytest.raises(LayoutError, match="does not exist"):
        check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file" * 4)
    with pytest.raises(LayoutError, match="can't be read"):
        check(garbled)
    assert rules.main([str(garbled)]) == 1
    print(capsys.readouterr().err)


def test_missing_top_cell(tmp_path, capsys):
    path = draw(tmp_path / "other.gds", tie(0, 0), top="other_cell")
    with pytest.raises(LayoutError, match="no top cell pwl_cell"):
        check(path, top="pwl_cell")
    assert rules.main([str(path), "--top", "pwl_cell"]) == 1
    assert rules.main([str(path), "--top", "other_cell"]) == 0
    print(capsys.readouterr().err)


def test_coarse_database_unit(tmp_path):
    path = draw(tmp_path / "coarse.gds", [("Metal2", (0, 0, 5, 0.5))], dbu=0.01)
    with pytest.raises(LayoutError, match="not a whole number of database units"):
        check(path)


def test_clean_layout_passes(tmp_path, capsys):
    shapes = tie(0, 0) + NEAR + [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (0, 0.75, 5, 0.95)),
                                 ("Metal2", (0, 0, 5, 0.5)), ("Metal2", (0, 0.75, 5, 0.95))]
    assert rules.main([str(draw(tmp_path / "clean.gds", shapes))]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "LU.b PASS" in output and "wide-line spacing PASS" in output
    assert "TopMetal2 has no shapes" in output and "Metal3 has no shapes" in output
