# Regulator: standard pass device could not reach the window's top at ss -40 C

The regulator must hold VREG at the window's top (1.334 V at 1.71 V) with the ring's current, and the vco_temp row runs the ss process at -40 C. The pass gate cannot go much below the pair's tail. With VCTRL at 1.334 V at ss -40 C the tail of the 300 um2 NMOS pair sits at 0.53 V (a scratch operating point), so the gate can reach about 0.6 V.

A DC sweep of pfet_01v8, w=100 um, l=0.3, source at 1.71 V and drain at 1.334 V, gave at ss -40 C:

| Gate | Current |
|---|---|
| 0.50 V | 376 uA |
| 0.60 V | 73 uA |
| 0.75 V | 3.4 uA |

The ring needs about 0.4 mA there, so a standard pass device would need about 0.6 mm of width, 1.5 pF on the gate, and a gate pole well under the 60 MHz crossover. pfet_01v8_lvt at w=100 um, l=0.35 gave 1.19 mA with the gate at 0.80 V in the same sweep.

The pass device and its gate diode are now pfet_01v8_lvt. The regulator's loop bandwidth depends on the gate pole staying above the crossover, which is why the netlist gives speed as the reason for the low threshold. The reg bench at ss reads 379 mV across the pass device with VREG 3.2 mV under VCTRL at the window's top (`signoff sim signoff/viglo.toml reg --corner ss`, figures `dropout_mv` and `reg_error_top_mv`, schematic).
