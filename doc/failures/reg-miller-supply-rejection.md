# Regulator: Miller compensation gives up supply rejection

The planned regulator put a Miller capacitor from VREG to the pass gate, with the dominant pole at the gate. That capacitor ties the gate to VREG, so at 20 MHz the gate no longer follows VDD and the pass device sees the ripple as gate drive. We simulated that topology in a scratch copy of reg: the diode gate load removed, 7.9 pF of MIM from the pass gate to VREG, and the VREG decoupling cut to 7.4 pF so that the output pole stays above the crossover. A scratch AC run with 1 kohm at VCTRL = 1.05 V gave a loop crossover of 47 MHz, a phase margin of 68 deg and -8.4 dB (0.38 of the ripple) from VDD to VREG at 20 MHz at tt, and -4.7 dB at ss. With 3.9 pF the crossover was 88 MHz and the rejection -14.1 dB at tt. The budget is -31 dB.

Adding 2 pF from gate to VREG to the final design, in the same kind of run, took the rejection from -43.0 to -18.9 dB at tt and the phase margin from 71 to 52 deg.

The regulator therefore has no Miller capacitor. VREG carries 170 to 180 pF of MOS decoupling (nfet gates, 10 um by 2 um units) and is the dominant pole. The pass gate is loaded by a diode-connected PMOS unit, which holds the gate near 1/gm from VDD, so the gate pole lies near 130 MHz at 1 mA (from a scratch run with the loop broken at the feedback gate) and the gate follows the supply. The reg bench gives -43.0 dB at tt and -42.2 dB at ss with 1 kohm (`signoff sim signoff/viglo.toml reg`, figure `psrr_20mhz_db`).
