# Bench run times

This report is written by hand from the runs it names. It gives the points and CPU seconds of the sign-off benches of pwl_cell and the wall time of `.ci/run` on two cores. Finding R2-4 of the release 2 review asks for it.

## `.ci/run` on two cores

With the fixed holder bias and 32 units a loop transistor (issue of the I_H range), `taskset -c 0,1 env CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit f9827a5, with ../shared beside it, did not end within 100 minutes. It was stopped after 101 minutes of wall time (from 17:12 to 18:53), when the tests (295 s) and the build (29 s) were done, and in the sign-off lock, DRC, LVS, pex and LEF had passed and the benches dc_150_250, dc_50_350, ac and pex had run, while e34_loop was still running and dc_ih50_150_250, dc_ih150_150_250 and the faults had not started. On cores 2 to 7 the same script on a clean clone of commit 43ec859, the same design, took 2,619 s (43.6 min): 2 s for the packages, 257 s for the tests, 21 s for the build and 2,339 s for the sign-off (spec 1,060 s, faults 1,278 s), with SIGNOFF OPEN and only the six rows of dc_250_300 open. The two-core run is over the plan's budget of 60 minutes on two cores, and the cause is the cost of a DC run on the extracted netlist. Other runs shared the machine's other six cores for most of that time (the corner-crossing study, the E34 window study, the Verilog-A fit, the model predictions and a `.ci/run` on cores 2 to 7).

With the level-shifted rectifiers and the bench dc_250_300 (issue 15), `.ci/run` on a clean clone of commit f4b3581 on all eight cores took 3,428 s (57.1 min): 4 s for the packages, 383 s for the tests, 16 s for the build and 3,025 s for the sign-off (spec 1,429 s, faults 1,596 s), with SIGNOFF PASS. Other runs shared the machine for part of that time (a convergence count on two cores during the tests and a start of the spec, one ngspice run until the spec's middle, and the narrow-span page on two cores during the faults). Each fault of a Q2 emitter area runs only its own bench, dc_150_250, at the 27 corner points on the extracted netlist, and took 1,306 s of wall time for the fault of 150/250 uA. The run ended 2.9 minutes inside the budget of 60 minutes, so the time of CI is an open item. The extracted netlist of commit 38bfb79 holds 11,070 wire resistors, and its DC runs take most of the sign-off.

| Bench or step | Runs of a sign-off | CPU s a run | Run |
|---|---|---|---|
| dc_150_250, 32 units | 27 + 40 | 16.3 | the deck of the sign-off of commit 47c8648 at ff, 125 C, 1.98 V, run again alone (`/usr/bin/time ngspice -b`) |
| the same deck on the extracted netlist of 24 units | | 5.7 | the same deck with the extraction of commit 78c14e0 |
| dc_150_250 under the fault q2_area_150_250 | 27 | 39.1 | the same corner of that fault's run |
| e34_loop, 32 units | 27 | 64.7 on average (1,746 in all) | `python studies/bench_cost.py` at the 27 points, see the E34 holder loop note |

The extracted netlist of 32 units holds 10,818 wire resistors against 6,261 with 24, most of them on B1 and B2 (2,670 each against 1,525) and on E12 and E34 (about 2,080 each against 1,180). The reduction keeps every device terminal, so the couplings among the terminals of the larger arrays grow faster than the units, and each DC point costs about 2.8 times as much. The two new DC benches add 54 runs, and the E34 loop bench runs three programmings instead of two. Dropping couplings below 1e-3 of a node's conductance in place of 1e-4 cut the run of the first row to 14.5 CPU s and moved its slope error from 3.135% to 3.143% (3e-3 gave 10.5 s and 3.165%), which this change did not take. The time is left open: a sparser reduction of the base and emitter networks, which keeps a node at each strap, is the lever that keeps the wiring exact.

`taskset -c 0,1 env CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit ec7e62d, with ../shared beside it, took 1,416 s (23.6 min). The stages took 2 s for the packages, 32 s for the tests, 12 s for the build, and 1,370 s for the sign-off. In the sign-off, spec took 737 s and faults 632 s, and the verdict was SIGNOFF OPEN with only the 18 release 2 rows pending. A second run on the other six cores ran at the same time (718 s, the same verdict).

## Points of the DC benches

Each DC run now sweeps S/50 steps within S/5 of each knee and S/10 steps elsewhere. All points lie on the old even grid, and the fits weigh each point by the stretch of sweep it stands for (`rioloop.sim.measure.spacing`).

| Bench | Points before | Points after | Runs (corner points and samples) | Points a sign-off before | Points after |
|---|---|---|---|---|---|
| dc_150_250 | 151 | 63 | 27 + 40 | 10,117 | 4,221 |
| dc_50_350 | 84 | 48 | 27 + 40 | 5,628 | 3,216 |
| dc_ih50_150_250 | | 63 | 27 | | 1,701 |
| dc_ih150_150_250 | | 63 | 27 | | 1,701 |
| dc_250_300 | | 98 | 27 | | 2,646 |

