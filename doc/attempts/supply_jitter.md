# supply_jitter: 20 mV at 20 MHz on VDD, slow die at 1.71 V, -40 and 125 C

The row holds the peak-to-peak time interval error on CLK at most 25 ps. It is met at 125 C and missed at -40 C on the cell in use (ring pull-down at 0.2 um, 3.2 um bank units, buffer of commit 828e45d), and stays on the pending list.

## Cell in use

From `signoff sim signoff/viglo.toml vco_supply --corner ss --at temp=-40,125` on the extracted cell of commit b89caa2, regulator schematic:

| Condition | Lock point for 0.7 GHz | Low end of the accepted range | tj_pp_ps |
|---|---|---|---|
| ss, 1.71 V, 125 C | band 3, 1.071 V: 19.78 ps | band 1, 1.015 V: 21.26 ps | 21.26 ps |
| ss, 1.71 V, -40 C | band 1, 1.080 V: 32.01 ps (settled with the retry's 1.5 us) | no band reaches 0.7 GHz | 32.01 ps |

From commit ccc2e26 the oscillator runs use KLU as their solver and a cold run settles for 1.5 us from the start, with the cell unchanged. The CI run of that commit on a clean clone gave 32.47 ps at -40 C (band 1, 1.0804 V, drift 0.023 ps) and 21.25 ps at 125 C. The lock point reads 1.0804 V in both runs and the decks differ in the solver option, so the 0.46 ps at -40 C is what the solver's rounding does to the edges of a 2 us run. On the cell of commit 828e45d the same bench gave 33.58 ps at -40 C and 20.20 ps at 125 C. The split by path (note on the supply ripple through the buffer's delay) puts the excess in the buffer's delay, which follows the vco cell's own VDD, at right angles to the regulator's path.

## Attempts

Each attempt changed only the buffer and the dummy loads of the cell of commit b89caa2, was drawn with no DRC error and an LVS match (attempts 1 to 3 passed `signoff run signoff/vco.toml` whole), and was measured on its extracted netlist. None is in the cell in use.

1. Buffer resized for speed (first stage and dummy first stages three times wider, coupling capacitors three times larger, bias resistor l=40, stage 2 PMOS 13.5 um, stage 3 NMOS 9 um, stage 4 PMOS 56 um). On the schematic this took ss -40 C from 24.07 to 17.46 ps. Extracted, ss -40 C: 24.67 ps at band 1, 1.0905 V, 0.3 ps inside the limit; the 125 C run was stopped before it ended. Its larger first stages load the ring: `vco_temp` at ss, 1.71 V, -40 C placed 1.0 GHz 12.9 mV under the top of the accepted range (26.8 mV on the cell in use). The self-bias puts the first stage's input mean at its output mean, which follows VDD, and that input crosses at about 2.7 V/ns, so 60% of the delay change is the first stage's input edge. No size of the first stage moves it.
2. As 1, with each bias resistor a res_xhigh_po of about 0.2 Mohm, so that the bias no longer follows a 20 MHz ripple. Extracted, ss -40 C: the bench refused the run because the ring's mean period still moved 0.121 ps over its window. Read with the drift limit lifted, 18.86 ps at band 1, 1.0953 V. Not a bench figure, and its calibration margin was not run.
3. As 2, with the bias resistors of res_high_po, l=216 um (0.2 Mohm). Extracted: 9.83 ps at ss 125 C (low end, band 1), and at ss -40 C 19.24 ps read with the drift limit lifted (drift 0.112 ps, before the bench's retry with 1.5 us of settling existed). The larger first stages now load the ring in full, because the bias no longer shunts their gates at the ring's frequency: band 0 at ss, 1.71 V, -40 C slows so that 1.0 GHz lands at 1.173 V, 0.5 mV inside the accepted range (26.8 mV on the cell in use), which breaks the 20 mV margin that the calibration coverage is designed to. The cell's VDD current at tt rose by 138 uA (0.25 mW).

4. First stages twice the first cut with a bias resistor of l=347 um (about 27 ns): drawn and clean, but `vco_temp` failed, because CLK gave too few edges 12 ns into its short runs while the bias settled.

## Next step

Attempts 1 and 3 meet the row at -40 C, but each at the cost of the calibration margin at the same condition. The ring needs about 5% more drive at a cold slow die before it can carry the larger buffer: part of the standard-threshold third of the pull-up moved to low-threshold devices, checked against the temp_headroom row (101.1 mV at ss, 1.71 V, 125 C on the cell in use). Or the long bias on the first stage of the buffer as it is, whose smaller gate load costs the ring less, which was not run.
