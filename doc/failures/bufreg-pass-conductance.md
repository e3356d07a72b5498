# Buffer rail regulator: a small pass device passed the supply ripple

The gate diode holds the pass gate a fixed drop under VDD, so at 20 MHz the ripple that reaches VBUF is mostly the pass device's output conductance times the output impedance. With the buffer's 0.3 mA and only 0.34 to 0.40 V across it, a small pass device runs at the edge of saturation.

The first pass device was pfet_01v8_lvt, 40 um at l=0.35 um, with 60 pF of decoupling. Scratch operating-point and AC runs of the schematic cell (ideal current-sink load, not a bench) gave at tt:

| Pass device | Load | Saturation voltage | Output conductance | VBUF ripple from 20 mV at 20 MHz |
|---|---|---|---|---|
| 40 um, l=0.35 | 0.3 mA | 0.31 V | 0.28 mS | 0.61 mV |
| 60 um, l=0.5 | 0.3 mA | 0.30 V | 0.21 mS | 0.49 mV |
| 120 um, l=0.5 | 0.3 mA | | | 0.38 mV |
| 60 um, l=0.5, 120 pF | 0.3 mA | | | 0.28 mV |

## Fix

The pass device is 150 um at l=0.5 um (50 units of 3 um) and the decoupling is 150 pF, which the load step needs as well. At 0.3 mA the pass device reads 0.20 V saturation voltage and 0.19 mS at tt, and 0.25 V and 0.22 mS at ss, 1.71 V, 125 C (scratch operating points). The bufreg bench reads 0.26 mV at tt and 0.33 mV at ff, 1.71 V, 125 C, both at 0.3 mA (figure `ripple_20mhz_mv`, schematic). A wider pass device lowers the conductance little and adds gate capacitance, which the load step cannot afford.
