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
