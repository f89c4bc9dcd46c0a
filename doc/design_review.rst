Design review table
===================

This table records every fault found against the design of pwl_cell and what the project has done about it. The
plan's review was held before the project began, and its findings and fixes are given in the design review that
comes with the plan. That review was not redone here. For each finding the table names the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A finding counts as covered only when
the named test or run exists and passes.

A figure marked "sign-off run" comes from ``signoff run signoff/pwl_cell.toml`` at commit ab72bb1 on the extracted
netlist, whose verdict was SIGNOFF PASS (see the datasheet, section Figures over corners). Every other figure names
its own run.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1 Off output breaks the VCE limit
     - Without a cascode, VCE of the off HBT is 1.54 V at tt, 27 C, 1.98 V.
     - binding row
     - An sg13_hv_nmos cascode in each output (out_cascode), its gate at VCG, two diode drops above VSS (see
       R30-0).
     - Rows vce_150_250 and vce_50_350 at every corner, and vce_start.
     - Covered. Met at every corner on the extracted netlist, worst 1.304 V at ff, 125 C, 1.98 V (sign-off run).
   * - 2 Rectifier knee too soft when hot
     - With 400/8 um copies at full current, the off output is 1.11% of I_H at ff, 125 C, 1.98 V.
     - binding row
     - Copies at 1/K (K = 2) and rectifier copies of 200/2 um. The knee-side copies have no cascodes.
     - Rows off_* and plateau_* at ff and 125 C, and the knee cases of tests/test_measure.py.
     - Covered. At ff and 125 C the off output is at most 0.22% of I_H and the plateau at most 1.42% of I_H
       (sign-off run).
   * - 3 Probed inner nets not labelled
     - Under a layout fault, a probe reaches only the nets labelled in the top cell.
     - fault check
     - rioloop/blocks/pwl_cell/layout.py labels E12, E34, B1, B2, C1, C2, NA and NB on metal in the top cell.
     - ``rioloop.checks.labels`` in CI (``make layout-checks``), and the faults q2_area_150_250 and q2_area_50_350.
     - Covered. All 8 pins and 8 probed nets are labelled, and signoff's faults check catches both Q2-area faults
       (sign-off run).
   * - 4 Monte Carlo statistic adds the systematic error
     - Mean plus 3 sigma is held against 5% of S, so the systematic error adds to the spread.
     - binding row
     - The budget holds the systematic error plus 3 sigma, with 24 units a loop transistor.
     - The eight mismatch rows, and the model's prediction against 200-sample runs (Model predictions against
       ngspice, section Mismatch at tt, 200 samples, and the Mismatch report).
     - Covered. The worst end of mean -/+ 3 sigma is 4.64% of S (i2 right, 150/250) in 40 samples (sign-off run).
       The model's sigma lies within 18% of a 200-sample ngspice run on the schematic and within 9% of a
       200-sample run on the extracted netlist.
   * - 5 Slope sign of i1
     - abs(slope / m - 1) reads 200% for an ideal falling ramp.
     - binding row
     - i1 is compared with -m and i2 with +m.
     - tests/test_measure.py, in which ideal curves read zero and swapped outputs read 200%.
     - Covered.
   * - 6 E34 follows the resistor corner
     - At the bcs resistor corner of ff, E34 falls to 0.27 V, which moves the breakpoints.
     - binding row
     - The breakpoint copies are cascoded, and E34 is held by the flipped follower.
     - Corner-crossing study.
     - Covered. No row is missed at any crossing on the extracted netlist. With bcs resistors the worst
       breakpoint is 0.83% of S (ss MOS, 125 C, 1.98 V), and the worst of all crossings is 1.10% of S (ff MOS
       with wcs resistors and HBTs, 125 C, 1.98 V), from the crossing study at commit ce02d13.
   * - 7 Headroom and IX compliance
     - With 400/8 um devices the IX pin sits at 0.06 V at ss, -40 C for 50/350.
     - plan row
     - Every mirror is sized from the 1.62 V stack.
     - Rows compliance_ix_* at every corner.
     - Covered. The lowest V(IX) is 0.470 V at ss, -40 C, 1.62 V for 50/350 (sign-off run).
   * - 8 E34 holder cannot reach 60 degrees
     - With the shunt gate alone the phase margin is about 6 degrees.
     - plan row
     - The follower runs at I_H/4, and a 70 x 70 um cap_cmim sits at the shunt gate.
     - Rows e34_phase_margin and e34_start, and the hand formula of the two-pole loop (E34 holder loop, section
       Hand formula).
     - Covered. The phase margin is at least 65.5 degrees and start-up takes at most 0.21 us at every corner
       (sign-off run).
   * - 9 CI time and convergence at 125 C
     - A sweep was reported to take 24 s, which was not reproduced.
     - CI
     - Benches step S/50, each point starts from the last, and a point may take 100 Newton steps.
     - Bench run times, and the CI time that ``.ci/run`` prints.
     - Covered. One DC run takes 1.0 to 3.3 s on the schematic and 3.7 to 14.3 s on the own extractor's netlist
       (Extraction, section Against Magic). ``.ci/run`` on a clean clone took 645 s on 8 cores (commit ce02d13)
       and 2,228 s on 2 cores (commit c99072c).
   * - 10 Channel-length modulation spends the breakpoint budget
     - Plain copies put the breakpoint at +2.85% of S at ff, 125 C, 1.98 V.
     - binding row
     - Low-voltage cascodes on the I_R and I_L mirrors, on the ix copy into NB, on the rectifier B mirror and on
       the I_H diode.
     - Rows breakpoint_* at 125 C and 1.98 V.
     - Covered. The worst breakpoint is 0.94% of S at ff, 125 C, 1.98 V (sign-off run).
   * - 11 Stretch rows out of reach
     - The first cut takes 48,000 um2 of gate and reaches 2.0 MHz.
     - stretch row
     - 1/K copies and short cascodes.
     - The stretch rows area and bandwidth, printed each run, and the Bandwidth report.
     - Bandwidth met with 12.5 MHz at ff and 15.4 MHz at tt, within 19% of the dominant node's hand estimate.
       Area missed with 67,567 um2 against 10,000 um2, and printed as a missed stretch row (sign-off run).
   * - 12 Pending wildcard hides a regression
     - A row ROW* hides a met item ROW/schematic.
     - CI
     - The locked list names ROW and ROW/schematic apart.
     - signoff/pending, narrowed by signoff's own check.
     - Covered.
   * - Emitter wiring note
     - Each ohm in the Q3 and Q4 emitter paths moves the slope by about 0.46% at -40 C for 50/350.
     - binding row
     - Wide row bars, a 10 um spine and a 6 um star trunk. The base wiring of Q3 and Q4 runs apart from their
       collector current.
     - Emitter-path resistance of the loop transistors, and the row extracted_slope on the own extractor's netlist,
       which carries every wire resistance.
     - Covered. Each emitter path has 0.399 ohm at typical and 0.586 ohm at high wire resistance (``make layout``
       at commit ab72bb1). The extracted slope lies within 0.017% of the schematic's (sign-off run).

