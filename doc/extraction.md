# Extraction

The cell is signed off on the netlist of the project's own extractor, `rioloop.extract` (`make extract`), which `signoff/pwl_cell.toml` names as `extracted`. The netlist carries the schematic's devices and names, with the wire resistance and capacitance of every net of the layout added.

## Method

The extractor reads the built GDS with the `klayout.db` module. Layers, their connections through the vias, and the layer names come from the kit's KLayout layer table (libs.tech/klayout/tech/sg13g2.lyp). Sheet resistances, via resistances, layer thicknesses and permittivities come from the kit's interconnect technology file, sg13g2_typ.itf under libs.tech/parasitics/itf, and no value is retyped. A missing section or an unparsed line of that file stops the run with an error.

1. Nets. The shapes of each conductor are merged and joined through the vias into nets, and the labels of the top cell name them. The devices (hv MOS, npn13G2, rppd, cap_cmim) are recognised from their PCell layers, their sizes read from the drawing, and the 72 dummy HBT units of the two rings (base on the collector's net, emitter on it too or loose) are left out, as LVS leaves out shorted dummies.
2. Matching. Devices and nets are matched with the schematic (build/netlist/pwl_cell.spice), so that the netlist carries the schematic's subcircuit, ports, device names and sizes. A device or net without a match stops the run.
3. Resistance. Each net's polygons are cut where terminals, vias and other layers land on them, and each piece becomes a resistor by its squares, each via array a resistor by its cut count. The network is reduced to the device terminals of the net by the Schur complement, which is exact. A reduced coupling weaker than 1e-4 of both of its nodes' total conductance is dropped, because the dense couplings between the many terminals of a net made the DC sweeps about three times slower and moved no emitter path of the loop by 0.1 mohm. A terminal's node is named NET__n.
4. Capacitance. Plate capacitance to the layers below and above and to the substrate, fringe from each edge, and sidewall coupling between facing wires on one layer, through the dielectrics of the ITF stack. A net's capacitance is placed on its main node.

## Checks of the extractor

tests/test_extract.py, run in CI, compares each kind of element with a hand calculation from the ITF values: a 100 x 100 um plate between Metal1 and Metal2 and two Metal1 wires 100 um long at 0.2 um, each within 1%; a Metal1 wire of known squares within 1%; a chain of ten Via1 against the kit's via resistance. A Metal1 plate over the substrate must add a fringe of 20 to 80 aF per um of edge. A missing ITF section, an unparsed ITF line, a garbled GDS, a missing layout or top cell, a wrong schematic and the made-up kit name nokit each fail with a clear error, and a failed run exits non-zero, leaves an earlier netlist as it was and writes no partial file.

## Against Magic

| Figure | Own extractor | Magic, through signoff | Ratio | Run |
|---|---|---|---|---|
| Wiring capacitance (pwl_cell.wiring_fF) | 3,805 fF | 4,273 fF | 0.89 | own: `signoff run signoff/pwl_cell.toml` at commit ab72bb1; Magic: `signoff run --only pex` on a copy of the configuration without `extracted`, same layout |
| Wire resistors | 6,233 | none (Magic's extraction in signoff carries no resistance unless parasitics = "rc") | | same runs |
| Device instances | 133 (fingers merged as in the schematic) | 749 (one a finger) | | same runs |
| Extraction time, median of 3 | 6.91 s | 5.64 s (`signoff extract`) | 1.23 | both on the layout of commit ab72bb1, one after the other on an idle 8-core machine, 24 December |

The own extractor finds 11% less wiring capacitance than Magic. That is well within a factor of 2 either way and is not a finding. Signoff's pex item, which requires at least half of Magic's figure, passes. The first cut gave 2,763 against 3,055 fF, a ratio of 0.90. The own extractor is 23% slower than `signoff extract`, but it also solves the wire resistance of every net, which Magic's run does not.

One DC run of dc_150_250 (one thread, 151 points) on each netlist, on the layout of commit ab72bb1:

| Corner | Schematic | Own netlist | Magic's netlist |
|---|---|---|---|
| tt, 27 C, 1.8 V | 1.25 s | 6.05 s | 9.11 s |
| ss, -40 C, 1.62 V | 3.32 s | 14.3 s | 33.0 s |
| ff, 125 C, 1.98 V | 1.04 s | 3.71 s | 8.65 s |

The own netlist carries 6,233 resistors and still runs 1.5 to 2.3 times faster than Magic's, which splits every MOS device into its fingers.

## Effect on the cell

The row extracted_slope holds the slope of the extracted netlist within 2% of the schematic's, worst of i1, i2 and both programmings. With the bases of Q3 and Q4 on a shared vertical with their collector current it read 1.98% at ss (`signoff run` of the design of commit 121baa6); with the base wiring of its own (see the layout note, section on the core) it reads 0.017% at most (`signoff run` at commit ab72bb1).
