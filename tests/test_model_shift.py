"""Level shifts, bleeds and new terms of the cell model"""

import copy

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import LIMITS
from rioloop.blocks.pwl_cell import design as design_file
from rioloop.blocks.pwl_cell.model import RELEASE1_TERMS, TERMS, CellModel, Sample, estimate_area, predict, tables_for
from rioloop.blocks.pwl_cell.programming import IB, PROGRAMMINGS, ProgrammingError
from rioloop.sim import devices, ngspice

TYPICAL = ngspice.corners(LIMITS)["tt"]

# Sheet resistance of rppd in ohm per square, the kit's nominal figure
RPPD_SHEET = 260.0


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def model(design):
    return CellModel(design, tables_for(design, TYPICAL), TYPICAL.vdd)


def test_shift_by_hand(design, model):
    # ib_shift (10/4 um) copies IB from ib_diode (3 x 10/2 um), so I_s = 37.5 uA x 2.5 / 15 = 6.25 uA, and two
    # segments of 94 squares of rppd give R = 2 x 260 x 47 / 0.5 = 48.9 kOhm, a shift of 0.306 V
    p = PROGRAMMINGS["250_300"]
    shapes = design["device"]
    ratio = (design_file.width(shapes["ib_shift"]) / shapes["ib_shift"]["l"]) / (design_file.width(shapes["ib_diode"]) / shapes["ib_diode"]["l"])
    squares = design["resistor"]["shift"]["l"] / design["resistor"]["shift"]["w"]
    resistance = design_file.SHIFT_SEGMENTS * RPPD_SHEET * squares
    hand = IB * ratio * resistance
    found = model.sweep(p, np.array([p.il, p.ir]))
    shift_a, shift_b = found["ga"] - found["na"], found["nb"] - found["gb"]
    print(f"hand {hand:.4f} V over {resistance:.0f} ohm, model side A {shift_a}, side B {shift_b} over {model.shift_ohm:.0f} ohm")
    assert hand == pytest.approx(0.3055, abs=1e-3)
    assert model.shift_ohm == pytest.approx(resistance, rel=0.03)

    # ib_shift drains at SN, near 1 V, where its diode drains at its own VGS, and its 4 um channel is not the 2 um of
    # the diode, so the copy runs up to a tenth above the ratio of the mirror
    assert np.all((shift_a > hand) & (shift_a < 1.1 * hand)) and np.all((shift_b > hand) & (shift_b < 1.1 * hand))

    # the drop is the source's current through the resistor on side A, the sink's on side B
    vdd, sn = TYPICAL.vdd, found["sn"]
    source = model.mos("shift_a_source", vdd - sn, vdd - found["ga"])
    sink = model.mos("shift_b_sink", found["gate_b"], found["gb"])
    assert np.allclose(shift_a, model.shift_ohm * source, rtol=1e-9) and np.allclose(shift_b, model.shift_ohm * sink, rtol=1e-9)


def test_release1_terms_give_the_release1_model(design):
    # the release 1 model predicted these figures of 150/250 at tt (Model predictions against ngspice, commit 755ed26),
    # with the output cascode gates at VDD as they were then
    release1 = copy.deepcopy(design)
    release1["cell"]["output_cascode_gate"] = "VDD"
    for name in design_file.OUTPUT_GATE_STACK:
        release1["device"].pop(name)
    found = predict(release1, TYPICAL, PROGRAMMINGS["150_250"], off=RELEASE1_TERMS)
    print("release 1 terms at tt:", {name: round(found[name], 4) for name in ("slope_error_pct", "breakpoint_error_pct", "plateau_error_pct")})
    assert found["slope_error_pct"] == pytest.approx(1.284, abs=2e-3)
    assert found["breakpoint_error_pct"] == pytest.approx(0.4474, abs=2e-4)
    assert found["plateau_error_pct"] == pytest.approx(0.5875, abs=2e-4)


def test_each_term_moves_the_sweep(design, model):
    p = PROGRAMMINGS["250_300"]
    ix = np.array([p.il - p.span / 10, p.il + p.span / 2, p.ir + p.span / 10])
    base = model.sweep(p, ix)
    for term in TERMS:
        found = CellModel(design, model.tables, TYPICAL.vdd, off={term}).sweep(p, ix)
        moved = max(np.max(abs(found["i1"] - base["i1"])), np.max(abs(found["i2"] - base["i2"])))
        print(f"{term}: i1 and i2 move by up to {moved * 1e9:.2f} nA")
        assert moved > 1e-12


def test_unknown_term_fails(design, model):
    with pytest.raises(ProgrammingError, match="no terms"):
        CellModel(design, model.tables, TYPICAL.vdd, off={"nokit"})
    print("unknown term refused")


