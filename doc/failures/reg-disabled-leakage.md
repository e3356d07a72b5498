# Ring regulator: the disabled pass device held VREG at 0.3 V at ff 125 C

With EN low the regulator pulls its pass gate to VDD and holds its reference off, but nothing held VREG down. At the crossing ff_hot_low (ff, 1.71 V, 125 C, low passives) the pass device's subthreshold leakage charged VREG until the ring drew as much, and the gate bench's start-up case found VREG at 0.30 V before REGEN rose (`signoff sim benches/crossings.toml gate --corner ff_hot_low`, extracted oscillator). That is more than half of the 0.57 V at which the ring starts, so the case refused its start and the crossing gave no gate figures. The ring also drew that leakage from VDD while the tile's clock was off.

## Fix

A 2 um nmos (XOFFV) discharges VREG while EN is low, as the buffer rail's regulator does for VBUF. The reg bench's disabled operating point (`signoff sim benches/crossings.toml reg --corner C`, schematic) then gives VREG at 2.95 mV at ff_hot_low, 0.11 mV at ss_passives_low and under 0.1 mV at ss_cold and ff_passives_high, with 7.4 uA from VDD at ff_hot_low. The device is off while EN is high and adds its junction to the 77 pF on VREG.
