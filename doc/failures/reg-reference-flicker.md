# Regulator: flicker of the tail reference reached VREG

With the pair sized at 200 um2 a side, the regulator's output noise at 100 kHz was 18.9 nV/rtHz at tt (scratch .noise with a 2.9 kohm load for the ring's current), and the largest single source was the flicker noise of the tail reference diode (4 um by 0.5 um), not the pair. The pair is unbalanced by the current of the pass gate diode, so tail current noise reaches the output, and the 1 MHz bias filter passed it.

The reference is now four units of 4 um by 2 um and the tail mirror the same length, and the bias filter holds 30 pF behind its 50 kohm, a corner near 100 kHz. With the pair at 300 um2 a side and the mirror at 160 um, the reg bench reads 12.4 nV/rtHz at 100 kHz and 6.2 nV/rtHz at 1 MHz at tt, 13.9 and 7.8 nV/rtHz at ss (`signoff sim signoff/viglo.toml reg`, figures `reg_noise_100khz_nv` and `reg_noise_1mhz_nv`, schematic). The flicker corner is near 400 kHz, against the plan's 300 kHz, while the density stays under the plan's 8 nV/rtHz with a 300 kHz corner at every frequency from 10 kHz up.

With the constant-gm bias that replaced the resistor from VDD, the filter resistor is 25 kohm (corner near 200 kHz) so that the regulator starts within the sequencer's wait (note on the regulator's bias start-up). In a scratch .noise run at tt, 100 kHz, the pair gives 63% of the output noise power and the reference diode 15%, and the reg bench reads 14.1 nV/rtHz at 100 kHz and 6.6 nV/rtHz at 1 MHz (`signoff sim signoff/viglo.toml reg --corner tt`, schematic).
