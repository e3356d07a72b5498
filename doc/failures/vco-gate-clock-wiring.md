# Drawn gate: the restored clock's wiring cost CLK its swing at ss

The first draw of the buffer and gate on VBUF passed DRC and LVS but failed the ring bench at ss:
with band 0 at the top of the window, CLK reached only 1.45 V against 0.9 VDD (1.54 V). CLKR
carried 21.3 fF of wiring and CLKB 10.7 fF. A run of the extracted netlist with CLKR's wiring
taken out gave 1.74 V again, so the restore stage's load was the cause.

## Fix

Each device of the gate block has its strip contacts and its gate contact only on the side of the
wiring channel, the rows line the channel, and the two clocks run on the outer tracks in metal4.
CLKR came down to 14.5 fF and CLKB to 7.9 fF, and CLK at ss reached 1.694 V (ring bench, extracted,
1.659 GHz). CLKB still swung only 0.36 to 1.32 V at that frequency with its inverter at pfet
1/0.35 and nfet 0.5/0.15, so the inverter is now pfet 2/0.35 and nfet 1/0.15.
