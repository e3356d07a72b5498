# Charge pump: DAC leg switch limited the top codes

The first DAC used a 1 um NMOS switch in series with every leg. At code 127 the pump gave 29.4 to 34.2 uA over the ten mismatch samples at tt, against 39.7 uA (`signoff sim signoff/viglo.toml cp --corner tt`, schematic, figure `icp_max_ua`). The switches pass the leg current into the summing node, which sits at the sink master's gate voltage (0.9 V at 40 uA). With the source that high, body effect leaves the switch only about 0.2 V of overdrive, so the 20 uA leg ran out of switch before it ran out of mirror and its PMOS fell into triode. Widening only the top switch to 4 um still left ss at 28.5 uA against 31.9 uA, in a scratch operating-point run at ss, 1.71 V, 125 C.

The switch width now scales with the leg above 4 units (1, 1, 1, 2, 4, 8, 16 um for I0 to I6). Code 127 then gives 39.6 uA at tt and 31.3 uA at ss, both within 1% of twice the code-64 current.
