# Start-up and mode-change sequences

Every sequence of VIGLO is run by the sequencer (viglo_seq) on the rising edges of REF, so its durations are counts of REF cycles. At 100 MHz one cycle is 10 ns. The host only writes registers and reads STATUS, as given in Register map. The counts below were read from the RTL, and each one names the file and the constant that sets it. Where a count is N cycles, the state holds for N rising REF edges and the outputs change on the edge that leaves it.

Times from runs come from two places. The logic bench (benches/logic.py, testbench tests/tb/viglo_logic_tb.sv) runs the RTL in Icarus around a behavioural model of the oscillator, preset, PFD, pump, filter, divider and vmon, so its times are those of the RTL around the behavioural loop model, not of transistors. Its logs are those of the CI run of 434b890. The lock time on transistors comes from the loop bench's settling run, as the Results table of the README gives it for the same CI run.

## Constants

| Constant | File | Value | Use |
|---|---|---|---|
| START_CYCLES | rtl/viglo_seq.sv | 1024 | REG_UP, regulator and pump bias start, preset at Vmid |
| SETTLE_CYCLES | rtl/viglo_seq.sv | 512 | SETTLE after a restart, PRESET before release, settling at each Kv tap |
| BAND_GAP | rtl/viglo_seq.sv | 16 | band change to the opening of its count |
| BAND_CYCLES | rtl/viglo_seq.sv | 256 | band count window |
| KV_CYCLES | rtl/viglo_seq.sv | 512 | Kv count window at each tap |
| COUNT_LAG | rtl/viglo_seq.sv | 4 | added to the Kv settling for the FB count's crossing |
| RANGE_LAG | rtl/viglo_seq.sv | 3 | edges of the range test, which runs on demand in the code divider's registers, so CHECK and STEP_CHECK last RANGE_LAG + 1 cycles |
| CALIBRATION_N | rtl/viglo_seq.sv | 8 | divider ratio during calibration |
| STEP_LIMIT | rtl/viglo_seq.sv | 419431 | largest step in ratio units (40 MHz, 0.4 x 2^20 rounded up) |
| CODE_MIN, CODE_MAX | rtl/viglo_seq.sv | 16, 127 | accepted pump codes |
| LOCK_CYCLES | rtl/viglo_lock.sv | 64 | trusted cycles with PHOK high that set LOCKED |
| WINDOW_CYCLES | rtl/viglo_lock.sv | 4 | cycles of WHI or WLO that make a window fault |
| COUNT_CYCLES | rtl/viglo_lock.sv | 256 | FB count window in the loop |
| TRUST | rtl/viglo_lock.sv | 102 | accumulated MASH phase, in 1/256 of an oscillator period, up to which a cycle is trusted (0.4 of a period, with the 2/256 of the phase's truncation) |
| TRUST_DELAY | rtl/viglo_lock.sv | 7 | REF cycles from the MASH's phase output to the PHOK sample of the FB edge that carries it |

The pump code divider takes one quotient bit a cycle for eight bits (divide_bit from 8 down in rtl/viglo_seq.sv), then one cycle to judge the result.

## Start-up

After reset, REGEN, EN and CKEN are low, the preset holds VCTRL at Vmid (PRE high, TAP 00), BAND is 0, CODE is 64 and P is 8. Once the logic has left reset (Register map, Reset), the host writes RATIO (and LIMITS or OVERRIDE if it needs them) and then CONTROL = 1. The sequencer leaves IDLE on the first REF edge after the RUN write.

| STATE | Cycles | Time | Set by | REGEN | EN | PRE | TAP | BAND | CODE | P | LOCKED | CKEN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IDLE (0) | 1 | 0.01 us | | 0, rises on leaving | 0 | 1 | 00 | held | held | 8 | 0 | 0 |
| REG_UP (1) | 1024 | 10.24 us | START_CYCLES | 1 | 0 | 1 | 00 | held | held | 8 | 0 | 0 |
| SEARCH (3) | 4 x 272 = 1088 | 10.88 us | 4 x (BAND_GAP + BAND_CYCLES) | 1 | 0 | 1 | 00 | trial bands 8, then 4 or 12, and so on | held | 8 | 0 | 0 |
| NEIGHBOUR (4) | 273 (546 or 1, below) | 2.73 us | BAND_GAP + BAND_CYCLES + 1 | 1 | 0 | 1 | 00 | next slower band, then the choice | held | 8 | 0 | 0 |
| KV_LOW (5) | 1028 | 10.28 us | SETTLE_CYCLES + COUNT_LAG + KV_CYCLES | 1 | 0 | 1 | 01 | chosen | held | 8 | 0 | 0 |
| KV_HIGH (6) | 1028 | 10.28 us | SETTLE_CYCLES + COUNT_LAG + KV_CYCLES | 1 | 0 | 1 | 10 | chosen | held | 8 | 0 | 0 |
| CHECK (7) | 4 | 0.04 us | RANGE_LAG + 1 | 1 | 0 | 1 | 10 | chosen | held | 8 | 0 | 0 |
| DIVIDE (8) | 9 | 0.09 us | eight quotient bits and one | 1 | 0 | 1 | 10 | chosen | loaded on leaving | 8 | 0 | 0 |
| PRESET (9) | 512 | 5.12 us | SETTLE_CYCLES | 1 | 0 | 1 | 00 | chosen | new | N + y | 0 | 0 |
| RUN (10) | until a change | | | 1 | 1 | 0 | 00 | chosen | new | N + y | after lock | one edge after LOCKED |

"Held" is the value left by reset (BAND 0, CODE 64) or by the previous sequence. N + y is the target's N plus the MASH output (-3 to +4), which is 0 when F = 0. In total EN rises on the 4967th REF edge after the RUN write (49.67 us). The steps are these:

1. REGEN rises and the regulator and pump bias start, with the preset already closed onto Vmid. The 1024 cycles cover the preset charging the filter from 0 V at power-up, which needs up to 7.1 us to come within 1 mV of Vmid (vmon bench, schematic).
2. The band search counts FB edges over 256 cycles with the divider at 8, against the target count T = 32 (N + F/2^20). Each of its four trials sets a band, waits 16 cycles for the FB count to cross to REF, and counts. The trials run MSB first and keep a bit while the count reaches T, so they end on the slowest band at or above the target. BAND moves at the start of each trial.
3. NEIGHBOUR counts the next slower band, and the nearer of the two by count is kept (the faster one on a tie). When no trial reached T, band 0 is counted first and then band 1, which takes 546 cycles. When the search ends on band 15 there is no slower band, and NEIGHBOUR lasts one cycle. BAND_COUNT holds the chosen band's count C.
4. The preset moves to the low Kv tap and then to the high one. Each tap is held 516 cycles before its 512-cycle count opens, because the FB count trails FB by its crossing to REF (a Gray copy, two flip-flops and a register after the decoding). KV_COUNT holds D, the high count less the low one.
5. CHECK waits four cycles while the range test's registers follow the new D. On the edge that leaves it, the sequencer goes to FAIL when D is negative or under KV_FLOOR (cause 2), or when the predicted VCTRL offset 2 x span x (T - C)/D lies outside ACCEPT x VDD/1024 (cause 1). span is the tap spacing, 0.2 V x VDD/1.8.
6. DIVIDE computes the pump code round(8192/9 x (N + F/2^20)/D), which is the rule K0 (N + F)/Kv at any VDD because the taps and the pump's unit current both scale with VDD. A code outside 16 to 127 ends in FAIL (cause 3), unless CODE_EN is set.
7. On leaving DIVIDE the code is loaded, the preset returns to Vmid and the divider and MASH start at the target. PRESET then waits 512 cycles so that VCTRL and the pump bias settle on Vmid and the new code.
8. On one REF edge the preset opens, EN rises and the ratio select starts aligning.

The search takes 1088 + 273 cycles in the usual case. With band 0 (no trial reached the target) EN rises on edge 5240 (52.40 us), and with band 15 on edge 4695 (46.95 us). With BAND_EN set, SEARCH counts the overridden band once (272 cycles) and goes straight to KV_LOW, so EN rises on edge 3878 (38.78 us). With CODE_EN set the Kv counts and CHECK still run, and CODE is loaded from OVERRIDE.

### Lock

LOCKED rises after 64 consecutive trusted REF cycles with PHOK high, and only while EN and ALIGNED are high (LOCK_CYCLES in rtl/viglo_lock.sv). A cycle is trusted when the MASH's accumulated phase (the running sum of y less F, in oscillator periods) is under 0.4 of a period, which is every cycle in integer mode. An untrusted cycle is skipped, and a trusted one with PHOK low starts the count again. Once LOCKED is set, PHOK alone does not clear it. LOCKED falls when EN falls, when ALIGNED falls after a cycle slip, when an FB count over 256 REF cycles is off 256 by 2 or more, and when WHI or WLO stays set for four cycles. The count windows open on the edge after the first LOCKED of a release and run back to back until EN falls, so the FB edges lost while the loop pulls in from the preset are never counted.

### Clock gate (CKEN)

CKEN opens the gate in the vco cell, which holds CLK low while CKEN is low and passes only whole pulses. CKEN is LOCKED or CLK_FREE (CONTROL bit 2) from one REF flip-flop, so it rises on the edge after LOCKED, and the tile sees no CLK before the loop has locked. When the sequencer opens the loop (RUN = 0, a RATIO write, a window fault) CKEN falls on the same edge as EN, which is one edge before LOCKED for RUN = 0 and a RATIO write and the edge of LOCKED for a window fault, so it is low in every state with EN low. When LOCKED falls with the loop closed (a count fault or a slip), CKEN falls one edge after it and rises again one edge after LOCKED returns.

CLK_FREE is meant for bring-up. With it set CKEN is high from the edge after the CONTROL write, in every state and with RUN = 0, and the tile sees the ring at the trial bands and Kv taps. Clearing it returns CKEN to LOCKED on the edge after the write. DIVCK and FB are never gated, so the sequencer's counts and the loop do not depend on CKEN.

### Times from runs

The cold start at 701.25 MHz (fractional, PHOK threshold 1.0 ns) at the four parameter sets of the logic bench gave the times below. The bench counts from the first REF edge after the RUN write and from the first edge after the release, so the total from the RUN write to LOCKED is the sum of the two counts plus 2.

| Model set | Band | Released after | LOCKED after release | RUN write to LOCKED | Source |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 8 | 4966 cycles | 204 cycles | 5172 cycles, 51.72 us | logic bench (RTL, behavioural loop), CI run of 434b890, case fractional_700_tt |
| ss, -40 C, 1.71 V | 1 | 4966 cycles | 270 cycles | 5238 cycles, 52.38 us | logic bench (RTL, behavioural loop), CI run of 434b890, case fractional_700_ss_cold |
| ss, 125 C, 1.71 V | 3 | 4966 cycles | 273 cycles | 5241 cycles, 52.41 us | logic bench (RTL, behavioural loop), CI run of 434b890, case fractional_700_ss_hot |
| ff, -40 C, 1.89 V | 15 | 4694 cycles | 312 cycles | 5008 cycles, 50.08 us | logic bench (RTL, behavioural loop), CI run of a89d289, case fractional_700_ff |

The release counts agree with the RTL: 4966 + 1 = 4967 for the usual search, 4695 for band 15 (case fractional_700_ff), and 5240 for band 0 (5239 in the cases code_floor and kv_settling). In integer mode at 900 MHz and tt, LOCKED came 76 cycles after the release (logic bench, RTL and behavioural loop, CI run of 434b890, case integer_900).

On transistors, the loop bench's settling run gave lock times (loop.lock_us) of 1.095 us at tt (1.8 V, 27 C), 2.315 us at ss (1.71 V, 125 C) and 0.935 us at ff (1.89 V, -40 C), with a limit of 5 us (README, Results, CI run of 434b890, extracted oscillator, settling run). That run is at 900 MHz in integer mode and starts from the sequencer's preset with a 2 ns phase error at release. The pfd, cp, lf, reg and vmon are transistors in it, and the oscillator and divider are fitted at the corner from short runs of the extracted oscillator. Its lock time is the phase settling after release, not the LOCKED flag, which adds the alignment and the 64 trusted cycles. The run co-simulates the ratio register's RTL of 434b890, with its three slots.

## Integer and fractional operation

Integer mode is a ratio with F = 0. The MASH is held clear and y stays 0, so P = N, every cycle is trusted, and LOCKED only waits for 64 cycles with PHOK high. With F nonzero the MASH runs, P moves between N - 3 and N + 4, and LOCKED skips cycles whose accumulated phase is 0.4 of a period or more. The start-up sequence and its cycle counts are the same in both modes. Only the time from the release to LOCKED differs, for example 76 cycles at 900 MHz in integer mode (case integer_900) and 204 cycles at 701.25 MHz in fractional mode (case fractional_700_tt), both from the logic bench (RTL, behavioural loop) in the CI run of 434b890.

## Frequency steps

A change within the present band is written to STEP while the loop runs (STATE 10). The sequencer sees the request on the next edge and moves to STEP_CHECK, where it waits four cycles while the range test's registers follow the new target. On the edge that leaves STEP_CHECK it takes the step when it is at most 419431 ratio units (40 MHz) from ACTIVE and its predicted VCTRL offset, from the stored C and D, lies within ACCEPT. It then computes the pump code for the new ratio from the stored D, and the ratio and the code change on the same REF edge. The steps are these:

| STATE | Cycles | Time | What happens |
|---|---|---|---|
| RUN (10) | 1 | 0.01 us | the request is seen on the first edge after the STEP write |
| STEP_CHECK (12) | 4 | 0.04 us | RANGE_LAG + 1, the step is judged on the edge that leaves it |
| DIVIDE (8) | 9 | 0.09 us | pump code for the new ratio, and the MASH gets the new F on the edge that leaves it |
| APPLY (11) | 1 | 0.01 us | N, ACTIVE and CODE change on the edge that leaves it |
| RUN (10) | | | RATIO loads ACTIVE on the next edge |

The new ratio is thus applied on the 15th REF edge after the STEP write (0.15 us), and the MASH gets its fraction on the 14th. The ratio register writes N + y into one of its three slots on each REF edge, and the FB edge that belongs to REF edge k reads the slot written at edge k-2, so the new N reaches P on the FB edge of the third REF edge after the apply edge (the 18th after the STEP write). The MASH's first output with the new fraction follows four REF edges later, since the MASH takes four edges; a step to F = 0 clears y at once. The step is pending for those 15 cycles, so a second STEP write on any of the 15 edges after the first is refused, and one on the 16th edge is taken. REGEN, EN, PRE, TAP, BAND and CKEN do not change, P moves to the new N + y, and CODE changes on the same edge as N. Because the MASH gets its new fraction one edge ahead of N, a step to F = 0 clears it on the edge where the integer ratio starts, and y stays 0 after it. A step from integer to fractional mode is the same operation with F nonzero.

Every step the sequencer takes is legal anywhere in the range, up to 40 MHz (STEP_LIMIT), within the present band and with the predicted VCTRL within ACCEPT. In fractional lock after a step, FB may lead the REF edge that writes its slot; a slot holds still for 20 ns less the slot's path to P and the divider's window at 0.7 GHz (1.54 ns), so a lead up to 20 - 6.36 - 1.54 = 12.1 ns is carried at the constraints' bound on that path. The largest step, 40 MHz down to 701.25 MHz, led FB by up to 9.043 ns in the logic bench (RTL, behavioural loop with the ring model at ff, CI run of 434b890): 2.997 ns of lead margin with P delayed by the constraints' bounds of 6.36 ns from REF and 3.2 ns from FB (case step_lead_slow; the routed logic gave 3.25 ns from REF at the slow corner), and 8.417 ns with the fast corner's shortest routed delays, 0.94 ns from REF and 0.58 ns from FB (the shorter of the layout in use and an earlier layout of the same logic, which gave 0.62 ns from FB) (case step_lead_fast). In both no FB edge saw P move in the divider's window, there was no slip or realignment, and LOCKED stayed high.

LOCKED does not fall on a step, since none of its four conditions is met by a step that the loop can follow, so it does not say when the step has settled. In the logic bench it stayed high through every step that was taken (cases steps, steps_700, guard, fractional_to_integer, step_pending, step_lead_slow and step_lead_fast, RTL and behavioural loop, CI run of 434b890). The phase-domain model gives 1.7725 us at tt, 2.559 us at ss and 1.098 us at ff for a 20 MHz step to settle within 5 degrees (model.settle_us in the README's Results, CI run of 434b890, a model figure and not a transistor run). A larger change within the band is made as a series of steps, each one at least the settling time after the one before it. A change across bands must go through RATIO.

In the logic bench (RTL, behavioural loop, CI run of 434b890) these steps were taken:

- 900 to 860 MHz and 860 to 880 MHz at tt (case steps), and 740 to 700 MHz in integer mode (case steps_700). The bench checks the ratio and its code 20 cycles after each STEP write, and both were in place. LOCKED stayed high.
- 860 MHz fractional to 900 MHz integer (case fractional_to_integer). y was 0 in all 308 integer cycles observed, and the MASH accumulators were clear.
- From 900 MHz in steps of 40 MHz (case guard). The steps to 860, 820 and 780 MHz were taken, and the step to 740 MHz, with a predicted offset of -0.0475 VDD against 47/1024 = 0.0459 VDD, was refused with ERR_RANGE alone.

## Ratio write while running

A legal RATIO write while STATE is 2 or more (SETTLE to FAIL) restarts the calibration at the new target. On the first edge after the write EN and CKEN fall, the preset closes at Vmid (PRE 1, TAP 00), P returns to 8 and the MASH clears. LOCKED falls one edge later. CKEN stays low until one edge after LOCKED rises at the new target, unless CLK_FREE is set. REGEN stays high, and BAND and CODE keep their values until the search and DIVIDE change them. The sequence then runs as at start-up from SETTLE instead of IDLE and REG_UP.

| STATE | Cycles | Time | Set by |
|---|---|---|---|
| SETTLE (2) | 512 | 5.12 us | SETTLE_CYCLES |
| SEARCH (3) to PRESET (9) | 3942 | 39.42 us | as at start-up |
| RUN (10) | | | |

EN rises again on the 4455th edge after the RATIO write (44.55 us), with the same changes for band 0, band 15 and the overrides as at start-up. A write in IDLE or REG_UP does not restart anything, because the search reads RATIO when REG_UP ends. A write during a step's STEP_CHECK, DIVIDE or APPLY wins over the step. LOCK_LOST is not set, because EN falls before LOCKED.

The logic bench wrote 800 MHz in lock at 900 MHz (case ratio_restart, RTL and behavioural loop, CI run of 434b890). The loop was open with the preset at Vmid two cycles after the write, the search picked band 6 after band 4, and LOCKED came 127 cycles after the new release. The bench did not print the time from the write to the release.

## Bad writes (ERR_RATIO)

A ratio is legal when N is 7 to 10 and F is 0 at N = 10. RATIO and STEP refuse any other value on the write edge, set ERR_RATIO and keep their contents. The sequencer sees no request, so no output changes. The flag can be read from the edge after the write and stays set until CLEAR.

The logic bench wrote N = 6 to RATIO and N = 11 and N = 10 with a fraction to STEP in lock at 900 MHz (case bad_writes, RTL and behavioural loop, CI run of 434b890). Each set ERR_RATIO alone, the ratio, code, band, EN and preset were unchanged, LOCKED stayed high over the next 200 cycles, and a write of CONTROL = 3 cleared the flag.

## Refused steps (ERR_STEP, ERR_RANGE)

A step is refused in one of these ways, and none of them changes an output:

- A STEP write while a step is pending is refused by the register block on its write edge. It sets ERR_STEP, and STEP and the pending request keep their values.
- On the fifth edge after the write, the one that leaves STEP_CHECK, a step more than 419431 units from ACTIVE sets ERR_STEP and a step whose predicted offset lies outside ACCEPT sets ERR_RANGE. One step can set both. The flags are set on the sixth edge after the write, and the step was pending for five cycles.
- A step that reaches the sequencer while it is in any state other than RUN sets ERR_STEP. The flag is set on the second edge after the write, and the step was pending for one cycle.
- A step whose pump code lies outside 16 to 127 is refused when DIVIDE ends, on the 14th edge after the write, and ERR_RANGE is set one edge later. The step was pending for 14 cycles. EN stays high and CODE_EN turns this check off.

A refused step stays in STEP, except when it was refused as pending or illegal. With RUN = 0 a step is dropped with no flag, and so is a step that reaches the sequencer on the edge where a window fault opens the loop, or that is in STEP_CHECK when one does.

The logic bench (RTL, behavioural loop, CI run of 434b890) refused a 50 MHz step with ERR_STEP and a step across bands to 700 MHz with ERR_STEP and ERR_RANGE (case bad_writes), and the step into the guard with ERR_RANGE (case guard). In case step_pending it wrote STEP to 880 MHz and five cycles later to 860 MHz, on the edge that ends the first step's STEP_CHECK. The second write set ERR_STEP, STEP still held 880 MHz, and ACTIVE and RATIO read 880 MHz. In every case the loop was untouched and LOCKED stayed high.

## Loss of lock (LOCK_LOST)

LOCKED falls in the loop for three reasons, and only the third opens it:

- An FB count over 256 REF cycles off 256 by 2 or more. The lock detector counts in 256-cycle windows from the edge after the first LOCKED of the release until EN falls, so a window holds only edges lost after the loop has locked, and a loss is still counted when ALIGNED has dropped LOCKED first. On the edge after a window that failed, COUNT_ERROR is set and LOCKED falls, and LOCK_LOST and the fall of CKEN follow one edge later. EN stays high and LOCKED returns after 64 trusted cycles with PHOK high.
- A cycle slip, after which the ratio select loses its alignment. ALIGNED falls, LOCKED falls with it, and LOCK_LOST is set and CKEN falls on the next edge. The select realigns with EN high, and LOCKED returns as above.
- WHI or WLO for four cycles after their two flip-flops, which is a window fault. On the seventh REF edge after vmon raises WHI or WLO, EN, LOCKED and CKEN fall together and the preset closes at Vmid. The sequencer goes to SETTLE and runs the restart given under Ratio write while running, at the ratio in RATIO, which after a step is the ratio that was running. EN rises again on the 4454th edge after it fell (44.54 us). LOCK_LOST is set only if LOCKED had already fallen with EN high, for example after a slip. RESTARTED (STATUS bit 18) is set on the edge after the fault opens the loop, so every restart that the logic makes by itself is recorded; it stays set until CLEAR.

The sequencer acts on a window fault in RUN and STEP_CHECK. During a step's DIVIDE and APPLY the fault waits, and it opens the loop on the return to RUN only if WHI or WLO is still set then. LOCKED falls with the fault in any state, so in that case LOCK_LOST is set. REGEN stays high through the restart. LOCK_LOST and COUNT_ERROR stay set until CLEAR.

In the logic bench (RTL, behavioural loop, CI run of a89d289):

- Six FB edges dropped by the divider at 900 MHz set COUNT_ERROR and LOCK_LOST (case count_loss). LOCKED fell twice, first with ALIGNED low and 189 cycles later with ALIGNED and EN high and no window fault, which by the lock detector's RTL leaves the count check as the cause. It was low in 160 of the 600 cycles that followed the drop, and it came back with the loop closed.
- A phase loss of 1.5 ns a cycle for 16 cycles at 860 MHz made one cycle slip, and LOCKED returned 93 cycles after the end of the 200-cycle window that follows the loss (case fractional_slip). With 2 ns a cycle for 10 cycles it returned after 50 cycles (case fractional_fast_slip).
- A ring 35% slower drove VCTRL up to WHI, and the loop opened 356 cycles after the drop. The search picked band 0 after band 6 and the loop locked again, but the bench printed no time for that (case window_restart).
- A leak on VCTRL drove WLO, and the loop opened 64 cycles after the leak began. After the new search at 880 MHz, LOCKED came 137 cycles after the release (case step_pending).
- At ss, -40 C and 1.0 GHz integer on band 0 the pull-in lost 5 FB edges and LOCKED rose 217 cycles after the release. It then held for 2000 cycles with LOCK_LOST and COUNT_ERROR clear (case integer_1000_ss_cold).

## Calibration failure (CAL_FAIL, FAIL_CAUSE)

The sequencer goes to FAIL from the end of CHECK with cause 2 (D negative or under KV_FLOOR, judged first) or cause 1 (target outside the accepted range), or from the end of DIVIDE with cause 3 (code outside 16 to 127). STATE reads 15 and FAIL_CAUSE is set on the edge that enters FAIL. On the next edge CAL_FAIL rises and TAP returns from the high tap to 00. In FAIL, PRE stays 1, EN stays 0, REGEN stays 1, BAND keeps the chosen band, CODE keeps its earlier value (64 after reset), P stays 8, and LOCKED and CKEN stay 0. KV_COUNT and BAND_COUNT keep the counts that failed.

| Cause | FAIL entered on edge | CAL_FAIL on edge | Time to CAL_FAIL |
|---|---|---|---|
| 1 or 2, usual search | 4446 | 4447 | 44.47 us |
| 1 or 2, band 0 | 4719 | 4720 | 47.20 us |
| 3, usual search | 4455 | 4456 | 44.56 us |

The edges are counted from the RUN write. After a restart the same sequence ends 512 edges earlier counted from the RATIO write, or 513 edges earlier counted from the edge on which a window fault opened the loop. The sequencer leaves FAIL on a legal RATIO write, which clears CAL_FAIL and FAIL_CAUSE and restarts from SETTLE, or on RUN = 0. A STEP write in FAIL sets ERR_STEP.

In the logic bench (RTL, behavioural loop, CI run of 434b890), a 1 GHz target on a ring 44% slow ended in CAL_FAIL with cause 1 on band 0, with the preset held at Vmid and EN never raised (case out_of_band). A ring with a quarter of the gain ended with cause 2 at a Kv count of 60 under the floor of 64. With KV_FLOOR written to 16 and RATIO written again, the same ring ended with cause 3, because the code from the count was 138.8 (case calibration_causes). The bench did not print the cycle of CAL_FAIL.

## Stop (RUN = 0)

A CONTROL write with RUN = 0 stops the loop on the first edge after the write. REGEN, EN and CKEN fall (CKEN stays high if the same write sets CLK_FREE), the preset closes at Vmid (PRE 1, TAP 00), P returns to 8, the MASH clears, STATE reads 0, and CAL_FAIL and FAIL_CAUSE clear. LOCKED falls one edge later, and LOCK_LOST is not set. BAND, CODE, ACTIVE, KV_COUNT and BAND_COUNT keep their values, and so do the sticky flags. A later RUN = 1 makes a full start from IDLE with REG_UP. A clear written as 0x2 stops the loop in the same way and clears CLK_FREE (Register map, Writes with side effects). Only the case clock_free of the logic bench stops a running loop.

## Logic bench cases

All 27 cases passed in the CI run of a89d289 (`python3 benches/logic.py` inside `signoff run`, 0 failed checks, 0 unknown output bits after reset). The parameter sets are those of task set_corner in the testbench: band 0's frequency and Kv/f0 against VREG and the bank's step per band code, fitted to the vco bench on the schematic at tt, ss 125 C, ff and ss -40 C at 1.71 V, and the PFD reset pulse from the pfd bench on the schematic. The PHOK threshold of the PFD model is 1.45 ns, except 1.0 ns in the fractional_700 cases and 1.9 ns in static_error, which bound the 1.19 to 1.48 ns that the pfd bench measured on the schematic.

| Case | Review item | What it asserts |
|---|---|---|
| reset | | no X or Z on any output after reset (CKEN included), during register reads and after 700 cycles of running |
| integer_900 | P1, R6 | release order, 512 cycles after each preset change, band by the sequencer's rule on the model, code within 1 of the model's settled taps, LOCKED and 256 FB edges a window |
| fractional_slip, fractional_fast_slip | S1, R1 | a slip in fractional lock at 860 MHz, LOCKED only while aligned, LOCKED again and held, p still while the divider's ratio latches are open |
| static_error | R5, D8 | 2 ns static error at a 1.9 ns PHOK threshold never sets LOCKED while the frequency is exact |
| fractional_700_tt, _ss_cold, _ss_hot, _ff | D8, P6 | fractional lock at 701.25 MHz with a 1.0 ns PHOK threshold sets and holds LOCKED |
| steps, steps_700 | R1, R3 | 900 to 860 to 880 MHz and 740 to 700 MHz in the loop, code reloaded on the ratio's edge, p still while the divider's ratio latches are open |
| guard | R4 | 40 MHz steps down from 900 MHz are taken while the predicted VCTRL stays in the accepted range, and the next one is refused |
| kv_settling | R6 | at ss 125 C, VCTRL within 2 mV of its tap at every Kv count and the code within 1 of the model's |
| code_floor | P4 | at ss -40 C and 1.71 V, code 25 (floor 16) and lock |
| fractional_to_integer | R8 | 860 to 900 MHz clears the MASH and y stays 0 |
| window_restart | D9, H3 | a slow ring drives VCTRL past 0.78 VDD, WHI opens the loop, the search picks a faster band and the loop locks again; RESTARTED clear before the fault, set after the new release and clear after CLEAR |
| out_of_band | D10 | a 1 GHz target on a slow ring ends in CAL_FAIL with the preset held |
| calibration_causes | D6, D10 | CAL_FAIL by the Kv floor, and with a lower floor by the code |
| bad_writes | R4, D10 | illegal ratios, a 50 MHz step and a step across bands each set their flags and leave the loop untouched |
| step_pending | E1 | a second STEP write while the first is pending is refused, RATIO follows ACTIVE, a WLO restart relocks at the applied ratio |
| count_loss | | dropped FB edges set COUNT_ERROR and LOCK_LOST, and the loop locks again |
| integer_1000_ss_cold | | a cold start at 1.0 GHz integer at ss, -40 C on band 0, whose pull-in loses two or more FB edges with LOCKED set inside 256 cycles: LOCKED held for 2000 cycles, LOCK_LOST and COUNT_ERROR clear, 256 FB edges a window at 1.0 GHz |
| ratio_restart | | a RATIO write in lock opens the loop, repeats the search and locks again |
| overrides | | band and code from OVERRIDE, one band count and the two Kv counts, lock |
| clock_free | H2 | CLK_FREE holds CKEN high through a start, a restart and IDLE, CKEN stays low from the clearing of CLK_FREE until one edge after LOCKED, and a RATIO write and RUN = 0 drop it on the edge of EN |
| step_lead_slow, step_lead_fast | H1 | a 40 MHz step down to 701.25 MHz in fractional lock, with the divider reading each slot and the select through the constraints' bounds (6.36 and 3.2 ns) and then through the fast corner's routed delays (0.94 and 0.58 ns): FB leads by more than the 5.65 ns that two slots allowed, P never moves in the divider's window, every FB edge latches the logic's own code, and the select neither realigns nor slips |

Every case also checks CKEN after each REF edge from its first reset on. With CLK_FREE clear CKEN must be low whenever EN is low (every loop-open state, IDLE to PRESET and FAIL) and after an edge where LOCKED was low, and high once LOCKED has held over an edge with EN high. With CLK_FREE set it must be high one edge after the write. Across the cases every loop-open state was checked.

## What was read and what was not

The cycle counts come from reading rtl/viglo_seq.sv, rtl/viglo_lock.sv, rtl/viglo_regs.sv, rtl/viglo_ratio.sv and rtl/viglo_top.sv. The release counts of the logic bench logs confirm the start-up totals for the usual search, for band 0 and for band 15.

A scratch testbench, not kept, ran viglo_top of an earlier RTL (before the three ratio slots and the range test on demand, whose release counts in the logic bench are the same) in Icarus with FB idle and the FB count forced from a simple model of the band and tap rates. It exercised the sequencer, the register block and the window check, but not the FB counter, the lock count or the ratio select. It showed these edges:

- A write on the second REF edge after rst_n rose was lost, and one on the third was taken.
- CHECK lasted from edge 4442 to 4446 after the RUN write and EN rose on edge 4967, or on edge 3878 with BAND_EN.
- A step was in STEP_CHECK from the first to the fifth edge after its write, the MASH got its fraction on the 14th edge and the ratio and code changed on the 15th. A second STEP write on the 15th edge was refused with ERR_STEP, and one on the 16th was taken.
- A 50 MHz step set ERR_STEP on the sixth edge. With ACCEPT = 0 written on the edge after the STEP write the step was refused with ERR_RANGE, and with the same write on the second or third edge after it the step was taken.
- A window fault in STEP_CHECK opened the loop on its own edge, with no flag set, STEP kept and ACTIVE unchanged. WHI raised in RUN opened the loop on the seventh edge. In both cases EN rose again 4454 edges after it fell.
- After a RATIO write, FAIL with cause 2 came on edge 3934 and CAL_FAIL on 3935, and FAIL with cause 3 on edge 3943. After a RUN write, FAIL with cause 3 came on edge 4455 and CAL_FAIL on 4456.
- STATE read 0 and CAL_FAIL was clear on the first edge after RUN = 0.

The FAIL counts for band 0, the refusal of a step by its code, the edge on which the count windows open and the timing of LOCK_LOST were not simulated to the edge, so they rest on the RTL alone.

The logic bench times were read from the 26 logs of the logic bench in the CI run of 434b890, and from the 27 logs of the CI run of a89d289 where a paragraph names that run. The transistor and model figures come from the README's Results table for the CI run of 434b890. The behavioural loop model itself and the ratio register's alignment time were not examined, and the records in Whole loop on transistors (an older oscillator cell) were not used.
