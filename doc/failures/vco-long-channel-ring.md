# Ring at twice the minimum length

The first ring used 0.30 um channels in both devices of each inverter (nfet 2 um, pfet 4 um, 20 fF per node). With VREG held at 1.0 V it ran near 0.1 GHz, an order of magnitude below the band targets.

The cause is the threshold of pfet_01v8 at that length. A DC sweep at tt (27 C) of a 2 um device at |Vds| = 1 V gave |Vtp| of 0.79 V at 0.30 um against 0.59 V at 0.15 um, and 3.6 uA against 41 uA at |Vgs| = 1.0 V. At the low end of the control window the long pull-up is barely on.

Every ring device now has the minimum length of 0.15 um. The flicker noise of the ring is therefore higher than planned and has to be checked in the phase noise estimate.

Shown by scratch transients and DC sweeps at tt with VREG from an ideal source, schematic.

This applied to the ring of standard devices. In the ring of low-threshold devices the NMOS runs at 0.3 um, twice the minimum. The low-threshold PMOS is at its minimum of 0.35 um, and the standard third of the pull-up at 0.15 um.