Cases of the second review of the plan
--------------------------------------

A second review of the plan was filed as an issue. Its cases 1 and 2 are numbered 13 and 14 here.

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 13 E34 follows I_H
     - At I_H = 50 uA, E34 falls to about 0.15 V and the tail leaves saturation.
     - binding row once I_H is programmed
     - None yet. The I_H range is to be agreed with the current DAC of release 2, with a holder bias that does
       not follow I_H.
     - Row release2:bias_dac:ih_range in signoff/pending.
     - Open and listed. At I_H = 50 uA the plateau reaches 2.65% (150/250) and 4.25% (50/350) of I_H at ff,
       125 C, 1.98 V. At I_H = 150 uA it stays at 1.21% and 0.29% there and at 0.36% and 0.13% at ss, -40 C,
       1.62 V, with every other DC figure within its limit. These come from the DC benches on the schematic of
       commit ab72bb1, one run each.
   * - 14 Crossings omit slow transistors with low resistors
     - ss MOS with bcs resistors at 1.62 V, -40 and 125 C.
     - binding row
     - None, because every row holds there, though with little margin. At ss MOS, bcs resistors, 125 C and
       1.62 V, E34 sits at 0.278 V, so the tail copy works on its knee. Its VDS of 0.250 to 0.284 V lies around
       its VDS,sat of 0.262 V, and its current moves from 98.68 to 100.17 uA as E12 moves by 33 mV across the
       sweep. Release 2 must keep this window (finding R2-3).
     - Corner-crossing study, cases ss_res_low and ss_res_hbt_low, and the tail probe run of case 14 below.
     - Held. No row is missed (crossing study at commit ce02d13). The plateau of 150/250 reaches 1.57% of I_H,
       0.43% of I_H inside its 2% row (tail probe run at commit 2be0e3d).

