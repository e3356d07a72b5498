# Register map

The logic of VIGLO is one module, viglo_top, clocked by the 100 MHz reference (REF). It holds the MASH, the three-slot ratio register, the start-up sequencer (viglo_seq), the lock detector (viglo_lock) and the register block (viglo_regs). The only logic clocked by FB is the ratio register's read select and the FB edge counter, whose value reaches REF in Gray code through two flip-flops and is registered once more after its decoding. The order in which the sequencer drives the analog outputs, and how long each state lasts, is given in Start-up and mode-change sequences.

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
| p | out | 4 | divider ratio P3..P0; moves just after a rising FB edge, for the next one, and holds still from one ring period before each rising FB edge to 70 ps after it, while the divider's ratio latches are open |
| regen | out | 1 | REGEN: regulator and pump bias |
| en | out | 1 | EN of the PFD |
| pre | out | 1 | PRE: VCTRL preset closed |
| tap | out | 2 | S1 S0: 00 Vmid, 01 low Kv tap, 10 high Kv tap |
| band | out | 4 | B3..B0, band 0 fastest |
| code | out | 7 | pump code I6..I0 |
| locked | out | 1 | LOCKED |
| cal_fail | out | 1 | CAL_FAIL |
| cken | out | 1 | CKEN to the clock gate of the vco cell, LOCKED or CLK_FREE |

phok, whi and wlo are asynchronous and go through two flip-flops. The lock detector expects PHOK for the pulse pair of REF edge k to be valid at the rising REF edge k+1 and held until then from the falling edge after k. It lines the trust of each cycle up with that sample four REF cycles after the MASH output that sets it.

cken comes straight from a REF flip-flop, so it cannot glitch, and the vco cell takes it into the ring's clock domain through two flip-flops of its own. It rises on the edge after LOCKED rises or CLK_FREE is set, and falls on the edge after LOCKED falls or CLK_FREE is cleared. When the sequencer opens the loop (RUN = 0, a restart, a window fault), cken falls on the same edge as EN and no later than LOCKED, so it is low in every state with the loop open unless CLK_FREE is set.

The register port is synchronous to REF. A write takes effect at the rising edge where write_enable is high. read_data is loaded at every rising edge from the register at address, so it holds the value from before any write on that same edge.

## Reset

rst_n is asynchronous. Its falling edge resets the logic at once, at any point of the REF cycle, and the REF-domain logic leaves reset through two flip-flops on the second REF edge after rst_n rises, so rst_n may also rise at any time. Register writes are taken from the third REF edge after rst_n rises, and a write on the first or second edge is lost. The FB-domain flip-flops (ratio select and FB counter) leave reset through their own two flip-flops on the second FB edge after the REF domain's release, and they stay in reset while FB is stopped.

## Registers

Every register is 32 bits wide. Bits that the table does not list read 0 and ignore writes, and so do the addresses that it does not list (0x5 to 0x7 and 0xC to 0xF). RW fields are written and read back, R fields are set by the logic and ignore writes, and a W field acts when 1 is written and always reads 0. A ratio is {N, F} in bits 23:0, so the output frequency is 100 MHz x (N + F/2^20).

