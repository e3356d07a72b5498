# vmon: preset to the low tap too slow at ss, -40 C

The preset switches were first transmission gates with a 20 um PMOS in a well at VDD and a 5 um NMOS. In the vmon bench at the ss_cold crossing (ss, 1.71 V, -40 C) VCTRL was still 1.17 mV above the low tap 10 us after the step from Vmid, where the sequencer waits 5.12 us. The low tap sits at 1.0 V there. The PMOS saw 1.0 V of gate drive against a threshold raised by 0.7 V of body bias, and the NMOS had only 0.71 V of gate drive, so both were barely on near the end of the step.

Each PMOS now sits in its own well tied to its tap, and is 30 um wide (six 5 um fingers). The steps to the low tap, the high tap and back to Vmid settle to 1 mV in 4.64, 4.41 and 4.03 us at ss_cold, and in 3.30, 3.53 and 3.06 us at tt.

Runs: `signoff sim benches/crossings.toml vmon --corner ss_cold` before and after, and `signoff sim signoff/viglo.toml vmon` at tt, ss and ff after, schematic.
