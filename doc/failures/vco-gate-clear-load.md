# Drawn gate: the clear's columns slowed the synchroniser and the latch

Each clear device sits in a column of the gate's row, so the synchroniser's nodes, the latch and the clocks CKF and CLKB reach across three more columns, and CLR and CLRB first took the channel's lowest tracks. The channel grew from five tracks to eight. In the extracted cell the wiring rose on CKF from 7.9 to 10.2 fF, on CLKB from 10.5 to 12.5 fF, on LATCH from 3.2 to 4.6 fF and on GATEEN from 4.6 to 6.0 fF. The gate bench on the extracted cell at ss (125 C, 1.71 V, lock point for 1.0 GHz) then gave a first pulse after a CKEN rise of 0.233 of the period, where the cell as drawn before gave a shortest pulse of 0.476.

A probe of the extracted deck showed the enable's path from the falling CLKR edge: CLKB rose 138 ps later and opened the latch's nmos, LATCH fell 95 ps after that, and GATEEN rose 154 ps after LATCH, 387 ps in all against a low half period of 383 ps at 1.35 GHz. The disabling path, a rising LATCH through the latch's pmos, took 552 ps against 500 ps at 1.0 GHz.

## Fix

- CLR and CLRB take the two tracks under CLKR, and the clear columns lead their two nodes out 0.5 um either side, so that the nodes of both sides share a track. The channel is back to seven tracks.
- The latch's nmos takes CLKL, an inverter of its own on CLKR (pfet 2/0.35, nfet 0.42/0.15) with one gate and a short wire, instead of CLKB.
- The latch's pmos is 1.5 um instead of 0.84 um, and the latch inverter's nmos 1.5 um instead of 1.1 um.
- CLKB's inverter is pfet 3.5 and nfet 1.75 instead of 3 and 1.5, and CKF's is pfet 2.5 and nfet 1.2 instead of 2 and 1, for the longer clock tracks.
- The restoring stage is pfet 6 and nfet 3.6 instead of 5 and 3. With the latch's clock and the wider latch on CLKR, the ring bench at ss (band 0, VREG at 0.78 VDD) saw CLKR swing to 1.06 V only and CLK did not toggle. With the wider stage the drawn block reaches 1.672 GHz there again.

The gate bench on the extracted cell with these changes (`signoff sim signoff/viglo.toml gate` at each corner, lock points for 1.0 GHz and for the bench's fast case, 1.35 GHz at ss) gave:

| Corner | Shortest pulse, 1.0 GHz | Shortest pulse, fast case | Edges after CKEN falls, fast case | Partial pulses |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.497 | 0.486 | 3 | 0 |
| ss, 125 C, 1.71 V | 0.461 | 0.401 | 4 | 0 |
| ff, -40 C, 1.89 V | 0.486 | 0.477 | 3 | 0 |

The ff row was run before the restoring stage was widened. The cell as drawn before the clear, with only a bare REGEN pin added, failed the fast case at ss on the same bench, with steady pulses of 0.392 to 0.395 of the period and first pulses of 0.256 and 0.364 after a CKEN rise. With the changes above the fast case passes at ss.
