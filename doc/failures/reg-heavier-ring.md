# Regulator under the three-times-wider ring

The drawn ring needed devices three times the first cut to reach 1.0 GHz at ss inside the accepted range (note on the extracted ring's speed). Its current at the top of the control window in band 0 rose with them: 1.40 mA at tt, 1.03 mA at ss, 1.92 mA at ff and 1.83 mA at ff_passives_high, against about 0.5 to 0.7 mA before.

## What failed

The regulator's OTA drives a gate diode at a ninth of the pass device's current (1:8.2). At the heaviest load its output current approaches half the tail current, the pair runs unbalanced and its gm falls. From `signoff sim -j 1 --samples 0 signoff/viglo.toml reg` and `benches/crossings.toml reg` on commit ff8306e, extracted oscillator:

| Corner | Error of VREG at the window's top | Drop-out (plan: under 450 mV) | Bandwidth (plan: 50 to 75 MHz) |
|---|---|---|---|
| tt | -56.7 mV | 453 mV | 63.6 MHz |
| ss | -48.3 mV | 425 mV | 57.3 MHz |
| ff | -69.6 mV | 485 mV | 67.9 MHz |
| ff_passives_high | -93.0 mV | 509 mV | 46.0 MHz |

The drop-out figure is VDD less VREG with VCTRL at 0.78 VDD, so it grows by the regulation error: the pass device is not short of headroom there.

## Tried

- Pass device and gate diode both 1.5 times wider (m=30 and m=3, the 1:8.2 ratio kept), scratch: the error at ff went from -69.6 to -65.9 mV and the bandwidth at ff to 78.7 MHz (with the ring's 40 pF of MIM then in the cell). Reverted.

## Status

Open. The oscillator's calibration measures frequency against VCTRL through the regulator, so the error is part of the tuning curve it reads, and every row that runs through reg and vco holds at tt, ss and ff. A pass-to-diode ratio that lightens the OTA at heavy load, with its tail current raised to keep the bandwidth under 75 MHz at ss_passives_low, is the next step; it was not run.
