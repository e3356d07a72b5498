# MASH cleared one edge after the integer ratio

The first sequencer changed the ratio and the MASH's fraction on the same REF edge. The MASH
clears on the edge where its input reads F = 0, which was the edge after, so the ratio register
wrote N + y with the last nonzero y once. The logic bench case fractional_to_integer (860 to
900 MHz) counted y nonzero in 1 of 313 integer cycles.

The sequencer now gives the MASH its new fraction one REF edge before the ratio and the pump
code change. The MASH clears on the edge where the integer ratio starts, and the case counts no
nonzero y.
