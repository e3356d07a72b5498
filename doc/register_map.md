# Register map and control sequences

The logic of VIGLO is one module, viglo_top, clocked by the 100 MHz reference (REF). It holds the MASH, the two-slot ratio register, the start-up sequencer (viglo_seq), the lock detector (viglo_lock) and the register block (viglo_regs). The only logic clocked by FB is the ratio register's read select and the FB edge counter, whose value reaches REF in Gray code through two flip-flops.

## Ports of viglo_top

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 100 MHz reference |
| rst_n | in | 1 | asynchronous reset, low active |
| fb | in | 1 | divider output |
| phok | in | 1 | from the PFD, low for a REF cycle whose UP or DN pulse passed the threshold |
| whi, wlo | in | 1 each | from vmon, VCTRL above 0.78 VDD or below 0.50 VDD |
| address | in | 4 | register word address |
| write_data | in | 32 | |
| write_enable | in | 1 | write at the rising REF edge |
| read_data | out | 32 | registered, valid one REF cycle after the address |
| p | out | 4 | divider ratio P3..P0, static around the rising FB edge |
| regen | out | 1 | REGEN: regulator and pump bias |
| en | out | 1 | EN of the PFD |
| pre | out | 1 | PRE: VCTRL preset closed |
| tap | out | 2 | S1 S0: 00 Vmid, 01 low Kv tap, 10 high Kv tap |
| band | out | 4 | B3..B0, band 0 fastest |
| code | out | 7 | pump code I6..I0 |
| locked | out | 1 | LOCKED |
| cal_fail | out | 1 | CAL_FAIL |

phok, whi and wlo are asynchronous and go through two flip-flops. The lock detector expects PHOK for the pulse pair of REF edge k to be valid at the rising REF edge k+1 and held until then from the falling edge after k. It lines the trust of each cycle up with that sample four REF cycles after the MASH output that sets it.

## Registers

Every register is 32 bits wide, and unused bits read 0. A ratio is written as {N, F}: bits 23:20 hold N and bits 19:0 the 20-bit fraction F, so the output frequency is 100 MHz x (N + F/2^20).

| Address | Name | Bits | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | RUN | 0 | RW | 1 starts the sequence, 0 stops the loop and returns to idle |
| | | 1 | CLEAR | 0 | W | writing 1 clears ERR_RATIO, ERR_STEP, ERR_RANGE, LOCK_LOST and COUNT_ERROR, reads 0 |
| 0x1 | RATIO | 23:0 | N, F | 0x900000 | RW | target of the band search; a write while the sequence runs restarts the search with the loop open, and a step taken in the loop loads the applied ratio |
| 0x2 | STEP | 23:0 | N, F | 0x900000 | RW | a write asks for an in-loop frequency step to this ratio, and is refused while a step is pending |
| 0x3 | LIMITS | 7:0 | ACCEPT | 47 | RW | accepted VCTRL offset from Vmid, in VDD/1024 |
| | | 19:8 | KV_FLOOR | 64 | RW | smallest Kv count difference |
| 0x4 | OVERRIDE | 0 | BAND_EN | 0 | RW | use BAND in place of the band search |
| | | 4:1 | BAND | 0 | RW | |
| | | 5 | CODE_EN | 0 | RW | use CODE in place of the computed pump code |
| | | 12:6 | CODE | 64 | RW | |
| 0x8 | STATUS | 3:0 | STATE | 0 | R | sequencer state, table below |
| | | 4 | LOCKED | 0 | R | |
| | | 5 | CAL_FAIL | 0 | R | |
| | | 7:6 | FAIL_CAUSE | 0 | R | 1 target out of range, 2 Kv count under KV_FLOOR, 3 code outside 16 to 127 |
| | | 8 | ERR_RATIO | 0 | R | N outside 7 to 10, or F nonzero with N = 10, written to RATIO or STEP |
| | | 9 | ERR_STEP | 0 | R | step over 40 MHz, asked for while the loop is not running, or written while a step is pending |
| | | 10 | ERR_RANGE | 0 | R | step target outside the accepted range of the present band, or its code out of range |
| | | 11 | LOCK_LOST | 0 | R | LOCKED fell while EN was high |
| | | 12 | WHI | 0 | R | |
| | | 13 | WLO | 0 | R | |
| | | 14 | ALIGNED | 0 | R | ratio select aligned |
| | | 15 | EN | 0 | R | loop released |
| | | 16 | COUNTING | 0 | R | a band or Kv count window is open |
| | | 17 | COUNT_ERROR | 0 | R | an FB count over 256 REF cycles in the loop was off 256 by 2 or more |
| 0x9 | CALIBRATION | 3:0 | BAND | 0 | R | |
| | | 10:4 | CODE | 64 | R | pump code in use |
| | | 23:12 | KV_COUNT | 0 | R | D, the high tap count less the low tap count over 512 REF cycles |
| 0xA | BAND_COUNT | 11:0 | C | 0 | R | FB edges of the chosen band at Vmid over 256 REF cycles, divider at 8 |
| 0xB | ACTIVE | 23:0 | N, F | 0 | R | ratio in the loop |

