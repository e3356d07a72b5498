# Model bench: calibration fails at ff on the first ring

With the first ring (standard-threshold devices), the model bench at ff ended without figures. Calibrated for 700 MHz, the band's two-point Kv was 3.45 GHz/V, and the code for the low end of the accepted range came out 14, under the floor of 16. The bench applies the sequencer's rule, so an operating point the logic would refuse with CAL_FAIL fails the run rather than giving a bandwidth.

The cause is the first ring's Kv, two to three times the plan (see the note on the oscillator gain). At tt and ss the same ring still gave codes of 15 to 29 and bandwidths of 2.48 to 2.60 MHz, but with no margin on the floor.

The ring of low-threshold devices fixes it. On it the bench gives codes 28 to 42 at ff (Kv 1.55 to 1.87 GHz/V), 32 to 44 at ss and 28 to 41 at tt, and every operating point passes the bandwidth and margin rows.

Runs: `signoff sim signoff/viglo.toml model --corner ff` on the first ring, and the agreement bench (the same script) at tt, ss and ff on the present one, schematic block runs, model estimate.
