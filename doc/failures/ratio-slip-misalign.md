# Ratio select left on the written slot after a cycle slip

The read select of viglo_ratio toggles on every falling FB edge. After an odd number of cycle
slips FB has one edge more or less than REF, so a plain toggle stays on the slot that REF is
writing. The divider then reads values that are skipped, repeated or torn, and nothing flags it.

With the realignment forced off (`+no_realign` in tests/tb/viglo_ratio_tb.sv, one late slip of
16 ns, 3000 REF cycles), 2022 of the 2992 FB edges read a value other than the ratio written
at the REF edge before their own.

The fix samples the pair {last, last_half} (slot written last, and the same bit moved to the
falling REF edge) at every rising FB edge through two flip-flops. The pair is a Gray code of
the FB edge's position in a 20 ns frame, so a tracker can follow the FB phase in 5 ns steps
and see it leave the +/-10 ns range, which is a slip. The expected select follows from the
phase, and a wrong one is corrected by skipping one toggle. aligned is low from the correction
until the next clean comparison. In tests/test_ratio.py every run (no slip, late, early, two
late slips, a late slip from an early start phase) reads the modulator sequence in order
except the slip edge and the two edges after it.

Those three edges are the cost of the two-flip-flop synchronizer. At the slip edge itself FB
lies within about 1 ns of the REF edge that rewrites the selected slot, so p can move in the
window around that one FB edge, as it can whenever FB wanders past 9 ns.
