# Final taper: the first pmos conducted with its gate at VBUF

The clock gate's output GATED swings to VBUF only, and the taper's first stage runs on VDD. While GATED is high the first pmos sees 0.38 to 0.42 V between gate and source. The device was pfet_01v8 w=11 l=0.15 nf=2. At l=0.15 its threshold falls under the drain's pull, and at ff, 1.89 V, 125 C it drew 90 uA with VBUF at 0.78 VDD and 71 uA at 0.80 VDD, against a limit of 5 uA.

| Device | 0.78 VDD | 0.80 VDD | Drive at ss, 1.71 V, -40 C |
|---|---|---|---|
| pfet_01v8 w=11 l=0.15 nf=2 (before) | 90.3 uA | 71.2 uA | 1.18 mA |
| pfet_01v8_hvt w=11 l=0.15 nf=2 | 2.6 uA | 1.5 uA | 0.85 mA |
| pfet_01v8_hvt w=14 l=0.15 nf=2 | 3.3 uA | 1.9 uA | 1.08 mA |
| pfet_01v8 w=14 l=0.2 nf=2 (now) | 1.37 uA | 0.84 uA | 1.04 mA |

The currents are drain currents of the device alone, from operating points with the drain at VSS and the gate at the given fraction of VDD, at ff, 1.89 V, 125 C. The drive is the drain current with the gate at VSS and the drain at VDD/2.

## Fix

The pmos is now pfet_01v8 w=14 l=0.2 nf=2. The longer channel keeps the threshold, which takes the leakage further down than the high-threshold device of the same width, and the wider device keeps 88% of the old drive. Its 7 um fingers match those of the second stage, so the taper is no taller. The gate bench prints the device's own current with GATED high in the whole oscillator deck at 125 C, 1.89 V. On the schematic (`signoff sim signoff/viglo.toml gate --corner ff --schematic`) it gave a mean of 1.15 uA and a peak of 1.25 uA with VBUF at 1.491 V, and at ss 0.29 uA. The gate bench's CLK pulses stayed at 0.486 of the period or more at ff and 0.450 at ss on the schematic.
