# pfd: bench released the enable after the first FB edge

In the first bench the enable rose at 3 ns and REF's first edge was at 6 ns. For FB leading REF by more than 3 ns the first FB edge came while the flip-flops were still held in reset, so the detector started on the REF edge and saw FB lagging by the rest of the period. The 5 ns lead case then measured the 5 ns lag case a second time, and a 3 ns lead read as a 7 ns lag with PHOK low.

The circuit behaved correctly and the stimulus was wrong. The enable now rises at 0.5 ns, before the first edge of either clock at every offset the bench uses.

Run: scratch sweep of the phase monitor at tt, where the 3 ns lead case gave PHOK low with the averaged node at 0.19 V.
