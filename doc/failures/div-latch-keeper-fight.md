# Divider: ratio latch keeper fights the write at speed

Once the load window was made fast (a NAND of mod1 and retime_b in place of the NOR of mod1_b and FB), the divider still miscounted 15 of 46 FB periods of the code sweep at tt, -40 C and 2.6 GHz. With load fully high and P3 at 1.8 V, bit3 rose from 0 to only 1.14 V in the 230 ps window and fell back to 0 when the window closed. The latch inverter trips near 1.0 V at -40 C, so its output stayed high for most of the window and held the keeper's NMOS on against the pass gate. The keeper's long devices (0.42/1 um) also put 7 fF on bit3_b, which slowed the inverter further.

Each keeper is now a clocked inverter: a PMOS gated by load and an NMOS gated by load_b in series with minimum devices, so the keeper is off while the pass gate writes and holds the bit only outside the window. This costs eight devices. The same deck then counted every code without error at 2.6 GHz.

Shown by scratch transients of the div bench's code sweep at tt, -40 C, DIVCK 2.6 GHz, with bit3, load, load_b and P3 saved (schematic).
