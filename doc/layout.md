# Layout of the cell

The cell is drawn whole by its layout recipe `rioloop/blocks/pwl_cell/layout.py` (`make layout`) with the shared layout machinery of `rioloop/layout/` from the rendered schematic, with the SG13_dev PCells of the kit. The HBT core sits in the middle: the Q1/Q2 array and the Q3/Q4 array, each of 4 x 16 unit npn13G2 devices (Nx = 1, 32 units a transistor) in a checkerboard, point-symmetric about the array's centre, with a full ring of dummy units and a ptap guard ring. The rppd reference and the cmim of the E34 holder sit beside the arrays. The hv PMOS devices are placed in two rows above the core inside one n-well, and the hv NMOS devices in two rows below it (see Device rows). Every mirror is interdigitated with its diode, and the IX, IR and IL mirrors are drawn on a common centroid with dummies at both ends (see Input and breakpoint mirrors). Nets run on Metal2 straps, Metal3 verticals and Metal4 trunks in a channel above and a channel below the core. Every pin and every net that a testbench probes (E12, E34, B1, B2, C1, C2, NA and NB) is labelled on its Metal4 trunk in the top cell.

Q3 and Q4 are diode-connected: the collector current of Q3 (Q4) feeds the base net B1 (B2). The bases of each array are wired on tracks of their own, which join the collector vertical of the diode at one Metal3 bridge beside the middle row, and the label of B1 and B2 sits on that base wiring. The collector current of the diode then does not run through the wire between the bases of Q3 and the bases of Q1 that copy them, so the wire's drop does not enter the loop. With one shared vertical, the slope of the extracted netlist differed from the schematic's by 1.98% at ss (`signoff run` of the design of commit 121baa6, against a limit of 2%); with the base wiring of its own it differs by 0.017% at most (`signoff run --only spec` on the layout of commit 4bd059f with this change, 24 December).

## Input and breakpoint mirrors

Each mirror is one pmosHV or nmosHV PCell that holds the fingers of the diode and of its copies, which share gate, source and length. Every drain strip serves the two fingers beside it, so a device takes whole drain strips. The strips are ordered so that each half of the row is the mirror image of the other, and each device's fingers then have their centroid on the centre of the block. The IR and IL mirrors set the breakpoints and the IX mirror copies the input into both rectifiers, each one to one, so an offset between a diode and its copy moves a breakpoint directly. Their blocks therefore take an even finger count for every device, which the design check enforces, and a dummy at each end: the two fingers of the outer drain strip, with drain and gate tied to the source (VDD for IX, VSS for IR and IL). The dummy gates are joined in a contacted poly bar of their own, which is wired to the outer source strip. The dummies are not in the schematic, because LVS drops a MOS whose drain, gate and source are one net, as it drops the shorted dummy units of the HBT arrays. The own extraction leaves them out for the same reason.

To keep the width and length of each device, the IR and IL mirrors were drawn with fingers of 12.5 um instead of 10 um (ir_diode and il_diode 24 fingers, ir_copy and il_copy 12 fingers, 300 um and 150 um at L = 4 um as before). A width of 150 um in 10 um fingers gives 15 fingers, and 16 fingers of 9.375 um widened the cell to 74,951 um2 (`make layout` in the same tree), against 69,107 um2 with 12.5 um fingers. The IX mirror kept its 10 um fingers (40, 20 and 20), which were already mirror-symmetric. The IX and IR mirrors have since been given longer and wider fingers (see Loop units and input fingers).

`python -m rioloop.checks.centroid` reads each mirror block from the GDS. It takes the fingers of each drain band from the strips that have a Via1 cut in that band, and requires every device's finger centroid to lie within 0.005 um of the block centre, the outer drain strip at each end to be tied to the source band, and the dummy gates to be off the gate bar.

