# Clock gate: the first pulse after CKEN rises came short at ss

The gate bench on the schematic cell at ss (1.71 V, 125 C, lock point for 1.0 GHz) gave a first
CLK pulse after each CKEN rise of 0.450 of the period against 0.480 for a steady pulse. The latch
node reached mid-rail 128 ps after CLKR fell, and the inverter after it (pfet 0.5/0.35, nfet
0.42/0.15), which drives both enable inputs of the NAND (2.5 um each), took another 270 ps. The
enable stood at 0.89 of VBUF when CLKR rose, so the NAND's first pull-down came 28 ps late. A
slower die or the drawn wiring would cut the first pulse further.

## Fix

The enable inverter is now pfet 1.5/0.35 and nfet 0.84/0.15, and the NAND's enable pull-up, which
only holds the output high while gated, is 1 um instead of 2.5 um. The same bench then gave a
first pulse of 0.478 and a shortest pulse of 0.4645 of the period at ss.
