"""Narrow-span breakdown generator"""

import re
from pathlib import Path

import numpy as np
import pytest

from rioloop.blocks.pwl_cell import LIMITS, decks, narrow_span
from rioloop.blocks.pwl_cell import design as design_file
from rioloop.blocks.pwl_cell.model import RELEASE1_TERMS, TERMS, CellModel, tables_for
from rioloop.blocks.pwl_cell.narrow_span import BreakdownError, Failure
from rioloop.blocks.pwl_cell.programming import PROGRAMMINGS
from rioloop.sim import ngspice

TYPICAL = ngspice.corners(LIMITS)["tt"]
SLOW = ngspice.corners(LIMITS)["ss"]


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def netlist(design):
    return decks.cell_netlist(design)


def devices_of(text):
    return [line for line in text.splitlines() if line.startswith("x")]


# Netlist variants

def test_release1_variant(netlist):
    text = narrow_span.variant(netlist, RELEASE1_TERMS)
    removed = len(devices_of(netlist)) - len(devices_of(text))
    print(f"release 1 netlist: {removed} device lines removed")

    # the shift networks and bleeds go; the shift bias stays, because the output cascode gate stack hangs on SN
    assert removed == 10
    assert re.search(r"(?m)^xrect_a_diode NA NA VDD ", text) and re.search(r"(?m)^xrect_b_copy BC NB VSS ", text)
    assert not any(re.search(r"\b(GA|GB)\b", line) for line in devices_of(text))
    users = sorted(line.split()[0] for line in devices_of(text) if re.search(r"\bSN\b", line))
    assert users == ["xib_shift", "xout_gate_source", "xshift_bias"]


@pytest.mark.parametrize("term,kept,moved", [("shift_b", "GA", "NB"), ("shift_a", "GB", "NA")])
def test_one_side_variants(netlist, term, kept, moved):
    text = narrow_span.variant(netlist, {term})
    gates = {line.split()[0]: line.split()[2] for line in devices_of(text) if line.startswith("xrect_") and "cascode" not in line}
    print(term, gates)
    assert sorted(gates.values()) == sorted([kept, kept, moved, moved])

    # the side back at its node loses its source, segments and sink, and the shift bias stays for the other side
    assert len(devices_of(text)) == len(devices_of(netlist)) - 4 and f"xshift_{term[-1]}_" not in text
    assert "xshift_bias SN SN VDD" in text


def test_equal_shift_currents(netlist):
    text = narrow_span.variant(netlist, {"shift_error"})
    print([line for line in text.splitlines() if "shift" in line and not line.startswith("*")])

    # side A: the sink copies the source's current out of NA; side B: the source copies the sink's current into NB
    assert "vshift_a_meter GA_SOURCED GA 0" in text and "fshift_a_sink NA VSS vshift_a_meter 1" in text
    assert "vshift_b_meter GB GB_SUNK 0" in text and "fshift_b_source VDD NB vshift_b_meter 1" in text
    assert not re.search(r"(?m)^x(shift_a_sink|shift_b_source) ", text)


def test_held_copy_directions(netlist):
    text = narrow_span.variant(netlist, {"copy_drain"})
    print([line for line in text.splitlines() if "ix_copy_a" in line or "ir_copy" in line])

    # a PMOS copy's current leaves its drain into the meter, an NMOS copy's current enters its drain from the meter
    assert "vix_copy_a_meter IX_COPY_A_HELD IX_COPY_A_HELD_E 0" in text and "fix_copy_a_copy VSS NA vix_copy_a_meter 1" in text
    assert "vir_copy_meter IR_COPY_HELD_E IR_COPY_HELD 0" in text and "fir_copy_copy NA VSS vir_copy_meter 1" in text
    assert "eir_copy_hold IR_COPY_HELD_E VSS IRD VSS 1" in text and "eix_copy_b_hold IX_COPY_B_HELD_E VSS IX VSS 1" in text
    assert not re.search(r"(?m)^x(ir_copy_cascode|il_copy_cascode|ix_cascode_b) ", text)


