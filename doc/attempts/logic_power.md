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
| attempt 2 (commit b090b28) | clock buffers of drive 4 and 8 | ATTEMPT2 | | |
| attempt 3 | ATTEMPT3LOGIC | ATTEMPT3 | | |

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

ATTEMPT2TEXT

## Attempt 3

ATTEMPT3TEXT

## Where the rest goes

WHERETEXT