The error flags are sticky until CLEAR. A write that sets one leaves the running loop untouched: the ratio, the code, the band, EN and the preset keep their values.

| STATE | Name | Outputs |
|---|---|---|
| 0 | IDLE | REGEN low, preset at Vmid |
| 1 | REG_UP | REGEN high, preset at Vmid, 1024 cycles |
| 2 | SETTLE | preset back at Vmid after a restart, 512 cycles |
| 3 | SEARCH | binary search of the band |
| 4 | NEIGHBOUR | count of the next slower band |
| 5, 6 | KV_LOW, KV_HIGH | preset at a Kv tap, 512 cycles of settling, 512 of count |
| 7 | CHECK | Kv floor and target range |
| 8 | DIVIDE | pump code, one quotient bit a cycle |
| 9 | PRESET | code loaded, preset at Vmid, divider at the target, 512 cycles |
| 10 | RUN | loop released |
| 11 | APPLY | step taken on this edge |
| 15 | FAIL | CAL_FAIL, preset held at Vmid, EN low |

## Start-up

After reset the preset holds VCTRL at Vmid. Writing RATIO and then RUN = 1 starts the sequence.

1. REGEN rises and the regulator and pump bias start. The sequencer waits 1024 REF cycles, because the preset charges the filter from 0 V at power-up and needs up to 7.1 us to come within 1 mV of Vmid (vmon bench, schematic).
2. The band search counts FB edges over 256 REF cycles with the divider at 8, against the target count 32 (N + F). Four trials, MSB first, keep a bit while the count reaches the target, which gives the slowest band at or above the target. The next slower band is then counted, and the nearer of the two by count is kept. Band 0 is counted as well when no trial reached the target.
3. The preset moves to the low Kv tap, then to the high one. Each is followed by 512 cycles of settling and a count over 512 cycles. The FB count trails by the two-flip-flop crossing, so each count opens four cycles after the 512.
4. D is the difference of the two counts. The sequence ends in CAL_FAIL when D is under KV_FLOOR, or when the predicted VCTRL offset 2 x span x (T - C)/D lies outside ACCEPT x VDD/1024. T is the target count, C the chosen band's count, span the tap spacing (0.2 V x VDD/1.8).
5. The pump code round(8192/9 x (N + F)/D) comes from a restoring divider in eight cycles, and a code outside 16 to 127 ends in CAL_FAIL. This is the rule K0 (N + F)/Kv at any VDD, because the taps and the pump's unit current both scale with VDD.
6. The code is loaded, the preset returns to Vmid, and the divider and MASH run at the target for 512 cycles.
7. On one REF edge the preset opens, EN rises and the ratio select starts aligning.

LOCKED rises after 64 consecutive trusted REF cycles with PHOK high, and only while the ratio select is aligned. A cycle is trusted when the MASH's accumulated phase (the running sum of y less F, in oscillator periods) is under 0.4 of a period, which is every cycle in integer mode. An untrusted cycle is skipped, and a trusted one with PHOK low starts the count again. LOCKED falls when the FB count over 256 REF cycles is off 256 by 2 or more, when WHI or WLO stays set for four cycles, or when the ratio select loses alignment after a cycle slip. WHI or WLO for four cycles while EN is high also restarts the band search: EN falls and the preset closes at Vmid on the same edge, and the search starts after 512 cycles.

A full start takes about 4450 REF cycles (44.5 us) to the release.

## Mode changes

