# Crossings of the corners

The sign-off corners pair the slow process with 125 C and low supply, and the fast process with -40 C and high supply. Before the corners were counted as closed, we ran each block's shortest bench once at the crossings that the specification's ranges allow, outside CI, from benches/crossings.toml:

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/crossings

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

Each section names the commit its runs were made on and whether the oscillator in them was the schematic or the extracted layout; every other block is its schematic. The sign-off corners are given beside the crossings for comparison.

## Regulator

From the `reg` bench on commit ff8306e: the regulator with its constant-gm bias and, since that commit, 30 pF of the ring's decoupling as MOS; the oscillator extracted from its layout, with the ring three times the first cut and 10 pF of MIM at the ring, which the bench's copies carry. Regulator schematic, oscillator extracted. Drop-out is the voltage across the pass device with VCTRL at the window's top and VDD at the corner's supply; error is VREG less VCTRL there. Noise is the OTA's output noise at 1 MHz.

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz under the ring | Ring current at the top | Error at the top | Drop-out | Noise at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 63.6 MHz | 76.6 deg | -38.1 dB | 1.40 mA | -56.7 mV | 453 mV | 6.7 nV/rtHz |
| ss | 57.3 MHz | 73.9 deg | -38.3 dB | 1.03 mA | -48.3 mV | 425 mV | 7.8 nV/rtHz |
| ff | 67.9 MHz | 79.7 deg | -36.9 dB | 1.92 mA | -69.6 mV | 485 mV | 6.2 nV/rtHz |
| ss_cold | 54.5 MHz | 77.1 deg | -40.0 dB | 0.99 mA | -43.4 mV | 420 mV | 6.2 nV/rtHz |
| ff_hot_low | 67.5 MHz | 74.8 deg | -36.6 dB | 1.39 mA | -54.3 mV | 431 mV | 7.4 nV/rtHz |
| ss_passives_low | 71.4 MHz | 71.4 deg | -39.1 dB | 1.06 mA | -39.2 mV | 415 mV | 7.5 nV/rtHz |
| ff_passives_high | 46.0 MHz | 83.0 deg | -36.1 dB | 1.83 mA | -93.0 mV | 509 mV | 6.9 nV/rtHz |

Rejection holds the plan's 35 dB everywhere, with 1.1 dB to spare at ff_passives_high. The bandwidth holds 50 to 75 MHz at every corner and crossing but ff_passives_high, 46.0 MHz, and the drop-out exceeds the plan's 450 mV at tt, ff and ff_passives_high: the heavier ring unbalances the OTA at the window's top (note on the regulator under the heavier ring). Both stay open. With the first-cut ring on the schematic (commit 3e40dc5) the same bench gave 53.1 to 71.5 MHz and 382 to 440 mV.

The regulator has not changed since. On commit 828e45d the bench, with its error read at the copy's operating point under the ring's measured current, gave an error at the accepted range's top (0.78 VDD less 0.16 V) of -33.2, -27.1 and -42.4 mV at tt, ss and ff and -22.1, -29.8, -20.7 and -55.7 mV at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high. Two further attempts at the drop-out and the bandwidth met the plan on this bench but were not adopted (note on the regulator under the heavier ring). The bench was not run again on the cell of commit b89caa2, whose ring draws 2.06 mA at the window's top at ff (1.92 mA before).

## Oscillator

From the `vco` bench on the extracted oscillator of commit b89caa2 (ring pull-down at 0.2 um, 3.2 um bank units), regulator schematic, `signoff sim -j 2 --samples 0 benches/crossings.toml vco`. Kv/f0 is the local gain of the band that the sequencer's search picks for 0.7, 0.9 and 1.0 GHz at the crossing's own temperature and supply.

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Kv/f0 at 0.7 / 0.9 / 1.0 GHz (per volt) |
|---|---|---|---|---|
| ss_cold | 0.086 | 1.550 | 347.3% | 3.40 / 3.12 / 2.88 |
| ff_hot_low | 0.366 | 2.058 | 116.0% | 1.80 / 1.77 / 1.76 |
| ss_passives_low | 0.221 | 1.582 | 163.6% | 2.16 / 2.08 / 2.04 |
| ff_passives_high | 0.281 | 2.586 | 153.0% | 2.00 / 1.98 / 2.04 |