@pytest.mark.parametrize("patch", [lambda text: re.sub(r"(?m)^xrect_a_copy .*\n", "", text),
                                   lambda text: text.replace("xrect_b_diode BD GB", "xrect_b_diode BD NB"),
                                   lambda text: re.sub(r"(?m)^xbleed_2 .*\n", "", text),
                                   lambda text: text + "xshift_a_2 SA2 NA VSS rppd w=0.5u l=47u\n"])
def test_garbled_netlist_fails(netlist, patch):
    garbled = patch(netlist)
    assert garbled != netlist
    with pytest.raises(BreakdownError):
        narrow_span.variant(garbled, RELEASE1_TERMS)
    print("garbled netlist refused")


def test_garbled_copy_fails(netlist):
    with pytest.raises(BreakdownError, match="drains at"):
        narrow_span.variant(netlist.replace("xix_copy_a NA IX", "xix_copy_a NB IX"), {"copy_drain"})
    with pytest.raises(BreakdownError, match="lines of xturn_copy"):
        narrow_span.variant(re.sub(r"(?m)^xturn_copy .*\n", "", netlist), {"rectifier_drain"})
    print("garbled copies refused")


def test_dangling_node_fails(netlist):
    with pytest.raises(BreakdownError, match="single element"):
        narrow_span.dangling(netlist.replace("xshift_a_1 SA1 NA", "xshift_a_1 SA9 NA"))
    for label, off in narrow_span.rows():
        if narrow_span.expressed(off):
            narrow_span.dangling(narrow_span.variant(netlist, off))
    print("every variant leaves no node on a single element")


def test_unknown_and_unexpressed_terms_fail(netlist):
    with pytest.raises(BreakdownError, match="no terms"):
        narrow_span.variant(netlist, {"nokit"})
    with pytest.raises(BreakdownError, match="base_current"):
        narrow_span.variant(netlist, {"base_current"})
    print("unknown and unexpressed terms refused")


def test_rows_cover_every_term():
    found = narrow_span.rows()
    print([label for label, _ in found])
    assert [off for _, off in found] == [frozenset(), *(frozenset({term}) for term in TERMS), RELEASE1_TERMS]


# Variants against the model at three points, a second simulation of every row that a netlist expresses

CURRENT_TOLERANCE = 20e-9
NODE_TOLERANCE = 5e-3
PROBES = ["i(vmeter1)", "i(vmeter2)", "v(xdut.na)", "v(xdut.nb)"]


@pytest.fixture(scope="module")
def point_runs(design, netlist, tmp_path_factory):
    p = PROGRAMMINGS["250_300"]
    sweep = p.sweep()
    indices = [int(np.argmin(abs(sweep - current))) for current in (p.il, (p.il + p.ir) / 2, p.ir)]
    chosen = [(label, off) for label, off in narrow_span.rows() if narrow_span.expressed(off)]
    runs = []
    for label, off in chosen:
        run = decks.dc_run(design, p, TYPICAL, netlist=narrow_span.variant(netlist, off))
        start, end = run.body.index(".control"), run.body.index(".endc")
        control = [".control"]
        for index in indices:
            control += [f"alter vsweep dc={index}", "op", f"echo point {index}", "print " + " ".join(PROBES)]
        run.body = run.body[:start] + "\n".join(control) + "\n" + run.body[end:]
        run.name = "point_" + ("_".join(sorted(off)) or "shifted")
        runs.append(run)
    outcomes = ngspice.run_batch(runs, tmp_path_factory.mktemp("points"), workers=2)
    tables = tables_for(design, TYPICAL)
    found = {}
    for (label, off), outcome in zip(chosen, outcomes):
        assert outcome.ok, outcome.errors
        values = narrow_span.read_points(outcome.log, indices, PROBES)
        model = CellModel(design, tables, TYPICAL.vdd, off=off).sweep(p, sweep[indices])
        found[off] = ({key: np.array([values[index][key] for index in indices]) for key in PROBES}, model)
    return found


