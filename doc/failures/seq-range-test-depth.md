# Sequencer arithmetic in one REF cycle at the slow corner

The first pass of the logic through the stock flow (sky130hd, slow corner ss_100C_1v60 with a 5%
derate) left the REF domain 10.2 ns short. The sequencer judged the range test
|R - C 2^15| <= 144 D ACCEPT, a 12 by 8 bit product times 144, a 28-bit difference and a
comparison, in the same cycle as the state change that it decides, and the restoring division
shifted its denominator by a variable amount each cycle. The kit's full-adder cells, which the
flow maps adders to, ripple at about 1 ns a bit at that corner.

The range test is now a pipeline of registers (the product in two halves, the limit, the
offsets of the active and the step ratio, the comparisons), RANGE_LAG = 3 edges deep. CHECK
waits for it, and a STEP write passes through a new state, STEP_CHECK (12), for the same time
before it is judged. The divider keeps its denominator shifted by the bit in turn and takes one
subtraction a cycle. The band search's two comparisons against the target read bounds
registered from the target and the kept count, and the FB count is registered once more after
its Gray decoding, which delays every count alike. The FB counter is three 4-bit counters, each
carried by the all-ones state of those below it. The flow leaves adders to ABC. The logic bench
passes all 23 cases; the release comes three REF cycles later (4966 in place of 4963 cycles
after the RUN write) and a step is applied four cycles later.