def test_bleeds_and_shift_devices_draw_mismatch(design, model):
    sample = Sample.draw(design, np.random.default_rng(3))
    names = ("ib_shift", "shift_bias", "shift_a_source", "shift_a_sink", "shift_b_source", "shift_b_sink", "bleed_1", "bleed_2")
    print({name: round(sample.shift[name] * 1e3, 2) for name in names})
    assert all(name in sample.shift and name in sample.gain for name in names) and "bleed" not in sample.shift

    # a sink 10% weaker than its source leaves about 0.6 uA in NA, which moves the right knee of 250/300
    p = PROGRAMMINGS["250_300"]
    weak = Sample.nominal(design["cell"]["units"])
    weak.gain["shift_a_sink"] = 0.9
    ix = np.array([p.ir])
    nominal = model.sweep(p, ix)
    skewed = CellModel(design, model.tables, TYPICAL.vdd, weak).sweep(p, ix)
    print(f"i1 at I_R: nominal {nominal['i1'][0] * 1e6:.3f} uA, weak sink {skewed['i1'][0] * 1e6:.3f} uA")
    assert abs(skewed["i1"][0] - nominal["i1"][0]) > 0.1e-6


def test_area_counts_the_shift_resistors(design):
    longer = copy.deepcopy(design)
    longer["resistor"]["shift"]["l"] += 10.0
    grown = estimate_area(longer) - estimate_area(design)
    print(f"10 um more of each shift segment adds {grown:.1f} um2")
    assert grown == pytest.approx(1.83 * 2 * design_file.SHIFT_SEGMENTS * (design["resistor"]["shift"]["w"] + 4) * 10.0)


# Resistor lines of the passives deck

GOOD_LOG = "i(vr_holder_reference) = -8.411809e-05\ni(vr_shift) = -4.165409e-05\n"


@pytest.mark.parametrize("log,message", [("i(vr_holder_reference) = -8.411809e-05\n", "no current of the shift resistor"),
                                         ("i(vr_shift) = -4.165409e-05\n", "no current of the holder_reference resistor"),
                                         ("i(vr_holder_reference) = -8.411809e-05\ni(vr_shift) = abc\n", "no current of the shift"),
                                         ("i(vr_holder_reference) = -8.411809e-05\ni(vr_shift) = 0\n", "a current of 0.0 A"),
                                         ("", "no current")])
def test_missing_resistor_line_fails(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(ngspice.SimulationError, match=message):
        devices.resistances(tmp_path)
    print(f"log {log!r} refused")


def test_resistor_lines_read(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    reference, shift = devices.resistances(tmp_path)
    print(f"reference {reference:.1f} ohm, shift {shift:.1f} ohm")
    assert reference == pytest.approx(1 / 8.411809e-05) and shift == pytest.approx(1 / 4.165409e-05)


def test_passives_deck_has_both_resistors(design):
    deck = devices._passives_deck(design["resistor"])
    print(deck.splitlines()[4:9])
    assert "xr_shift r_shift 0 0 rppd w=0.5u l=47u" in deck and "print i(vr_shift)" in deck
    assert "xr_holder_reference r_holder_reference 0 0 rppd w=1u l=46u" in deck


def test_tables_without_a_shift_resistor_fail(design):
    with pytest.raises(ngspice.SimulationError, match="shift"):
        devices.load(TYPICAL, [], {"holder_reference": design["resistor"]["holder_reference"]})
    print("resistor table without shift refused")


@pytest.mark.parametrize("corner", [TYPICAL, ngspice.corners(LIMITS)["ff"].at(vdd=1.98, temp=125)], ids=["tt", "ff_125C_1.98V"])
def test_output_cascode_gate_against_ngspice(tmp_path, design, corner):
    # the stack of VCG alone, with SN held where the model puts it, solved by ngspice at the same corner
    model = CellModel(design, tables_for(design, corner), corner.vdd)
    found = model.sweep(PROGRAMMINGS["150_250"], np.array([200e-6]))
    sn, vcg = float(found["sn"][0]), float(found["vcg"])
    devices_of = design["device"]

    def line(name, drain, gate, source, kind, body):
        device = devices_of[name]
        return (f"x{name} {drain} {gate} {source} {body} sg13_hv_{kind} w={design_file.width(device):g}u "
                f"l={device['l']:g}u ng={device['fingers']}")

    body = "\n".join([f"vdd vdd 0 {corner.vdd:g}", f"vsn sn 0 {sn:.6f}",
                      line("out_gate_source", "vcg", "sn", "vdd", "pmos", "vdd"),
                      line("out_gate_upper", "vcg", "vcg", "cgm", "nmos", "0"),
                      line("out_gate_lower", "cgm", "cgm", "0", "nmos", "0"),
                      ".control", "op", "print v(vcg)", ".endc"])
    outcome = ngspice.run_batch([ngspice.Run("stack", body, corner)], tmp_path, workers=1)[0]
    assert outcome.ok, outcome.errors
    simulated = float(outcome.log.split("v(vcg) = ")[1].split()[0])
    print(f"{corner.label()}: SN {sn:.4f} V, VCG model {vcg:.4f} V, ngspice {simulated:.4f} V")
    assert vcg == pytest.approx(simulated, abs=0.01)

    # at the hot, fast corner the stack holds the gates well below VDD
    if corner.process == "ff":
        assert vcg < corner.vdd - 0.3
