# Loop bench: REF placed from a free run whose divider started a ring period early

The whole-loop runs on transistors place REF from a free run with the detector off: the first FB edge after 25 ns, less the wanted offset, gives the REF edge, and a short run with the release corrects the placement for what the release does to that FB edge. That run stopped 1 ns after the FB edge that the free run predicted. With the divider's 3 um input pmos, the CI run of commit 1b45770 at tt gave its free run's FB edges at 5.228 ns and one REF period apart, and the release run (REF moved by 5 ns) its first FB edge at 6.369 ns, one ring period later. The divider starts from whatever state the first REF edges, through the logic's ratio, leave in it. The release run ended before its FB edge, and the bench failed with "no REF edge after the release at 20.171 ns", so loop.lock_us, spur and power had no value at tt.

## Fix

Each run with the release now reaches half a REF period past the FB edge it looks for, and a correction of more than the settling run's 50 ps tolerance is run again at the corrected placement, three runs at most. The ten-cycle run also checks that REF leads by 200 ps +/- 50 ps more than in lock, as the steady-state run checks its own offset. `signoff sim signoff/viglo.toml loop --corner C` on the tree of commit 1b45770 with this change: at tt the second release run moved REF by one ring period and the ten-cycle run started 200.0 ps ahead (lock 1.0649 us, spur -75.58 dBc, 4.672 mW); ss and ff needed one release run each (199.9 and 199.0 ps; spur -72.67 and -69.81 dBc; 4.050 and 5.657 mW).
