# Convergence of the DC benches

Each DC bench sweeps ix point by point, and ngspice starts every point from the solution of the point before. Where that Newton iteration fails within 100 steps (the bench's `itl2`), ngspice falls back on a new operating point from scratch: dynamic gmin stepping, then true gmin stepping, source stepping and a transient operating point. A run stops only where every fallback fails, and then the bench has no data and its rows fail.

The cell of commit 38bfb79 falls back about three times a sweep on the schematic and on the extracted netlist. The initial operating point takes gmin stepping in every run, and so do the two points after it. Further fallbacks follow the knees, where a rectifier turns on or off and NA or NB swings by 0.4 to 0.5 V within one step of S/50 (finding R15-1 of the design review table). Finer steps do not remove them: with steps of 1.5 uA the knee of 50/350 uA still falls back.

## Runs that stop

Every count below covers the 27 corner points (tt, ss and ff, each at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V) of the programmings named. "Benches" are the five programmings of the DC benches, "extra" adds 100/200, 50/150 and 200/250 uA at I_H = 100 uA, and "further" is eight other programmings of the range (the list `FURTHER` of studies/convergence_count.py).

| Netlist and bench | Programmings | Runs | Runs that stop | Gmin stepping a run |
|---|---|---|---|---|
| schematic, bench as committed | benches, extra | 216 | 3 | 3.3 |
| schematic, bench as committed | further | 216 | 1 | 3.4 |
| extracted, bench as committed | benches | 135 | 0 | 3.4 |
| extracted, bench as committed | further | 216 | 1 | 3.4 |
| schematic, half steps of the sweep index | benches, extra | 216 | 1 | 2.9 |
| schematic, `.options gmin=1e-11` | benches, extra | 216 | 1 | 3.3 |
| schematic, `.options gmin=1e-11` | further | 216 | 1 | 3.3 |
| schematic, `.options gmin=1e-10` | benches, extra | 216 | 28 | 2.8 |
| schematic, `.options rshunt=1e12` | benches, extra | 216 | 1 | 3.3 |
| schematic, `.options noopiter` | benches, extra | 216 | 1 | 3.3 |
| schematic, `.options klu` | benches, extra | 216 | 18 | 3.3 |
| schematic, bleeds of 1/10 um in place of 1/30 um | benches, extra | 216 | 1 | 3.3 |
| schematic, HBT self-heating off in a copy of the kit's model | benches, extra | 216 | 0 | 3.3 |

The runs that stop on the schematic as committed are 50/350 uA at tt, 125 C, 1.98 V (sweep index 35, ix = 356 uA, just past I_R), 50/350 uA at ss, -40 C, 1.62 V (index 1, ix = 8 uA), 250/300 uA at ss, 27 C, 1.62 V (index 1, ix = 5 uA), and, among the further programmings, 50/350 uA at I_H = 150 uA at ff, 125 C, 1.8 V. On the extracted netlist 100/300 uA at ff, -40 C, 1.62 V stops at sweep index 40 (ix = 304 uA, just past I_R), after 19 minutes of fallbacks when run alone. Each is repeatable: the same netlist at the same corner point stops at the same index.

Every stopped run ends with "trouble with xdut.xq1_0" after ngspice has printed "The temperature limiting function received NaN", which the kit's npn13G2 (VBIC with self-heating) prints when its thermal node is handed a value that is not a number. With the self-heating switch of a copy of the kit's model set to zero, no run stopped, although the fallbacks stayed as frequent. That copy served this diagnosis only: it is used by no bench, because the kit's model is neither copied nor changed, and the extracted netlist holds the kit's device. None of the bench options tried is a fix, because each one's count lies within the spread of the committed bench over other programmings, and two of them are much worse.

## What the sign-off runs

Every bench of the sign-off runs on the extracted netlist, where none of the 135 runs of the benches' own programmings stopped, and one of 216 runs of further programmings did. The extracted-against-schematic check (extracted_slope) also runs the schematic at the three corners of the specification. Its sweep covers only I_L - S/10 to I_R + S/10, where both ramps lie, because the whole sweep of 50/350 uA on the schematic stops at its second point at ss, -40 C, 1.62 V. The slope of a ramp reads the same from either sweep, because the ramp's points are the same points of the same grid. Both netlists converge over the shorter sweep at the three corners (sweep of commit 38bfb79, 37 points a programming).

A run that stops fails its rows, so the sign-off catches a change that makes a bench stop. What it cannot show is that a sweep converges from the point before, which the cell does not do at its knees.

## How the counts were made

Every row was made at the design of commit 38bfb79 by a scratch script whose committed form is studies/convergence_count.py (run it with PYTHONPATH set to the repository, as `python studies/convergence_count.py FOLDER`, with `--sets`, `--netlist build/pex/pwl_cell.spice`, `--options` or `--step 0.5` as the row says). The scratch script also patched the rendered netlist for the bleeds and the model library line for the self-heating row, which the committed script does not do. The committed script, run with `--sets benches` and two workers on the schematic at commit 64e3a15 (the same design), gave the same three stops at the same sweep indices in 135 runs, with gmin stepping 3.35 times a run. The run folders are not kept.
