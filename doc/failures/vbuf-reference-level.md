# Buffer rail: the reg cell loses its loop above 0.8 of VDD

The plan put VBUF at about 0.82 VDD (1.40 V at 1.71 V) from a second reg cell. The cell's NMOS
input pair then sits at a common mode of 1.40 V while its mirror diode holds the drains about one
PMOS threshold under VDD, so the pair leaves saturation on a cold slow die.

A DC and 20 MHz small-signal probe of the reg schematic, reference from an ideal source, load an
ideal current sink (scratch deck, not a bench):

| Condition | Reference | Load | VBUF less reference | VDD to VBUF at 20 MHz |
|---|---|---|---|---|
| ss, 1.71 V, -40 C | 0.82 VDD | 0.3 mA | +60 mV | +1.5 dB |
| ss, 1.71 V, -40 C | 0.82 VDD | 1.5 mA | -92 mV | -10.1 dB |
| ss, 1.71 V, -40 C | 0.80 VDD | 1 mA | -44 mV | -31.6 dB |
| ss, 1.71 V, -40 C | 0.78 VDD | 1 mA | -44 mV | -41.4 dB |
| tt, 1.8 V, 27 C | 0.80 VDD | 1 mA | -38 mV | -29.5 dB |
| ff, 1.89 V, -40 C | 0.80 VDD | 1 mA | -29 mV | -66.1 dB |

At 0.82 VDD the internal nodes read fold 0.59 V against tail 0.56 V: the pair has no drain-source
voltage left and the regulator follows VDD.

## Fix

The reference is 0.80 VDD (cell bref). Under the rail's load VBUF settles near 0.78 VDD, 1.33 V
at 1.71 V, which is what the buffer and the gate are designed for. The reg cell is unchanged.

## Later

The bufreg cell keeps the 0.80 VDD ratio from a ladder of five equal units, with an input pair of
its own sized near weak inversion. Its least drain-source margin over saturation is 192 mV at
ss_cold, including a 90 mV VDD droop (bufreg bench).
