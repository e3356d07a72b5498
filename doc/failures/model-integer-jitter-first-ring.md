# Model bench: integer jitter over the stretch limit on the first ring

With the first ring, the model's integer-mode jitter at 900 MHz was 9.6 ps at tt and 10.5 ps at ss, against the 8 ps stretch row. The regulator was the largest term (7.6 ps at tt), then the filter resistor (4.6 ps). Both enter through Kv, which was 2.3 to 3.2 GHz/V at the locking point, and the regulator's output noise under that ring's current was 270 nV/rtHz at 1 kHz, 39 nV/rtHz at 100 kHz and 15 nV/rtHz at 1 MHz, against the plan's 8 nV/rtHz with a 300 kHz flicker corner.

The ring of low-threshold devices lowers Kv at 900 MHz to 1.3 to 1.8 GHz/V, and the same bench gives 5.8 ps at tt, 7.2 ps at ss and 4.6 ps at ff. The regulator is still the largest integer-mode term at every corner (4.3 ps at tt, 5.0 ps at ss), so the margin at ss is small and the regulator's noise is where it must be recovered.

Runs: `signoff sim signoff/viglo.toml model` at tt, ss and ff on both rings, schematic block runs, model estimate.
