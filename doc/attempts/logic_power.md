# logic_power_mw: the logic's power in lock, from activity dumps

The goal row logic_power_mw holds the logic's power at most 1.5 mW, the plan's budget (Logic and
Budgets). The figure is the flow bench's power_mw: the worse of two runs of the routed netlist,
simulated in Icarus beside the RTL in the logic bench's cases fractional_700_tt (fractional lock at
701.25 MHz) and integer_900 (integer lock at 900 MHz), each dumping 600 REF cycles in lock that
OpenROAD reads into the power analysis at the typical corner (tt_025C_1v80) with REF and FB at
100 MHz. The dumps annotate 99.98% of the netlist's pins. The gates have no delay in that
simulation, so glitches are not counted and the combinational part is a lower bound.

All runs below are `python3 benches/flow.py` on four cores in the working tree (run folders
build/me/flowN, not committed), schematic of the logic, routed layout.

| Run | Logic | Fractional: total, clock, sequential, combinational (mW) | Integer total (mW) | Setup slack, slow (ns) |
|---|---|---|---|---|
| before (commit a8b4b03, flow settings of attempt 1) | 904 flip-flops, none gated | 8.42: 3.88, 3.90, 0.65 | 7.64 | 0.460 |
| attempt 1 (commit c625d49) | on-demand range test, MASH phase for the lock detector, clock gates | 3.33: 1.45, 1.25, 0.63 | 1.89 | -2.568 |
| attempt 1, tracker mended (commit bf1040e) | as attempt 1 | 3.38: 1.44, 1.28, 0.66 | 1.93 | -0.459 |
| attempt 2 (commit b090b28) | clock buffers of drive 4 and 8 | 2.87: 0.97, 1.28, 0.62 | 1.55 | -0.602 |
| attempt 2, tracker as one AND-OR plane (commit ea9dc87, the logic in use) | as attempt 2 | 2.93: 1.10, 1.28, 0.55 | 1.64 | 0.316 |
| attempt 3 (commit ea9dc87 with the tree builder's delay-buffer derate at 0) | no delay buffers for latency balancing | 2.93: 1.10, 1.28, 0.55 | 1.64 | 0.316 |

## Attempt 1: fewer flip-flops on the clock in lock

- The range test's products, limit, distances and flags and the band search's bounds were
  registers recomputed on every REF edge. The bounds are now combinational from operands that are
  still for hundreds of cycles, and the range test runs on demand in the code divider's registers,
  which idle in CHECK and STEP_CHECK.
- The lock detector's own copy of the MASH pipeline (the fraction delayed by four edges, 80
  flip-flops, and a 25-bit sum) is replaced by the MASH's phase output: the sum of y less F is
  -(1 - z^-1)^2 r3, which two 8-bit copies of the third residue give within 2/256 of a period
  (tests/test_mash.py checks it against the full sum through code changes and a clear).
- The kit's clock gate (sky130_fd_sc_hd__dlclkp_1, rtl/viglo_icg.sv) stops the sequencer outside
  its working states, the register file between writes, the MASH once F = 0 has cleared it and its
  input register while F holds, and the lock detector's count crossing but for the last four edges
  of each 256-cycle window.
- Synthesis maps for area, with each clock's period left to the timing repair, and the core is
  half filled (it was a quarter).

Synthesis went from 904 to 661 flip-flops with four clock gates (flow bench's synth_stat), and the
cell area from 62,180 to 52,748 um2. The power fell to 3.33 mW. The clock tree and the flip-flops'
clock pins still made 2.7 mW of it: about 240 flip-flops stay on the clock in fractional lock (the
MASH's 89, the ratio register's 52, the lock detector's 60, the read register and the flags' 33),
and by instance the tree's buffers drew 0.82 mW and five delay buffers, which the tree builder put
on the ungated branch to balance it against the gated ones, 0.19 mW. The MASH's residues drew
0.36 mW, the read register 0.10 mW.

The first run of this logic missed setup by 2.57 ns in the ratio register's tracker
(doc/failures/ratio-tracker-depth.md); the mended tracker gives the same power.

## Attempt 2: smaller clock buffers

The tree builder took the kit's 16 drive clock buffers. Restricted to the 4 and 8 drive buffers
(CTS_BUF_LIST in flow/config.mk) the clock part fell from 1.44 to 0.97 mW and the total to 2.87 mW.
That layout missed setup by 0.60 ns in the tracker's offset path, which fits the shortest FB
period only as a plane of one-hot terms (doc/failures/ratio-tracker-depth.md); with that, and the
select's path held to the window at 0.88 GHz, the layout in use meets setup and hold at both
corners and gives 2.93 mW (clock 1.10 mW): the placement differs and the tree with it.

## Attempt 3

Five clkbuf_16 delay buffers on the ungated branch of REF's tree drew 0.19 mW in attempt 1; the
tree builder adds them to balance that branch against the branches behind the clock gates. With
its delay-buffer derate set to 0 (CTS_ARGS, run in a separate worktree) the tree and every figure
came out the same to the last digit and the twelve delay buffers stayed, so the derate does not
govern them. Not kept.

## Where the rest goes

In the layout in use, by instance in fractional lock (layout of attempt 1, the same logic but the
tracker), the tree and the flip-flops' clock pins make about three quarters of the power, the
MASH's three 20-bit accumulators and their adders most of the rest. About 240 flip-flops must see
every REF or FB edge in lock: the MASH (89, whose residues toggle on most edges in fractional mode),
the ratio register (52, 35 of them on FB for the phase tracker and the select), the lock detector
(60: the FB counter, the synchronizers, the trust line and the lock count) and the read register
and flags (33). At about 5 uW a flip-flop for its clock pin and its share of the tree at 100 MHz,
that is 1.2 mW before any data toggles. The budget of 1.5 mW would need about half of them off the
clock in lock: a MASH of fewer bits, a read register behind a gate of its own, or a lock detector
that samples its inputs once every few cycles. None of these was tried.