The tail probe run of case 14 simulated the bench dc_150_250 on the extracted netlist (build/pex/pwl_cell.spice)
built by ``make netlist benches layout extract`` at commit 2be0e3d. It ran at ss MOS, bcs resistors and capacitors,
wcs HBTs, 125 C and 1.62 V, the crossing study's case ss_res_low. The deck was rendered by ``rioloop.decks.dc_run``
and run by ``rioloop.sim.ngspice``, with a 0 V source in the drain of the tail copy (xih_tail) to meter its current
and with its saturation voltage read from the model (vdss). Two more runs moved the tail's drain 30 mV above and
30 mV below E12. A last run swept the tail copy alone at the same corner, with its gate-source voltage of 0.8209 V
from the cell. The scripts are studies/tail_knee.py and studies/tail_alone.py, which you run from the repository's
root with the project's interpreter after ``make netlist benches layout extract``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure of the tail probe run
     - Value
   * - E34 over the sweep
     - 0.2775 to 0.2784 V
   * - E12 over the sweep
     - 0.2528 to 0.2862 V (33.4 mV)
   * - Tail current over the sweep
     - 98.68 to 100.17 uA
   * - VDS of the tail over the sweep
     - 0.2504 to 0.2837 V
   * - VDS,sat of the tail
     - 0.2623 V
   * - Tail current at ix = 200 uA, drain at E12 + 30 mV, E12 and E12 - 30 mV
     - 100.03, 98.68 and 96.59 uA
   * - dI/dVDS of the tail alone at VDS = 0.25 V and at 0.6 V
     - 57 and 5.7 uA/V
   * - Plateau of 150/250 (worst at i2, ix = 260 uA, 98.43 uA)
     - 1.568% of I_H
   * - Slope, breakpoint and off output of 150/250
     - 2.553%, 0.763% of S and 0.047% of I_H

Findings of the release 2 review
--------------------------------