The bench dc_250_300 (issue 15) has S = 50 uA, so its S/50 steps of 1 uA within S/5 of each knee make 98 points from 0 to 325 uA. The pex bench now sweeps only from I_L - S/10 to I_R + S/10, 37 points for each of 150/250 and 50/350 uA on each netlist, in place of 63 and 48 (see Convergence of the DC benches).

The Monte Carlo runs sweep the same points as the corner runs. signoff runs a sample with the bench's own deck and gives the deck nothing it could test, so one deck serves both. The shift statistic reads both ramps and the plateau and off levels on each side, which the coarse S/10 points still give.

## E34 loop bench

`python studies/bench_cost.py build/signoff/pwl_cell/spec/e34_loop OUT SCRIPT` ran the bench again at all 27 corner points, on the header and extracted netlist of the sign-off run of commit 5a0b39a, with the kit's start-up file. SCRIPT was the bench of commit 5a0b39a (before) and of commit ec7e62d (after). CPU seconds are those of the bench's ngspice runs. Phase margin and start time are the figures the bench printed.

| Corner point | CPU s before | CPU s after | Phase margin before (deg) | after | Start before (us) | after |
|---|---|---|---|---|---|---|
| ff, -40 C, 1.62 V | 88.6 | 15.2 | 67.27 | 67.29 | 0.1258 | 0.1258 |
| ff, -40 C, 1.8 V | 81.1 | 14.5 | 67.26 | 67.27 | 0.1170 | 0.1170 |
| ff, -40 C, 1.98 V | 81.6 | 15.2 | 67.26 | 67.28 | 0.1126 | 0.1126 |
| ff, 125 C, 1.62 V | 87.7 | 26.0 | 70.70 | 70.71 | 0.1057 | 0.1057 |
| ff, 125 C, 1.8 V | 90.5 | 16.4 | 70.67 | 70.68 | 0.0964 | 0.0964 |
| ff, 125 C, 1.98 V | 90.7 | 13.7 | 70.66 | 70.67 | 0.0898 | 0.0898 |
| ff, 27 C, 1.62 V | 88.4 | 14.3 | 68.57 | 68.59 | 0.1190 | 0.1190 |
| ff, 27 C, 1.8 V | 84.2 | 14.2 | 68.53 | 68.54 | 0.1105 | 0.1105 |
| ff, 27 C, 1.98 V | 73.3 | 14.3 | 68.51 | 68.53 | 0.1024 | 0.1024 |
| ss, -40 C, 1.62 V | 82.5 | 21.1 | 68.92 | 68.94 | 0.2049 | 0.2049 |
| ss, -40 C, 1.8 V | 78.4 | 15.5 | 68.91 | 68.92 | 0.1921 | 0.1921 |
| ss, -40 C, 1.98 V | 75.0 | 15.7 | 68.95 | 68.96 | 0.1887 | 0.1887 |
| ss, 125 C, 1.62 V | 78.0 | 14.5 | 71.28 | 71.30 | 0.1750 | 0.1750 |
| ss, 125 C, 1.8 V | 79.9 | 17.4 | 71.20 | 71.22 | 0.1606 | 0.1606 |
| ss, 125 C, 1.98 V | 79.1 | 18.5 | 71.20 | 71.21 | 0.1485 | 0.1485 |
| ss, 27 C, 1.62 V | 75.4 | 14.8 | 69.74 | 69.75 | 0.1963 | 0.1963 |
| ss, 27 C, 1.8 V | 73.3 | 19.6 | 69.71 | 69.72 | 0.1802 | 0.1802 |
| ss, 27 C, 1.98 V | 67.9 | 15.3 | 69.73 | 69.74 | 0.1730 | 0.1730 |
| tt, -40 C, 1.62 V | 73.1 | 15.5 | 68.11 | 68.12 | 0.1640 | 0.1640 |
| tt, -40 C, 1.8 V | 71.2 | 17.5 | 68.10 | 68.11 | 0.1546 | 0.1546 |
| tt, -40 C, 1.98 V | 71.4 | 15.1 | 68.12 | 68.13 | 0.1501 | 0.1501 |
| tt, 125 C, 1.62 V | 76.7 | 15.1 | 70.99 | 71.00 | 0.1394 | 0.1394 |
| tt, 125 C, 1.8 V | 72.0 | 16.3 | 70.98 | 70.99 | 0.1247 | 0.1247 |
| tt, 125 C, 1.98 V | 74.9 | 16.2 | 70.98 | 70.99 | 0.1191 | 0.1191 |
| tt, 27 C, 1.62 V | 71.1 | 13.9 | 69.13 | 69.14 | 0.1548 | 0.1548 |
| tt, 27 C, 1.8 V | 71.2 | 23.5 | 69.10 | 69.11 | 0.1431 | 0.1431 |
| tt, 27 C, 1.98 V | 73.2 | 13.7 | 69.10 | 69.12 | 0.1380 | 0.1380 |
| all 27 | 2110.4 | 443.0 | | | | |