def test_variants_match_the_model(point_runs):
    base, _ = point_runs[frozenset()]
    for off, (simulated, model) in point_runs.items():
        i1, i2 = abs(simulated["i(vmeter1)"]), abs(simulated["i(vmeter2)"])
        print(sorted(off), "i1", np.round(i1 * 1e6, 3), np.round(model["i1"] * 1e6, 3), "i2", np.round(i2 * 1e6, 3),
              np.round(model["i2"] * 1e6, 3), "NA", np.round(simulated["v(xdut.na)"], 3), np.round(model["na"], 3))
        assert np.allclose(i1, model["i1"], rtol=0, atol=CURRENT_TOLERANCE)
        assert np.allclose(i2, model["i2"], rtol=0, atol=CURRENT_TOLERANCE)
        assert np.allclose(simulated["v(xdut.na)"], model["na"], rtol=0, atol=NODE_TOLERANCE)
        assert np.allclose(simulated["v(xdut.nb)"], model["nb"], rtol=0, atol=NODE_TOLERANCE)

        # each term moves ngspice's cell by more than twice the tolerance, so the agreement is no accident
        if off:
            moved = max(np.max(abs(abs(simulated[key]) - abs(base[key]))) for key in ("i(vmeter1)", "i(vmeter2)"))
            shifted = max(np.max(abs(simulated[key] - base[key])) for key in ("v(xdut.na)", "v(xdut.nb)"))
            assert moved > 2 * CURRENT_TOLERANCE or shifted > 2 * NODE_TOLERANCE


# Points, limits and operating points

def test_points_by_hand():
    # 250/300 sweeps from 0 to I_R + S/2 = 325 uA, 50/350 from 2 uA (I_L - S/10 less three steps of 6 uA) to 500 uA
    for name, currents in (("250_300", (0.0, 250e-6, 300e-6, 325e-6)), ("50_350", (2e-6, 50e-6, 350e-6, 500e-6))):
        p = PROGRAMMINGS[name]
        found = p.sweep()[narrow_span.points(p)]
        print(name, found * 1e6)
        assert found == pytest.approx(currents, abs=1e-12)


def test_limits_of_the_bench():
    found = narrow_span.limits()
    print(found)
    assert found["slope_error_pct"] == 5 and found["breakpoint_error_pct"] == 3


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "slope_250_300"\nfigure = "dc_250_300.slope_error_pct"\nmax = 5\n')
    with pytest.raises(BreakdownError, match="breakpoint_error_pct"):
        narrow_span.limits(path=path)
    path.write_text("[[spec]\n")
    with pytest.raises(Exception):
        narrow_span.limits(path=path)


POINT_PROBES = ["v(xdut.na)", "@n.xdut.xir_copy.nsg13_hv_nmos[vdss]"]
LOG = "point 3\nv(xdut.na) = 4.03e-01\n@n.xdut.xir_copy.nsg13_hv_nmos[vdss] = 2.38e-01\npoint 8\nv(xdut.na) = 4.10e-01\n" \
      "@n.xdut.xir_copy.nsg13_hv_nmos[vdss] = 2.38e-01\n"


def test_operating_points_read():
    found = narrow_span.read_points(LOG, [3, 8], POINT_PROBES)
    print(found)
    assert found[8]["v(xdut.na)"] == pytest.approx(0.41)


@pytest.mark.parametrize("log,message", [(LOG.replace("point 8", "point 9"), "no point 8"),
                                         (LOG.replace("v(xdut.na) = 4.10e-01\n", ""), "no v\\(xdut.na\\)"),
                                         (LOG.replace("4.10e-01", "4.1O"), "not a number"),
                                         (LOG.replace("4.10e-01", "nan"), "not finite"),
                                         ("", "no point 3")])
def test_garbled_operating_points_fail(log, message):
    with pytest.raises(BreakdownError, match=message):
        narrow_span.read_points(log, [3, 8], POINT_PROBES)
    print("garbled printout refused")


