# calibration_margin: a predicted lock point's distance from the accepted range

The vco_temp bench places each target of 0.7, 0.8, 0.9 and 1.0 GHz by the sequencer's rule at every process at -40 and 125 C on 1.71 and 1.89 V, and prints the least distance of a predicted VCTRL from the nearer end of the accepted range (accept_margin_mv). The cell before the gate's clear gave 28.3 mV. The row calibration_coverage (no target refused) is met at every condition; the margin is not a row of its own.

## Cell in use

The CI run of commit 8f5bff9 (`signoff run signoff/viglo.toml`, extracted oscillator) gave its least margin at ss, 1.71 V, -40 C: 1.0 GHz in band 0 at a predicted 1.1458 V with Kv 2.744 GHz/V, 28.0 mV under the range's top of 1.174 V. The other conditions gave 45.9 mV (ff, 125 C, 1.89 V) and more. A 0.3 mV shortfall is 0.8 MHz, 0.08% of band 0's speed there.

## Attempts

Each attempt was drawn with the cell's script, passed DRC and LVS, and ran on its extracted netlist. The margin is from `signoff sim signoff/viglo.toml vco_temp --corner ss --at temp=-40 --at vdd=1.71`, the gate from `signoff sim signoff/viglo.toml gate --corner ss` (125 C, 1.71 V). None is in the cell in use.

| Attempt | accept_margin_mv at ss, -40 C, 1.71 V | Gate at ss, fast case |
|---|---|---|
| Cell in use, 3 by 3 um coupling capacitors | 28.0 (CI run of 8f5bff9) | 1.4206 GHz, shortest pulse 0.4005, 4 stop cycles |
| 1. Coupling capacitors 2.8 by 2.8 um | 28.8 (1.0 GHz in band 0 at 1.1450 V) | 1.4233 GHz, first pulse 0.382 after a CKEN rise, a partial pulse |
| 2. Coupling capacitors 2.9 by 2.9 um | 28.4 | 1.4219 GHz, first pulse 0.398, a partial pulse, CLK not held low in one CKEN-low window after 4 edges |
| 3. As 2, with the latch and its inverter wider (XLIP 3, XLIN 2, XLTP 2, XLTN 1.5 um) | 28.4 (the ring as in 2) | 1.4219 GHz, shortest pulse 0.407, CLK not held low in one CKEN-low window after 4 edges |

The buffer's coupling capacitor and the dummy loads' copies sit on the three ring nodes, so a smaller capacitor takes load off the ring and raises band 0's speed at every temperature. The temp_headroom figure stayed at 133.8 mV at that condition. The normal case at 1.0 GHz met every gate row in all three attempts.

Every ring speed-up moves the gate's fast case with it, and the gate meets that case with no margin (note on the gate's margin in the fast case). The margin therefore waits for a faster gate, or for a smaller positive temperature coefficient of the ring, which would speed a cold die and slow a hot one. The drawn ring stage does not take other pull-up widths by its script's size table alone: widths of 18.0 and 7.6 um for the low- and standard-threshold pull-ups gave DRC and LVS errors, so that change needs the ring stage redrawn.
