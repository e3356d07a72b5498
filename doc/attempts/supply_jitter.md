# supply_jitter: 20 mV at 20 MHz on VDD, slow die at 1.71 V, -40 and 125 C

The row holds the peak-to-peak time interval error on CLK at most 25 ps. It is met on the cell in use, whose buffer and clock gate run on their own regulated rail (attempt 5). The cells before it missed it at -40 C.

## Cell in use

From `signoff sim signoff/viglo.toml vco_supply --corner ss` on the extracted cell of commit beeeac0, regulator schematic:

| Condition | Lock point for 0.7 GHz | Low end of the accepted range | tj_pp_ps |
|---|---|---|---|
| ss, 1.71 V, 125 C | band 4, 1.120 V: 9.65 ps | band 1, 1.015 V: 11.03 ps (quiet twin) | 11.03 ps |
| ss, 1.71 V, -40 C | band 1, 1.079 V: 11.21 ps (quiet twin) | no band reaches 0.7 GHz | 11.21 ps |

VREG carried 0.19 to 0.28 mV of ripple. VBUF carried 0.30 mV at -40 C and 1.52 to 1.57 mV at 125 C, against the plan's 0.4 mV. Both points marked quiet twin were still settling, with a bow of 1.69 and 1.18 ps (see Settling in the supply runs), and read 12.57 and 11.93 ps without their twin. The -40 C case took 14 CPU minutes and the 125 C case 13.

## Cell of commit b89caa2

From `signoff sim signoff/viglo.toml vco_supply --corner ss --at temp=-40,125` on the extracted cell of commit b89caa2, regulator schematic:

| Condition | Lock point for 0.7 GHz | Low end of the accepted range | tj_pp_ps |
|---|---|---|---|
| ss, 1.71 V, 125 C | band 3, 1.071 V: 19.78 ps | band 1, 1.015 V: 21.26 ps | 21.26 ps |
| ss, 1.71 V, -40 C | band 1, 1.080 V: 32.01 ps (settled with the retry's 1.5 us) | no band reaches 0.7 GHz | 32.01 ps |

From commit ccc2e26 the oscillator runs use KLU as their solver and a cold run settles for 1.5 us from the start, with the cell unchanged. The CI run of that commit on a clean clone gave 32.47 ps at -40 C (band 1, 1.0804 V, drift 0.023 ps) and 21.25 ps at 125 C. The lock point reads 1.0804 V in both runs and the decks differ in the solver option, so the 0.46 ps at -40 C is what the solver's rounding does to the edges of a 2 us run. On the cell of commit 828e45d the same bench gave 33.58 ps at -40 C and 20.20 ps at 125 C. The split by path (note on the supply ripple through the buffer's delay) puts the excess in the buffer's delay, which follows the vco cell's own VDD, at right angles to the regulator's path.

## Attempts

Each of attempts 1 to 4 changed only the buffer and the dummy loads of the cell of commit b89caa2, was drawn with no DRC error and an LVS match (attempts 1 to 3 passed `signoff run signoff/vco.toml` whole), and was measured on its extracted netlist. None is in the cell in use.

