# Buffer rail regulator: the load step set the loop's transconductance and the decoupling

Under a 0.2 mA step the output moves by the step over the loop's transconductance, which is the pass device's ratio to its gate diode times the input pair's gm. The gate pole (the diode's gm over the pass gate capacitance) falls as that ratio rises, so the crossover cannot go much above 20 MHz, and the decoupling must grow with the transconductance. At 125 C the pair's gm per amp is lowest and the resistor-fed tail does not rise enough to make up for it.

Step dips from 0.1 to 0.3 mA, read from the level before the step (scratch transient runs of the schematic cell, and the bufreg bench where named):

| Pass to diode | Input pair | Tail | Decoupling | tt | ss, 1.71 V, 125 C |
|---|---|---|---|---|---|
| 20 | 80 um, l=0.5 | 50 uA | 60 pF | 27.7 mV | |
| 40 | 120 um, l=0.5 | 57 uA | 120 pF | 15.6 mV (bench) | 22.2 mV (bench), 18.6 mV of it static |
| 50 | 120 um, l=0.5 | 65 uA | 150 pF | 13.0 mV (bench) | 17.8 mV (bench) |

At tt the first sizing had 137 to 145 ohm of output resistance below 1 MHz, so the step was mostly static.

## Fix

The pass device is 50 times its gate diode, the tail mirrors the bias 1:20 (about 65 uA at tt) and the output carries 150 pF of MOS decoupling. A 30% larger tail moved the dip at ss, 125 C only from 17.8 to 15.6 mV (scratch), and scaled from the bench's 0.088 mA it would take the supply current at ff, -40 C, 1.89 V to about 0.11 mA, so it was not taken.