The bench costs 443 CPU seconds after and 2,110.5 before, a fifth of its cost. Every phase margin lies within 0.018 degrees of its value before, and every start time is the same to the printed digit.

## Change of every figure

`python studies/compare_runs.py` compared the sign-off values of `.ci/run` on clean clones of commit 5a0b39a (before) and commit ec7e62d (after). Both are the same design, so the changes come from the benches. The last two columns give each run's value of largest magnitude. For the compliance and phase margin rows, whose limits are minimums, the worst value is the least, and those rows changed by 0 and 0.018 degrees.

| Row | Points | Worst change | At | Worst before | Worst after |
|---|---|---|---|---|---|
| slope_150_250 | 27 | 0.00285 | ff temp=125 vdd=1.98 | 3.002 | 3.005 |
| slope_50_350 | 27 | 0.00137 | ff temp=125 vdd=1.98 | 0.6434 | 0.6443 |
| breakpoint_150_250 | 27 | 0.00772 | tt temp=125 vdd=1.98 | 0.937 | 0.9431 |
| breakpoint_50_350 | 27 | 0.00598 | ff temp=125 vdd=1.98 | 0.3056 | 0.3116 |
| plateau_150_250 | 27 | 0 | tt temp=27 vdd=1.98 | 1.42 | 1.42 |
| plateau_50_350 | 27 | 1e-06 | ff temp=27 vdd=1.8 | 0.5715 | 0.5715 |
| off_150_250 | 27 | 2.1e-09 | ff temp=-40 vdd=1.62 | 0.2214 | 0.2214 |
| off_50_350 | 27 | 1e-09 | tt temp=27 vdd=1.62 | 0.07029 | 0.07029 |
| vce_150_250 | 27 | 0.000514 | ss temp=125 vdd=1.62 | 1.304 | 1.304 |
| vce_50_350 | 27 | 0 | tt temp=27 vdd=1.98 | 1.295 | 1.295 |
| mismatch_i1_left_150_250 | 1 | 0.0112 | tt, 3sigma of 40 samples | 2.661 | 2.65 |
| mismatch_i1_right_150_250 | 1 | 0.00677 | tt, 3sigma of 40 samples | 4.691 | 4.684 |
| mismatch_i2_left_150_250 | 1 | 0.0115 | tt, 3sigma of 40 samples | 2.78 | 2.768 |
| mismatch_i2_right_150_250 | 1 | 0.00487 | tt, 3sigma of 40 samples | 4.687 | 4.682 |
| mismatch_i1_left_50_350 | 1 | 0.0138 | tt, 3sigma of 40 samples | 2.135 | 2.121 |
| mismatch_i1_right_50_350 | 1 | 0.0101 | tt, 3sigma of 40 samples | 2.925 | 2.915 |
| mismatch_i2_left_50_350 | 1 | 0.0138 | tt, 3sigma of 40 samples | 2.142 | 2.128 |
| mismatch_i2_right_50_350 | 1 | 0.00914 | tt, 3sigma of 40 samples | 2.939 | 2.93 |
| extracted_slope | 3 | 2.27e-05 | ff | 0.01697 | 0.01695 |
| area | 1 | 0 | the bounding box of pwl_cell | 6.911e+04 | 6.911e+04 |
| bandwidth | 3 | 0 | tt | 17.86 | 17.86 |
| compliance_ix_150_250 | 27 | 0 | tt temp=27 vdd=1.98 | 1.129 | 1.129 |
| compliance_ix_50_350 | 27 | 0 | tt temp=27 vdd=1.98 | 1.011 | 1.011 |
| e34_phase_margin | 27 | 0.0179 | ff temp=27 vdd=1.98 | 71.28 | 71.3 |
| e34_start | 27 | 0 | tt temp=27 vdd=1.98 | 0.2049 | 0.2049 |

The largest change of a breakpoint is 0.008% of S against a limit of 3, the thinnest row (mismatch_i1_right_150_250) moved from 4.691 to 4.684% of S, and the slope moved by at most 0.003%.

## CPU seconds of the DC, AC and pex benches

Not measured in this run. The DC benches cost about 0.086 CPU seconds a point in the release 1 sign-off run (the figure of issue 13), so the cut from 15,745 to 7,437 points takes about 700 CPU seconds off a sign-off. The reruns of the DC benches by `studies/bench_cost.py --deck` were started but did not finish in this session.
