# Regulator: bandwidth lost at fast process, 125 C and 1.71 V

At the crossing ff_hot_low (ff, 1.71 V, 125 C, low passives) the regulator's closed-loop bandwidth was 39.7 MHz against the plan's 50 to 75 MHz (`signoff sim benches/crossings.toml reg --corner ff_hot_low`, schematic). The sign-off corners read 53.2 (ss) to 64.2 MHz (tt).

The loop transconductance is the pair's gm times the pass device's gm over the conductance at the pass gate. That conductance should be the gate diode's gm, so that the product is the pair's gm times the mirror ratio. A scratch operating point at ff_hot_low showed otherwise:

| Quantity at ff_hot_low | Value |
|---|---|
| pass device threshold, source-gate voltage | 0.024 V, 0.256 V |
| gate diode gm | 0.104 mS |
| mirror output conductance (0.18 um, 0.256 V across it) | 0.182 mS |
| pair gm | 3.6 and 2.9 mS |

The low-threshold pass device is nearly at zero threshold there, so the pass gate sits 0.26 V under VDD and the short mirror device that drives it is barely saturated. Its output conductance, not the diode, set the gate node. In scratch AC runs a tail current 50% higher raised the bandwidth by 13% at tt and by 2.5% at ff_hot_low, while halving the gate diode raised ff_hot_low by 33% (to 53 MHz) but tt to 83 MHz with 49 deg at ss. The pair's gm also followed its resistor bias from VDD, from 2.65 mS at ss to 5.2 mS at ff, and only the mirror's output conductance had been holding the bandwidth spread down.

## Fix

- A constant-gm bias (a self-biased reference on res_high_po with a start-up) replaces the resistor from VDD, so the pair's gm moves mainly with the resistor, which spans 0.86 to 1.16 of its typical value over the corners and crossings.
- The mirror is 0.35 um long, the longest that the input pair's headroom at ss -40 C and the window's top allows (in a scratch DC sweep the slope of VREG against VCTRL falls to one half at VCTRL = 1.48 V there, against the window's top at 1.334 V).
- The pass device and gate diode are 0.5 um long, which halves the pass device's output conductance, and the gate diode is 1:8.2 of the pass device.
- Part of the decoupling sits behind 74 ohm of res_high_po, which adds phase near the crossover.

The reg bench after the change (`signoff sim signoff/viglo.toml reg` and `signoff sim benches/crossings.toml reg`, schematic):

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz under the ring |
|---|---|---|---|
| tt | 62.6 MHz | 70 deg | -41.3 dB |
| ss | 53.1 MHz | 67 deg | -41.5 dB |
| ff | 71.5 MHz | 73 deg | -40.7 dB |
| ss_cold | 54.7 MHz | 71 deg | -43.3 dB |
| ff_hot_low | 59.2 MHz | 69 deg | -41.0 dB |
| ss_passives_low | 59.7 MHz | 67 deg | -42.5 dB |
| ff_passives_high | 56.8 MHz | 75 deg | -39.7 dB |

Most of the remaining spread is the resistor's, 1.35 to 1 between ss and ff. The bandwidth spans 1.35 to 1, so the margin to either end of the plan's range is about 3 MHz.
