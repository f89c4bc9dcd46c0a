"""Design file and rendered netlists"""

import copy
import re

import pytest

from rioloop.blocks.pwl_cell import decks, design
from rioloop.blocks.pwl_cell.design import DesignError
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS


@pytest.fixture(scope="module")
def sizes():
    return design.load()


def test_committed_design_loads(sizes):
    print("cell", sizes["cell"])
    assert sizes["cell"]["name"] == "pwl_cell"


def test_netlist_has_every_unit_and_no_multiplier(sizes):
    text = decks.cell_netlist(sizes)
    units = sizes["cell"]["units"]
    for transistor in ("q1", "q2", "q3", "q4"):
        count = len(re.findall(rf"(?m)^x{transistor}_\d+ .* npn13G2$", text))
        print(transistor, count, "units")
        assert count == units
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    assert re.search(r"(?m)^\.subckt pwl_cell VDD VSS IB IH IL IR IX I1 I2$", text)


def test_netlist_has_no_ideal_element(sizes):
    lines = [line for line in decks.cell_netlist(sizes).splitlines() if line and line[0] not in "*."]
    print(len(lines), "device lines")
    assert lines and all(line.startswith("x") for line in lines)
    assert all(line.split()[-1] == "npn13G2" or re.search(r"\b(sg13_hv_[np]mos|rppd|cap_cmim)\b", line) for line in lines)


def test_benches_use_the_corner_supply(sizes):
    for programming in PROGRAMMINGS.values():
        text = decks.dc_bench(sizes, programming)
        print(text.splitlines()[0])
        assert "vdd vdd 0 {vdd}" in text and "set num_threads=1" in text
        assert not re.search(r"(?im)^\.(lib|temp)\b|option temp", text)


def broken(sizes, change):
    other = copy.deepcopy(sizes)
    change(other)
    return other


@pytest.mark.parametrize("change,message", [
    (lambda d: d["device"].pop("ix_copy_a"), "missing"),
    (lambda d: d["device"]["ix_diode"].update(fingers=30), "times"),
    (lambda d: d["device"]["ir_copy"].update(fingers=11), "11 fingers, and a common-centroid mirror takes an even count"),
    (lambda d: (d["device"]["il_copy"].update(fingers=13), d["device"]["il_diode"].update(fingers=26)), "il_copy has 13"),
    (lambda d: (d["device"]["ix_copy_a"].update(fingers=15), d["device"]["ix_copy_b"].update(fingers=15),
                d["device"]["ix_diode"].update(fingers=30)), "ix_copy_a has 15"),
    (lambda d: (d["cell"].update(ratio=3), d["device"]["ir_copy"].update(fingers=7), d["device"]["ir_diode"].update(fingers=21)),
     "ir_diode has 21"),
    (lambda d: d["device"]["ir_copy"].update(l=0.2), "length"),
    (lambda d: d["device"]["holder_shunt"].update(fingers=2.5), "whole"),
    (lambda d: d["cell"].update(units=0), "at least 1"),
    (lambda d: d["resistor"].pop("holder_reference"), "holder_reference"),
    (lambda d: d["capacitor"]["holder_compensation"].update(w=-1), "positive"),
])
def test_wrong_design(sizes, change, message):
    with pytest.raises(DesignError, match=message) as error:
        design.check(broken(sizes, change))
    print(error.value)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        design.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[cell\nname = 'pwl_cell'\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(garbled)


def test_kinds_match_the_template(sizes):
    text = decks.cell_netlist(sizes)
    for name in design.MOS:
        instances = re.findall(rf"(?m)^x{name}(?:_\d)? .* sg13_hv_(\w+) ", text)
        print(name, instances)
        assert instances and all(found == design.kind(name) for found in instances)


def test_even_fingers_of_the_centroid_mirrors(sizes):
    # one finger less or more on a copy is refused, as is the diode that follows it; the committed counts pass
    for name in design.CENTROID_MIRRORS:
        print(name, sizes["device"][name]["fingers"], "fingers")
        assert sizes["device"][name]["fingers"] % 2 == 0
    for name in ("ir_copy", "il_copy", "ix_copy_a"):
        for step in (-1, 1):
            with pytest.raises(DesignError, match=f"{name} has"):
                design.check(broken(sizes, lambda d: d["device"][name].update(fingers=d["device"][name]["fingers"] + step)))