1. Buffer resized for speed (first stage and dummy first stages three times wider, coupling capacitors three times larger, bias resistor l=40, stage 2 PMOS 13.5 um, stage 3 NMOS 9 um, stage 4 PMOS 56 um). On the schematic this took ss -40 C from 24.07 to 17.46 ps. Extracted, ss -40 C: 24.67 ps at band 1, 1.0905 V, 0.3 ps inside the limit; the 125 C run was stopped before it ended. Its larger first stages load the ring: `vco_temp` at ss, 1.71 V, -40 C placed 1.0 GHz 12.9 mV under the top of the accepted range (26.8 mV on the cell of commit b89caa2). The self-bias puts the first stage's input mean at its output mean, which follows VDD, and that input crosses at about 2.7 V/ns, so 60% of the delay change is the first stage's input edge. No size of the first stage moves it.
2. As 1, with each bias resistor a res_xhigh_po of about 0.2 Mohm, so that the bias no longer follows a 20 MHz ripple. Extracted, ss -40 C: the bench refused the run because the ring's mean period still moved 0.121 ps over its window. Read with the drift limit lifted, 18.86 ps at band 1, 1.0953 V. Not a bench figure, and its calibration margin was not run.
3. As 2, with the bias resistors of res_high_po, l=216 um (0.2 Mohm). Extracted: 9.83 ps at ss 125 C (low end, band 1), and at ss -40 C 19.24 ps read with the drift limit lifted (drift 0.112 ps, before the bench's retry with 1.5 us of settling existed). The larger first stages now load the ring in full, because the bias no longer shunts their gates at the ring's frequency: band 0 at ss, 1.71 V, -40 C slows so that 1.0 GHz lands at 1.173 V, 0.5 mV inside the accepted range (26.8 mV on the cell of commit b89caa2), which breaks the 20 mV margin that the calibration coverage is designed to. The cell's VDD current at tt rose by 138 uA (0.25 mW).

4. First stages twice the first cut with a bias resistor of l=347 um (about 27 ns): drawn and clean, but `vco_temp` failed, because CLK gave too few edges 12 ns into its short runs while the bias settled.

5. The restoring stages, the divider tap and the clock gate on VBUF, a rail of its own from a second reg cell whose reference is the bref cell (0.80 of VDD behind 1.3 us, and a 1.4 kohm rail load). Only the final taper stays on the vco cell's VDD. Measured on the schematic of the vco cell while its layout was being redrawn (the signoff configuration less the vco cell's layout key), regulator schematic, with the bench of the next section:

| Condition | Lock point for 0.7 GHz | Low end of the accepted range | tj_pp_ps |
|---|---|---|---|
| ss, 1.71 V, 125 C | band 6, 1.084 V: 8.22 ps | band 4, 1.015 V: 9.24 ps | 9.24 ps |
| ss, 1.71 V, -40 C | band 4, 1.0956 V: 9.97 ps | band 1, 1.015 V: 11.62 ps (quiet twin) | 11.62 ps |

The 125 C row is from `vco_supply` at ss, 125 C and the -40 C row from the same bench's main runs inside `vco_supply_split` at ss, -40 C, both on the schematic of commit beeeac0. The extracted cell is under Cell in use. VREG carried 0.18 to 0.24 mV of ripple and VBUF 0.58 to 0.80 mV at -40 C and 1.35 to 1.37 mV at 125 C, against the plan's 0.4 mV. An earlier schematic with a smaller clock gate gave 9.89 and 11.49 ps at -40 C and 9.25 ps at 125 C.

### Settling in the supply runs

The first run of this design, on an earlier schematic, read 17.25 ps at -40 C at the low end point, and 11.3 ps of it was ripple. In band 1 at 1.015 V the off bank plates sit near 0.55 V behind hold devices that are barely on at a cold slow die, and the ring's period still creeps long after the start. A clean run at that point, at 50 steps a cycle, went from 1212.45 ps at 1.5 us to 1212.79 ps at 4 us and 1212.85 ps at 5.5 us, while plates 11 to 13 fell from about 0.61 to 0.57 V. A period that changes steadily over the counted window bends the time interval error into a parabola of (change over the window) x (cycles) / 8 p-p, so the 0.098 ps that the old drift limit of 0.1 ps let through added 6 ps over 411 cycles. A sine and a quadratic fitted together left 0.8 ps p-p. The run with ripple on the enable alone showed the same bow, 1.12 ps p-p with a fundamental of 0.08 ps.

The bench now limits what the drift can add (1 ps) instead of the drift itself. A run over that limit has the error of its quiet twin taken off each edge: the same point, step and start on a clean supply, whose edges pair with the rippled run's by count. At the low end point the twin left 0.09 ps of bow. Waiting longer does not serve, since the bow was still 1.41 ps after 4 us of settling, and such a run costs about 10 CPU minutes. Figures read before this change carry the bow as well: up to 1.3 ps in the 32.47 ps of the cell of commit b89caa2 (drift 0.023 ps), and up to 6.6 and 6.1 ps in the figures of attempts 2 and 3, read with the drift limit lifted.

### Split by path

