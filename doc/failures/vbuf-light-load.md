# Buffer rail: the regulator rejects nothing under the buffer's own current

The reg cell was sized for the ring's 0.5 to 3 mA. The restoring stages, the divider tap and the
gate draw 0.08 to 0.13 mA from VBUF (transistor runs of the schematic cell at ss, 1.71 V, -40 C,
bands 0 and 4). At that current the pass device's gm is small and its loop has little gain. The
same probe as in the note on the rail's level, reference at 0.78 VDD, gave at ss, 1.71 V, -40 C:

| Load | VDD to VBUF at 20 MHz |
|---|---|
| 0.15 mA | -10.3 dB |
| 0.3 mA | -14.0 dB |
| 0.5 mA | -19.6 dB |
| 1 mA | -41.4 dB |

## Fix

The bref cell carries a 1.4 kohm res_high_po from VBUF to VSS, about 1 mA, which puts the
regulator where it was designed to work. It costs about 1.8 mW at typical, inside the plan's 2 mW
for the buffer and its rail.

## Later

The bleed and the second reg instance are gone. The rail now has a regulator of its own size, cell
bufreg, whose pass device is 50 times its gate diode and which rejects 20 mV at 20 MHz to 0.22 to
0.33 mV at every corner and crossing with 0.1 to 0.3 mA of load and no bleed (note on the buffer
rail's load step). With CKEN high and band 0 at Vmid the buffer draws more than the figures
above: 0.39, 0.54 and 0.76 mA at ss, tt and ff (schematic cell in the reg bench's ring circuit).
