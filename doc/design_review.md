# Design review table

The findings against the plan of the cell and their fixes are recorded in the design review that comes with the plan, and this project did not redo that review. This table names, for each finding, what the project has done about it and the test or run that covers it. A finding counts as covered only when the named test or run exists and passes. Cases 13 and 14 come from a second review of the plan, filed as an issue: case 13 was checked by DC runs of the sized cell at I_H = 50 and 150 uA, case 14 by the crossing study.

| Finding | Failing case | Severity | Fix in the design | Covered by | Status |
|---|---|---|---|---|---|
| 1 Off output breaks the VCE limit | VCE of the off HBT 1.54 V at tt, 27 C, 1.98 V without a cascode | binding row | sg13_hv_nmos cascode with its gate at VDD in each output (out_cascode) | rows vce_150_250 and vce_50_350 at every corner | covered: met at every corner on the extracted netlist, worst 1.304 V at ff, 125 C, 1.98 V (`signoff run` of commit ab72bb1, SIGNOFF PASS) |
| 2 Rectifier knee too soft when hot | off output 1.11% at ff, 125 C, 1.98 V with 400/8 um copies at full current | binding row | copies at 1/K (K = 2), 200/2 um rectifier copies, knee-side copies left without cascodes | rows off_* and plateau_* at ff and 125 C; tests/test_measure.py knee cases | covered: off output at most 0.22% of I_H and plateau at most 1.42% of I_H at ff, 125 C (same run) |
| 3 Probed inner nets not labelled | a probe under a layout fault reaches only nets labelled in the top cell | fault check | E12, E34, B1, B2, C1, C2, NA and NB labelled on metal in the top cell by rioloop/layout.py | `rioloop.labels` in CI (`make layout-checks`), and the faults q2_area_150_250 and q2_area_50_350 | covered: all 8 pins and 8 probed nets labelled, and both Q2-area faults caught by signoff's faults check (same run) |
| 4 Monte Carlo statistic adds the systematic error | mean plus 3 sigma against 5% of S | binding row | budget of systematic plus 3 sigma; 24 units a loop transistor | the eight mismatch rows; the model's prediction and a 200-sample run in the mismatch report | covered: worst end of mean -/+ 3 sigma 4.64% of S (i2 right, 150/250) in 40 samples (same run); the model's sigma within 18% of a 200-sample ngspice run on the schematic (prediction table) and within 9% of a 200-sample run on the extracted netlist (report on mismatch) |
| 5 Slope sign of i1 | abs(slope / m - 1) reads 200% for an ideal falling ramp | every slope row | i1 is compared with -m and i2 with +m | tests/test_measure.py: ideal curves read zero, swapped outputs read 200% | covered |
| 6 E34 follows the resistor corner | E34 at 0.27 V at the bcs corner moves the breakpoints | binding row | breakpoint copies cascoded, E34 held by the flipped follower | crossing study | covered: no row missed at any crossing; with bcs resistors the worst breakpoint is 0.83% of S (ss MOS, 125 C, 1.98 V), and the worst of all crossings 1.10% of S (ff MOS with wcs resistors and HBTs, 125 C, 1.98 V), on the extracted netlist (crossing study at commit ce02d13) |
| 7 Headroom and IX compliance | IX pin at 0.06 V at ss, -40 C for 50/350 with 400/8 um devices | plan row | mirrors sized from the 1.62 V stack | rows compliance_ix_* at every corner | covered: lowest V(IX) 0.470 V at ss, -40 C, 1.62 V for 50/350 ({run}) |
| 8 E34 holder cannot reach 60 degrees | about 6 degrees with the shunt gate alone | plan row | follower at I_H/4, 70 x 70 um cap_cmim at the shunt gate | rows e34_phase_margin and e34_start; the hand formula of the two-pole loop in the E34 loop report | covered: phase margin at least 65.5 degrees and start-up within 0.21 us at every corner (same run) |
| 9 CI time and convergence at 125 C | 24 s a sweep reported, not reproduced | CI | S/50 steps, each point from the last; 100 Newton steps a point | doc/bench_timing.md; the CI time printed by .ci/run | covered: one DC run takes 1.0 to 3.3 s on the schematic and 3.7 to 14.3 s on the own extractor's netlist (extraction note), and `.ci/run` on a clean clone took 645 s on 8 cores (commit ce02d13) and 2,228 s on 2 cores (commit c99072c) |
| 10 Channel-length modulation spends the breakpoint budget | +2.85% of S at ff, 125 C, 1.98 V with plain copies | binding row | low-voltage cascodes on the I_R and I_L mirrors, the ix copy into NB and the rectifier B mirror, and on the I_H diode | rows breakpoint_* at 125 C and 1.98 V | covered: worst breakpoint 0.94% of S at ff, 125 C, 1.98 V (same run) |
| 11 Stretch rows out of reach | 48,000 um2 of gate and 2.0 MHz for the first cut | stretch row | 1/K copies, short cascodes | stretch rows area and bandwidth, printed each run; the bandwidth report | bandwidth met: 12.5 MHz at ff, 15.4 MHz at tt, within 19% of the dominant node's hand estimate; area missed: 67,567 um2 against 10,000 um2 (same run), printed as a missed stretch row |
| 12 Pending wildcard hides a regression | a met ROW/schematic hidden by ROW* | CI | the locked list names ROW and ROW/schematic apart | signoff/pending, narrowed by signoff's own check | covered |
| Emitter wiring note | each ohm in the Q3 and Q4 emitter paths moves the slope by about 0.46% at -40 C for 50/350 | binding row | wide row bars, a 10 um spine and a 6 um star trunk; base wiring of Q3 and Q4 apart from their collector current | doc/emitter_resistance.md; the own extractor's netlist, which carries every wire resistance, in the row extracted_slope | covered: 0.399 ohm in each emitter path at typical and 0.586 ohm at high wire resistance (`make layout` at commit ab72bb1), and the extracted slope within 0.017% of the schematic's ({run}) |
| 13 E34 follows I_H | at I_H = 50 uA E34 falls to about 0.15 V and the tail leaves saturation | binding row once I_H is programmed | none yet; the I_H range is to be agreed with the current DAC of release 2, with a holder bias that does not follow I_H | row release2:bias_dac:ih_range in signoff/pending | open and listed: at I_H = 50 uA the plateau reaches 2.65% (150/250) and 4.25% (50/350) of I_H at ff, 125 C, 1.98 V; at I_H = 150 uA it stays at 1.21% and 0.29% there and at 0.36% and 0.13% at ss, -40 C, 1.62 V, every other DC figure within its limit (DC benches on the schematic of commit ab72bb1, one run each) |
| 14 Crossings omit slow transistors with low resistors | ss MOS with bcs resistors at 1.62 V, -40 and 125 C | binding row | none needed: the tail keeps its headroom there | crossing study, cases ss_res_low and ss_res_hbt_low | held: the plateau of 150/250 reaches 1.57% of I_H at ss MOS, bcs resistors, 125 C, 1.62 V, and no row is missed (crossing study at commit ce02d13) |
