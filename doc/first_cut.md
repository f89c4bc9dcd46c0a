# First cut of the cell

The first cut is the design in design/pwl_cell.toml at commit e3aa3b2: K = 2, 16 npn13G2 units for each loop transistor, 2 um channels on every mirror device, low-voltage cascodes with their gates at VREF on the I_R, I_L and rectifier B mirrors and on the I_H diode, a PMOS cascode on the ix copy into NB, gate-at-VDD cascodes in both outputs, and the flipped follower on E34 with a 45 x 45 um cmim. A keeper (1/20 um hv NMOS on the IH gate) sinks about 0.1 uA from IX, so that the IX node has a DC path when ix is zero.

## Figures on the schematic

`signoff sim signoff/pwl_cell.toml dc_150_250 dc_50_350 --schematic --samples 0`, run on the design of commit e3aa3b2, gives these worst values at each corner over its 9 temperature and supply points (table made by `python -m rioloop worst` from the run's spec/values.csv):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| slope_150_250 | at most 5 % | 2.59 | 2.256 | 3.303 |
| slope_50_350 | at most 5 % | 0.55 | 0.6646 | 0.515 |
| breakpoint_150_250 | at most 3 % of S | 0.9284 | 0.85 | 1.057 |
| breakpoint_50_350 | at most 3 % of S | 0.327 | 0.2932 | 0.3584 |
| plateau_150_250 | at most 2 % of I_H | 1.077 | 0.9896 | 1.447 |
| plateau_50_350 | at most 2 % of I_H | 0.3105 | 0.1774 | 0.54 |
| off_150_250 | at most 1 % of I_H | 0.1036 | 0.04854 | 0.2233 |
| off_50_350 | at most 1 % of I_H | 0.03217 | 0.01551 | 0.06916 |
| vce_150_250 | at most 1.5 V | 1.236 | 1.162 | 1.309 |
| vce_50_350 | at most 1.5 V | 1.225 | 1.144 | 1.302 |
| compliance_ix_150_250 | at least 0.4 V | 0.6185 | 0.5606 | 0.6759 |
| compliance_ix_50_350 | at least 0.4 V | 0.5331 | 0.473 | 0.5924 |

## Figures after extraction

The CI run of commit e3aa3b2 (`.ci/run` on a clean clone, two cores) signs off the same benches on Magic's extracted netlist, which carries wiring capacitance and no wire resistance. Its worst values:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| slope_150_250 | at most 5 % | 2.59 | 2.256 | 3.303 |
| slope_50_350 | at most 5 % | 0.55 | 0.6645 | 0.515 |
| breakpoint_150_250 | at most 3 % of S | 0.9284 | 0.8499 | 1.057 |
| breakpoint_50_350 | at most 3 % of S | 0.327 | 0.2932 | 0.3584 |
| plateau_150_250 | at most 2 % of I_H | 1.077 | 0.9896 | 1.447 |
| plateau_50_350 | at most 2 % of I_H | 0.3105 | 0.1774 | 0.54 |
| off_150_250 | at most 1 % of I_H | 0.1036 | 0.04854 | 0.2233 |
| off_50_350 | at most 1 % of I_H | 0.03217 | 0.0155 | 0.06916 |
| vce_150_250 | at most 1.5 V | 1.236 | 1.162 | 1.309 |
| vce_50_350 | at most 1.5 V | 1.225 | 1.144 | 1.302 |
| mismatch_i1_right_150_250 | at most 5 % of S | 5.069 |  |  |
| mismatch_i2_right_150_250 | at most 5 % of S | 5.087 |  |  |
| mismatch_i1_left_50_350 | at most 5 % of S | -3.493 |  |  |
| mismatch_i1_right_50_350 | at most 5 % of S | -3.558 |  |  |
| mismatch_i2_left_50_350 | at most 5 % of S | -3.449 |  |  |
| mismatch_i2_right_50_350 | at most 5 % of S | -3.574 |  |  |
| compliance_ix_150_250 | at least 0.4 V | 0.6185 | 0.5606 | 0.6759 |
| compliance_ix_50_350 | at least 0.4 V | 0.5331 | 0.473 | 0.5924 |

Every DC row holds at every corner. The four Monte Carlo rows of the right breakpoints of 150/250 miss 5% of S by up to 0.09% of S, and the two left ones of 150/250 reach -5.05% and -5.02%, which signoff reports as unmet because they pass a lone maximum by their sign alone. They stay in signoff/pending.

## Run times

| Run | Time | Notes |
|---|---|---|
| One DC run on the schematic, one thread | 0.6 to 2.0 s | doc/bench_timing.md, six runs at tt, ff at 125 C and 1.98 V, ss at -40 C and 1.62 V |
| One DC run on Magic's netlist, one thread | median 7 s, longest 110 s (at -40 C) | CI run of commit e3aa3b2, 134 DC runs, from the file times of each run folder |
| spec check of the whole sign-off | 816 s on two cores | CI run of commit e3aa3b2 |
| Whole CI job | 837 s on two cores | CI run of commit e3aa3b2 |

Magic's netlist draws each finger of a MOS device as a device of its own, which makes 4,559 circuit equations against 876 for the schematic. Near the knees the comparison nodes NA and NB swing by a few hundred millivolts from one sweep point to the next. At -40 C those points take many Newton steps, and each step costs far more on the larger matrix. With ngspice's default of 50 Newton steps a sweep point, the point just past I_L of 150/250 at ss, -40 C, 1.98 V did not converge on the extracted netlist, and the operating point was then found only by a transient, in a wrong state. The DC benches therefore allow 100 steps a point. The schematic runs also report dynamic gmin stepping at one to seven points of a sweep, mostly at -40 C, which still starts from the point before.
