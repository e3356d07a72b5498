# Refused step written over the STEP register

In lock at 900 MHz, STEP was written to 880 MHz and five REF cycles later to 860 MHz. The
sequencer was still dividing the pump code for 880 MHz, so it refused the second request with
ERR_STEP, but the register block had already stored 860 MHz in STEP. When the first step was
taken, the register block copied STEP into RATIO. RATIO then read 860 MHz while the loop ran at
880 MHz, and the next restart by WLO searched and relocked at the refused 860 MHz with no new
flag. The bad_writes case spaces its writes about 200 REF cycles apart, so it could not see this.

The register block now refuses a STEP write while a step is pending, that is from the write
until the sequencer refuses the step or leaves its code division and apply edge (11 REF cycles
for a step that is taken). The refused write sets ERR_STEP and leaves the STEP register and the
request unchanged. When a step is taken, RATIO takes the ratio that the sequencer applied
(ACTIVE) rather than the STEP register. A RATIO write on the same edge still wins, so the
restart it asks for uses the written target.

The logic bench case step_pending repeats the two writes and checks ERR_STEP, RATIO equal to
ACTIVE at 880 MHz, the STEP register unchanged, lock at 880 MHz, and a relock at 880 MHz after a
leak on VCTRL drives WLO. On the previous register block the case failed 5 of its 33 checks
(RATIO and STEP at 860 MHz, the band and ratio of the restart, and the relock at 860 MHz).
