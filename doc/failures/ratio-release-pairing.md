# Ratio select paired with the wrong REF edge after release

At release the tri-state PFD pairs the first FB edge after EN with the first REF edge after EN.
The ratio register's phase tracker took the nearest REF edge instead. When FB was in the first
half of a REF period at release the two disagreed by one REF period, the loop settled FB on the
PFD's edge, and the tracker saw FB lagging its own REF edge by 9.7 ns. The divider then read the
slot that the next REF edge rewrites, and p moved 0.07 to 0.93 ns after the rising FB edge. In
the logic bench (860 MHz, tt) this happened on 4 FB edges 9 to 14 REF cycles after release,
with the select reported aligned, and the tracker's far-side rule would take the nearest edge
again only after 63 readings.

We tried starting the tracker on the PFD's pairing. It broke the ratio register's own tests and
the co-simulation test, whose FB edges sit 1 to 1.3 ns after REF, because there the divider
model pairs FB with the earlier REF edge.

The fix keeps the nearest-edge start and shortens the far-side rule to 15 readings, so the
tracker follows the PFD well before LOCKED can rise (64 trusted cycles). The logic bench checks
p around every FB edge from the first LOCKED after a release. tests/test_ratio.py and
tests/test_cosim.py pass unchanged.
