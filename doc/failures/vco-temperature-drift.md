# No zero-temperature-coefficient point in the window

The band search is meant to aim each target near the ring's zero-temperature-coefficient supply. The present ring has none inside the control window. Because VREG is only 0.2 to 0.5 V above the device thresholds, the falling threshold with temperature outweighs the falling mobility, and the frequency rises steeply with temperature everywhere from 0.8 to 1.3 V.

Band 0 at tt process with VREG from an ideal source (scratch transients, schematic):

| VREG | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1.02 V | 0.350 GHz | 0.815 GHz | 1.237 GHz |
| 1.05 V | 0.485 GHz | 0.943 GHz | 1.346 GHz |
| 1.08 V | 0.632 GHz | 1.075 GHz | 1.455 GHz |

Holding 900 MHz therefore needs VREG near 1.14 V at -40 C, 1.04 V at 27 C and 0.93 V at 125 C, a drift of about 0.2 V. With 100 mV of headroom at both temperature ends, the band chosen at 27 C must place VCTRL between about 1.01 and 1.10 V at tt. One band step moves VCTRL by about 12 mV there, so the search can meet this, but it has to aim at that range rather than at a zero-coefficient point.

This applied to the ring of standard devices. The ring of low-threshold devices, with a third of its pull-up in standard devices, holds the drift within about 45 mV at every corner (see the note on its temperature coefficient).
