# Model bench: integer jitter over the stretch limit on the first ring

With the first ring, the model's integer-mode jitter at 900 MHz was 9.6 ps at tt and 10.5 ps at ss, against the 8 ps stretch row. The regulator was the largest term (7.6 ps at tt), then the filter resistor (4.6 ps). Both enter through Kv, which was 2.3 to 3.2 GHz/V at the locking point, and the regulator's output noise under that ring's current was 270 nV/rtHz at 1 kHz, 39 nV/rtHz at 100 kHz and 15 nV/rtHz at 1 MHz, against the plan's 8 nV/rtHz with a 300 kHz flicker corner.

The ring of low-threshold devices lowers Kv at 900 MHz to 1.6 to 1.9 GHz/V, and the regulator for it has a wider input pair. The same bench now gives 4.7 ps at tt, 6.2 ps at ss and 3.5 ps at ff. At ss the ring (3.9 ps), the resistor (3.6 ps) and the regulator (3.0 ps) are the largest terms.

Runs: `signoff sim signoff/viglo.toml model` at tt and ss on the first ring, and the agreement bench (the same script) at tt, ss and ff on the present one, schematic block runs, model estimate.