| Mirror | Before: finger centroid (drain strip centroid) | After: finger centroid |
|---|---|---|
| ir_diode | 157.548 um, 30 fingers (157.548 um, 15 strips) | 160.030 um, 24 fingers |
| ir_copy | 164.994 um, 15 fingers (170.980 um, 8 strips) | 160.030 um, 12 fingers |
| il_diode, il_copy | the same as ir_diode and ir_copy | 160.030 um |
| ix_diode, ix_copy_a, ix_copy_b | 160.030 um, no dummies | 160.030 um |
| Block centre | 160.030 um | 160.030 um |

The before column is from `python -m rioloop.checks.centroid` on the layout of commit 84da147 (`make layout`), on which the check fails with no dummies at either end of every block and a centroid error of 4.964 um for IR and IL. The drain strip centroids in parentheses are the means of the same strips, read with `rioloop.checks.centroid.block_places`. The after column is from `make layout-checks` on the commit that brought the common-centroid mirrors, where all five checks pass with a centroid error of 0.0000 um. Before the change, the 15 fingers of each copy could not be split into whole strips, so its odd strip took the end of the row.

The Monte Carlo rows draw random mismatch from the kit's models, which hold no gradient across a block, so they cannot show the gain of the common centroid. They changed because the IR and IL devices are now drawn as fewer, wider fingers, which the kit's mismatch model sees. The table compares the sign-off run of CI before the change with the run after it.

| Row | Limit | Before (5bdddaa) | After (5a0b39a) |
|---|---|---|---|
| mismatch_i1_left_150_250 | at most 5 % of S | -3.127 | -2.812 |
| mismatch_i1_right_150_250 | at most 5 % of S | 4.638 | 4.691 |
| mismatch_i2_left_150_250 | at most 5 % of S | 3.193 | -2.799 |
| mismatch_i2_right_150_250 | at most 5 % of S | 4.639 | 4.687 |
| mismatch_i1_left_50_350 | at most 5 % of S | -2.245 | -2.183 |
| mismatch_i1_right_50_350 | at most 5 % of S | 2.965 | 2.925 |
| mismatch_i2_left_50_350 | at most 5 % of S | 2.222 | -2.162 |
| mismatch_i2_right_50_350 | at most 5 % of S | 2.981 | 2.939 |

Both columns are the 3-sigma figure of 40 fixed-seed samples at tt (the sign-off values of `.ci/run` on clean clones of commit 5bdddaa, before the change, and of commit 5a0b39a, which brought it). The thinnest row, mismatch_i1_right_150_250, moved from 4.638 to 4.691% of S against a limit of 5, so its margin fell from 7.2% to 6.2% of the limit. The rows of the corners moved by at most 0.013 in their own units (slope_150_250 at ff from 3.015 to 3.002%), and the area went from 67,567 to 69,107 um2 in the same two runs.

Each value is the worst over the corners, as `python -m rioloop worst build/signoff/pwl_cell/spec/values.csv` prints it. The before values were recorded from `signoff run signoff/pwl_cell.toml` at commit 34069a4 and were not run again here. The after values are from `signoff run signoff/pwl_cell.toml -j 2` on the working tree of commit 84da147 with this change, whose verdict was SIGNOFF OPEN with only the release 2 rows of signoff/pending open.

## Loop units and input fingers

With the IB pin the fixed seeds of the Monte Carlo rows draw a new sample set, because the netlist holds three more devices, and the right-breakpoint rows of 150/250 missed: mismatch_i1_right_150_250 read 5.139% of S against 5 (`signoff run signoff/pwl_cell.toml --only spec` on the build of commit 78c14e0). The row had been met by 6% of its limit, within the error of a sigma estimated from 40 samples (about 11%). The model's breakdown at tt (80 samples of each source alone, `rioloop.blocks.pwl_cell.model.predict_mismatch` with the other sources off) gives the sigma of that shift as 0.88% of S from the loop HBTs, 0.44% and 0.40% from ir_copy and ir_diode, 0.37% and 0.27% from ix_copy_a and ix_diode, and 1.17% from all of them.

