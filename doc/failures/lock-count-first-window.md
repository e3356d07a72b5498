# Lock detector: the first count window held the pull-in

At ss, 1.71 V, -40 C and 1.0 GHz integer the sequencer picks band 0, whose ring at Vmid runs about 17% slow, and the loop pulls in from the Vmid preset. The pull-in loses about five FB edges against REF. viglo_lock opened its first 256-cycle count window at the release, and LOCKED can be set 64 trusted cycles after PHOK turns good, which is inside that window. The window then closed short, so COUNT_ERROR was set, LOCKED fell, LOCK_LOST was set and CKEN closed, with the loop itself locked throughout.

The logic bench's new case integer_1000_ss_cold (RTL, behavioural loop on the ss, -40 C parameter set) showed it before the fix: 5 FB edges lost in the pull-in, LOCKED 217 REF cycles after the release, then low in 64 of the next 2000 cycles, LOCK_LOST and COUNT_ERROR set (`signoff sim signoff/viglo.toml logic --corner tt`, row logic_first_lock missed with 2 failed checks). The same RTL around a behavioural loop fitted to transistor curves at ff, 1.89 V, 125 C and 800 MHz counted 254 FB edges in the first window, and the whole transistor loop at ss, -40 C, 1.0 GHz gave 251 in its first 256 REF cycles. No earlier case started where the pull-in loses two or more edges and LOCKED rises before 256 cycles.

A first fix held the count windows in reset whenever LOCKED was low. It passed the new case but broke count_loss: the dropped FB edges first cost the ratio select its alignment, LOCKED fell with ALIGNED, the windows restarted, and the loss was never counted, so COUNT_ERROR stayed clear.

## Fix

The windows open on the edge after the first LOCKED of a release and run until EN falls, so the pull-in from the preset is never counted, while a loss in lock is counted even after ALIGNED has dropped LOCKED. Before that edge the count crossing runs on every REF edge, as it does with the loop open. In the same bench run the new case passed (LOCKED held for 2000 cycles, LOCK_LOST and COUNT_ERROR clear), count_loss set COUNT_ERROR and LOCK_LOST again, and the slip cases relocked as before. fractional_700_ff locked 312 REF cycles after the release instead of 392, because a first window that the pull-in had cut short no longer restarted the lock count.

The CI run of a89d289 gave the same logic bench results: 27 cases, no failed check, logic_first_lock met.
