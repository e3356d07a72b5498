# Gate bench: a whole-pulse point below its bounds at ss_passives_low

The whole-pulse search runs band 0 at a few VCTRL values, each within bounds about a frequency estimated from the ring's curve. The estimate carries the ring's rise with VCTRL on past the regulator's drop-out, where VREG stops following VCTRL and the ring stops speeding up. At the crossing ss_passives_low (ss, 1.71 V, 125 C, low passives) one point ran at 1.108 GHz, under the 1.111 to 2.845 GHz that its run resolved, and the bench stopped without figures (`signoff sim benches/crossings.toml gate --corner ss_passives_low` on the cell with the gate's clear, extracted oscillator).

## Fix

A point that leaves its bounds is run once more within the oscillator bench's retry spread of the frequency it showed, as the oscillator's own points are, and fails if it fails there too. The same crossing then met every gate row, with whole pulses up to 1.63 GHz (commit ffe305e, doc/crossings.md).
