# Extracted ring too slow for 1.0 GHz at ss

The drawn oscillator (layout/vco.tcl) is simulated from Magic's extraction of its layout, capacitance only. The first drawn ring, with the devices of the first cut (pull-up 5.7 um low-threshold and 2.85 um standard pmos, pull-down 6.4 um low-threshold nmos), ran at 0.58 of the same schematic without wire loads.

## What failed

| Run | Ring | f_high (GHz) | f_low (GHz) | 1.0 GHz calibration |
|---|---|---|---|---|
| vco bench, tt, schematic without wire loads | first cut | 2.239 | 0.213 | band 3 |
| vco bench, tt, extracted (commit 468e91d) | first cut | 1.289 | 0.173 | band 0 at 1.241 V, the accepted range's top is 1.244 V |
| vco bench, tt, extracted (scratch) | twice the first cut | 1.680 | 0.293 | band 2 at 1.165 V |
| vco bench, ss, extracted (scratch) | twice the first cut | 1.254 | 0.219 | band 0 at 1.181 V |
| cp bench, ss, extracted (scratch) | twice the first cut | | | CAL_FAIL: 1.180 V needed, accepted 1.015 to 1.174 V |

## Cause

The extraction of the first drawn cell gave each ring node about 35 fF of wiring (12.5 fF of it to VSS: the bank's bottom plate, the riser and the 48 um bus) and each bank plate 8 to 21 fF (its track down the bank, 6 fF of it to VSS). An off plate's own capacitance to ground loads the node in series with its units, about 15 fF a node in all. The schematic had estimated 6 fF a node and 0.8 to 2.9 fF a plate. The bank's unit could not shrink (2 um is the generator's minimum), and the track of bit 3 must span the interleaved column of fifteen units.

From the first cut to twice its width the frequency rose 1.30 times, which puts the fixed load at about 0.86 of the first cut's own device load; three times the width then gives about 1.44 times the first cut's frequency.

## Fix

- Ring devices three times the first cut, in 2.85 and 3.2 um fingers with shared drains: pull-up 17.1 um low-threshold (six fingers) and 8.55 um standard (three fingers) pmos, pull-down 19.2 um low-threshold nmos (six fingers). The standard third of the pull-up is kept, so the temperature coefficient keeps its balance.
- The three ring buses are of equal length, 30.6 um each (48 um before), and 1 um apart (0.7 um before).

Extracted, at ss (commit d8aa046): f_high 1.403 GHz, f_low 0.285 GHz, 1.0 GHz in band 0 at 1.112 V, 900 MHz in band 1, Kv 1.79 GHz/V at 900 MHz, ring current up to 1.04 mA; the cp bench calibrates 0.7, 0.9 and 1.0 GHz at ss with codes 38, 38 and 40. The ring draws about three times its first current: up to 1.92 mA at the window's top at ff. What that does to the regulator is in the note on the regulator under the heavier ring.
