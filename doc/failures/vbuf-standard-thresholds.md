# Buffer on VBUF: standard devices stop at 1.2 GHz on a cold slow die

With the first stage, stage 2 and the divider tap moved unchanged onto a 1.33 V VBUF, the chain
failed at ss, 1.71 V, -40 C. The kit's standard thresholds there are 0.84 V (nfet) and 0.93 V
(pfet), 1.77 V together, so an inverter on 1.33 V switches with both devices near or under
threshold. Transistor runs of the schematic cell with reg and bref (scratch decks):

- Band 1 at VCTRL 1.094 V (ring at 1.14 GHz): DIVCK swung only 0 to 0.71 V.
- Band 0, ring at 1.41 GHz and above: stage 2 stopped switching, DIVCK and CLK stood still.

The low-threshold devices read 0.74 V (nfet, l=0.15) and 0.54 V (pfet, l=0.35) at the same
condition. Every device on VBUF is now low-threshold. A first all-low-threshold chain still
failed above 1.4 GHz at ss: the first stage could not drive a stage 2 that also carried the gate,
the tap and the clocks.

## Fix

Three stages before the gate, each with a fan-out near two: the first stage at pfet 2/0.35 and
nfet 1.3/0.15 (its dummies the same), a second stage, and a restore stage CLKR that drives the
tap, the NAND and the gate's clocks. On the schematic this passes band 0 at the top of the window
at every sign-off corner (2.2 GHz at ss, 3.1 GHz at tt, 4.1 GHz at ff), with CLK above 0.9 VDD.
The first stage's gate load on each ring node rose from about 4 to 8 fF behind the 34 fF coupling
capacitor.