def test_stopped_point_read():
    log = "doAnalyses: DC:  Timestep too small;  vsweep = 1: trouble with xdut.xq1_0:npn13g2_nx_vbic-instance q.xdut.xq1_0.qnpn13g2\n"
    print(narrow_span.stopped_at(log))
    assert narrow_span.stopped_at(log).startswith("vsweep = 1 (timestep too small")
    assert narrow_span.stopped_at("") == "before the sweep"


def test_failure_has_no_figures():
    failure = Failure("dc_50_350_shifted", "ss_m40C_1.62V", ("Timestep too small",), "vsweep = 1", "build/narrow_span/cost/run")
    with pytest.raises(BreakdownError, match="ngspice failed"):
        failure["slope_error_pct"]
    row = [("As designed", frozenset(), figures(), failure)]
    text = "\n".join(narrow_span.cost_table(row, figures()) + narrow_span.failures(row))
    print(text)
    assert "| failed |" in text and "stopped at vsweep = 1" in text


# Worst picks

def figures(**values):
    return {name: values.get(name, 1.0) for name in narrow_span.FIGURES}


@pytest.mark.parametrize("reverse", [False, True])
def test_dominant_term_in_both_orders(reverse):
    # a fall of 0.6 beats a rise of 0.5 in either order, and the release 1 row of three terms never counts
    terms = [("Lower", frozenset({"bleed"}), figures(slope_error_pct=0.4), None),
             ("Higher", frozenset({"base_current"}), figures(slope_error_pct=1.5), None)]
    rows = [("Shifted cell", frozenset(), figures(), None),
            ("Release 1 cell", frozenset({"shift_a", "shift_b", "bleed"}), figures(slope_error_pct=9.0), None),
            *(terms[::-1] if reverse else terms)]
    found = narrow_span.dominant(rows)
    print("reversed" if reverse else "in order", found["slope_error_pct"])
    assert found["slope_error_pct"] == ("Lower", 1.0, 0.4)