The range and overlap rows hold at every crossing, and Kv/f0 stays under the plan's 3.7 per volt at ss -40 C. On the cell of commit 70bdb92 (0.3 um pull-down, 2.8 um units) the same bench gave f_low 0.105 to 0.384 GHz, f_high 1.388 to 2.260 GHz, an overlap of at least 109.8% and Kv/f0 of at most 3.11 per volt.

## Calibration

The sequencer's rule at its own temperature and supply, from the `vco_temp` bench on the extracted oscillator of commit b89caa2 (ring pull-down at 0.2 um, 3.2 um bank units), regulator schematic. Each target's cell gives the band, the pump code and the predicted VCTRL. The margin is the least distance of a predicted VCTRL from the nearer end of the accepted range (1.015 to 1.174 V at 1.71 V, 1.105 to 1.314 V at 1.89 V), and the headroom is the `temp_headroom` figure of the same run. The twelve conditions of the three process corners are from `signoff sim -j 3 signoff/viglo.toml vco_temp --corner tt,ss,ff` (the rows' own -40 and 125 C on 1.71 and 1.89 V). ss_cold is the ss row at -40 C and 1.71 V, whose passives are the same. The other crossings are from `signoff sim benches/crossings.toml vco_temp --corner C --at temp=T --at vdd=V` at the crossing's own temperature and supply.

| Condition | 0.7 GHz | 0.8 GHz | 0.9 GHz | 1.0 GHz | Refused | Margin (mV) | Headroom (mV) |
|---|---|---|---|---|---|---|---|
| ff, -40 C, 1.71 V | 10 / 30 / 1.101 V | 7 / 29 / 1.087 V | 5 / 29 / 1.091 V | 4 / 30 / 1.103 V | 0 | 70.7 | 150.9 |
| ff, -40 C, 1.89 V | 15 / 31 / 1.182 V | 13 / 33 / 1.213 V | 10 / 33 / 1.209 V | 8 / 33 / 1.205 V | 0 | 76.9 | 166.2 |
| ff, 125 C, 1.71 V | 12 / 42 / 1.088 V | 9 / 42 / 1.091 V | 7 / 42 / 1.097 V | 5 / 43 / 1.101 V | 0 | 73.0 | 121.2 |
| ff, 125 C, 1.89 V | 15 / 42 / 1.151 V | 14 / 47 / 1.217 V | 11 / 47 / 1.220 V | 9 / 47 / 1.228 V | 0 | 45.9 | 132.6 |
| ss, -40 C, 1.71 V | 1 / 22 / 1.080 V | 0 / 22 / 1.074 V | 0 / 25 / 1.111 V | 0 / 27 / 1.147 V | 0 | 26.8 | 133.6 |
| ss, -40 C, 1.89 V | 4 / 25 / 1.195 V | 3 / 26 / 1.202 V | 2 / 27 / 1.211 V | 1 / 26 / 1.199 V | 0 | 90.4 | 146.4 |
| ss, 125 C, 1.71 V | 3 / 33 / 1.071 V | 2 / 35 / 1.091 V | 1 / 35 / 1.089 V | 0 / 35 / 1.077 V | 0 | 56.0 | 101.1 |
| ss, 125 C, 1.89 V | 6 / 38 / 1.199 V | 4 / 37 / 1.188 V | 3 / 38 / 1.195 V | 2 / 39 / 1.205 V | 0 | 83.4 | 109.4 |
| tt, -40 C, 1.71 V | 4 / 25 / 1.082 V | 3 / 26 / 1.091 V | 2 / 27 / 1.103 V | 1 / 27 / 1.098 V | 0 | 66.6 | 143.0 |
| tt, -40 C, 1.89 V | 9 / 29 / 1.206 V | 7 / 30 / 1.210 V | 5 / 30 / 1.209 V | 4 / 31 / 1.218 V | 0 | 95.9 | 155.7 |
| tt, 125 C, 1.71 V | 7 / 38 / 1.094 V | 5 / 39 / 1.105 V | 3 / 37 / 1.076 V | 2 / 38 / 1.091 V | 0 | 60.9 | 111.6 |
| tt, 125 C, 1.89 V | 11 / 43 / 1.218 V | 8 / 41 / 1.200 V | 6 / 42 / 1.202 V | 5 / 44 / 1.232 V | 0 | 82.0 | 119.9 |
| ff_hot_low, 125 C, 1.71 V | 12 / 42 / 1.088 V | 9 / 42 / 1.091 V | 7 / 42 / 1.097 V | 5 / 43 / 1.101 V | 0 | 73.0 | 121.2 |
| ss_passives_low, 125 C, 1.71 V | 5 / 35 / 1.096 V | 3 / 34 / 1.084 V | 2 / 36 / 1.108 V | 1 / 37 / 1.113 V | 0 | 61.0 | 102.9 |
| ff_passives_high, -40 C, 1.89 V | 11 / 34 / 1.214 V | 9 / 35 / 1.224 V | 7 / 34 / 1.216 V | 5 / 34 / 1.202 V | 0 | 90.1 | 162.2 |

Every target is placed at every condition. The least margin is 26.8 mV at ss, -40 C, 1.71 V, where 1.0 GHz lands in band 0, and the least headroom 101.1 mV at ss, 125 C, 1.71 V. Pump codes run from 22 to 47, inside 16 to 127. On the cell of commit 828e45d the same bench refused 1.0 GHz at ss, -40 C, 1.71 V (1.184 V in band 0).

Commits ccc2e26 and 1742045 changed how the short oscillator runs are made, not the cell: KLU as the solver, each run's length and step bounded from the nearest VCTRL where bands 0 and 15 were counted, one wider run for a point that leaves its bounds, a band search that counts only the bands it visits, and 27 C curves on the accepted range alone. On ccc2e26 the `vco` bench at ss_cold gave f_low 0.0863 GHz, f_high 1.5495 GHz, an overlap of 347.3% and Kv/f0 of 3.41, 3.12 and 2.88 per volt. On 1742045 the `vco_temp` bench gave a margin and headroom of 26.7 and 133.6 mV at ss, -40 C, 1.71 V, 73.1 and 121.2 mV at ff_hot_low, 60.9 and 102.9 mV at ss_passives_low and 90.0 and 162.1 mV at ff_passives_high, each within 0.1 mV of the table. The other conditions were not run again by hand.

## Pump, detector and window monitor

From the `cp`, `pfd` and `vmon` benches. Mismatch is the pump's up/down mismatch over the control window at the code named, without mismatch samples; the calibrated codes are those that the sequencer's rule picks for 0.7, 0.9 and 1.0 GHz at that corner. The pump's columns are from `signoff sim -j 1 --samples 0` on commit 3e40dc5, whose regulator moves the calibrated codes; the detector's and the window monitor's are from commit 39cd125, and neither cell has changed since.

| Corner | Mismatch at code 16 / calibrated codes / 127 | Calibrated codes | PHOK threshold, UP / DN | Reset pulse | WHI and WLO hysteresis | Slowest tap settling to 1 mV |
|---|---|---|---|---|---|---|
| tt | 0.08% / 0.08% / 0.82% | 35, 35, 34 | 1.313 / 1.354 ns | 237 ps | 5.9 / 3.1 mV | 3.53 us |
| ss | 0.12% / 0.13% / 1.22% | 37, 38, 42 | 1.215 / 1.344 ns | 302 ps | 3.4 / 2.9 mV | 4.63 us |
| ff | 0.10% / 0.09% / 0.60% | 30, 34, 33 | 1.311 / 1.483 ns | 186 ps | 8.5 / 3.0 mV | 2.68 us |
| ss_cold | 0.16% / 0.16% / 0.44% | 23, 27, 30 | 1.191 / 1.291 ns | 330 ps | 8.7 / 4.3 mV | 4.64 us |
| ff_hot_low | 0.66% / 0.45% / 2.20% | 45, 44, 45 | 1.217 / 1.347 ns | 227 ps | 1.4 / 2.1 mV | 2.72 us |
| ss_passives_low | 0.11% / 0.19% / 2.24% | 37, 38, 40 | 1.255 / 1.404 ns | 302 ps | 3.8 / 2.8 mV | 2.78 us |
| ff_passives_high | 0.11% / 0.10% / 0.38% | 34, 34, 34 | 1.291 / 1.482 ns | 186 ps | 8.1 / 3.1 mV | 4.42 us |

The pump holds the 3% row at every crossing, with the least margin at code 127 at the two 1.71 V, 125 C crossings, and every code calibration picks lies inside 16 to 127. The PHOK threshold stays inside the 1.0 to 1.9 ns that the lock rule needs. Every tap change of the preset settles within the sequencer's 512 REF cycles, and the first preset from a discharged filter within the 1024 cycles of the regulator start. WHI's hysteresis is smallest at ff_hot_low (1.4 mV).

On the extracted oscillator of commit 70bdb92 the pump was run again at the two crossings where its margins were least (`benches/crossings.toml cp`, without samples): at ss_passives_low the codes for 0.7, 0.9 and 1.0 GHz are 37, 37 and 41, with mismatch 0.11% at code 16, 0.19% at the calibrated codes and 2.24% at 127; at ff_hot_low 45, 46 and 47, with 0.66%, 0.45% and 2.20%. At ss on the same cell the codes are 38, 38 and 42. The other crossings were not run again: their codes move with the oscillator's gain only.

## Divider

From the `div` bench, which measures the fastest ring of its corner (band 0 at the window's top) at -40 C and 125 C and counts every ratio from 4 to 15 at 1.3 times it, with P stepped through every code and alternating between 9 and 10 at three phases of FB. Where the required frequency miscounts, the bench searches down to the highest correct frequency within 2%. Runs on commit 289512d (divider with the NAND load window and clocked keepers), schematic; the rows marked * ran on the regulator before its constant-gm bias, whose fastest ring was up to 3% faster.

| Corner | Fastest ring at -40 C | Required at -40 C | Fastest ring at 125 C | Required at 125 C | Miscounts |
|---|---|---|---|---|---|
| tt | 1.952 GHz | 2.537 GHz | 1.684 GHz | 2.190 GHz | 0 |
| ss | 1.453 GHz | 1.889 GHz | 1.340 GHz | 1.742 GHz | 0 |
| ff | 2.496 GHz | 3.245 GHz | 2.052 GHz | 2.668 GHz | 0 |
| ss_cold | 1.453 GHz | 1.889 GHz | 1.340 GHz | 1.742 GHz | 0 |
| ff_hot_low * | 2.087 GHz | 2.714 GHz | 1.776 GHz | 2.309 GHz | 0 |
| ss_passives_low | 1.527 GHz | 1.985 GHz | 1.387 GHz | 1.803 GHz | 0 |
| ff_passives_high * | 2.417 GHz | 3.142 GHz | 1.994 GHz | 2.592 GHz | 0 |

The divider counts at the required frequency at every corner and crossing, and the slowest ring (band 15 at the window's bottom) counts too, which shows that the slowest cell holds its state at 125 C. The bench sets its own temperatures, so ss_cold repeats ss. Scratch copies of the bench with the code sweep alone counted up to 1.19 to 1.22 times the required frequency at tt, ss and ff (doc/failures/div-long-range-speed.md).

On the extracted oscillator (commit d8aa046, ring three times the first cut, 2 um bank units) the bench was run again at ff, where the ring is fastest: band 0 at the window's top ran at 2.520 GHz at -40 C and 2.098 GHz at 125 C, and the divider counted every ratio at 3.276 and 2.727 GHz with no miscount. On the cell of commit b89caa2 (0.2 um pull-down) band 0 is faster again, and the bench was run at ff once more (`signoff sim -j 1 signoff/viglo.toml div --corner ff`): the fastest ring ran at 2.731 GHz at -40 C and 2.397 GHz at 125 C, and the divider counted every ratio at 3.551 and 3.116 GHz with no miscount. The crossings of the divider were not run on that cell; ff_passives_high's band 0 (2.586 GHz in the vco bench) is under ff's.

## Not run at the crossings

The loop filter alone (its values move with the passives, which the model bench takes from its own runs at each corner), the loop bench and the model bench were not run at the crossings. On the cell of commit b89caa2 the regulator, pump, detector, window monitor and divider benches were not run at the crossings (none of those cells changed), and the supply bench ran at ss_cold only through the ss row at -40 C.
