# Band bank: unit capacitor under the generator's minimum

The bank's unit was a cap_mim_m3_1 of 1.8 um by 1.8 um (7.6 fF in the kit's model), 15 units a ring node. The kit's layout generator for cap_mim_m3_1 (Magic, sky130A.tcl) draws nothing under 2.00 um a side (its wmin and lmin), so the bank as simulated could not be drawn. The size had been chosen from the model's capacitance alone.

## Fix

Each unit is now 2 um by 2 um, the generator's smallest: 9.2 fF in the model, about 9.5 fF in the generator's own estimate with its perimeter term. The bank is 21.6% heavier at every weight. Each switch is drawn as 1 um fingers, one for each unit (nf equal to the weight), so that a finger and its capacitor stay under 5 ps. In the same change the ring's per-node wire loads and the plates' "wire and bottom plate" loads were taken out of the schematic, and the ring's supply strap with them (see the note on the ring decoupling), so the bench figures below carry all of these together.

Every device of the present cell passed the kit's model checks in the reg bench at tt, ss, ff and the four crossings, and in the vco bench at ss and ff.

## Figures

Every run below is of the cell as first redrawn (commit 468e91d and the working copy just before it) and its schematic; the ring's devices were made three times wider after these runs (commit d8aa046), and the benches then simulate the extracted cell, which none of these figures describe.

From `signoff sim -j 1 --samples 0 signoff/viglo.toml vco --corner ss|ff` and `benches/crossings.toml vco --corner ss_cold`, schematic. Before: the cell with 1.8 um units and its wire loads, run on the committed cells, unchanged since commit 6b10852 (the same f_low, f_high and overlap as the CI run of 92b794f). After: the cell as redrawn for layout, with 2 um units and no wire loads (ss and ff with the ring decoupling as 22 MIM units of 30 x 30 um, ss_cold with the committed 24 units of 30 x 27.5 um, both 40.0 pF).

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Band 0 at Vmid (GHz) | Band, local Kv, Kv/f0 at 900 MHz |
|---|---|---|---|---|---|
| ss, before | 0.171 | 1.339 | 148.0% | 0.913 | 0, 1.79 GHz/V, 1.99 /V |
| ss, after | 0.153 | 1.640 | 132.2% | 1.126 | 2, 1.69 GHz/V, 1.88 /V |
| ff, before | 0.371 | 2.496 | 175.4% | 1.678 | 11, 1.81 GHz/V, 2.01 /V |
| ff, after | 0.337 | 3.069 | 158.1% | 2.082 | 10, 1.83 GHz/V, 2.03 /V |
| ss_cold, before | 0.083 | 1.453 | 352.5% | 0.806 | 0, 2.60 GHz/V, 2.90 /V |
| ss_cold, after | 0.074 | 1.829 | 308.9% | 1.029 | 1, 2.73 GHz/V, 3.04 /V |

To tell the two apart we ran scratch transients of the vco cell alone at tt, VREG held at 1.152 V (Vmid), CLK into 200 fF, frequency over ten CLK periods, schematic:

| Cell | Band 0 | Band 15 |
|---|---|---|
| 1.8 um units, with the wire loads and strap | 1.213 GHz | 0.494 GHz |
| 2 um units, no wire loads, no strap | 1.502 GHz | 0.447 GHz |
| 2 um units, the old wire loads and strap put back | 1.221 GHz | 0.430 GHz |

At equal wire loads the heavier bank lowers band 15 by 13% and leaves band 0 within 1%; the 24% rise of band 0 is the wire loads that were taken out. The range and overlap rows still hold. Kv/f0 of the band picked at 0.7, 0.9 and 1.0 GHz at ss_cold is 3.29, 3.04 and 3.14 per volt (before 3.25, 2.90 and 2.67), still under the plan's 3.7. The faster band 0 reaches the divider. `signoff sim -j 1 --samples 0 signoff/viglo.toml div --corner ff` on this cell (schematic) reads:

| Case at ff | Fastest ring | Required, 1.3 times it | Miscounts | Highest correct |
|---|---|---|---|---|
| -40 C, before | 2.496 GHz | 3.245 GHz | 0 | 3.245 GHz |
| -40 C, after | 3.069 GHz | 3.990 GHz | 2 of 127 periods | 3.947 GHz |
| 125 C, before | 2.052 GHz | 2.668 GHz | 0 | 2.668 GHz |
| 125 C, after | 2.474 GHz | 3.216 GHz | 0 | 3.216 GHz |

This schematic is therefore not final until its wire loads are estimated again or extracted. The vco bench was not run at tt for this note.
