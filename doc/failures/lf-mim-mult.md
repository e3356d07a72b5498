# Loop filter: the MIM model's mult parameter does not multiply

The first integrating capacitor was one cap_mim_m3_1 line of 29.66 um by 29.66 um with mult=54, meant as 54 units in parallel. In a scratch AC run at tt (1 V DC, 1 MHz, capacitance read from the source current), it measured 1.78 pF instead of 96 pF. The kit's cap_mim_m3_1 subcircuit uses mult only to scale its mismatch term, so the line simulated as a single unit.

The ngspice instance multiplier m multiplies the device. The same run gave 95.97 pF with m=54. Every multi-unit capacitor in lf, and every multi-finger device in reg, now carries m= and an equal mult=, so that both the value and the mismatch are right. With units of 29.665 um (under the 30 um maximum of the kit's generator), the reg bench reads C1 = 96.01 pF and C2 = 5.40 pF at tt (`signoff sim signoff/viglo.toml reg --corner tt`, schematic, figures `lf_c1_pf` and `lf_c2_pf`).
