# Design review table

The plan of the cell was reviewed before design work started, by reading it against the requirements and the locked specification and by working concrete cases through it. Its findings and their fixes are recorded with the plan. This table names, for each finding, what the project has done about it and the test or run that covers it. A finding counts as covered only when the named test or run exists and passes. The second review of the plan added cases 13 and 14, which were checked by simulation of the first cut.

| Finding | Failing case | Severity | Fix in the design | Covered by | Status |
|---|---|---|---|---|---|
| 1 Off output breaks the VCE limit | VCE of the off HBT 1.54 V at tt, 27 C, 1.98 V without a cascode | binding row | sg13_hv_nmos cascode with its gate at VDD in each output (out_cascode) | rows vce_150_250 and vce_50_350 at every corner | covered: met at every corner after extraction, worst 1.31 V at ff, 125 C, 1.98 V (CI run of commit e3aa3b2) |
| 2 Rectifier knee too soft when hot | off output 1.11% at ff, 125 C, 1.98 V with 400/8 um copies at full current | binding row | copies at 1/K (K = 2), 200/2 um copies, knee-side copies left without cascodes | rows off_* and plateau_* at ff and 125 C; tests/test_measure.py knee cases | covered: off output at most 0.22% of I_H and plateau at most 1.45% at ff, 125 C (same run) |
| 3 Probed inner nets not labelled | a probe under a layout fault reaches only nets labelled in the top cell | fault check | E12, E34, B1, B2, C1, C2, NA and NB labelled on metal in the top cell by rioloop/layout.py | the Q2-area fault, once planted | covered by `rioloop.labels`, which checks the 8 pin and 8 probe labels on metal in the top cell of the built layout in CI (`make layout-checks`); the fault that relies on them is not planted yet |
| 4 Monte Carlo statistic adds the systematic error | mean plus 3 sigma against 5% of S | binding row | budget of systematic plus 3 sigma | mismatch rows, model prediction | open: the right breakpoints of 150/250 reach mean plus 3 sigma of 5.07% and 5.09% of S in 40 samples (same run), and the model's prediction is not written yet |
| 5 Slope sign of i1 | abs(slope / m - 1) reads 200% for an ideal falling ramp | every slope row | i1 is compared with -m and i2 with +m | tests/test_measure.py: ideal curves read zero, swapped outputs read 200% | covered |
| 6 E34 follows the resistor corner | E34 at 0.27 V at the bcs corner moves the breakpoints | binding row | breakpoint copies cascoded, E34 held by the flipped follower | crossing study | open: the crossing study is not run yet |
| 7 Headroom and IX compliance | IX pin at 0.06 V at ss, -40 C for 50/350 with 400/8 um devices | plan row | mirrors sized from the 1.62 V stack | rows compliance_ix_* at every corner | covered: lowest V(IX) 0.473 V at ss, -40 C, 1.62 V for 50/350 (same run) |
| 8 E34 holder cannot reach 60 degrees | about 6 degrees with the shunt gate alone | plan row | follower at I_H/4, cap_cmim at the shunt gate | rows e34_phase_margin and e34_start | open: the loop-break bench is not written yet; a first LC loop break of the schematic gave 69 degrees at ff with the 45 x 45 um cmim |
| 9 CI time and convergence at 125 C | 24 s a sweep reported, not reproduced | CI | S/50 steps, each point from the last | doc/bench_timing.md; the CI time printed by .ci/run | covered: a DC run takes 0.6 to 2.0 s on the schematic and up to 116 s on Magic's extracted netlist at -40 C (doc/first_cut.md) |
| 10 Channel-length modulation spends the breakpoint budget | +2.85% of S at ff, 125 C, 1.98 V with plain copies | binding row | low-voltage cascodes on the I_R and I_L mirrors, the ix copy into NB and the rectifier B mirror, and on the I_H diode | rows breakpoint_* at 125 C and 1.98 V | covered: worst breakpoint 1.06% of S at ff, 125 C (same run) |
| 11 Stretch rows out of reach | 48,000 um2 of gate and 2.0 MHz for the first cut | stretch row | 1/K copies, short cascodes | stretch rows area and bandwidth, printed each run | open: 44,501 um2 against 10,000 um2; the bandwidth bench is not written yet |
| 12 Pending wildcard hides a regression | a met ROW/schematic hidden by ROW* | CI | the locked list names ROW and ROW/schematic apart | signoff/pending, narrowed by signoff's own check | covered |
| Emitter wiring note | each ohm in the Q3 and Q4 emitter paths moves the slope by about 0.46% at -40 C for 50/350 | binding row | wide row bars, a 10 um spine and a 6 um star trunk with 252 vias | doc/emitter_resistance.md, a hand calculation checked against the estimate that `make layout` prints | covered: 0.47 ohm (E12) and 0.41 ohm (E34) at typical wire resistance, 0.71 and 0.64 ohm at the high corner, all under 1 ohm (`make layout` at commit e3aa3b2); not yet in the netlist that signoff simulates |
| 13 E34 follows I_H | at I_H = 50 uA E34 falls to about 0.15 V and the tail leaves saturation | binding row once I_H is programmed | none yet; the I_H range is agreed with the current DAC of release 2 | row release2:bias_dac:ih_range in signoff/pending | open and listed: at I_H = 50 uA the plateau reaches 2.65% (150/250) and 4.25% (50/350) at ff, 125 C, 1.98 V on the schematic |
| 14 Crossings omit slow transistors with low resistors | ss MOS with bcs resistors at 1.62 V, -40 and 125 C | binding row | none needed for the first cut, which meets the rows there | crossing study | not failing: the plateau of 150/250 reaches 1.60% at ss, 125 C, 1.62 V with bcs resistors on the schematic; kept for the crossing study |