The loop transistors are therefore drawn of 32 units instead of 24, and the IX mirror (ix_diode, ix_copy_a, ix_copy_b) of 15/3 um fingers instead of 10/2 um, and the IR mirror (ir_diode, ir_copy) of 15/4.8 um fingers instead of 12.5/4 um. Each keeps its finger count and its W/L, so the overdrive and headroom stay, and the gate areas grow by 2.25 and 1.44 times. The IL mirror keeps its 12.5/4 um fingers, because the left shifts hold about half of their limit.

| Row | Limit | Before (78c14e0) | After (47c8648) |
|---|---|---|---|
| mismatch_i1_left_150_250 | at most 5 % of S | 2.684 | 2.328 |
| mismatch_i1_right_150_250 | at most 5 % of S | 5.139 | 3.905 |
| mismatch_i2_left_150_250 | at most 5 % of S | 2.779 | 2.409 |
| mismatch_i2_right_150_250 | at most 5 % of S | 5.118 | 3.880 |
| mismatch_i1_left_50_350 | at most 5 % of S | 2.117 | 1.853 |
| mismatch_i1_right_50_350 | at most 5 % of S | 3.159 | 2.532 |
| mismatch_i2_left_50_350 | at most 5 % of S | 2.158 | 1.873 |
| mismatch_i2_right_50_350 | at most 5 % of S | 3.138 | 2.532 |
| area | at most 10,000 um2 (stretch) | 70,439 | 83,265 |
| bandwidth | at least 5 MHz (stretch) | 11.32 | 9.21 |

Both columns are the figures of `signoff run signoff/pwl_cell.toml --only spec` on the build of each commit (the after column equals the sign-off of `.ci/run` on a clean clone of commit 47c8648). The cell grows to 361.7 x 230.2 um, because the two 4 x 16 arrays side by side now set the width. The model put the 3-sigma end of the right shift at 3.16% of S with the new sizes (120 samples) against 3.97% with the old ones.

## Device rows

`make layout` chooses the number of rows on each side, at most four, that gives the smallest cell. It fills the rows outwards from the channel in order of block width, with the narrowest blocks nearest the channel, because the wires of the far rows pass over the near rows and find no room over a narrow block. Each row has a tie strip of its own on the side that faces the channel (ptap1 to VSS below the core, ntap1 to VDD above it). Only the strip nearest the channel is wired to the VSS or VDD trunk in the channel, and every other strip is joined to it in Metal1 past both ends of the rows. A row between two strips is therefore tied on both sides, and the outermost row on each side, at the edge of the cell, is tied on its channel side only.

| NMOS row, from the channel outwards | Devices | Tie strips |
|---|---|---|
| 1 | the cascodes ir_diode_cascode, ir_copy_cascode, il_diode_cascode, il_copy_cascode, ih_diode_cascode, rect_b_diode_cascode, rect_b_copy_cascode, out_cascode_1 and out_cascode_2, the IH mirror (ih_diode and ih_tail), the IB mirror (ib_diode, ib_bias_n and ib_bias_p), the rect_b mirror (rect_b_diode and rect_b_copy), the shift devices ib_shift, shift_a_sink and shift_b_sink, the cascode gate diodes out_gate_upper and out_gate_lower, holder_follower, holder_replica, holder_shunt and ix_keeper | its own, wired to the VSS trunk, and the strip of row 2 on its far side |
| 2, at the bottom edge of the cell | the IR mirror (ir_diode and ir_copy) and the IL mirror (il_diode and il_copy) side by side | its own, toward row 1, only |

With the cascode gate diodes (issue 30) row 1 grew, and the fold that gives the smallest cell put the IR and IL mirrors side by side in one row, where they had been in rows of their own. The largest N+ distance to a tie in the checks below lies at the bottom edge of NMOS row 2, under the IR mirror, at (133.0, 1.5) um, 17.7 um from the tie strip (`make layout-checks` on the working tree of this change). With 12.5 um fingers in both mirrors and three rows it was 15.2 um, and with the 15/4.8 um fingers of the IR mirror 17.7 um (`make layout-checks` at commit 47c8648).

