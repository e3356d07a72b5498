# Crossings of the corners

The sign-off corners pair the slow process with 125 C and low supply, and the fast process with -40 C and high supply. Before the corners were counted as closed, we ran each block's shortest bench once at the crossings that the specification's ranges allow, outside CI, from benches/crossings.toml:

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/crossings

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

Every figure below is from the schematic. Each section names the commit its runs were made on, and the sign-off corners are given beside the crossings for comparison.

## Regulator

From the `reg` bench, on the regulator with its constant-gm bias (commit 3e40dc5), schematic. Drop-out is the voltage across the pass device with VREG at the window's top and VDD at the corner's supply. Noise is the OTA's output noise at 1 MHz.

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz under the ring | Drop-out at the window's top | Noise at 1 MHz |
|---|---|---|---|---|---|
| tt | 62.6 MHz | 69.7 deg | -41.3 dB | 409 mV | 6.6 nV/rtHz |
| ss | 53.1 MHz | 67.3 deg | -41.5 dB | 387 mV | 7.9 nV/rtHz |
| ff | 71.5 MHz | 72.6 deg | -40.7 dB | 432 mV | 5.8 nV/rtHz |
| ss_cold | 54.7 MHz | 70.9 deg | -43.3 dB | 382 mV | 6.1 nV/rtHz |
| ff_hot_low | 59.2 MHz | 69.1 deg | -41.0 dB | 385 mV | 7.5 nV/rtHz |
| ss_passives_low | 59.7 MHz | 66.5 deg | -42.5 dB | 382 mV | 7.5 nV/rtHz |
| ff_passives_high | 56.8 MHz | 75.3 deg | -39.7 dB | 440 mV | 6.1 nV/rtHz |

Every target of the plan holds at every corner and crossing: bandwidth 50 to 75 MHz, rejection of at least 35 dB, and VREG at the window's top at 1.71 V. The bandwidth's margin to either end is about 3 MHz. Disabled at ff_hot_low, VREG sits at 18 mV with 7.4 uA of leakage through the low-threshold pass device.

## Oscillator

From the `vco` bench. Kv/f0 is the local gain of the band that the sequencer's search picks for 0.7, 0.9 and 1.0 GHz. The sign-off corners are from the CI run of 92b794f; the crossings are from `signoff sim -j 1 --samples 0 benches/crossings.toml vco` on commit 3e40dc5, schematic.

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Kv/f0 at 0.7 / 0.9 / 1.0 GHz (per volt) |
|---|---|---|---|---|
| tt | 0.237 | 1.820 | 173.2% | 2.06 / 2.04 / 2.11 |
| ss | 0.171 | 1.339 | 148.0% | 2.01 / 1.99 / 1.79 |
| ff | 0.371 | 2.496 | 175.4% | 2.24 / 2.01 / 2.04 |
| ss_cold | 0.083 | 1.453 | 352.5% | 3.25 / 2.90 / 2.67 |
| ff_hot_low | 0.366 | 1.774 | 115.5% | 1.67 / 1.70 / 1.68 |
| ss_passives_low | 0.227 | 1.386 | 158.0% | 2.03 / 1.96 / 1.85 |
| ff_passives_high | 0.275 | 2.411 | 165.1% | 2.01 / 1.97 / 2.03 |

The range and overlap rows hold at every crossing, and Kv/f0 stays under the plan's 3.7 per volt at ss -40 C.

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

## Not run at the crossings

The loop filter alone (its values move with the passives, which the model bench takes from its own runs at each corner), the loop bench and the model bench were not run at the crossings.