The design review that comes with the plan also covers its release 2 sections, read before any of release 2 was
built. Its findings join this table as R2-1 to R2-5, and this project did not redo that part either. No part of
release 2 exists in the project yet, so none of these is covered.

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Will be covered by
     - Status
   * - R2-1 Subtraction mirror spends the floor
     - On the right floor the copy's source-drain voltage is 0.28 V against 0.58 V on its diode (ff, 125 C,
       1.98 V). A plain 400/1 um mirror with ideal 100 uA cores puts 1.05% of I_H1 on the floor, past the 1% row
       on its own.
     - binding row
     - The mirror spends at most 0.3% of I_H1. The input side follows the copy, held at V(Y) by an amplifier
       (0.21% at ff in the plan's study), because a cascode on the copy has no room at the floor. The model states
       the floor as the mirror part plus the difference between the two cores, each with its sign.
     - Row floor of pwl_pair at every corner and point, and a run of the mirror alone with ideal cores at tt, ss
       and ff.
     - Not built yet.
   * - R2-2 A negative floor reads zero
     - Where y22 exceeds y21, Y rises to VDD and the bench reads zero, so a floor error of that sign passes unseen.
     - binding row
     - The bench sinks a fixed 5 uA from Y beside the load and subtracts it.
     - A measure test in which a floor of either sign just past 1% fails.
     - Not built yet.
   * - R2-3 The E34 window closes at the ends of the I_H range
     - At E34 = 0.27 V and I_H = 150 uA the slope error is 5.56%, the breakpoint 3.04% of S and the plateau 3.53%
       at ff, 125 C, 1.98 V. The resistor that holds ff gives 0.31 V with ss MOS and bcs resistors at 125 C,
       1.62 V, where the plateau reads 2.14%.
     - binding row
     - The sizing derives the E34 window at every corner from the tail copy at I_H = 150 uA and 125 C and from
       the stack at 1.62 V and -40 C. It picks IB and an E34 generator whose spread fits inside that window, and
       both resistor corners are crossed with both MOS corners at 125 C and 1.62 V.
     - Rows of dc_ih50_150_250 and dc_ih150_150_250 at every corner, and the model's window against ngspice at the
       crossings.
     - Met. IB (37.5 uA) feeds the holder, its reference and VBP, and E34 is IB times the release 1 rppd (1/46 um),
       0.36 to 0.44 V. The twelve rows of both benches hold on the extracted netlist at every corner point (Margins),
       and the generator fits inside the window at the six corners of E34 window, with 46 mV to the lower edge at
       ss MOS, bcs resistors, 125 C, 1.62 V.
   * - R2-4 Sign-off time of the new cell benches
     - The three new cell benches hold 151, 151 and 326 points, so 27 runs solve 16,956 points, about 1,450 CPU
       seconds at 0.086 s a point (hand calculation). The benches of three blocks then take about 39 of the 50
       minutes on two cores.
     - CI
     - The budget is kept in points. Points are cut where no figure reads them and the E34 loop bench is made four
       times cheaper, but no corner, sample or row is cut.
     - Points and CPU seconds of every bench in Bench run times, and the wall time of ``.ci/run`` on two cores.
     - Partly met at commit ec7e62d: the DC benches sweep 7,437 points in place of 15,745, the E34 loop bench takes
       443 CPU seconds in place of 2,110 (studies/bench_cost.py), and ``.ci/run`` took 1,416 s on two cores. The
       CPU seconds of the DC, AC and pex benches were not measured. Open at commit f9827a5: with the benches at
       I_H = 50 and 150 uA and 32 units a loop transistor, ``.ci/run`` did not end within 100 minutes on two cores, over the budget,
       because a DC run on the extracted netlist of 32 units costs 16.3 CPU s against 5.7 s with 24 (Bench run
       times).
   * - R2-5 DAC output errors add up on a narrow span
     - At 250/300 uA, IR at +0.5% and IL at -0.5% widen the span by 2.75 uA, which is a slope error of 5.5% before
       the cell adds its own (hand calculation).
     - binding row
     - IL and IR share their reference and unit type. The new rows span_error (1% of the programmed span) and
       mismatch_span (2%, mean plus 3 sigma over 40 samples) hold the codes of the cell's four programmings.
     - Rows span_error and mismatch_span of bias_dac, and a run of the DAC programming the cell at 250/300 uA.
     - Not built yet.

Findings of the review of the signed-off cell
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 15 Mutations of own checks pass the tests
     - Nine own checks had mutations that no test caught.

       - rioloop.blocks.pwl_cell.measure with the B1 - E34 term dropped, or with B2 - E34 read as B2 - E12
       - rioloop.checks.centroid with the grid tolerance doubled, or with holes ignored
       - rioloop.checks.labels with the probe box widened to 3 um
       - rioloop.blocks.pwl_cell.loop with the worst margin taken by max
       - rioloop.blocks.pwl_cell.mismatch with the sigma tolerance reversed
       - rioloop.blocks.pwl_cell.veriloga with i1 and i2 swapped, or with the limit raised from 1% to 2%
       - rioloop.blocks.pwl_cell.pex with abs dropped
       - rioloop.blocks.pwl_cell.sizing with the least margin taken in the wrong sense
       - rioloop.blocks.pwl_cell.bandwidth, which had no case just inside the low side
     - own check
     - A test case for each mutation, which the mutated check fails.
     - New tests in tests/test_measure.py, test_centroid.py, test_labels.py, test_loop.py, test_mismatch.py,
       test_veriloga.py, test_pex.py, test_sizing.py and test_bandwidth.py.
     - Fixed in this change.
   * - 16 Extractor repeats the size comparison of LVS
     - The extractor compared device sizes with the schematic within 1%, which repeats signoff's LVS.
     - own check
     - The extracted netlist carries the sizes as drawn, and the extractor compares no sizes.
     - tests/test_extract.py
     - Fixed in this change.
   * - 17 Per-net capacitance differs from Magic
     - The own extractor's capacitance against Magic's is 0.69 on IX, IR, IL and NT, 1.28 on E12 and E34, and
       0.89 in total, so the total hides the spread between nets.
     - own check
     - On E12 and E34 the extractor spread an edge's fringe, and its sidewall coupling, across a neighbouring
       wire of the same layer onto the wire beyond it. A wire now hides the part of the band behind it, and
       sidewall coupling is counted only between facing edges. E12 and E34 read 1.08 of Magic's figure after
       the fix, and the total 0.74. The mirror nets (IX, IR, IL, NT, VDD) read 0.60 to 0.66 of Magic's, most
       likely because the sidewall term between neighbours is a parallel plate with no fringe.
     - The shielding test of tests/test_extract.py (three Metal1 wires against a hand calculation), and the
       per-net table of the extraction note (Extraction, section Capacitance per net), made by
       ``python -m rioloop.extract.capacitance``.
     - Fixed on E12 and E34. Open on the mirror nets, whose capacitance the own netlist may understate by up to
       40% against Magic's. Signoff's pex item, which requires half of Magic's total, passes.
   * - 18 Emitter-resistance note and strap estimate
     - Emitter-path resistance of the loop transistors gave Magic's values wrongly, and the strap estimate used
       typed-in wire values.
     - document
     - The values are read from the kit's ITF.
     - The strap test (tests/test_straps.py).
     - Fixed in this change.
   * - 19 Layout note gives two NMOS rows
     - The layout note gave two NMOS rows where the GDS has three.
     - document
     - The note is corrected.
     - None, a correction of the note.
     - Fixed in this change.
   * - 20 Wrong reason for case 14
     - The reason given for case 14 was that the tail keeps its headroom there, while the tail copy works on its
       knee at ss MOS, bcs resistors, 125 C and 1.62 V.
     - document
     - The reason is replaced by the measured one (case 14).
     - The tail probe run of case 14.
     - Fixed in this change.
   * - 21 Removed guard ring is no fault of signoff
     - The removed guard ring was only a pytest test, while the specification names it as a fault.
     - fault check
     - The fault no_guard_ring_e34 of signoff/pwl_cell.toml removes the whole ptap ring around one HBT array,
       and the own layout check (``rioloop.checks.centroid``) catches it through the fault's command and says keys. The
       one-bar patch stays as a test of that check.
     - Signoff's faults check.
     - Fixed in this change.
   * - 22 A NaN slope read as zero in the pex bench
     - ``rioloop.blocks.pwl_cell.pex`` took the worst slope delta with max, which drops a NaN, so a run with no finite slope
       ratio read 0%.
     - own check
     - A slope ratio that is not finite stops the bench with an error.
     - tests/test_pex.py, test_nan_slope_fails.
     - Fixed in this change.
   * - 23 A unit a few nm off its place emptied the array grid
     - ``rioloop.checks.centroid`` took the smallest step between unit positions as the pitch, so a unit 2 to 4 nm off
       its place, inside the grid tolerance, shortened the pitch and reported up to 8 empty places in a full
       array.
     - own check
     - The pitch is measured between columns and rows of positions that lie within 1 um of each other, and a
       unit off its place reads as one hole.
     - tests/test_centroid.py, test_centroid_error_at_the_grid_limit and
       test_unit_just_off_its_place_reads_as_one_hole.
     - Fixed in this change.
   * - 24 Verilog-A comparison accepted shifted or NaN sweeps
     - ``rioloop.blocks.pwl_cell.veriloga`` checked only the shapes of the two sweeps, so sweeps at other ix points, or with a
       NaN, were compared without an error.
     - own check
     - The ix columns must agree within a thousandth of a step, and every value must be finite.
     - tests/test_veriloga.py, test_sweeps_at_other_ix_points_fail and test_nan_in_a_sweep_fails.
     - Fixed in this change.

Findings of the review of the fixed holder bias
-----------------------------------------------

The fixed holder bias of the IB pin is a change of the architecture. Before it was built, a review read only the
requirements and the plan and ran the plan's own study decks (the fixed-bias cell of study
6 and the level-shifted cell of study 13) at the 27 sign-off points, at the crossings, in a loop-break bench and in
start-up transients. Its cases were simulated on the study cells, not on the project's netlist. The last two columns
give what the project's cell does with the same case.

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R14-1 B1 and B2 float when a rectifier is off
     - With rectifier B off at ix = 0, B2 of the study cell sits at 0.043 V, 0.42 V below E34, with no DC path, and
       the sweep of 50/350 uA at ss, 125 C, 1.8 V aborts at its second point (timestep too small at Q1).
     - convergence
     - None in this change. The project's cell converges at every point of every DC bench (the 100-step Newton
       limit of the DC testbench), but B1 and B2 still have no path of their own. The narrow-span rectifiers of
       issue 15 must give every node a defined DC path, and they take this case along.
     - The DC benches of the sign-off at every corner point and sample, and the corner-crossing study.
     - Fixed for the DC path, open for convergence. Since commit 38bfb79 a bleed of about 20 nA (sg13_hv_pmos 1/30 um
       from SN) feeds each of B1 and B2, so Q3 and Q4 keep a path while their rectifier is off (R15-4). Sweeps of the
       schematic still stop at a few corner points, which R15-1 records.
   * - R14-2 The tail runs far above I_H while IB is absent
     - Every cascode gate hangs on VREF, which comes from IB. With IB arriving 3 us after the programming, the IH
       diode cascode is off, the IH pin rises to VDD and the tail copy sinks 1,158 uA at ff, 125 C, 1.98 V
       (I_H = 100 uA, 50/350 uA, ix = 500 uA). The cell settles within 0.07 us once IB arrives.
     - start-up
     - None in the cell. The DAC sources IB and the programming currents from the same reference, so both arrive
       together, and the datasheet states that IB must be present whenever IH is. The IX keeper now takes its
       gate from IB instead of IH, so its current no longer follows I_H.
     - The start-up row e34_start, which ramps IB with the other currents.
     - Open for a late IB. A bench that steps IB after the programming has not been written.
   * - R14-3 E34 follows the supply as well as the resistor
     - The reference copy of the holder has its drain at VREF, 1.20 to 1.48 V, so at 1.62 V it carries 32.5 to
       36.2 uA instead of 37.5 uA. E34 of the study cell moves by up to 70 mV with VDD (ss, 125 C) and spans 0.360
       to 0.483 V over the corners and crossings, wider than the plan's 0.36 to 0.45 V.
     - binding row
     - The window is derived from the supply as well as from the corners (E34 window), and the present generator's
       spread is compared with it there.
     - The E34 window table and the rows of dc_ih50_150_250 and dc_ih150_150_250 at every corner point.
     - Held. Over the six corners of the window table the generator gives 0.362 to 0.443 V, with 46 mV to the lower
       edge at ss MOS, bcs resistors, 125 C, 1.62 V. At 1.62 V ngspice found no upper edge up to 0.50 to 0.53 V,
       where E34 stops following the resistor, so the upper margins are lower bounds (E34 window, commit f9827a5).
   * - R14-4 The worst crossing has slow HBTs at 1.98 V
     - ff MOS with wcs resistors and wcs HBTs at 125 C, 1.98 V gives a slope error of 4.12% and a breakpoint of
       2.42% of S at I_H = 150 uA on the study cell, against 3.62% and 2.21% at the sign-off ff point.
     - binding row
     - The corner-crossing study already crosses the HBT corner (cases ff_res_hbt_high and ss_res_hbt_low) at both
       supplies. It now runs every DC bench, both ends of the I_H range included.
     - Corner-crossing study.
     - Held. In the corner-crossing study of commit f9827a5 (40 crossings, 4 DC benches, extracted netlist) no row
       misses. The worst case is the one of the finding, ff MOS, wcs resistors and HBTs, 125 C, 1.98 V, at
       I_H = 150 uA: slope 3.64%, breakpoint 1.79% of S and plateau 1.34%. ss MOS with bcs resistors at 125 C,
       1.62 V reads plateau 1.33% at I_H = 150 uA.
   * - R14-5 The holder follower leaves saturation at ff, 125 C with E34 high
     - With ff MOS and wcs resistors at 125 C, 1.98 V and 62 uA in the shunt, the follower's VDS is 88 mV and the
       loop gain falls to 36.6 dB (62 dB at tt). E34 moves by 38 mV between mid-ramp and ix = 0, and no row fails,
       because the sink current is constant along a ramp.
     - margin
     - None. The follower's headroom bounds the window from above, which the E34 window states.
     - The E34 loop bench (e34_phase_margin and e34_start at every corner point, at I_H = 100 and 150 uA).
     - Held. No row fails.
   * - R14-6 The start-up transient rings or aborts on default settings
     - With the trapezoidal rule and a 2 ns step, i1 + i2 alternates by about 1% from point to point and reads
       10.4 us against 5 us, and one run aborts at 4.09 us.
     - own bench
     - The E34 loop bench integrates with Gear's method. With 32 units a loop transistor it also aborted (timestep
       too small at a Q4 unit) at 4 of the 27 corner points on both solvers, and it now runs with a relative
       tolerance of 1e-4.
     - The E34 loop bench at every corner point.
     - Fixed in this change.

