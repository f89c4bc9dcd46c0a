# Layout of the cell

The cell is drawn whole by its layout recipe `rioloop/blocks/pwl_cell/layout.py` (`make layout`) with the shared layout machinery of `rioloop/layout/` from the rendered schematic, with the SG13_dev PCells of the kit. The HBT core sits in the middle: the Q1/Q2 array and the Q3/Q4 array, each of 4 x 12 unit npn13G2 devices (Nx = 1, 24 units a transistor) in a checkerboard, point-symmetric about the array's centre, with a full ring of dummy units and a ptap guard ring. The rppd reference and the cmim of the E34 holder sit beside the arrays. The hv PMOS devices are placed in two rows above the core inside one n-well, and the hv NMOS devices in three rows below it (see Device rows). Every mirror is interdigitated with its diode. Nets run on Metal2 straps, Metal3 verticals and Metal4 trunks in a channel above and a channel below the core. Every pin and every net that a testbench probes (E12, E34, B1, B2, C1, C2, NA and NB) is labelled on its Metal4 trunk in the top cell.

Q3 and Q4 are diode-connected: the collector current of Q3 (Q4) feeds the base net B1 (B2). The bases of each array are wired on tracks of their own, which join the collector vertical of the diode at one Metal3 bridge beside the middle row, and the label of B1 and B2 sits on that base wiring. The collector current of the diode then does not run through the wire between the bases of Q3 and the bases of Q1 that copy them, so the wire's drop does not enter the loop. With one shared vertical, the slope of the extracted netlist differed from the schematic's by 1.98% at ss (`signoff run` of the design of commit 121baa6, against a limit of 2%); with the base wiring of its own it differs by 0.017% at most (`signoff run --only spec` on the layout of commit 4bd059f with this change, 24 December).

## Device rows

`make layout` chooses the number of rows on each side, at most four, that gives the smallest cell. It fills the rows outwards from the channel in order of block width, with the narrowest blocks nearest the channel, because the wires of the far rows pass over the near rows and find no room over a narrow block. Each row has a tie strip of its own on the side that faces the channel (ptap1 to VSS below the core, ntap1 to VDD above it). Only the strip nearest the channel is wired to the VSS or VDD trunk in the channel, and every other strip is joined to it in Metal1 past both ends of the rows. A row between two strips is therefore tied on both sides, and the outermost row on each side, at the edge of the cell, is tied on its channel side only.

| NMOS row, from the channel outwards | Devices | Tie strips |
|---|---|---|
| 1 | the cascodes ir_copy_cascode, il_copy_cascode, ih_diode_cascode, rect_b_diode_cascode, rect_b_copy_cascode, out_cascode_1 and out_cascode_2, the IH mirror (ih_diode, ih_tail, ih_bias_n and ih_bias_p), the rect_b mirror (rect_b_diode and rect_b_copy), holder_follower, holder_replica, holder_shunt and ix_keeper | its own, wired to the VSS trunk, and the strip of row 2 on its far side |
| 2 | the IR mirror (ir_diode and ir_copy) between ir_diode_cascode and il_diode_cascode | its own and the strip of row 3 on its far side |
| 3, at the bottom edge of the cell | the IL mirror (il_diode and il_copy) | its own, toward row 2, only |

The largest N+ distance to a tie in the checks below lies at the bottom edge of NMOS row 3, at (160.0, 1.5) um (`python -m rioloop.checks.rules` on the layout of commit 2be0e3d).

The PMOS rows are stacked in the same way. The near row holds ix_cascode_b, the rect_a mirror, the turn mirror, the holder bias mirror (holder_bias_diode, holder_bias_copy and holder_reference_copy) and cascode_bias_p, and the far row, at the top edge of the cell, holds the IX mirror (ix_diode, ix_copy_a and ix_copy_b) and is tied on its channel side only.

## Size

| Figure | Value | Run |
|---|---|---|
| Width | 308.1 um | `make layout` at commit ab72bb1 |
| Height | 219.3 um | `make layout` at commit ab72bb1 |
| Area (pwl_cell.area_um2) | 67,567 um2 | `signoff run signoff/pwl_cell.toml` at commit ab72bb1 |

The area stretch row asks for at most 10,000 um2, which the sized cell misses by a factor of 6.8 (the first cut, with 16 units a loop transistor, took 44,501 um2 at commit e3aa3b2). Most of the area is taken by the wide mirror devices (200 to 600 um of width, up to 4 um long) and by the two HBT arrays with their dummy rings.

## Checks of the layout

| Check | Result | Run |
|---|---|---|
| Kit DRC deck, full (signoff drc) | 0 errors | `signoff run` at commit ab72bb1 |
| LVS with sizes (signoff lvs) | match, 133 devices and 8 ports | `signoff run` at commit ab72bb1 |
| Common centroid, dummy rings and guard rings (`rioloop.checks.centroid`) | centroid error 0.000 um in both arrays, no empty dummy place, a closed ptap ring (Activ and pSD outside NWell) around each array | `make layout-checks` at commit ab72bb1 |
| Net labels in the top cell (`rioloop.checks.labels`) | all 8 pins and 8 probed nets on metal | `make layout-checks` at commit ab72bb1 |
| LU.b and wide-metal spacing (`rioloop.checks.rules`) | largest N+ distance to a tie 12.7 um (limit 20 um), smallest space beside a wide line 0.250 um on Metal1 (limit 0.22 um) | `make layout-checks` at commit ab72bb1 |

A guard ring with a bar left out is caught by `rioloop.checks.centroid`: tests/test_centroid.py builds the cell from a copy of the package with the planted bug tests/faults/no_guard_ring_bar.patch and expects both arrays to fail, and planted layouts with a broken ring or an n-well across a bar fail as well.
