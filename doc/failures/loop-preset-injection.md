# Loop: preset switch's charge at release moved the first FB edge

With the window monitor's wider preset switches in wells tied to their taps, the settling run at tt measured its first REF edge after release 1.9734 ns ahead of FB, 27 ps short of the 2 ns it was placed for (the tolerance is 50 ps). The placement run had no release in it. When PRE falls the switches put their channel charge on VCTRL, VREG follows, and the oscillator runs a little off for the 5 ns between the release and the first REF edge, which moves that FB edge.

The circuit behaves as the chip will, and the placement was incomplete. Both the settling run and the whole-loop run now place REF from a run without release, then run again up to the first FB edge with the release in place and move REF and the release together by the offset error measured there. A short settling run at tt then gave 1.9994 ns.

Runs: loop bench at tt on fa631dd (1.9734 ns); short settling run at tt with the corrected placement (1.9994 ns).