Findings of the review of the level-shifted rectifiers
------------------------------------------------------

The level shift of the rectifier gates (issue 15, commit 38bfb79) is a change of the architecture. A review read
only the requirements, the plan and a proposal that describes the shift networks and the bleeds, with the rendered
netlist of commit 38bfb79. It ran its own benches of that netlist with ideal programming sources: 232 DC sweeps
over every programming of the specification and 100/200 uA at the 27 corner points and at two crossings at
125 C, 1.62 V, a 200-instance mismatch run of the shift devices and a 40-sample Monte Carlo of the cell at tt.
The last two columns give what the project has done with each case.

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R15-1 Sweep points do not converge from the point before
     - At ss, -40 C, 1.62 V ngspice falls back on gmin stepping at the first point past each knee (250/300 uA at
       ix = 251 uA, 50/350 uA at 54 and 354 uA), where NB jumps from 0.44 to 0.99 V or NA from 0.68 to 1.04 V in
       one step of S/50. 184 of the review's 231 finished sweeps fell back at least once after the initial
       operating point. While a rectifier is off its shift collapses (the side B sink carries 0.08 uA with GB at
       1 mV at ix = 0), and the node must swing back within one step.
     - convergence
     - None found. A clamp of NA and NB in the off state was proposed and not tried. Bench options do not remove
       it (see Convergence of the DC benches). The extracted-against-schematic slope check sweeps only from
       I_L - S/10 to I_R + S/10, because the whole schematic sweep of 50/350 uA at ss, -40 C, 1.62 V stops at
       its second point.
     - studies/convergence_count.py and the page Convergence of the DC benches. Every sign-off bench runs on the
       extracted netlist and fails on a sweep that stops.
     - Open. On the schematic 3 of 216 runs stop (5 benches and 3 further programmings at the 27 corner points),
       and ngspice falls back on gmin stepping 3.3 times a run. On the extracted netlist none of the 135 runs of the benches' programmings stops, and one of 216 runs of eight further programmings does (100/300 uA at ff, -40 C, 1.62 V).
   * - R15-2 One run gives no data
     - The review's bench of 50/350 uA at ss, 27 C, 1.98 V (I_H = 100 uA) stops at its first point, ix = 0, after
       every fallback of ngspice. A lone operating point at ix = 0 converges, and a sweep that starts at 6 uA
       completes.
     - convergence
     - None. The project's bench starts 50/350 at ix = 2 uA and converges at this corner point on the schematic
       and on the extracted netlist; its own stops are those of R15-1.
     - As R15-1.
     - Open, with R15-1.
   * - R15-3 Copies at NA and NB leave saturation at ss, -40 C, 1.62 V
     - With rectifier A at 144 uA (50/350 uA, ix = 48 uA) its source-gate voltage of 1.053 V and the shift of
       0.343 V leave NA at 0.224 V, so the IR copy has 0.22 V against 0.25 V, its cascode none, and it sinks 3.6%
       less. ix_cascode_b at the right knee (250/300 uA) has 0.07 V against 0.15 V, and ix_copy_b is 2.6% of i4
       short. The IL cascode at the left knee of 250/300 uA has 0.03 V against 0.11 V.
     - margin
     - None kept. Two of the review's fixes were run on the schematic at the 27 corner points of the five benches
       and lost margin: one shift segment on side A (slope_250_300 at 3.67% against 2.85%) and rectifier B of 20
       fingers (slope_250_300 at 3.03% and plateau_250_300 at 1.60% against 1.53%).
     - The headroom tables of the page Narrow span, model against ngspice.
     - Held. Every row holds with the copies short. The page Narrow span gives the cost: with the copies' drains
       held at their diode's voltage, slope_250_300 at ff, 125 C, 1.98 V goes from 2.85% to 2.45%.
   * - R15-4 B1, B2 and the shift nodes when a rectifier is off
     - Claim of the proposal. At I_R + S/10, GA sits 0.079 V below VDD and the shift source leaves saturation. At
       I_L - S/10 the side B sink starves. The bleeds hold B1 and B2 at 21.2 to 21.7 nA.
     - convergence
     - The bleeds of commit 38bfb79.
     - The DC benches at every corner point.
     - Held. Every node keeps a DC path.
   * - R15-5 Mismatch of a shift source against its sink
     - Over 200 instances at tt the offset of side A is 0.106 uA (one sigma) and of side B 0.099 uA, on a shift
       current of 6.75 uA. At three sigma this moves a breakpoint of 250/300 uA by 1.27% and 1.19% of S. The
       systematic offset of side B is +0.19 to +0.27 uA at I_L (up to 1.06% of S at ff, 125 C, 1.98 V).
     - binding row
     - None. The specification holds no Monte Carlo row at 250/300 uA.
     - breakpoint_250_300 at every corner point, and mismatch_i1_right_150_250 and its kin at 150/250 uA.
     - Held for the rows of the specification. The review's 40-sample Monte Carlo of the whole cell at 250/300 uA
       reads breakpoints up to 6.2% of S at mean plus three sigma (5.9% with the shift devices matched), and the
       model's smallest breakpoint sigma over the sizing space is 1.48% of S (Sizing benchmark). No row binds it.
   * - R15-6 The bleed against the off rows
     - The off output of 250/300 uA at I_L - S/10 is 0.080% of I_H at ss, all of it bleed, and 0.155% at ff,
       125 C, 1.98 V, where rectifier B leaks another 0.075% because the collapsed shift leaves GB at 0.145 V.
     - margin
     - None needed.
     - off_250_300 at every corner point.
     - Held.
   * - R15-7 Rated voltages of the shift devices
     - The level shift of the plan's study uses sg13_lv source followers, which see about 1.95 V from drain to
       source when a rectifier is off, above their rating.
     - breakdown
     - The project's shift is made of sg13_hv devices and rppd only. Every node of the cell lies between VSS and
       VDD in DC, so no MOS device sees more than 1.98 V across any two terminals at the highest supply, against
       the 3.3 V of the sg13_hv devices. The HBTs' VCE is held by the vce rows.
     - tests/test_design.py (test_netlist_has_no_ideal_element reads every device line of the rendered netlist as
       npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim) and the vce rows at every corner point.
     - Held.

