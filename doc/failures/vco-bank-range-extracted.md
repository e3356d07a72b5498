# Band bank too small for the three-times-wider ring

With the ring three times the first cut (note on the extracted ring's speed), the bank's 2 um units (9.5 fF) became a smaller share of each node's capacitance, and the bands closed up at the slow end.

## What failed

The whole CI on a clean clone of commit 600be31 (extracted oscillator):

- model and agreement at ff: "target 0.7000 GHz needs VCTRL 1.020 V in band 15, outside the accepted 1.105 to 1.314 V". The slowest band ran too fast at ff to be calibrated at 0.7 GHz.
- temp_headroom at ff, 125 C, 1.89 V: 24.6 mV against at least 100 mV. At 27 C the bench put 0.7 GHz in band 15 at 0.998 V, 53 mV above the window's bottom, and at 125 C VCTRL fell 28.5 mV further.

## Fix

Each unit is 2.8 um by 2.8 um (17.8 fF in the generator's estimate, 1.87 times the 2 um unit), and each switch finger 1.8 um wide, so that a finger and its unit stay under 6 ps. The column of fifteen units grew from 43.5 to 55.5 um, and everything above the bank moved up with it.

From `signoff sim -j 1 --samples 0 signoff/viglo.toml BENCH --corner C` on the extracted cell of the fix:

| Bench and corner | Before (2 um units) | After (2.8 um units) |
|---|---|---|
| vco, ff: band and VCTRL for 0.7 GHz | 15, under the accepted range | 15, 1.152 V (accepted from 1.105 V) |
| vco, ff: f_low, f_high | 0.558, 2.520 GHz | 0.393, 2.373 GHz |
| vco, ss: f_high; band and VCTRL for 1.0 GHz | 1.403 GHz; 0, 1.112 V | 1.319 GHz; 0, 1.148 V (accepted to 1.174 V) |
| cp, ss: codes at 0.7, 0.9, 1.0 GHz | 38, 38, 40 | 38, 38, 42 |
| model, ff: margin, settling, rj_frac | no value (CAL_FAIL) | 59.2 deg, 1.10 us, 12.0 ps |

The larger off-state plates cost 6% of f_high at ss, which leaves 26 mV between 1.0 GHz and the top of the accepted range at ss. The figures of the whole CI run that followed are in the README.
