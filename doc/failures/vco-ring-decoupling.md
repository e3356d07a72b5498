# Ring decoupling: MOS fingers that extract one device each

The 40 pF at the ring was one line of nfet_01v8 w=10 l=2 with m=270. Drawn, it is 270 gates, and an extracted netlist carries each as its own device, which multiplies the oscillator's simulation time. Scratch 20 ns transients of the vco cell alone at tt, VREG held at 1.152 V, each run twice (CPU time, with other simulations sharing the machine):

| Decoupling at the ring | Kit device lines in the cell | Run time |
|---|---|---|
| one nfet line, m=270 | 66 | 1.3 s, 1.3 s |
| 54 nfet lines of m=5 | 119 | 1.7 s, 2.9 s |
| 270 nfet lines of m=1 | 335 | 6.7 s, 7.3 s |
| one MIM line, 22 units of 30 x 30 um | 66 | 1.4 s, 0.9 s |

All four read the same period, so only the device count changed. Spread as the layout draws it, the MOS decoupling costs about five times the run time of the same cell with one line.

## Fix

The ring's decoupling is now 24 cap_mim_m3_1 units of 30 um by 27.5 um from VREG to VSS, 40.0 pF at tt in the model. The runs below were made with 22 units of 30 um by 30 um, also 40.0 pF, the cell's first version of this fix. The 0.5 ohm strap between the cell's pin and the ring went with it, so the ring sits on VREG.

## What the change does to the regulator

Every run below is of the cell as first redrawn (commit 468e91d and the working copy just before it) and its schematic; the ring's devices were made three times wider after these runs (commit d8aa046), and the benches then simulate the extracted cell, which none of these figures describe.

The two are not the same capacitor over the corners. At the DC level of Vmid, in scratch AC runs at 1 MHz, schematic:

| Corner | 270 MOS fingers | 22 MIM units |
|---|---|---|
| tt | 42.2 pF | 40.0 pF |
| ss (capacitors high) | 41.4 pF | 44.9 pF |
| ff (capacitors low) | 42.7 pF | 35.4 pF |

The MOS capacitor holds within 2% at every corner and crossing; the MIM moves with the capacitor corner, -12% and +12%, and the sign-off corners pair the low capacitors with the fast process, where the regulator's gm is highest.

The reg bench cannot see this: its small-signal and start-up copies hold their own copy of the ring's decoupling, still 270 MOS fingers behind 0.9 ohm. With the cell changed, `signoff sim -j 1 --samples 0 signoff/viglo.toml reg` (and `benches/crossings.toml reg` at the crossings) reads the same bandwidth as before to 0.1 MHz. We ran scratch copies of those runs whose copies carry the 22 MIM units behind the bench's own 0.4 ohm, and one set that only drops the strap (MOS kept, 0.4 ohm), schematic:

| Corner | Bandwidth, bench as it is | Bandwidth, MIM copy | Phase margin, MIM copy | Strap dropped alone |
|---|---|---|---|---|
| tt | 62.6 MHz | 65.0 MHz | 69.2 deg | 63.0 MHz |
| ss | 53.1 MHz | 50.9 MHz | 67.7 deg | |
| ff | 71.5 MHz | 81.1 MHz | 71.3 deg | 72.0 MHz |
| ss_cold | 54.7 MHz | 52.9 MHz | 71.2 deg | |
| ff_hot_low | 59.2 MHz | 65.0 MHz | 67.8 deg | |
| ss_passives_low | 59.7 MHz | 64.9 MHz | 65.2 deg | |
| ff_passives_high | 56.8 MHz | 55.2 MHz | 75.3 deg | |

At ff the regulator's bandwidth leaves the plan's 50 to 75 MHz, and ss keeps under 1 MHz of margin. The spread, 81.1 to 50.9 MHz, is 1.59 to 1, wider than the plan's 1.5 to 1, so scaling the MIM or the whole decoupling cannot bring every corner back; only a smaller share of MIM in the total narrows it. Start-up error, rejection under the ring, noise and drop-out moved by under 0.2 mV, 0.2 dB, 0.01 nV/rtHz and 0.2 mV.

## Second fix: most of it back in MOS, in the regulator

The ring keeps 10 pF of MIM (6 units of 30 um by 27.5 um), for the charge of its own edges, and the other 30 pF is MOS again, one line of nfet_01v8 w=10 l=2 with m=200 in the regulator (circuits/reg.spice, XMR), which is not drawn yet and so costs one device line. The reg bench's copies carry the 10 pF of MIM. With the ring three times wider (note on the extracted ring's speed) and the extracted cell (commit ff8306e), `signoff sim -j 1 --samples 0 signoff/viglo.toml reg` and `benches/crossings.toml reg`:

| Corner | Bandwidth, 40 pF MIM at the ring | Bandwidth, 10 pF MIM and 30 pF MOS | Phase margin | Rejection at 20 MHz | Drop-out |
|---|---|---|---|---|---|
| tt | | 63.6 MHz | 76.6 deg | -38.1 dB | 453 mV |
| ss | 54.3 MHz | 57.3 MHz | 73.9 deg | -38.3 dB | 425 mV |
| ff | 73.9 MHz | 67.9 MHz | 79.7 deg | -36.9 dB | 485 mV |
| ss_cold | 52.2 MHz | 54.5 MHz | 77.1 deg | -40.0 dB | 420 mV |
| ff_hot_low | 72.3 MHz | 67.5 MHz | 74.8 deg | -36.6 dB | 431 mV |
| ss_passives_low | 75.9 MHz | 71.4 MHz | 71.4 deg | -39.1 dB | 415 mV |
| ff_passives_high | 44.4 MHz | 46.0 MHz | 83.0 deg | -36.1 dB | 509 mV |

The split holds every corner and crossing inside the plan's 50 to 75 MHz but ff_passives_high, where the heavier ring, not the capacitor, sets the bandwidth: at the window's top the ring draws 1.83 mA there, the OTA must deliver a ninth of it into the gate diode, and its pair runs unbalanced, so its gm falls and VREG trails VCTRL by 93 mV. That crossing and the drop-out over 450 mV at ff and ff_passives_high stay open for the regulator (see the note on the regulator under the heavier ring).