| Address | Name | Bits | Width | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | 1 | RUN | 0 | RW | 1 starts the sequence, 0 stops the loop and returns to IDLE |
| | | 1 | 1 | CLEAR | 0 | W | 1 clears ERR_RATIO, ERR_STEP, ERR_RANGE, LOCK_LOST, COUNT_ERROR and RESTARTED |
| | | 2 | 1 | CLK_FREE | 0 | RW | 1 lets CLK run while the loop is not locked, for bring-up |
| 0x1 | RATIO | 23:20 | 4 | N | 9 | RW | integer part of the target, 7 to 10 |
| | | 19:0 | 20 | F | 0 | RW | fraction of the target |
| 0x2 | STEP | 23:20 | 4 | N | 9 | RW | integer part of an in-loop step |
| | | 19:0 | 20 | F | 0 | RW | fraction of the step |
| 0x3 | LIMITS | 7:0 | 8 | ACCEPT | 47 | RW | accepted VCTRL offset from Vmid, in VDD/1024 |
| | | 19:8 | 12 | KV_FLOOR | 64 | RW | smallest Kv count difference D |
| 0x4 | OVERRIDE | 0 | 1 | BAND_EN | 0 | RW | use BAND in place of the band search |
| | | 4:1 | 4 | BAND | 0 | RW | band used with BAND_EN |
| | | 5 | 1 | CODE_EN | 0 | RW | use CODE in place of the computed pump code |
| | | 12:6 | 7 | CODE | 64 | RW | pump code used with CODE_EN |
| 0x8 | STATUS | 3:0 | 4 | STATE | 0 | R | sequencer state, table below |
| | | 4 | 1 | LOCKED | 0 | R | the LOCKED output |
| | | 5 | 1 | CAL_FAIL | 0 | R | the CAL_FAIL output |
| | | 7:6 | 2 | FAIL_CAUSE | 0 | R | 1 target out of range, 2 Kv count under KV_FLOOR, 3 code outside 16 to 127 |
| | | 8 | 1 | ERR_RATIO | 0 | R | sticky, an illegal ratio was written to RATIO or STEP |
| | | 9 | 1 | ERR_STEP | 0 | R | sticky, a step was too large, came while the sequencer was not in RUN, or was written while a step was pending |
| | | 10 | 1 | ERR_RANGE | 0 | R | sticky, a step target was outside the accepted range of the present band, or its code outside 16 to 127 |
| | | 11 | 1 | LOCK_LOST | 0 | R | sticky, LOCKED fell while EN stayed high |
| | | 12 | 1 | WHI | 0 | R | vmon's WHI after the two flip-flops |
| | | 13 | 1 | WLO | 0 | R | vmon's WLO after the two flip-flops |
| | | 14 | 1 | ALIGNED | 0 | R | ratio select aligned |
| | | 15 | 1 | EN | 0 | R | the EN output, loop released |
| | | 16 | 1 | COUNTING | 0 | R | a band or Kv count window is open |
| | | 17 | 1 | COUNT_ERROR | 0 | R | sticky, an FB count over 256 REF cycles was off 256 by 2 or more; the windows run from the first LOCKED of a release until EN falls |
| | | 18 | 1 | RESTARTED | 0 | R | sticky, the logic opened the loop and searched the band again by itself (a window fault in RUN or STEP_CHECK) |
| 0x9 | CALIBRATION | 3:0 | 4 | BAND | 0 | R | the BAND output |
| | | 10:4 | 7 | CODE | 64 | R | the CODE output, pump code in use |
| | | 23:12 | 12 | KV_COUNT | 0 | R | D, the high tap count less the low tap count over 512 REF cycles |
| 0xA | BAND_COUNT | 11:0 | 12 | C | 0 | R | FB edges of the chosen band at Vmid over 256 REF cycles, divider at 8 |
| 0xB | ACTIVE | 23:20 | 4 | N | 0 | R | integer part of the ratio taken by the last band search or step |
| | | 19:0 | 20 | F | 0 | R | fraction of that ratio |

The reset values are those of the flip-flops. WHI and WLO follow vmon from the fourth REF edge after rst_n rises.

### Writes with side effects

