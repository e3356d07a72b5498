# Loop: release on the rising REF edge let an FB edge in first

The first settling run raised EN and opened the preset just after a rising REF edge, as the sequencer does, and placed REF so that the next rising edge led its FB edge by 2 ns. FB runs at the starting frequency divided by 9, so an FB edge always falls inside the period between the release and that REF edge. The detector saw it first and gave a DN pulse of about 8 ns, VCTRL fell before the intended first cycle, and the FB edge that should have trailed REF by 2 ns arrived 40 ps late (2.040 ns measured, at the edge of the 50 ps tolerance).

The circuit behaved correctly and the start was wrong. The bench now releases on the falling REF edge, half a period before the first rising edge. The FB edge before it then comes before the release, and the detector's first event is the REF edge that leads FB by 2 ns. The same run then measured 1.990 ns.

Run: settling run at tt (old ring, band 8, code 22, pump's pll_core from the working tree), lock 1.510 us before the fix and 1.505 us after it.
