# Crossings of the corners

The sign-off corners pair the slow process with 125 C and low supply, and the fast process with -40 C and high supply. Before the corners were counted as closed, we ran each block's shortest bench once at the crossings that the specification's ranges allow, outside CI, from benches/crossings.toml:

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

Each section names the commit its runs were made on and whether the oscillator in them was the schematic or the extracted layout; every other block is its schematic. The sign-off corners are given beside the crossings for comparison.

## Regulator

From the `reg` bench on commit 51446c1: the regulator with its constant-gm bias, its discharge device for VREG while disabled and 30 pF of the ring's decoupling as MOS, and the oscillator extracted from its layout, with 10 pF of MIM at the ring, which the bench's copies carry. The bench's ring circuit also holds the buffer rail's regulator (bufreg), which supplies the oscillator's buffer and gate on VBUF from the ring circuit's supply. Regulators schematic, oscillator extracted. The crossings ran as `signoff sim -j 1 benches/crossings.toml reg --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high`, the sign-off corners as `signoff sim -j 3 signoff/viglo.toml reg --corner tt,ss,ff`. Drop-out is the voltage across the pass device with VCTRL at the window's top and VDD at the corner's supply; error is VREG less VCTRL there. Noise is the OTA's output noise at 1 MHz.

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz under the ring | Ring current at the top | Error at the top | Drop-out | Noise at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 63.0 MHz | 77.2 deg | -37.8 dB | 1.51 mA | -62.4 mV | 458 mV | 6.8 nV/rtHz |
| ss | 57.1 MHz | 74.5 deg | -38.1 dB | 1.12 mA | -53.9 mV | 430 mV | 7.8 nV/rtHz |
| ff | 66.7 MHz | 80.2 deg | -37.2 dB | 2.05 mA | -75.8 mV | 492 mV | 6.3 nV/rtHz |
| ss_cold | 54.4 MHz | 77.2 deg | -40.1 dB | 1.03 mA | -45.8 mV | 422 mV | 6.2 nV/rtHz |
| ff_hot_low | 66.8 MHz | 75.8 deg | -36.0 dB | 1.55 mA | -62.8 mV | 439 mV | 7.4 nV/rtHz |
| ss_passives_low | 71.5 MHz | 71.9 deg | -38.8 dB | 1.15 mA | -44.2 mV | 420 mV | 7.4 nV/rtHz |
| ff_passives_high | 44.7 MHz | 83.6 deg | -35.9 dB | 1.93 mA | -102.1 mV | 518 mV | 7.1 nV/rtHz |

Rejection holds the plan's 35 dB everywhere, with 0.9 dB to spare at ff_passives_high and 1.0 dB at ff_hot_low, and the phase margin and the noise hold at every corner and crossing. Two figures miss the plan:

- The bandwidth is 44.7 MHz at ff_passives_high, under the plan's 50 to 75 MHz.
- The drop-out exceeds the plan's 450 mV at tt (458 mV), ff (492 mV) and ff_passives_high (518 mV). The heavier ring unbalances the OTA at the window's top (note on the regulator under the heavier ring).

Both stay open. With its error read at the copy's operating point under the ring's measured current, the bench gave an error at the accepted range's top (0.78 VDD less 0.16 V) of -36.6, -30.1 and -46.2 mV at tt, ss and ff and -23.1, -34.7, -23.3 and -60.5 mV at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high.

The regulator's only change since commit ff8306e is the discharge device, which is off while EN is high and moved the rejection at tt, ss and ff by 0.1 dB and no other figure of the table. Its ring now draws 4 to 12% more at the window's top than in that commit's runs of this bench (0.99 to 1.92 mA then), and the drop-out and the error at the top are 2 to 9 mV larger at each corner and crossing; ff_passives_high gave 46.0 MHz and 509 mV then. Two further attempts at the drop-out and the bandwidth met the plan on this bench but were not adopted (note on the regulator under the heavier ring).

With EN low the discharge device holds VREG at 2.95 mV at ff_hot_low (7.4 uA from the regulator's supply), 0.11 mV at ss_passives_low and ss, and under 0.01 mV at the other corners and crossings (note on the ring regulator's disabled leakage).

The bench prints no figure of VBUF: the VBUF regulator is in its ring circuit only as a load on the ring circuit's supply. The level of VBUF is in the Clock gate section.

