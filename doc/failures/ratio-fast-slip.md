# p near an FB edge after a fast slip in fractional mode

The ratio register reads the FB phase in quarters of a 20 ns frame, two FB edges late. A move
of two quarters between FB edges is ambiguous, and the tracker resolved it as the move without
a slip. In the logic bench case fractional_fast_slip (860 MHz, tt, the oscillator losing 2 ns
of phase in each of 10 REF cycles) the MASH's own step of up to 3.4 oscillator periods (4 ns)
added to the disturbance, and one such reading went the other way from the PFD, which slipped.
The tracker then paired FB with the REF edge after the PFD's. When the loop pulled FB back onto
the PFD's edge, FB reached 9.8 ns before the tracker's edge, outside the 9 ns that the two
slots allow, and p moved 0.18 ns before FB edge 5518, four edges before the realignment, one
more than the three that the synchronizer is allowed. The same case with 1.2 ns in each of 16
cycles passed.

The tracker now keeps the P latched at each of the last three FB edges. An ambiguous reading is
resolved by the P that timed the period between the two samples: above N the FB edge moved
late, below N early, and at N the reading without a slip is kept as before. In a scratch sweep
of the case (losses of 1.6 to 4 ns a cycle in either direction) the earlier rule left p moving
near an FB edge at 2.0, 3.5 and 4.0 ns a cycle and the new one at none. tests/test_ratio.py and
tests/test_cosim.py pass unchanged. Both slip cases stay in the bench.
