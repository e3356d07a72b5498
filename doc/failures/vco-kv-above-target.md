# Oscillator gain above the planned range

The plan bounds Kv to 0.6 to 1.2 GHz/V in every band and corner. The present ring misses this by a factor of two to four. Kv taken between the two window ends (the vco bench, `signoff sim signoff/viglo.toml vco --corner tt|ss|ff`, schematic with the real regulator):

| Corner | Kv, slowest band (GHz/V) | Kv, fastest band (GHz/V) |
|---|---|---|
| tt | 1.95 | 3.62 |
| ss | 1.48 | 2.80 |
| ff | 2.81 | 4.98 |

At 900 MHz in band 0 at tt the local Kv is 4.0 GHz/V (VCTRL 1.04 to 1.05 V, scratch transient with the regulator, schematic).

The cause is the control window. VREG of 0.80 to 1.30 V is only 0.2 to 0.6 V above the thresholds of the 1.8 V devices (about 0.55 V for nfet_01v8 and 0.6 V for pfet_01v8 at 0.15 um, tt), so the ring runs at 0.05 to 0.1 GHz at the low end and at 1.9 GHz at the high end of band 0. The frequency is then close to linear in VREG minus about 0.85 V, and Kv is roughly f0 / 0.2 V.

What was tried, with band 0 at tt and VREG from an ideal source:

- A PMOS gate load on each ring node with source, drain and well on VREG. It inverts only while the node is below VREG - |Vtp|, so its charge grows with VREG. At VREG = 1.05 V it lowers Kv/f0 from 4.7 to 4.5 per volt, whatever its size, and is kept as the ring's fixed load.
- A heavier load (80 um2 of the same kind a node) reached Kv/f0 of 2.7 per volt at 0.86 GHz, but only because 0.86 GHz then falls at VREG = 1.17 V, near the top of the window. At a given VREG, Kv/f0 is close to 1/(VREG - 0.83 V) for every load tried.
- A test ring of nfet_01v8_lvt and pfet_01v8_lvt gave Kv/f0 of about 2.2 per volt at VREG = 1.05 V (0.75 GHz). The device rules do not allow low-threshold devices in the ring.

This is not fixed at block level. The pump range, the reference spur and the supply jitter budget all assume Kv of at most 1.2 GHz/V, so the loop design has to take the measured Kv, or the window or the device rules have to change.

Shown by scratch transients at tt, ss and ff with VREG from an ideal source, and by the vco bench runs above, schematic.

A second ring, with AC-coupled pull-up gates and a fixed pull-down sink, brought Kv at 900 MHz at tt to about 1.55 GHz/V, but starts and settles in tens of nanoseconds and puts a pole and zero near 8 MHz into the path from VREG to frequency (see the note on the coupled-gate ring). The loop keeps the first ring and takes its measured Kv: the loop bench's two-point calibration sets the pump code to about 16 at tt (5 uA), below the planned 10 to 40 uA, and the 50 mV preset error becomes a 200 MHz frequency error, which lengthens the lock.

Fixed by the ring of low-threshold devices (see the notes on its temperature coefficient and on the bank's hold device) and the window at 0.50 to 0.78 of VDD. The vco bench reads a local Kv/f0 of 2.01 to 2.08 per volt at tt for the bands that the search picks for 0.7, 0.9 and 1.0 GHz, with Kv of 1.46 to 2.01 GHz/V (`signoff sim signoff/viglo.toml vco --corner tt`, figures `kv_over_f0_per_v_07` to `_10`, schematic).