## Buffer rail

From the `bufreg` bench on the cell of commit a4e1399, schematic: the rail's own regulator (cell bufreg) with a DC sink for the buffer's current and the rail's 8 fF of wire. The crossings ran as `signoff sim benches/crossings.toml bufreg --corner C`, the sign-off corners as `signoff sim signoff/viglo.toml bufreg --corner C`, about 20 s each. Ripple is VBUF's amplitude from a 20 mV sine on VDD, the worse of 0.1 and 0.3 mA of load. The dip is read from the level before a 0.1 to 0.3 mA step, so it includes the static shift. The start error is VBUF's distance from its final value 3 us after EN rises. The pair margin is the least drain-source voltage over saturation of either input device, through a 90 mV VDD droop as well.

| Corner | Own current (at most 0.1 mA) | Ripple at 100 kHz / 1 MHz / 20 MHz / 100 MHz (20 MHz at most 0.4 mV) | Step dip (at most 20 mV) | Start error (at most 10 mV) | VBUF, over VDD | Pair margin |
|---|---|---|---|---|---|---|
| tt | 0.0715 mA | 9.19 / 1.15 / 0.262 / 0.075 mV | 12.97 mV | 2.74 mV | 1.435 V, 0.797 | 350 mV |
| ss | 0.0585 mA | 8.40 / 1.06 / 0.317 / 0.092 mV | 17.83 mV | 3.56 mV | 1.360 V, 0.795 | 309 mV |
| ff | 0.0882 mA | 10.03 / 1.30 / 0.217 / 0.062 mV | 10.02 mV | 2.14 mV | 1.509 V, 0.798 | 411 mV |
| ss_cold | 0.0585 mA | 8.79 / 1.09 / 0.264 / 0.088 mV | 12.23 mV | 3.30 mV | 1.362 V, 0.796 | 192 mV |
| ff_hot_low | 0.0744 mA | 9.75 / 1.28 / 0.333 / 0.078 mV | 18.47 mV | 2.59 mV | 1.362 V, 0.797 | 467 mV |
| ss_passives_low | 0.0758 mA | 10.15 / 1.35 / 0.323 / 0.085 mV | 15.66 mV | 2.26 mV | 1.362 V, 0.797 | 316 mV |
| ff_passives_high | 0.0675 mA | 8.27 / 1.00 / 0.234 / 0.068 mV | 11.42 mV | 3.27 mV | 1.507 V, 0.798 | 404 mV |

Every figure holds its limit at every corner and crossing. The least margins are the step dip at ff_hot_low (18.5 mV) and ss (17.8 mV), and the 20 MHz ripple at the hot crossings (0.33 mV). At 100 kHz VBUF follows VDD through the reference ladder by design, since the rail is 0.80 of VDD. Disabled, VBUF sits under 7 mV and the cell draws 3 to 5 uA (the ladder), but 18 uA at ff_hot_low, where 13 uA is the pass device's leakage.

