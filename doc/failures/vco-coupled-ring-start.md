# Coupled-gate ring: slow start and settling

A ring with AC-coupled pull-up gates and a fixed pull-down sink was tried to lower Kv. It brought Kv at 900 MHz at tt from 4.0 to about 1.55 GHz/V (scratch transients, schematic, VREG from an ideal source), and was not adopted for the reasons below.

The ring with AC-coupled pull-up gates takes tens of nanoseconds to start and to settle, and the vco bench does not allow for it. The bench starts each point from `.ic v(xvco.ring1)=0` and measures 12 cycles after 8 ns.

Two effects add up.

- At the low end of the window at ff (VREG = 0.84 V, -40 C, |Vtp| = 0.88 V and Vtn = 0.76 V at the operating point), the ring falls back to its DC operating point after the first edge. Every device is below threshold there, about 4.5 uA a stage, so the oscillation grows slowly and full swing is reached only after 40 to 50 ns in band 0 and about 25 ns in band 15.
- Once running, the mean of each ring node moves from the DC operating point to the mean of the waveform. The coupling capacitor takes up the difference through the 61 kohm gate resistor, and the pull-up gates reach their final level with a time constant near 20 ns. Band 7 at tt with VREG = 1.05 V runs at 0.80 GHz in the first 50 ns and at 0.92 GHz after 100 ns.

With the bench as it stands, the run at ff fails (`band_0_low: 0 ring edges after start-up`), and at tt and ss every figure is read before the ring has settled (f_high 1.54 GHz at tt against 1.92 GHz settled).

What was tried, at ff with VREG = 0.84 V in band 0 and VREG from an ideal source:

| Change | Second rising edge | Effect elsewhere |
|---|---|---|
| none (8 um coupling, 61 kohm, 20 kohm diode load) | 50 ns | |
| gate resistor 15 kohm | never | settles faster at tt |
| gate resistor 200 kohm | about 20 ns, then slower settling | time constant near 30 ns |
| gate resistor 200 kohm, diode fed from the sink mirror | 11 ns, period still 20% long at 35 ns | |
| coupling 5 um, diode load 16 kohm | 19 ns | Kv/f0 unchanged |
| coupling 4 um, diode load 8 kohm | 10 ns | Kv/f0 2.4 per volt at 1.05 V, up from 1.7 |
| pull-up and diode at 0.18 um | one edge in 60 ns | slower, Kv/f0 higher below 1.05 V |
| pull-up well biased to 0.75 VREG | 30 ns | |
| half of the gate bias from the previous node | never | |

Not fixed. The ring settles within 150 ns at every corner, and with the bench's settling time raised from 8 ns to 150 ns (a scratch copy of benches/vco.py) all three corners pass. That costs about 2.7 CPU minutes a corner instead of 0.7. The band search and the Kv count wait 512 REF cycles after every preset change, far longer than this. The same time constant puts a pole and zero into the path from VREG to frequency, near 8 MHz. Neither the closed loop nor the loop model has been run with this ring.

Shown by scratch transients at tt and ff with VREG from an ideal source, and by the scratch copy of the vco bench with the regulator, schematic.
