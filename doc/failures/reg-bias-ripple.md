# Regulator: supply ripple through the tail bias

The tail reference is a resistor from VDD into a diode, so its current follows VDD (about 0.95 of the tail current per volt at tt). The first version used a half-size mirror output to preset the gate diode current, which let that tail ripple reach the pass gate. The scratch AC run at tt, 1 kohm, VCTRL 1.05 V, gave -26.6 dB at 20 MHz. With a full mirror the tail ripple is common to both sides, and with 3 pF on the bias node the same run gave -33.9 dB.

A heavy load still brought it back. At ss with 3 mA at VCTRL = 1.3 V, the pair carries 60 and 172 uA, so tail ripple is no longer cancelled, and the bias node still carried 3.5% of the supply ripple at 20 MHz. The rejection there was -24.1 dB. The reference now reaches the tail through a 50 kohm and 3 pF low-pass (corner near 1 MHz), which brought that case to -25.9 dB and the 1 kohm case at tt from -38.8 to -42.9 dB. With the final pass and decoupling sizes, the heavy case at the top of the window reads -28.8 dB at ss and -31.0 dB at tt (`signoff sim signoff/viglo.toml reg --corner ss`, figure `psrr_20mhz_heavy_db`), where the pass device's own output conductance (0.91 mS at 2.9 mA) now dominates.