Findings of the review of the output cascode gate
-------------------------------------------------

The bias of the output cascode gates (issue 30) is a change of the architecture. A review read only the
requirements, the plan and a proposal that describes the stack of VCG, with its rendered schematic netlist. It
ran its own benches of that netlist and of a copy with the gates at VDD: turn-ons from every current off at the
27 corner points and four crossings, every order of the four input currents, supply ramps and steps, DC sweeps of
the five bench programmings and of five programmings at the corners of the range, loop-break AC runs and output
pins held low. It ran neither the extracted netlist nor a Monte Carlo. R30-0 is the fault that the change mends.

.. list-table::
   :header-rows: 1
   :widths: 14 20 8 20 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R30-0 Turn-on with the supply up
     - Gates at VDD: VCE 1.533 V at ff, 125 C, 1.98 V (extracted).
     - binding row
     - Gates at VCG.
     - vce_start.
     - Fixed.
   * - R30-1 Plateau at a corner of the programming range
     - With ss MOS and bcs passives at 125 C, 1.62 V and I_H = 150 uA, the plateau reads 2.012% of I_H at
       250/300 uA and 2.002% at 100/150 uA on the schematic (2.011% and 2.001% with the gates at VDD). The tail
       copy at 150 uA is short, because an ideal tail reads 0.20%.
     - margin
     - None in this change, which does not cause it. The tail copy at 150 uA needs its diode's drain voltage or a
       lower saturation voltage.
     - None. No bench runs these two programmings. The programming grid records the same corner for its
       programmings of m = 3.
     - Open.
   * - R30-2 Schematic sweeps stop or read false
     - Of 315 DC sweeps of the bench programmings at seven corner sets, 3 stop at a relative tolerance of 1e-4
       (2 with the gates at VDD), among them tt, 125 C, 1.98 V at 50/350 uA. At the default tolerances the sweep
       of 50/350 uA with ss MOS and bcs passives at 27 C, 1.98 V alternates between points and reads a slope of
       7.3%. With selft=0 on every npn13G2 all 315 converge.
     - convergence
     - None in this change. The sign-off benches run on the extracted netlist, where no run of the sign-off
       stopped. selft=0 belongs to the repair of the sign-off cost.
     - As R15-1.
     - Open, with R15-1.
   * - R30-3 The gates leave VDD at hot, fast corners at 1.62 V
     - Claim of the proposal. VCG is 1.494 V at ff, 125 C, 1.62 V, so the on-side VCE falls from 0.472 to
       0.372 V there. No output row moves by more than 0.024 points.
     - margin
     - None needed.
     - The DC rows at every corner point.
     - Held.
