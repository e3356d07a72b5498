# Trust of the wrong REF cycle in the lock detector

viglo_lock trusts PHOK only on REF cycles whose accumulated MASH phase is under 0.4 of an
oscillator period. The first cut delayed the trust by three REF cycles after the accumulated
phase. In the logic bench at 701.25 MHz (N = 7, F = 13107, tt, PHOK threshold 1.0 ns) LOCKED
never rose: 395 of the 953 trusted cycles of the last 2500 had PHOK low.

The cause is the latency of the two paths. The FB edge paired with REF edge k carries the
accumulated phase after REF edge k-2, and PHOK for that pair is set at the falling edge after k
and reaches the counter through two flip-flops at edge k+3. We logged the pair errors of the
behavioural PFD against the accumulated phase at every lag: the correlation was 0.95 at one lag
and under 0.65 at all others, and the residual (0.34 ns rms) is the loop's own wander. With the
trust delayed by four cycles (TRUST_DELAY = 4), 35 of 917 trusted cycles had PHOK low and LOCKED
rose at every corner. Delays of 3 and 5 left about 390 trusted cycles with PHOK low and no lock.

The delay assumes that PHOK for the pair at REF edge k is valid at the rising edge k+1. A PFD
whose PHOK settles later needs the delay changed with it.

The planted fault fault_logic removes the delay, and the four fractional_700 cases of the logic
bench then fail.
