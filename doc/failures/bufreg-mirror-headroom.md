# Buffer rail regulator: the mirror output left saturation at ff 125 C

The mirror output drives the pass gate, so its drain-source voltage is the gate diode's source-gate voltage. At ff, 1.71 V, 125 C with 0.1 mA of load the low-threshold diode carries 1.7 uA and sits at only 0.21 V.

The first mirror was pfet_01v8_lvt, 8 um at l=1 um. A scratch operating point of the schematic cell (ideal current-sink load, not a bench) gave a saturation voltage of 0.47 V for the mirror output there, so it was in triode. VBUF sat 27 mV above the reference, the output resistance was 248 ohm and the step dip 26.8 mV (scratch transient).

| Mirror | Output resistance at 0.1 mA, ff 125 C | Dip, ff 125 C | Output impedance peak, ss 125 C |
|---|---|---|---|
| 8 um, l=1 | 248 ohm | 26.8 mV | |
| 32 um, l=0.5 | 154 ohm | 19.0 mV | |
| 64 um, l=0.5 | 137 ohm | 18.3 mV | 106 ohm |
| 64 um, l=1 | 124 ohm | 17.6 mV | 116 ohm |
| 96 um, l=2 | 125 ohm | 19.3 mV | 156 ohm |

## Fix

The mirror is 64 um at l=0.5 um (16 units of 4 um), with a saturation voltage of 0.15 V at that point. Longer mirrors lower the output conductance but put the fold pole near the crossover and peak the output impedance at ss. The mirror output's 53 uS beside the diode's 17 uS still halves the loop's transconductance there, so this light-load case at ff, 125 C gives the largest step dip of the seven corners (18.5 mV in the bufreg bench at ff_hot_low, schematic).