def test_dominant_needs_a_single_term():
    with pytest.raises(BreakdownError):
        narrow_span.dominant([("Shifted cell", frozenset(), figures(), None), ("Release 1 cell", RELEASE1_TERMS, figures(), None)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_short_of_saturation_lowest_first(order):
    p = PROGRAMMINGS["250_300"]
    first, left, right, last = narrow_span.points(p)
    entries = [(("250_300", left), {"ir_copy_cascode": (0.007, 0.180), "il_copy_cascode": (0.120, 0.212)}),
               (("250_300", right), {"ir_copy_cascode": (0.008, 0.176), "ix_copy_a": (1.2, 0.2), "nodes": {}}),
               (("250_300", last), {"ir_copy_cascode": (0.001, 0.2), "il_copy_cascode": (0.3, 0.2)})]
    simulated = dict(entries[index] for index in order) | dict(entries[2:])
    found = narrow_span.short_of_saturation(simulated)
    print(found)

    # the IR cascode at the last point sits below vdss while rectifier A is off, which does not count
    assert [(entry[1], entry[2]) for entry in found] == [(p.il, "ir_copy_cascode"), (p.ir, "ir_copy_cascode"), (p.il, "il_copy_cascode")]
    assert found[0][3] == pytest.approx(0.007 - 0.180) and found[1][3] == pytest.approx(0.008 - 0.176)
    assert found[2][3] == pytest.approx(0.120 - 0.212)


# Headroom against ngspice at one point

@pytest.fixture(scope="module")
def headroom(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("headroom")
    return (narrow_span.simulated_headroom(design, SLOW, folder, workers=1, benches=("250_300",)),
            narrow_span.model_headroom(design, SLOW, benches=("250_300",)))


def test_headroom_against_ngspice(headroom):
    simulated, model = headroom
    p = PROGRAMMINGS["250_300"]
    _, left, right, _ = narrow_span.points(p)
    for index in (left, right):
        nodes, predicted = simulated[("250_300", index)]["nodes"], model[("250_300", index)]["nodes"]
        print(index, {node: (round(nodes[node], 3), round(predicted[node], 3)) for node in ("NA", "NB", "GA", "GB", "IRC", "ILC", "XB", "BD")})

        # the shifts are one resistor drop of about 0.3 V, GA above NA and GB below NB
        assert 0.25 < nodes["GA"] - nodes["NA"] < 0.4 and 0.25 < nodes["NB"] - nodes["GB"] < 0.4
        for device, values in simulated[("250_300", index)].items():
            if device == "nodes":
                continue
            vds, vdss = values
            model_vds, saturation = model[("250_300", index)][device]
            print(f"  {device}: VDS {vds:.3f} / {model_vds:.3f} V, vdss {vdss:.3f} V, 2 ID/gm {saturation:.3f} V")
            assert model_vds == pytest.approx(vds, abs=0.02)

            # 2 ID/gm reads within a factor 1.6 of PSP's vdss for every device here
            assert vdss / 1.6 < saturation < 1.6 * vdss


def test_saturation_voltage_by_hand(design):
    # in weak inversion ID grows e-fold in n VT, so 2 ID/gm = 2 n VT; at 10 nA a 10/4 um NMOS is deep in weak inversion
    model = CellModel(design, tables_for(design, TYPICAL), TYPICAL.vdd)
    from scipy.optimize import brentq
    vgs = brentq(lambda v: float(model.mos("shift_a_sink", v, 1.0)) - 10e-9, 0.0, 1.5)
    found = narrow_span.saturation_voltage(model, "shift_a_sink", vgs, 0.0)
    thermal = 8.617333e-5 * (TYPICAL.temp + 273.15)
    print(f"VGS {vgs:.3f} V, 2 ID/gm {found * 1e3:.1f} mV, 2 VT {2 * thermal * 1e3:.1f} mV")
    assert 2 * 1.1 * thermal < found < 2 * 1.8 * thermal

    # in strong inversion 2 ID/gm is about VGS - VT, and 100 uA in one 10/4 um finger needs some 0.5 V of it
    vgs = brentq(lambda v: float(model.mos("shift_a_sink", v, 1.0)) - 100e-6, 0.0, 2.0)
    found = narrow_span.saturation_voltage(model, "shift_a_sink", vgs, 0.0)
    print(f"VGS {vgs:.3f} V, 2 ID/gm {found:.3f} V")
    assert 0.3 < found < 0.9


def test_headroom_table_needs_every_point(headroom):
    simulated, model = headroom
    p = PROGRAMMINGS["250_300"]
    left = narrow_span.points(p)[1]
    missing = {key: value for key, value in simulated.items() if key != ("250_300", left)}
    with pytest.raises(BreakdownError, match="no point"):
        narrow_span.headroom_table("250_300", missing, model)
    print("headroom without a point refused")


def test_generated_page_names_its_command(design, headroom):
    corner = ngspice.corners(LIMITS)["ff"]
    rows = [(label, off, figures(), figures() if narrow_span.expressed(off) else None) for label, off in narrow_span.rows()]
    simulated, model = headroom
    both = {("50_350", index): simulated[("250_300", narrow_span.points(PROGRAMMINGS["250_300"])[position])]
            for position, index in enumerate(narrow_span.points(PROGRAMMINGS["50_350"]))}
    both_model = {("50_350", index): model[("250_300", narrow_span.points(PROGRAMMINGS["250_300"])[position])]
                  for position, index in enumerate(narrow_span.points(PROGRAMMINGS["50_350"]))}
    costs = {name: [(label, off, figures(), figures()) for label, off in narrow_span.COST_ROWS] for name in narrow_span.HEADROOM_BENCHES}
    text = narrow_span.document(design, "abc1234", {corner: rows}, (simulated | both, model | both_model), costs, folder=Path("/nonexistent"))
    print(text.splitlines()[0])
    assert text.splitlines()[0].startswith("<!-- Generated by `python -m rioloop narrow-span` at commit abc1234")
    assert re.search(r"(?m)^\| base_current \| 1 \| no netlist \|", text)
