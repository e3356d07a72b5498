# Low-threshold ring: VCTRL drift at ff and 125 C

The first ring of low-threshold devices (pfet_01v8_lvt 8.1 um at 0.35 um, nfet_01v8_lvt 6 um at 0.3 um) runs in the control window well above its thresholds, where falling mobility outweighs the falling threshold and the ring slows when hot. At ff and 1.89 V, band 13 at the top of the accepted range (1.315 V) ran at 0.984 GHz at 27 C and 0.885 GHz at 125 C.

The vco_temp bench at ff, 125 C, 1.89 V read a drift of +102 mV for the target at the top of the accepted range and a headroom of 57.7 mV, against 100 mV (`signoff sim signoff/viglo.toml vco_temp --corner ff --at temp=125 --at vdd=1.89`, schematic). A scratch sweep of the drift at the accepted range's ends and Vmid, for the band nearest 0.85 GHz, gave +64 mV at tt 1.89 V and +79 mV at ff 1.89 V at 125 C.

We tried, at ff and 1.89 V, band 13, from 27 to 125 C (scratch transients with the regulator, schematic):

| Change | Frequency change at 1.105 V | at 1.315 V |
|---|---|---|
| none | -6.0% | -10.0% |
| nfet_01v8_lvt at 0.15 um | -3.0% | -7.1% |
| a third of the pull-up width in pfet_01v8 at 0.15 um | +0.7% | -5.4% |
| half of the pull-up width in pfet_01v8 at 0.15 um | +5.0% | -2.4% |
| all of the pull-up in pfet_01v8 at 0.15 um | +19.7% | +5.3% |

Half in standard devices brought ss at -40 C to -20% at the bottom of the accepted range, so a third was taken, which keeps twice the minimum length in the NMOS. With widths raised 6% to restore the speed, the same sweep gives drifts within 41 mV at tt, ss and ff, 1.71 and 1.89 V, -40 and 125 C. Kv/f0 at Vmid rose from 1.75 to 2.06 per volt at tt.