- A ratio is legal when N is 7 to 10 and F is 0 at N = 10, which keeps the output at or under 1 GHz. RATIO and STEP refuse any other value, set ERR_RATIO and keep their contents.
- A legal RATIO write while STATE is 2 or higher opens the loop and restarts the band search at the new target. In IDLE and REG_UP nothing restarts, because the band search reads RATIO when REG_UP ends. When a step is taken, RATIO loads the applied ratio (ACTIVE), unless a RATIO write on that same edge has just asked for a restart.
- A legal STEP write while no step is pending is stored and asks the sequencer for a step. A STEP write while a step is pending sets ERR_STEP and keeps STEP and the request as they were. A step that the sequencer refuses (ERR_STEP for its size or for a state other than RUN, ERR_RANGE for its range or code) stays in STEP. With RUN = 0 the request is dropped and no flag is set.
- Every CONTROL write also writes RUN and CLK_FREE. A clear while the loop runs must therefore be written as 0x3 (0x7 with CLK_FREE set), because 0x2 stops the loop and clears CLK_FREE.
- CLEAR wins over a flag that is set on the same edge.
- The sequencer reads LIMITS and OVERRIDE only when it uses them. BAND_EN and BAND are read when REG_UP or SETTLE ends, KV_FLOOR when CHECK ends, CODE_EN and CODE when DIVIDE ends, and CODE_EN again for each step (with CODE_EN set a step keeps the present code). ACCEPT reaches the range test three edges after its write, so it counts for the start-up check and for a step when it is written no later than the edge that enters CHECK or STEP_CHECK, which for a step is the edge after the STEP write. A change waits for the next use.
- LOCK_LOST is set when LOCKED falls while EN stays high (a count fault or a lost alignment). It is not set when EN falls on the same edge as LOCKED or before it, which is the case for RUN = 0, for a RATIO write and for a window restart that finds LOCKED still high.
- RESTARTED is set on the edge after the sequencer leaves RUN or STEP_CHECK for SETTLE on a window fault, which is the only restart that the logic makes by itself. A count fault drops LOCKED but keeps EN high and the loop released, so it sets LOCK_LOST and COUNT_ERROR and not RESTARTED. A restart asked for by a RATIO write does not set it.

### Sequencer states

| STATE | Name | What the sequencer does |
|---|---|---|
| 0 | IDLE | RUN is 0, everything is off but the preset at Vmid |
| 1 | REG_UP | regulator and pump bias start with the preset at Vmid |
| 2 | SETTLE | preset back at Vmid after a restart |
| 3 | SEARCH | band search, or the single count of an overridden band |
| 4 | NEIGHBOUR | count of the next slower band, and of band 0 first when no trial reached the target |
| 5 | KV_LOW | preset at the low Kv tap, settling and count |
| 6 | KV_HIGH | preset at the high Kv tap, settling and count |
| 7 | CHECK | four cycles for the range test, then Kv floor and target range |
| 8 | DIVIDE | pump code for the start or for a step |
| 9 | PRESET | code loaded, divider and MASH at the target, preset at Vmid |
| 10 | RUN | loop released |
| 11 | APPLY | the step's ratio and code change on the edge that leaves this state |
| 12 | STEP_CHECK | four cycles for the range test after a STEP write, then the step is taken or refused |
| 15 | FAIL | CAL_FAIL, preset held at Vmid, EN low |

Codes 13 and 14 are not used, and the sequencer goes to FAIL from either of them.

## Verification

tests/test_register_map.py reads the register table above and checks it against the RTL in Icarus, with the testbench tests/tb/viglo_regs_map_tb.sv. It drives viglo_top, and a bare viglo_regs on the same bus whose status inputs it sets and whose outputs it reads. It checks the reset value of every field, reads every RW field back after writes of ones and of zeros (legal ratios stand in for ones and zeros where RATIO and STEP refuse them), and checks that each write moves only its own field, both in the read data and on the register block's outputs. It checks that R fields ignore writes and sit at their documented positions (each status input driven alone), that CLEAR reads 0 and clears the five sticky flags, and that unused bits and unlisted addresses read 0, also with every status input high. A table that is missing or cannot be parsed fails the test. The test also feeds copies of this table with one wrong reset value, bit range, width or access to the simulated checks, and each copy must fail at least one of them. It runs in about 2 s (`python3 -m pytest -q tests/test_register_map.py`).
