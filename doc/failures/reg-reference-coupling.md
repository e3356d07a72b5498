# Regulator: supply ripple coupled into VCTRL through the reference input

The reg bench's rejection under the ring was -34.5 dB at ff_passives_high and -34.8 dB at ff_hot_low, against at least 35 dB, while the small-signal copy in the same bench read -39.8 and -40.0 dB at 20 MHz. The two differ in one place: the small-signal copy drives VCTRL from an ideal source, and the ring circuit drives it through 1 kohm and 5.4 pF, close to the loop filter's impedance at 20 MHz.

The pass gate follows VDD by design (21.8 mV for 20 mV at ff_passives_high, from the bench's ripple run). The gate is also the drain of the reference input device, 300 um wide, whose gate-drain capacitance carried that swing into VCTRL. VCTRL held 0.2 mV (-40 dB), and VREG follows VCTRL at unity gain. A scratch AC copy of the regulator with VCTRL behind 1 kohm and 5.4 pF gave the bench's figures within 0.3 dB at every corner, and with the ring replaced by a resistor the transient still read -34.3 dB, so the ring itself plays no part.

The pair is now 200 um wide at 1.5 um, the same 300 um2 a side. In the scratch AC copy VCTRL carries -44 dB, and the rejection under the ring is -39.7 dB at ff_passives_high and -41.0 dB at ff_hot_low (`signoff sim benches/crossings.toml reg`, schematic). A 150 um pair gave about 1.5 dB more, with up to 17.2 nV/rtHz at 100 kHz instead of 15.9. The pair's lower gm per amp is made up by a tail current of about 500 uA at tt, up from 400 uA.
