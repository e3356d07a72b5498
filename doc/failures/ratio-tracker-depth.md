# Three-slot tracker too deep for the shortest FB period

The first three-slot ratio register computed the select for the next FB edge in one FB period:
the sampled half period's advance moved the offset, the offset decided a slip, and the FB edge's
own REF edge modulo 3 (the half period less the offset, modulo 6) gave the slot. With synthesis
mapping for area, the flow bench's routed logic (run folder build/me/flow2 of the working tree)
took 6.7 ns from the advance register to the select at the slow corner, against the shortest FB
period of 4.545 ns: setup slack -2.57 ns on ratio.sel, ratio.holdoff and ratio.aligned_fb. The
logic bench, in zero-delay RTL, passed.

Registering the offset and its half period before the select's arithmetic left -0.46 ns (run
build/me/flow3): the modulo-6 difference and the compare still took 3.7 ns. The tracker now keeps
the sampled edge's own REF edge modulo 3 as state, stepped by one an FB edge and by one more or one
less on a slip, and taken from a six-entry table of the half period when the pump is off. The select
compares that register, less one modulo 3, with its own next step. The select is one FB edge later
than in the first version, so the ratio register's tests excuse four edges after a slip instead of
three; the logic bench's 26 cases gave the same logs as before the change.
