# Supply-jitter bench read the bank's settling as jitter

The `vco_supply` bench runs the regulator and oscillator at ss with 20 mV of 20 MHz ripple on VDD, at the low end of the accepted range, in the slowest band that still reaches 0.7 GHz there, and reads the peak-to-peak time interval error of CLK over ten ripple periods.

## What failed

In the whole CI on a clean clone of commit 70bdb92 (2.8 um bank units) it read 55.6 ps against the specification's 25 ps, in band 0 at 0.767 GHz, with VREG's ripple only 0.20 mV (-39.9 dB). With the 2 um units it had read 23.3 ps (band 2, 0.725 GHz, commit ff8306e, scratch run).

## Cause

Not the ripple. CLK's mean period over the counted window, from 40 ns after the start, rose steadily from 1303.99 to 1304.93 ps in tenths of the window and had not settled by its end. In band 0 every plate is off and held towards VREG by its weak hold device (l = 1 um), which conducts harder above VREG than below, so each plate settles some 0.3 V low; at ss and the window's low end the hold is weakest, and with the larger units the plates took some 150 ns to settle. Their drift bends the edge times, and the interval error read the curvature: 65 ps about a straight line through the window's edges, 41 ps about a parabola.

## Fix

The bench now waits 600 ns before its window, and it fails when the ring is still settling: the mean period over the last two ripple periods may differ from that over the first two by at most 0.1 ps, which bounds the drift's share of the interval error to about 5 ps over the window's 385 periods, a fifth of the limit. On the CI run's own waveform that check reads 0.62 ps and would have failed the run. The bench prints the drift as period_drift_ps.

In the loop a band changes only during the band search, whose count of 256 REF cycles starts 16 cycles (160 ns) after each band change (rtl/viglo_seq.sv, BAND_GAP). The drift left then, under 0.1% of the frequency and decaying over the count's first few hundred nanoseconds, is far below a band step. The Kv counts follow the 512-cycle settling of a preset change, with the band already fixed.