From `vco_supply_split` at ss, -40 C, on the schematic of commit beeeac0 (`--split-at lock` for the lock point) and on its extracted cell, where no band reaches 0.7 GHz at the low end. Each run puts the 20 mV on one path, the others at a clean 1.71 V, over 4 ripple periods after 1.5 us. The phase is that of the error's fundamental against the ripple's sine.

| Ripple on | Schematic, lock point, band 4, 1.0956 V | Schematic, low end, band 1, 1.015 V | Extracted, lock point, band 1, 1.0792 V |
|---|---|---|---|
| every path | 9.97 ps at 108 deg (VREG 0.198 mV, VBUF 0.797 mV) | 11.62 ps at 111 deg (VREG 0.179 mV, VBUF 0.583 mV) | 11.21 ps at 110 deg (VREG 0.193 mV, VBUF 0.303 mV) |
| ring regulator VDD, EN clean | 11.58 ps at 95 deg (VREG 0.198 mV) | 11.68 ps at 99 deg (VREG 0.179 mV) | 11.83 ps at 94 deg (VREG 0.193 mV) |
| enable alone, through its 10 kohm | 0.12 ps, of which the fundamental 0.007 ps | 0.004 ps | 0.31 ps, of which the fundamental 0.021 ps |
| buffer rail regulator and bref | 1.64 ps at -30 deg (VBUF 0.783 mV) | 1.25 ps at -29 deg (VBUF 0.565 mV) | 1.31 ps at -45 deg (VBUF 0.287 mV) |
| vco cell VDD pin (final taper, CKEN pull-up) | 3.38 ps at 175 deg | 3.30 ps at 172 deg | 3.67 ps at 175 deg |
| high band bits | 1.85 ps at -94 deg | 0.74 ps at -94 deg | 0.94 ps at -97 deg |
| Kv at the point, from the bench's short runs at +/-20 mV | 2.55 GHz/V at 0.700 GHz, 3.64 per volt | 3.38 GHz/V at 0.826 GHz, 4.09 per volt | 2.62 GHz/V at 0.700 GHz, 3.75 per volt |

On the schematic the fundamentals of the one-path runs add as phasors to that of the whole deck within 0.05 ps, and on the extracted cell within 0.1 ps. The whole deck's run at the extracted lock point and every run at the schematic's low end took off their quiet twin. The other runs did not need it, and their p-p carries up to 0.4 ps of settling, which is most of the enable's 0.31 ps. The extracted split took 40 CPU minutes and the schematic's 32 and 34.

### The regulator's path against the ring's gain

TIE p-p = (Kv/f0) v/(pi fm), 90 deg ahead of VREG's tone, with the ring's own Kv at the point and the VREG ripple of the regulator-only run, gives 11.49 ps at the lock point and 11.68 ps at the low end of the schematic and 11.51 ps at the extracted lock point, against measured fundamentals of 11.48, 11.68 and 11.57 ps. What is left, 0.9 to 1.2 ps, lies at right angles to it: the ring's frequency lags VREG's tone by 4.5 to 6.2 deg. The enable alone moves CLK by 0.02 ps or less (its fundamental), so it makes no difference whether EN follows the regulator's VDD, as it does through the bench's 10 kohm, or comes quiet from the logic on a supply of its own. EN reaches only the enable inverter and two PMOS (XMU and XOFFP) that stay off with 20 mV on their gates.

So the regulator's path has no excess once Kv is read at the point. The 5.6 ps that the design review found above Kv on the drawn cell of commit 828e45d came from using 3.1 per volt where the point's own gain is higher (3.75 per volt at the drawn cell's lock point in band 1, 3.6 and 4.1 per volt on the schematic), and from settling in a 10-period peak-to-peak reading under the old drift limit. That cell is no longer drawn, so its own share of each is not known.

## Next step

The row is met with some 14 ps to spare on the extracted cell, so no attempt is open. VBUF is the figure to watch. It carries up to 1.57 mV at 125 C, four times the plan's 0.4 mV, since the second regulator rejects only 22 dB at 20 MHz there under the buffer's load and the 1.4 kohm rail load. Its path cost 1.2 to 1.6 ps at -40 C on the schematic, at about -30 deg, and grows with that ripple.
