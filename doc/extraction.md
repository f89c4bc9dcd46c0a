# Extraction

The cell is signed off on the netlist of the project's own extractor, `rioloop.extract` (`make extract`), which `signoff/pwl_cell.toml` names as `extracted`. The netlist carries the layout's devices at their drawn sizes under the schematic's names, with the wire resistance and capacitance of every net of the layout added. Signoff's LVS compares the sizes with the schematic, so the extractor does not.

## Method

The extractor reads the built GDS with the `klayout.db` module. Layers, their connections through the vias, and the layer names come from the kit's KLayout layer table (libs.tech/klayout/tech/sg13g2.lyp). Sheet resistances, via resistances, layer thicknesses and permittivities come from the kit's interconnect technology file, sg13g2_typ.itf under libs.tech/parasitics/itf, and no value is retyped. A missing section or an unparsed line of that file stops the run with an error.

1. Nets. The shapes of each conductor are merged and joined through the vias into nets, and the labels of the top cell name them. The devices (hv MOS, npn13G2, rppd, cap_cmim) are recognised from their PCell layers, their sizes read from the drawing, and the 72 dummy HBT units of the two rings (base on the collector's net, emitter on it too or loose) are left out, as LVS leaves out shorted dummies.
2. Naming. Devices and nets are paired with the schematic (build/netlist/pwl_cell.spice) by their connections alone, so that the netlist carries the schematic's subcircuit, ports, device names and net names. Each device line carries the sizes of the layout: w, l and ng of a MOS, Nx of an npn13G2 (left out for one emitter), w and l of rppd and of the cap_cmim plate. Devices that the schematic puts in parallel are named by size, then by place, bottom row first. A device or net that can't be paired, or a label on a net that the schematic names otherwise, stops the run.
3. Resistance. Each net's polygons are cut where terminals, vias and other layers land on them, and each piece becomes a resistor by its squares, each via array a resistor by its cut count. The network is reduced to the device terminals of the net by the Schur complement, which is exact. A reduced coupling weaker than 1e-4 of both of its nodes' total conductance is dropped, because the dense couplings between the many terminals of a net made the DC sweeps about three times slower and moved no emitter path of the loop by 0.1 mohm. A terminal's node is named NET__n.
4. Capacitance. Plate capacitance to the layers below and to the substrate, fringe from each edge down and up, and sidewall coupling between facing wires on one layer, through the dielectrics of the ITF stack. An edge's fringe is spread evenly over a band beside the wire as wide as the wire's height above the substrate. A wire of the same layer in that band takes the part of the band behind it out of sight of the edge, and sidewall coupling is counted only between edges with no wire between them. A net's capacitance is placed on its main node.

`--parts NET` prints a net's capacitance by part: the other net, the net whose plate, edge or sidewall it is, and the level reached.

## Checks of the extractor

tests/test_extract.py, run in CI, compares each kind of element with a hand calculation from the ITF values: a 100 x 100 um plate between Metal1 and Metal2 and two Metal1 wires 100 um long at 0.2 um, each within 1%; a Metal1 wire of known squares within 1%; a chain of ten Via1 against the kit's via resistance. A Metal1 plate over the substrate must add a fringe of 20 to 80 aF per um of edge. With a third wire beyond a 0.3 um wire beside it, a Metal1 wire must lose the hidden part of its fringe band to the substrate, within 1% of the hand calculation, and have no coupling to the third wire.

An NMOS drawn with w=4u l=0.5u ng=2 against a schematic of w=8u l=1u ng=4 must be written as drawn, and two parallel NMOS of different lengths must take the names of the schematic's devices of the same lengths, in either order. A schematic device without a partner in the layout, a label on a net that the schematic names otherwise, a missing or garbled schematic, a missing ITF section, an unparsed ITF line, a garbled GDS, a missing layout or top cell and the made-up kit name nokit each fail with a clear error, and a failed run exits non-zero, leaves an earlier netlist as it was and writes no partial file. The per-net sums of `rioloop.extract.capacitance` are checked on two hand-made netlists with known capacitors (tests/cases), and a missing netlist, a garbled capacitor line, a net that the reference lacks and a netlist without capacitance between nets each fail.

## Against Magic

Magic's extraction is the netlist that `signoff extract build/magic_cfg/pwl_cell.toml` writes to build/extracted/pwl_cell.spice. That configuration is a copy of signoff/pwl_cell.toml without the key `extracted` and without its benches and faults, so signoff extracts with Magic. You can make it from the project's root with `mkdir -p build/magic_cfg && grep -v '^extracted' signoff/pwl_cell.toml | sed '/^\[\[bench\]\]/,$d' > build/magic_cfg/pwl_cell.toml`, and its paths stay relative to the project's root. The per-net figures below come from `python -m rioloop.extract.capacitance build/pex/pwl_cell.spice build/extracted/pwl_cell.spice --net E12 --net E34 --net NT`, which adds up every capacitor on each net, the nodes NET__n counted with NET and Magic's lower-case inner nets with the capitalised ones.

| Figure | Own extractor | Magic, through signoff | Ratio | Run |
|---|---|---|---|---|
| Wiring capacitance | 3,147 fF | 4,273 fF | 0.74 | own: `signoff run signoff/pwl_cell.toml --only pex` (pwl_cell.wiring_fF), Magic: sum of its capacitors, both on the working tree of commit 2be0e3d |
| Wire resistors | 6,233 | none (Magic's extraction in signoff carries no resistance unless parasitics = "rc") | | same runs |
| Device instances | 133 (fingers merged as in the schematic) | 749 (one a finger) | | same runs |
| Extraction time, median of 3 | 7.09 s | 4.90 s (`signoff extract`) | 1.45 | `python -m rioloop.extract` as `make extract` runs it, and `signoff extract`, one after the other on the working tree of commit 2be0e3d, on an 8-core machine shared with other jobs |

The own extractor finds 26% less wiring capacitance than Magic. That is within a factor of 2 either way, and signoff's pex item, which requires at least half of Magic's figure, passes. Before the same-layer shielding of step 4 it found 3,805 fF, a ratio of 0.89. It is 45% slower than `signoff extract`, but it also solves the wire resistance of every net, which Magic's run does not.

One DC run of dc_150_250 (one thread, 151 points) on each netlist, on the layout of commit ab72bb1:

| Corner | Schematic | Own netlist | Magic's netlist |
|---|---|---|---|
| tt, 27 C, 1.8 V | 1.25 s | 6.05 s | 9.11 s |
| ss, -40 C, 1.62 V | 3.32 s | 14.3 s | 33.0 s |
| ff, 125 C, 1.98 V | 1.04 s | 3.71 s | 8.65 s |

The own netlist carries 6,233 resistors and still runs 1.5 to 2.3 times faster than Magic's, which splits every MOS device into its fingers.

## Capacitance per net

The table lists the ten nets of most capacitance in Magic's extraction, ranked by the total capacitance on the net (to all other nets, the substrate included, which both extractions put on VSS), and after them the emitter nodes E12 and E34 and the PMOS gate net NT. The runs are those above, on the working tree of commit 2be0e3d.

| Net | Own extractor (fF) | Magic (fF) | Own / Magic | Own before the shielding (fF) | Ratio before |
|---|---|---|---|---|---|
| VSS | 1,460.1 | 1,807.9 | 0.81 | 1,799.9 | 1.00 |
| VDD | 552.9 | 834.9 | 0.66 | 618.8 | 0.74 |
| IL | 315.4 | 516.4 | 0.61 | 370.6 | 0.72 |
| IR | 288.1 | 483.4 | 0.60 | 336.3 | 0.70 |
| B1 | 322.8 | 437.7 | 0.74 | 392.6 | 0.90 |
| IX | 255.8 | 429.1 | 0.60 | 296.0 | 0.69 |
| B2 | 316.8 | 418.2 | 0.76 | 379.1 | 0.91 |
| VREF | 266.9 | 407.3 | 0.66 | 350.7 | 0.86 |
| NA | 247.4 | 353.6 | 0.70 | 288.6 | 0.82 |
| ILD | 230.6 | 287.1 | 0.80 | 293.1 | 1.02 |
| E12 | 159.6 | 147.6 | 1.08 | 188.5 | 1.28 |
| E34 | 161.8 | 149.8 | 1.08 | 190.6 | 1.27 |
| NT | 152.2 | 239.9 | 0.63 | 176.0 | 0.73 |
| all nets | 3,147.2 | 4,272.8 | 0.74 | 3,805.0 | 0.89 |

The figures before the shielding are those of the extractor of commit 2be0e3d on the same layout. The nets that the own extractor puts lowest against Magic (IL, IR, IX, NT, VDD) belong to the wide current mirrors. On IX, the largest parts lie between its gate poly and the VDD metal over it and the n-well under it (`--parts IX`). These nets were not examined further. Note that the sidewall term between neighbouring wires is a parallel plate of the wires' thickness alone, with no fringe between their tops and bottoms, so it is likely low for closely spaced wires such as the mirrors' rails. This is the most likely cause of the low figures on these nets, and it is open: the own netlist may understate the capacitance of the mirror nets by up to 40% against Magic's.

## The emitter nodes E12 and E34

E12 and E34 are each drawn as a Metal3 comb of four straps, 76.1 x 1.8 um, over the four rows of 12 HBT units, joined by a 10 um spine to a Metal4 strap. Between the straps, at a pitch of 1 um, run five Metal2 rails 0.6 um wide. Under E12 they are VSS, B1 and B2 below a strap and C1 and C2 above it. Under E34 the two above are B1 and B2 again, because Q3 and Q4 are diode-connected. The nearest rails (B2 and C1 at E12) lie 0.35 um beside a strap's edge and 0.54 um below it, the next ones (B1 and C2) 1 um further out.

The excess came mostly from the rails that face a strap only across another rail. The extractor spread an edge's fringe over a band 2.40 um wide beside a Metal2 wire (3.43 um beside Metal3) and took only the footprint of other Metal2 wires out of it, so the fringe of B1's upper edge reached the strap past B2. The extractor's edge term from Metal2 up to Metal3 is 54.0 aF/um with the ITF values, spread over 2 x 2.40 um of band for the two edges of a rail, or 22.5 aF/um2. B1's band reaches from its edge at 100.67 um to 103.07 um and the strap starts at 102.03 um, so 1.04 um of band lay under the strap, 23.4 aF for each um of strap, about 5 fF along the pad-free length of E12's four straps. The sidewall term likewise coupled the emitter pads on Metal2 to B1 across B2, and each rail's fringe to the substrate ran on under its neighbours. Such coupling crosses a conductor, which takes the field, so this was an error of the extractor. Magic's extractor stops the fringe of an edge at the first shape on the same plane (as read in its coupling code), and the fix does the same.

| Pair (fF) | Own before | Own now | Magic |
|---|---|---|---|
| E12 to B1 | 18.96 | 11.53 | 8.94 |
| E12 to C2 | 17.23 | 10.02 | 8.30 |
| E12 to B2 | 26.57 | 25.09 | 26.31 |
| E12 to C1 | 23.12 | 22.21 | 23.21 |
| E12 to VSS | 71.98 | 65.84 | 50.28 |
| E34 to B1 | 40.21 | 31.93 | 30.23 |
| E34 to B2 | 42.86 | 34.59 | 34.62 |
| E34 to VSS | 85.47 | 76.70 | 61.60 |

The pairs are the capacitor lines between the two nets in build/pex/pwl_cell.spice, in the netlist of the extractor of commit 2be0e3d, and in build/extracted/pwl_cell.spice.

The rest of the excess, about 15 fF on each node, lies on VSS, which both extractions also give the substrate. `python -m rioloop.extract build/layout/pwl_cell.gds --schematic build/netlist/pwl_cell.spice --output build/pex/pwl_cell.spice --parts E12` puts 9.0 fF of E12's capacitance on the Metal3 fringe down to the substrate, 7.6 fF on the Metal1 fringe down to the substrate, 6.3 fF on the Metal3 plate over the substrate and 4.1 fF on the Metal3 fringe down to the VSS rails. This is a difference of method. The own extractor shares an edge's fringe evenly across its band, while Magic gives the part between d1 and d2 from the edge the share (2/pi)(atan(k d2) - atan(k d1)), with k = 0.02 times the area capacitance of the pair of layers, so that most of the fringe lands within 1 um of the edge. For the VSS rail 2.36 to 2.96 um below a strap's lower edge, the own extractor gives 54.0 aF/um x 0.6/3.43 = 9.45 aF/um. Magic gives 49.54 aF/um x (2/pi)(atan(1.345 x 2.96) - atan(1.345 x 2.36)) = 1.86 aF/um, with k = 0.02 x 67.225 aF/um2 = 1.345 per um. For B2, 0.36 to 0.96 um out, the two give 9.45 and 14.5 aF/um. A field falls off away from an edge, so the even share overstates the far rails and the substrate seen through the 0.4 um gaps between them, and the own figure for E12 and E34 is likely high by part of these 15 fF. The even band is kept until a field solution of the strap and its rails shows which weighting to use.

Stacked layers of one net are not counted twice, because the plate and fringe of a wire over its own net's shapes are dropped. Where the Metal4 strap of a comb crosses its own spine and risers, nothing is counted.

## Effect on the cell

The row extracted_slope holds the slope of the extracted netlist within 2% of the schematic's, worst of i1, i2 and both programmings. With the bases of Q3 and Q4 on a shared vertical with their collector current it read 1.98% at ss (`signoff run` of the design of commit 121baa6); with the base wiring of its own (see the layout note, section on the core) it reads 0.017% at most (`signoff run` at commit ab72bb1). The slopes are DC figures, which the wiring capacitance does not move.