In lock the buffer and the gate draw more than the bench's 0.3 mA (0.36 mA at tt at 900 MHz, from the loop bench's supply taps). With a 0.5 mA sink the rail gives 0.55 mV at ss and 0.59 mV at ff_hot_low at 20 MHz. That miss is on the pending list (note on the rail's in-lock load).

## Oscillator

From the `vco` bench on the working tree after commit 3908042, oscillator with the VBUF rail and the clock gate, extracted oscillator, regulator schematic, `signoff sim -j 1 --samples 0 benches/crossings.toml vco --corner C` at each crossing. Kv/f0 is the local gain of the band that the sequencer's search picks for 0.7, 0.9 and 1.0 GHz at the crossing's own temperature and supply. The band step is the largest step in frequency at Vmid between adjacent bands.

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Kv/f0 at 0.7 / 0.9 / 1.0 GHz (per volt) | Largest band step |
|---|---|---|---|---|---|
| ss_cold | 0.087 | 1.555 | 345.6% | 3.41 / 3.13 / 2.88 | 14.4% |
| ff_hot_low | 0.366 | 2.062 | 115.9% | 1.80 / 1.77 / 1.76 | 9.1% |
| ss_passives_low | 0.221 | 1.586 | 163.1% | 2.16 / 2.08 / 2.04 | 9.5% |
| ff_passives_high | 0.281 | 2.590 | 152.9% | 2.00 / 1.99 / 2.04 | 13.1% |

The range and overlap rows hold at every crossing, and Kv/f0 stays under the plan's 3.7 per volt at ss -40 C. The band step misses the plan's 8% or less at every crossing, between the fastest bands: at ss_cold each of the five steps from band 0 to band 5 is over 8% (14.4, 13.0, 9.4, 11.1 and 9.1%), at ff_passives_high the same five (13.1, 12.0, 8.8, 10.4 and 8.7%), and at ff_hot_low and ss_passives_low the steps out of bands 0, 1 and 3 (8.1 to 9.5%). The bank has not changed since commit b89caa2, whose runs here did not report the step.

Against the cell of commit b89caa2 (ring pull-down at 0.2 um, 3.2 um bank units, buffer on VDD), f_high rose by 0.2 to 0.3% at every crossing (1.550, 2.058, 1.582 and 2.586 GHz then), Kv/f0 moved by 0.01 per volt at most, and the overlap at ss_cold fell from 347.3 to 345.6%.

On the cell with the gate's clear and the buffer rail's own regulator (commit 0a1bace, the cell of the CI run of 8f5bff9), `signoff sim -j 4 --samples 0 benches/crossings.toml vco --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high`, extracted oscillator:

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Kv/f0 at 0.7 / 0.9 / 1.0 GHz (per volt) |
|---|---|---|---|---|
| ss_cold | 0.087 | 1.553 | 345.8% | 3.41 / 3.12 / 2.88 |
| ff_hot_low | 0.366 | 2.061 | 115.9% | 1.80 / 1.77 / 1.76 |
| ss_passives_low | 0.221 | 1.585 | 163.0% | 2.16 / 2.08 / 2.04 |
| ff_passives_high | 0.281 | 2.589 | 152.8% | 2.01 / 1.99 / 2.04 |

The range and overlap rows hold at every crossing; f_high moved by under 0.1% against the cell before. The band step was not printed in this run.

## Calibration

The sequencer's rule at its own temperature and supply, from the `vco_temp` bench, extracted oscillator, regulators schematic. Each target's cell gives the band, the pump code and the predicted VCTRL. The margin is the least distance of a predicted VCTRL from the nearer end of the accepted range (1.015 to 1.174 V at 1.71 V, 1.105 to 1.314 V at 1.89 V), and the headroom is the `temp_headroom` figure of the same run. The twelve conditions of the three process corners are from the CI run of 8f5bff9 (the rows' own -40 and 125 C on 1.71 and 1.89 V), on the cell with the gate's clear and the buffer rail's own regulator. ss_cold is the ss row at -40 C and 1.71 V, whose passives are the same. The other crossings are from `signoff sim benches/crossings.toml vco_temp --corner C --at temp=T --at vdd=V` at the crossing's own temperature and supply, on commit abc1c2e, whose rail differs from 8f5bff9's in nothing that moves a DC operating point. On commit 51446c1 (the ring regulator's discharge device) `signoff sim -j 3 benches/crossings.toml vco_temp --corner ff_hot_low,ss_passives_low,ff_passives_high` gave the same margins and headrooms at the crossings' own conditions, placed every target at all twelve conditions of the three crossings, and its least margin there was 39.5 mV (ss_passives_low, -40 C, 1.71 V) and its least headroom 103.2 mV. On commit 4807661 (the lock detector's count windows from the first LOCKED, no analog change) `signoff sim -j 4 benches/crossings.toml vco_temp --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high` placed every target at all sixteen conditions, with the same least margins (28.0 mV at ss_cold, -40 C, 1.71 V, and 39.5 mV at ss_passives_low) and least headroom (101.5 mV at ss_cold, 125 C, 1.71 V, the ss row's own condition).

| Condition | 0.7 GHz | 0.8 GHz | 0.9 GHz | 1.0 GHz | Refused | Margin (mV) | Headroom (mV) |
|---|---|---|---|---|---|---|---|
| ff, -40 C, 1.71 V | 10 / 30 / 1.101 V | 7 / 29 / 1.086 V | 5 / 29 / 1.091 V | 4 / 30 / 1.103 V | 0 | 71.2 | 151.0 |
| ff, -40 C, 1.89 V | 15 / 31 / 1.182 V | 13 / 33 / 1.213 V | 10 / 33 / 1.209 V | 8 / 33 / 1.204 V | 0 | 76.7 | 166.3 |
| ff, 125 C, 1.71 V | 12 / 42 / 1.088 V | 9 / 42 / 1.091 V | 7 / 42 / 1.096 V | 5 / 43 / 1.100 V | 0 | 72.8 | 121.4 |
| ff, 125 C, 1.89 V | 15 / 42 / 1.151 V | 14 / 47 / 1.216 V | 11 / 47 / 1.219 V | 9 / 47 / 1.228 V | 0 | 45.9 | 132.8 |
| ss, -40 C, 1.71 V | 1 / 22 / 1.079 V | 0 / 22 / 1.073 V | 0 / 25 / 1.109 V | 0 / 27 / 1.146 V | 0 | 28.0 | 133.8 |
| ss, -40 C, 1.89 V | 4 / 25 / 1.194 V | 3 / 26 / 1.201 V | 2 / 27 / 1.210 V | 1 / 26 / 1.198 V | 0 | 89.4 | 146.6 |
| ss, 125 C, 1.71 V | 4 / 37 / 1.120 V | 2 / 35 / 1.091 V | 1 / 35 / 1.089 V | 0 / 35 / 1.076 V | 0 | 53.6 | 101.5 |
| ss, 125 C, 1.89 V | 6 / 38 / 1.198 V | 4 / 37 / 1.188 V | 3 / 38 / 1.194 V | 2 / 39 / 1.204 V | 0 | 82.8 | 109.8 |
| tt, -40 C, 1.71 V | 4 / 25 / 1.081 V | 3 / 26 / 1.091 V | 2 / 27 / 1.103 V | 1 / 27 / 1.097 V | 0 | 65.9 | 143.2 |
| tt, -40 C, 1.89 V | 9 / 29 / 1.206 V | 7 / 30 / 1.209 V | 5 / 30 / 1.208 V | 4 / 31 / 1.217 V | 0 | 96.8 | 155.8 |
| tt, 125 C, 1.71 V | 7 / 38 / 1.094 V | 5 / 39 / 1.104 V | 3 / 37 / 1.075 V | 2 / 38 / 1.090 V | 0 | 60.4 | 111.8 |
| tt, 125 C, 1.89 V | 11 / 43 / 1.218 V | 8 / 41 / 1.199 V | 6 / 42 / 1.201 V | 5 / 44 / 1.232 V | 0 | 82.5 | 120.1 |
| ff_hot_low, 125 C, 1.71 V | 12 / 42 / 1.088 V | 9 / 42 / 1.091 V | 7 / 42 / 1.096 V | 5 / 43 / 1.100 V | 0 | 72.8 | 121.4 |
| ss_passives_low, 125 C, 1.71 V | 5 / 35 / 1.095 V | 3 / 34 / 1.083 V | 2 / 36 / 1.107 V | 1 / 37 / 1.112 V | 0 | 62.0 | 103.2 |
| ff_passives_high, -40 C, 1.89 V | 11 / 34 / 1.214 V | 9 / 35 / 1.224 V | 7 / 34 / 1.216 V | 5 / 33 / 1.202 V | 0 | 90.3 | 162.2 |

Every target is placed at every condition, and the headroom holds the row's 100 mV at every condition. The least margin is 28.0 mV at ss, -40 C, 1.71 V, where 1.0 GHz lands in band 0 (28.3 mV on the cell before the clear, CI run of 434b890; on the pending list), and the least headroom 101.5 mV at ss, 125 C, 1.71 V, with 103.2 mV at ss_passives_low next. Pump codes run from 22 to 47, inside 16 to 127.

## Clock gate

From the `gate` bench on the cell with the gate's clear (commits abc1c2e to 8f5bff9), extracted oscillator, regulators schematic. tt, ss and ff are from the CI run of 8f5bff9, the crossings from `signoff sim benches/crossings.toml gate --corner C` on commit 8f5bff9 for ff_hot_low, ss_passives_low and ff_passives_high and on d0c9221 (225 pF on VBUF) for ss_cold, where the cell of abc1c2e (150 pF) gave 0.425 and 4 stop cycles. The bench locks the ring at 1.0 GHz through the sequencer's rule and toggles CKEN in windows of ten periods at 16 phases of each edge, then does the same at the fastest lock (the band for 1.0 GHz with VCTRL 0.1 V above the accepted range), and each figure is the worse of the two. It then starts both rails from off with CKEN low, and searches band 0 for the highest frequency with whole pulses.

| Corner | Band, VCTRL | Fast case | min_pulse_fraction (at least 0.4) | stop_cycles (at most 4) | partial, lost DIVCK, held low, dropped | startup_pulses (0) | Whole pulses up to | Taper at 125 C, 1.89 V |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 1.155 V | 1.403 GHz | 0.486 | 3 | 0, 0, 1, 0 | 0 | 2.33 GHz | 0.61 uA |
| ss | 0, 1.076 V | 1.421 GHz | 0.4005 | 4 | 0, 0, 1, 0 | 0 | 1.54 GHz | 0.30 uA |
| ff | 8, 1.204 V | 1.423 GHz | 0.497 | 3 | 0, 0, 1, 0 | 0 | 3.16 GHz | 1.29 uA |
| ss_cold | 0, 1.146 V | 1.379 GHz | 0.424 | 4 | 0, 0, 1, 0 | 0 | 1.62 GHz | 0.29 uA |
| ff_passives_high | 5, 1.202 V | 1.415 GHz | 0.493 | 3 | 0, 0, 1, 0 | 0 | 2.78 GHz | 1.38 uA |
| ff_hot_low * | 5, 1.100 V | 1.299 GHz | 0.487 | 3 | 0, 0, 1, 0 | 0 | 2.31 GHz | 1.28 uA |
| ss_passives_low * | 1, 1.112 V | 1.329 GHz | 0.416 | 4 | 0, 0, 1, 0 | 0 | 1.63 GHz | 0.29 uA |

Every row holds at the three corners and at the four crossings, the fast case at ss with no margin (note on the gate's margin in the fast case). The rows marked * are from `signoff sim benches/crossings.toml gate --corner C` on commit ffe305e with the ring regulator's discharge device and the bench's second run of a whole-pulse point that leaves its bounds. Before them the start-up case at ff_hot_low refused its own start: with REGEN low VREG rested at 0.30 V, as the ring regulator's pass device leaks at 125 C on the fast die, against the bench's bound of half the 0.57 V at which the ring starts (note on the ring regulator's disabled leakage). With the discharge VREG rests at 3.5 mV there. At ss_passives_low the whole-pulse search met a point at 1.108 GHz, outside the 1.111 to 2.845 GHz that its first run resolved, and stopped; the point is now run again about the frequency it showed.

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

On the cell of commit abc1c2e, whose divider input pmos is high-threshold for static current (note on the divider's input static current), the bench was run again at the four crossings (`signoff sim -j 1 benches/crossings.toml div --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high`, extracted oscillator):

| Corner | Fastest ring at -40 C | Required | Miscounts at -40 C | Correct up to | Fastest ring at 125 C | Required | Miscounts at 125 C |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.554 GHz | 2.021 GHz | 0 | 2.021 GHz | 1.542 GHz | 2.004 GHz | 0 |
| ff_hot_low | 2.262 GHz | 2.941 GHz | 1 | 2.909 GHz | 2.062 GHz | 2.681 GHz | 0 |
| ss_passives_low | 1.618 GHz | 2.104 GHz | 25 | 2.058 GHz | 1.586 GHz | 2.062 GHz | 0 |
| ff_passives_high | 2.596 GHz | 3.375 GHz | 0 | 3.375 GHz | 2.327 GHz | 3.026 GHz | 0 |

The divider misses 1.3 times the fastest ring at -40 C at ff_hot_low and ss_passives_low, by 1.4 and 2.2%. Four sizings of the input pmos were tried at ss_passives_low, and only the leaking standard device counts there. 
The input pmos is now pfet_01v8_hvt w=3 l=0.15 in two fingers (note on the divider's input static current), and the bench was run at the four crossings and the three corners on commit ffe305e with that change, extracted oscillator (`signoff sim benches/crossings.toml div --corner C`, `signoff sim signoff/viglo.toml div --corner C`):

| Corner | Fastest ring at -40 C | Required at -40 C | Required at 125 C | Miscounts | Delay DIVCK to FB | Power at 1 GHz |
|---|---|---|---|---|---|---|
| ss_cold | 1.554 GHz | 2.021 GHz | 2.004 GHz | 0 | 266.3 ps | 248.4 uW |
| ff_hot_low | 2.262 GHz | 2.941 GHz | 2.681 GHz | 0 | 204.2 ps | 283.1 uW |
| ss_passives_low | 1.618 GHz | 2.104 GHz | 2.062 GHz | 0 | 286.8 ps | 270.0 uW |
| ff_passives_high | 2.596 GHz | 3.375 GHz | 3.026 GHz | 0 | 156.0 ps | 312.3 uW |
| tt | 2.123 GHz | 2.759 GHz | 2.546 GHz | 0 | 208.5 ps | 289.4 uW |
| ss | 1.554 GHz | 2.021 GHz | 2.004 GHz | 0 | 286.8 ps | 270.0 uW |
| ff | 2.739 GHz | 3.561 GHz | 3.123 GHz | 0 | 156.0 ps | 312.3 uW |

The divider counts at 1.3 times the fastest ring at every corner and crossing, and the slowest band counts too.

## Supply jitter at ss_cold

From the `vco_supply` bench on commit abc1c2e (bufreg with 150 pF), `signoff sim benches/crossings.toml vco_supply --corner ss_cold`, which runs the row's -40 and 125 C at the crossing's process, supply and passives. Extracted oscillator, regulators schematic.

| Temperature | Point | Band | Frequency | VREG ripple | VBUF ripple | Jitter, p-p |
|---|---|---|---|---|---|---|
| -40 C | lock point for 0.7 GHz | 1 | 0.699 GHz | 0.193 mV | 0.205 mV | 12.24 ps |
| 125 C | lock point for 0.7 GHz | 4 | 0.700 GHz | 0.276 mV | 0.266 mV | 7.65 ps |
| 125 C | low end of the accepted range | 1 | 0.759 GHz | 0.204 mV | 0.286 mV | 8.58 ps |

The row's 25 ps holds with 12.8 ps to spare, and the 17.5 ps that the rail was to restore at ss holds too. A run with 225 pF on VBUF (commit d0c9221) gave 12.16 and 8.36 ps, with 0.15 to 0.18 mV on VBUF.

The design bench `vco_supply_split` split the ss corner's worse point (125 C, 1.71 V, band 1 at the accepted range's low end, 1.015 V) by supply path, 20 mV at 20 MHz on one path at a time (`signoff sim signoff/viglo.toml vco_supply_split --corner ss` on commit ffe305e with the ring regulator's discharge device, extracted oscillator, regulators schematic, four ripple periods a path):

| Path with the ripple | VREG ripple | VBUF ripple | Jitter, p-p | Part that VREG's ripple and Kv explain | Rest |
|---|---|---|---|---|---|
| all together (the main run) | 0.204 mV | 0.286 mV | 8.58 ps | 8.87 ps | 0.51 ps |
| ring regulator's VDD | 0.203 mV | 0.012 mV | 9.10 ps | 8.81 ps | 0.99 ps |
| regulators' enable | 0.000 mV | 0.003 mV | 0.28 ps | 0.01 ps | 0.01 ps |
| buffer rail's regulator and its reference | 0.000 mV | 0.312 mV | 1.04 ps | 0.01 ps | 0.80 ps |
| vco cell's VDD pin (final taper, CKEN) | 0.001 mV | 0.019 mV | 0.89 ps | 0.06 ps | 0.66 ps |
| high band bits | 0.000 mV | 0.002 mV | 1.47 ps | 0.02 ps | 1.31 ps |

The buffer rail's share is about 1 ps of the 8.6 ps, and the ring regulator's path carries the rest. The paths' fundamentals add to 8.62 ps p-p. The split was not run at -40 C.

## Not run at the crossings

The loop filter alone, the loop bench and the model bench were not run at the crossings. On the cell of the buffer rail's own regulator and the gate's clear (commits abc1c2e to 8f5bff9):

- The pump, detector and window monitor benches were not run again at the crossings. Those cells have not changed, and the pump's codes move with the oscillator's gain only.
- The regulator bench ran at the four crossings and the three corners with the ring regulator's discharge device on commit 51446c1 (the Regulator section). VREG's distance from VCTRL 3 us after EN (-31, -36, -23 and -86 mV at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high) is the same without the discharge device (-85.7 mV at ff_passives_high on commit ffe305e).
- The supply bench ran at ss_cold only.
