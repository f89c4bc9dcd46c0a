# E34 holder loop

The E34 node is held by a flipped voltage follower. The follower (holder_follower) has its gate at VREF and its source on E34, and carries 1.5 times the fixed 37.5 uA of the IB pin (56 uA) from holder_bias_copy. The follower has three fingers against two in its replica, which carries 37.5 uA, so both run at the same current density and their gate-source voltages cancel. Its drain, the node SG, drives the gate of the wide shunt (holder_shunt), which sinks i3 + i4 from E34. VREF comes from a replica of the follower on the rppd reference, so E34 equals the resistor's drop. The loop has a pole at SG, set by the 70 x 70 um cmim (holder_compensation, about 7.4 pF), and one at E34.

## Bench

The e34_loop bench (`python -m rioloop.blocks.pwl_cell.loop`, a command bench of signoff) breaks the loop at the shunt gate in the netlist that signoff simulates. It moves the gate of every sg13_hv_nmos with its gate on SG and a terminal on E34 to a new node, and runs two AC analyses: one with a 1 V source in series at the break and one with a 1 A source into the shunt-gate side. From the two runs it solves the driving side's gain and output impedance and the load's admittance, and gives the loop gain with the break closed. This is checked in tests/test_loop.py on a two-pole loop of known gain, where it matches the analytic loop gain to 0.1% and the hand formula of the phase margin to 0.5 degrees. The bench does this at the lowest and the highest ix of each programming, which are the two ends of the sink current, and prints the worst margin.

The start-up half of the bench ramps the supply and all programming currents from zero in 10 ns, with ix at mid-ramp, and runs a 6 us transient from zero initial conditions with Gear integration. It prints the time after which i1 + i2 stays within 1% of its final value, the slowest of the programmings. The bench runs 150/250 and 50/350 uA at I_H = 100 uA and 50/350 uA at I_H = 150 uA, the highest sink current of the I_H range, and integrates the start-up at a relative tolerance of 1e-4. A start that settles only in the last tenth of the window fails the bench, so a start up to 5.4 us is measured and any later one fails the row, whose limit is 5 us.

### Cost

Until commit 57fb6a2 the start-up ran for 20 us, where the cell settles in 0.1 to 0.2 us, and took about 24 CPU seconds of the 78 that the bench spent at a corner. The bench now runs on ngspice's KLU solver, which solves the extracted wire network two to three times faster than the default sparse solver. KLU does not solve every run: with the shunt of 1e12 ohm that the AC runs had, its first Newton step gave NaN at ss, 125 C, 1.62 V, so the AC runs take a shunt of 1e9 ohm (its pole with the 7.4 pF at SG lies near 20 Hz), and even so 3 of the 108 AC runs over the 27 corners failed on KLU. A run that KLU fails is run again on the default solver with the deck of the earlier bench, and the bench prints a line that says so. Two shortcuts were tried and dropped: a step ceiling of 50 ns on the start-up failed with "timestep too small" at tt, 125 C, 1.62 V for 50/350, and KLU in the DC benches failed the first operating point of 14 DC runs of a sign-off run, which signoff can't run again. The CPU seconds before and after are in doc/bench_timing.md.

## Results

In the signoff run of commit 121baa6 on the extracted netlist, over the 27 corner points:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| e34_phase_margin_deg, worst | at least 60 | 66.7 | 67.5 | 65.8 |
| e34_start_us, slowest | at most 5 | 0.17 | 0.21 | 0.13 |

The worst margin is at ff, -40 C, 1.98 V, for 50/350 at ix = 500 uA, where the loop crosses unity at 52.6 MHz. With the 45 x 45 um capacitor of the first cut, the sized design gave 51.0 to 55.7 degrees on the extracted netlist (a signoff run just before commit 121baa6), so the capacitor was enlarged. The schematic of the first cut had given 72 degrees at tt. An earlier start-up bench that used the trapezoidal rule showed a steady 3 uA point-to-point ringing of the ammeter currents that never settled; it was numerical and is gone with Gear integration.

### Fixed bias and 32 units

With the IB pin and 32 units a loop transistor, the capacitance on E34 grew with the arrays and the worst margin fell to 65.73 degrees, at ff, -40 C, 1.62 V, with the follower at 37.5 uA. The follower now takes 56 uA at the same current density, which raises its gm and the second pole by about 1.5 times.

| Follower | Worst margin (degrees) | At | Slowest start (us) | CPU s of 27 points |
|---|---|---|---|---|
| 2 fingers, 37.5 uA | 65.73 | ff, -40 C, 1.62 V | 0.208 | 1,953 |
| 3 fingers, 56 uA | 69.13 | ff, -40 C, 1.62 V | 0.189 | 1,746 |

Both rows are `python studies/bench_cost.py` runs of the bench of commit 8498020 at the 27 corner points, on the header of the sign-off run of commit 47c8648 and on the extracted netlists of commit 47c8648 (2 fingers) and of the working tree with 3 fingers. The E34 loop bench of the sign-off of `.ci/run` of commit 47c8648 gave 65.73 degrees as well.

## Hand formula

With g(E34) taken as the follower's gm, the two-pole loop is T = gm_s gm_f / ((gm_f + s C_E34) s C_SG). It crosses unity near gm_s / C_SG, and its margin is 90 degrees less atan((gm_s / C_SG) / (gm_f / C_E34)). B1 and B2 are fed by current sources and follow E34, so their wiring capacitance counts with that of E34. `python -m rioloop loop-hand --corner ff --temp -40 --vdd 1.98` evaluates it on the model's operating point and the extracted capacitances (commit 121baa6):

| Case | gm_s (mS) | gm_f (mS) | C_SG (pF) | C_E34 (pF) | Unity (MHz), hand | Unity (MHz), bench | Margin (degrees), hand | Margin (degrees), bench |
|---|---|---|---|---|---|---|---|---|
| 150/250, ix = 0 | 2.54 | 0.32 | 7.42 | 0.77 | 54.4 | 42.9 | 50.5 | 68.0 |
| 150/250, ix = 300 uA | 1.95 | 0.32 | 7.42 | 0.77 | 41.7 | 35.4 | 57.7 | 71.1 |
| 50/350, ix = 2 uA | 3.11 | 0.32 | 7.42 | 0.77 | 66.7 | 48.3 | 44.7 | 66.3 |
| 50/350, ix = 500 uA | 3.57 | 0.32 | 7.42 | 0.77 | 76.5 | 52.6 | 40.8 | 65.8 |

The hand formula puts the unity crossing 1.2 to 1.45 times above the bench's and follows its order over the four cases, so it would catch a factor of 2 in either gm or C. Its margins are 13 to 25 degrees lower than the bench's. The formula leaves out the follower's body transconductance and the output conductances that load E34, which move the second pole up, so it is pessimistic, and the bench's figure is the one that signoff judges.

The same command on the extraction of commit 5a0b39a, whose C_E34 is 0.658 pF after the extractor's shielding fix, gives margins of 54.9, 61.7, 49.3 and 45.4 degrees for the four cases at ff, -40 C, 1.98 V, with unity crossings of 54.4, 41.8, 66.8 and 76.6 MHz. The bench of commit ec7e62d gives a worst margin of 67.29 degrees at that point (studies/bench_cost.py on the sign-off run of commit 5a0b39a). The hand formula stays below the bench, as before.