- A new target out of the loop is written to RATIO. While the sequence runs this repeats the band search with the loop open.
- An in-loop step is written to STEP. It is taken when the step is at most 40 MHz (0.4 x 2^20 in ratio units, rounded up to 419431) and its predicted VCTRL offset, from the stored C and D, lies within ACCEPT. The pump code for the new ratio is computed from the stored D, and the ratio and the code change on the same REF edge. A larger change within the band is made as a series of steps, each after LOCKED has returned. A step across bands is refused and must go through RATIO.
- A step is pending from its STEP write until the sequencer refuses it or has applied it, which is 11 REF cycles for a step that is taken and one for a step that is refused. A STEP write while a step is pending is refused. It sets ERR_STEP and leaves the STEP register, the request and the loop unchanged, so a second step must wait for the first to be taken.
- When a step is taken, RATIO loads the ratio that the sequencer applied (the value of ACTIVE), so a later restart by WHI or WLO searches at the frequency that was running. A RATIO write on the edge where a step is taken wins, and the restart it asks for uses the written target.
- Fractional to integer is a STEP (or RATIO) with F = 0. The MASH receives its new fraction one REF edge ahead of the ratio, so it clears on the edge where the integer ratio starts and y stays 0 after it.
- RUN = 0 stops the loop at once (EN low, preset at Vmid, REGEN low).

## Verification

The logic bench (benches/logic.py) runs the testbench tests/tb/viglo_logic_tb.sv in Icarus, one case a process. The testbench closes the loop around a behavioural model of the oscillator, preset, PFD, pump, filter, divider and vmon. Its parameter sets are the model corners at the top of the testbench (task set_corner): band 0's frequency and Kv/f0 against VREG and the bank's step per band code, fitted to the vco bench on the schematic at tt, ss (125 C), ff and the crossing ss -40 C at 1.71 V, the PFD reset pulse from the pfd bench (schematic), and the filter and pump of the plan. The PHOK threshold is set by each case at the bounds of 1.0 ns (fractional lock) and 1.9 ns (static error), outside the 1.19 to 1.48 ns that the pfd bench measured on the schematic. The run of the present RTL with these parameter sets (`signoff sim signoff/viglo.toml logic --corner tt`) gave 23 cases, 0 failed checks and 0 unknown output bits after reset.

| Case | Review item | What it asserts |
|---|---|---|
| reset | | no X or Z on any output after reset, during register reads and after 700 cycles of running |
| integer_900 | P1, R6 | release order, 512 cycles after each preset change, band by the sequencer's rule on the model, code within 1 of the model's settled taps, LOCKED and 256 FB edges a window |
| fractional_slip, fractional_fast_slip | S1, R1 | a slip in fractional lock at 860 MHz (the oscillator losing 1.5 ns a cycle for 16 cycles, or 2 ns for 10), LOCKED only while aligned, LOCKED again and held, p static around FB |
| static_error | R5, D8 | 2 ns static error at a 1.9 ns PHOK threshold never sets LOCKED while the frequency is exact |
| fractional_700_tt, _ss_cold, _ss_hot, _ff | D8, P6 | fractional lock at 701.25 MHz with a 1.0 ns PHOK threshold sets and holds LOCKED |
| steps, steps_700 | R1, R3 | 900 to 860 to 880 MHz and 740 to 700 MHz in the loop, code reloaded on the ratio's edge, p static around FB |
| guard | R4 | steps of 40 MHz down from 900 MHz are taken while the predicted VCTRL stays in the accepted range (to 780 MHz at tt), and the next one, into the guard, is refused |
| kv_settling | R6 | at ss 125 C, VCTRL within 2 mV of its tap at every Kv count and the code within 1 of the model's |
| code_floor | P4 | at ss -40 C and 1.71 V (Kv/f0 of 3.07 at 1.125 V), code 25 (floor 16) and lock |
| fractional_to_integer | R8 | 860 to 900 MHz clears the MASH and y stays 0 |
| window_restart | D9 | a ring 35% slow drives VCTRL past 0.78 VDD, WHI opens the loop, the search picks a faster band and the loop locks again |
| out_of_band | D10 | a 1 GHz target on a ring 40% slow ends in CAL_FAIL with the preset held |
| calibration_causes | D6, D10 | a ring with a quarter of the gain ends in CAL_FAIL by the Kv floor (count 59), and with the floor at 16 by the code (139) |
| bad_writes | R4, D10 | N = 6, N = 11, N = 10 with a fraction, a 50 MHz step and a step across bands each set their flag and leave the loop untouched |
| step_pending | E1 | in lock at 900 MHz, STEP to 880 MHz and five REF cycles later to 860 MHz: the second write sets ERR_STEP and leaves STEP at 880 MHz, RATIO reads ACTIVE at 880 MHz and the loop locks there, a leak on VCTRL drives WLO and the loop relocks at 880 MHz, and a later step to 860 MHz is taken |
| count_loss | | six FB edges dropped by the divider set COUNT_ERROR and LOCK_LOST, and the loop locks again |
| ratio_restart | | a RATIO write in lock (900 to 800 MHz) opens the loop, repeats the search and locks again |
| overrides | | band and code from OVERRIDE, one band count and the two Kv counts, lock |