The PMOS rows are stacked in the same way. The near row holds ix_cascode_b, the rect_a mirror, the turn mirror, the shift bias block (shift_bias, shift_a_source, shift_b_source and out_gate_source), the bleeds bleed_1 and bleed_2, the holder bias mirror (holder_bias_diode, holder_bias_copy and holder_reference_copy) and cascode_bias_p, and the far row, at the top edge of the cell, holds the IX mirror (ix_diode, ix_copy_a and ix_copy_b) and is tied on its channel side only.

## Size

| Figure | Value | Run |
|---|---|---|
| Width | 423.6 um | `make layout` at commit 38bfb79 |
| Height | 224.1 um | the same run |
| Area (pwl_cell.area_um2) | 94,929 um2 | the same run |

The level shifts of the rectifier gates (commit 38bfb79) add four rppd segments of 0.5/47 um, six small MOS devices and two bleeds. The segments sit in the core row beside the holder's reference resistor, which makes that row 431.5 um wide and sets the width of the cell, so the cell grew from 361.7 x 230.2 um, 83,265 um2 (the sign-off of `.ci/run` on a clean clone of commit 47c8648), to 423.6 x 224.1 um.

With 24 units a loop transistor the cell was 318.5 x 221.1 um, 70,439 um2, once the IB pin and its mirror were added (`make layout` at commit 78c14e0), and 308.1 x 224.3 um, 69,107 um2, before them (`signoff run signoff/pwl_cell.toml -j 2` on the working tree of commit 84da147 with the common-centroid mirrors). Before the common-centroid mirrors it was 308.1 x 219.3 um, 67,567 um2 (`signoff run signoff/pwl_cell.toml` at commit ab72bb1). The area stretch row asks for at most 10,000 um2, which the sized cell misses by a factor of 9.5 (the first cut, with 16 units a loop transistor, took 44,501 um2 at commit e3aa3b2). Most of the area is taken by the wide mirror devices (200 to 600 um of width, up to 4 um long) and by the two HBT arrays with their dummy rings.

## Checks of the layout

| Check | Result | Run |
|---|---|---|
| Kit DRC deck, full (signoff drc) | 0 errors | the sign-off of `.ci/run` on a clean clone of commit 47c8648 |
| LVS with sizes (signoff lvs) | match, 134 devices and 9 ports, the dummy fingers dropped as shorted | the same run |
| Common centroid, dummy rings and guard rings (`rioloop.checks.centroid`) | centroid error 0.000 um in both arrays of 4 x 16 units, no empty dummy place, a closed ptap ring (Activ and pSD outside NWell) around each array; centroid error 0.000 um and dummies at both ends in the IX, IR and IL blocks | `make layout-checks` at commit 47c8648 |
| Net labels in the top cell (`rioloop.checks.labels`) | all 9 pins and 8 probed nets on metal | the same run |
| LU.b and wide-metal spacing (`rioloop.checks.rules`) | largest N+ distance to a tie 17.7 um (limit 20 um), at the bottom edge of NMOS row 3, smallest space beside a wide line 0.250 um on Metal1 (limit 0.22 um) | the same run |

A guard ring with a bar left out is caught by `rioloop.checks.centroid`: tests/test_centroid.py builds the cell from a copy of the package with the planted bug tests/faults/no_guard_ring_bar.patch and expects both arrays to fail, and planted layouts with a broken ring or an n-well across a bar fail as well. The same file builds the cell from an unchanged copy and expects every array and mirror block to pass, and it checks planted mirror blocks: a copy moved by 0.004 um passes and by 0.006 um fails, and a diode strip in place of a dummy, dummy gates on the gate bar, the odd strip order of the earlier layout and a missing block all fail.
