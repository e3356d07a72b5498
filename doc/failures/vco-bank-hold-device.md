# Band bank: hold device loaded the off plates

Each off bank plate is held at VREG by a weak PMOS whose gate is the band bit, so the plate follows its ring node about VREG and never swings below VSS. The first hold device was pfet_01v8 w=0.42 l=4, one to a plate. Its channel is on while the bit is low and puts about 14 fF on the plate, in series with the plate's capacitor. The off bank then loaded the ring heavily, and the load changed as the plate's mean voltage settled.

The hold device conducts harder when the plate is above VREG than below it, so the plate's mean settles about 0.3 V below VREG, with a time constant of its resistance and the capacitor (about 30 ns for weight 8). In band 0 at tt with VCTRL at Vmid, CLK ran at 1.23 GHz 10 ns after the start and at 1.285 GHz 60 ns after it, still rising. With the device at l=20 the channel took the plate's swing down to 0.6 V and band 0 fell to 0.98 GHz.

We now use l=1 (about 3.6 fF of channel). Band 0 at tt reads 1.3439 GHz at 10 ns and 1.3444 GHz from 20 to 80 ns, although the plate of weight 8 is still drifting. Band 7 settles to 0.1% in 12 ns. The plates stay between 0.26 and 1.35 V. The oscillator runs count from 12 ns after the kick.

Shown by scratch transients of the regulator and vco at tt, schematic, with plate voltages and CLK frequency read in 10 ns windows.
