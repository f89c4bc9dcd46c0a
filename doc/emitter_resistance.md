# Emitter-path resistance of the loop transistors

Each ohm of wire in the emitter path of Q3 or Q4 moves the slope by about 0.46% at -40 C for the 50/350 programming, so every loop transistor's strap from its emitters to the star of E12 or E34 must stay under 1 ohm. This note checks the drawn straps by hand against the estimate that `make layout` prints.

## Wire resistances

The estimate reads its sheet and via resistances from the kit when `make layout` runs. The typical corner comes from the kit's ITF, which the project's extractor reads as well. The ITF holds one set of values, the targets of the SG13G2 Process Specification (Rev. 1.2, sections 2.13 and 2.14). The high corner is therefore read from the high-resistance variants (hrhc and hrlc) of Magic's technology file, which hold the maxima of the same two tables. The default variant of Magic's technology file, which signoff's Magic extraction uses because it selects no extraction style, holds the same values as the ITF.

| Layer | Kit's ITF | Magic, default variant | Magic, hrhc and hrlc | In the strap |
|---|---|---|---|---|
| Metal3 | 0.088 ohm per square | 0.088 ohm per square | 0.103 ohm per square | row bars, spine and drop to the star |
| Via1 | 9 ohm | 9 ohm | 20 ohm | the unit PCell's emitter cuts |
| Via2 | 9 ohm | 9 ohm | 20 ohm | the unit pad onto its row bar |
| Via3 | 9 ohm | 9 ohm | 20 ohm | the landing on the star's trunk |

Magic gives its values in milliohms per square and per cut. They can be read with:

```
grep -n "RPSQ\|RPV" $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
sed -n 73,124p $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
```

If either file is missing or one of these values can't be read, `make layout` stops with an error that names the file.

## Drawn wiring

| Part | Drawn as |
|---|---|
| Unit emitter pad | 8 Via1 of the PCell and 12 Via2 onto the row bar |
| Row bar | Metal3, 1.8 um wide, one per row of 8 units at 6.7 um pitch |
| Spine | Metal3, 10 um wide, down the middle of the array, rows 7.11 um apart |
| Drop to the star | 25.4 um of spine for E12, 18.6 um for E34 |
| Star | Metal4 trunk, 6 um wide, landed with 252 Via3 |

## Hand calculation for Q1 (E12), typical

Q1 carries its current I on 16 units, two in each half row.

| Step | Calculation | Ohm |
|---|---|---|
| Unit vias, 16 in parallel | (9/8 + 9/12) / 16 | 0.117 |
| Half row bar, current fed evenly along it | 0.088 x (4 x 6.7 - 5) / 1.8 / 3, carrying I/8 of the current | 0.045 |
| Spine, rows feeding I/4 each | mean of 0, 0.047, 0.078 and 0.094 (0.0626 ohm a row step) | 0.055 |
| Drop to the star and its landing | 0.088 x 25.4 / 10 + 9 / 252 | 0.260 |
| Total | | 0.477 |

For Q3 and Q4 (E34) the drop is 18.6 um, which gives 0.164 + 0.036 ohm for the last step and 0.417 ohm in all.

## Comparison with the layout's estimate

The layout script solves the same network node by node. Its figures at commit e3aa3b2 (`make layout`) are 0.472 ohm for Q1 and Q2 and 0.413 ohm for Q3 and Q4 at typical wire resistance, within 1% of the hand calculation. At the high corner (0.103 ohm per square and 20 ohm a via) they are 0.714 and 0.644 ohm. All four straps stay under 1 ohm.

The spine, the drop and the landing are shared by the two transistors of a pair, so they only move the common emitter node. The part of each strap that the other transistor of its pair does not share is 0.127 ohm (typical) and 0.272 ohm (high), which at 100 uA is 13 to 27 uV, or 0.05% to 0.1% of a thermal voltage at 27 C.

The hand calculation above is of the first cut's drawing, with 16 units a transistor in arrays of 4 x 8. The sized cell has 24 units a transistor in arrays of 4 x 12; for it `make layout` at commit ab72bb1 prints 0.399 ohm for every loop transistor at typical wire resistance and 0.586 ohm at the high corner, 0.085 and 0.182 ohm of it its own. It prints the same figures at commit 2be0e3d with the values read from the kit's files. All stay under 1 ohm.

Signoff's Magic extraction gives no wire resistance to an npn13G2, so the straps are not in Magic's netlist. The project's own extractor carries them, and the cell is signed off on its netlist (see the extraction note).
