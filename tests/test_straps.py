"""Emitter strap estimate on the kit's wire resistances"""

import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from rioloop.layout.devices import (HIGH_VARIANT, MAGIC_EXTRACT, SPINE_WIDTH, UNIT_PITCH, emitter_straps, kit_wiring,
                                    magic_wiring)
from rioloop.layout.stack import ITF, KIT, StackError, read_stack

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PAD_VIAS = 12
LANDING = 252


def pair_array():
    """One row of two units either side of the spine, one unit for each role."""
    half = UNIT_PITCH[0] / 2
    return SimpleNamespace(rows=1, columns=2, spine=SimpleNamespace(cx=0.0), pad_vias=PAD_VIAS,
                           roles=[SimpleNamespace(name="qa"), SimpleNamespace(name="qb")],
                           centres={(1, 1): (-half, 0.0, 0), (1, 2): (half, 0.0, 1)})


def kit_copy(folder, itf=None, magic=None):
    """A kit root with the kit's ITF and Magic's extraction rules, each edited by a function of its text."""
    kit = folder / KIT
    for part, edit in ((ITF, itf), (MAGIC_EXTRACT, magic)):
        (kit / part).parent.mkdir(parents=True, exist_ok=True)
        text = (PDK_ROOT / KIT / part).read_text()
        (kit / part).write_text(edit(text) if edit else text)
    return folder


def test_typical_corner_is_the_itf():
    stack = read_stack(PDK_ROOT / KIT / ITF)
    typical = kit_wiring(PDK_ROOT)["typical"]
    print("ITF: Metal3", stack.conductor("Metal3").sheet_resistance, "ohm/sq, Via1 to Via3",
          [stack.via(low, high).resistance for low, high in (("Metal1", "Metal2"), ("Metal2", "Metal3"),
                                                              ("Metal3", "Metal4"))], "ohm")
    print("estimate, typical:", typical)
    assert typical.sheet == stack.conductor("Metal3").sheet_resistance
    assert typical.via1 == stack.via("Metal1", "Metal2").resistance
    assert typical.via2 == stack.via("Metal2", "Metal3").resistance
    assert typical.via3 == stack.via("Metal3", "Metal4").resistance


def test_high_corner_is_magics_high_variant():
    high = kit_wiring(PDK_ROOT)["high"]
    typical = kit_wiring(PDK_ROOT)["typical"]
    print("estimate, high:", high)
    assert high == magic_wiring(PDK_ROOT / KIT / MAGIC_EXTRACT, HIGH_VARIANT)
    assert high.sheet > typical.sheet and min(high.via1, high.via2, high.via3) > max(typical.via1, typical.via2)


def test_drop_follows_the_itf_sheet(tmp_path):
    root = kit_copy(tmp_path, itf=lambda text: re.sub(r"(CONDUCTOR Metal3 .*RPSQ=)0\.088", r"\g<1>0.2", text))
    near, far = (emitter_straps(pair_array(), star, LANDING, pdk_root=root) for star in (-10.0, -35.4))

    # a drop of 25.4 um more is 2.54 squares of the 10 um spine
    squares = 25.4 / SPINE_WIDTH
    for name in ("qa", "qb"):
        print(name, f"{near[name][0]:.4f} and {far[name][0]:.4f} ohm, hand {0.2 * squares:.4f} ohm apart")
        assert far[name][0] - near[name][0] == pytest.approx(0.2 * squares, abs=1e-9)
        assert far[name][1] == pytest.approx(near[name][1], abs=1e-9)


def test_drop_on_the_kit():
    near, far = (emitter_straps(pair_array(), star, LANDING, pdk_root=PDK_ROOT) for star in (-10.0, -35.4))
    difference = far["qa"][0] - near["qa"][0]
    print(f"25.4 um of spine: {difference:.4f} ohm, hand 0.088 x 25.4 / 10 = {0.088 * 2.54:.4f} ohm")
    assert difference == pytest.approx(0.088 * 25.4 / 10, abs=1e-9)


def test_unit_vias_follow_the_itf(tmp_path):
    root = kit_copy(tmp_path, itf=lambda text: re.sub(r"(VIA Via2 .*RPV=)9", r"\g<1>21", text))
    base = emitter_straps(pair_array(), -10.0, LANDING, pdk_root=PDK_ROOT)
    edited = emitter_straps(pair_array(), -10.0, LANDING, pdk_root=root)

    # only the unit's own current crosses its pad, so 12 pad cuts add (21 - 9) / 12 ohm to its own part
    for name in ("qa", "qb"):
        print(name, f"own part {base[name][1]:.4f} -> {edited[name][1]:.4f} ohm, hand +{(21 - 9) / PAD_VIAS:.4f} ohm")
        assert edited[name][1] - base[name][1] == pytest.approx((21 - 9) / PAD_VIAS, abs=1e-9)


def test_high_corner_follows_magic(tmp_path):
    root = kit_copy(tmp_path, magic=lambda text: text.replace(" resist (allm3)/metal3           103",
                                                               " resist (allm3)/metal3           150"))
    high = kit_wiring(root)["high"]
    print("edited high corner:", high)
    assert high.sheet == pytest.approx(0.150) and high.via2 == pytest.approx(20.0)


def test_missing_itf_fails(tmp_path):
    root = kit_copy(tmp_path)
    (root / KIT / ITF).unlink()
    with pytest.raises(StackError, match="interconnect technology file .* does not exist") as error:
        emitter_straps(pair_array(), -10.0, LANDING, pdk_root=root)
    print(error.value)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(StackError, match="is not installed") as error:
        kit_wiring(tmp_path)
    print(error.value)


def test_missing_magic_rules_fail(tmp_path):
    root = kit_copy(tmp_path)
    (root / KIT / MAGIC_EXTRACT).unlink()
    with pytest.raises(StackError, match="Magic extraction rules .* do not exist") as error:
        kit_wiring(root)
    print(error.value)


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace(" contact via2          20000", " contact via2          twenty"), "can't be parsed"),
    (lambda text: text.replace(" contact via2          20000", " contact via2          -20000"), "no resistance"),
    (lambda text: text.replace(" contact via2          20000", ""), "gives no via2"),
    (lambda text: text.replace(" contact via2          20000", " contact via2 20000\n contact via2 20000"), "twice"),
    (lambda text: text.replace("variants (hrhc),(hrlc)", "variants (hrlc)"), "gives no"),
])
def test_garbled_magic_rules_fail(tmp_path, edit, message):
    root = kit_copy(tmp_path, magic=edit)
    assert (root / KIT / MAGIC_EXTRACT).read_text() != (PDK_ROOT / KIT / MAGIC_EXTRACT).read_text()
    with pytest.raises(StackError, match=message) as error:
        kit_wiring(root)
    print(error.value)


def test_garbled_itf_fails(tmp_path):
    root = kit_copy(tmp_path, itf=lambda text: re.sub(r"(CONDUCTOR Metal3 .*RPSQ=)0\.088", r"\g<1>low", text))
    with pytest.raises(StackError, match="RPSQ=low") as error:
        kit_wiring(root)
    print(error.value)


def test_unknown_corner_fails():
    with pytest.raises(KeyError) as error:
        emitter_straps(pair_array(), -10.0, LANDING, corner="low", pdk_root=PDK_ROOT)
    print("no corner", error.value)
