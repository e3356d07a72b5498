# flow_cpu_time: the flow bench's CPU time

The flow bench takes the logic through the stock OpenROAD flow on sky130hd, extracts the routed layout, times it at the slow and fast corners and simulates the routed netlist for power. It runs once, with no process corner of its own, and should take at most 30 CPU minutes, as every bench should at a corner. It drives the rows route_violations, setup_slack, hold_slack and logic_power, so it stays in CI.

## Where the time goes

In the CI run of 49440a5 (four threads) the flow took 38.2 to 39.9 CPU minutes, of which the detailed router took 30.3 (`5_2_route.log`), global routing with its repairs 4.4, and everything else under 4. The router's first four iterations took about 4 to 5 CPU minutes each: iteration 0 left 4,137 violations, 2,391 of them met1 shorts at the cells' pins, while global routing used 39% of the resources with no overflow. After routing, one net broke the antenna rule, and the flow inserted a diode and ran pin access and the router again, about 5 CPU minutes more.

## Attempts

Each attempt ran `signoff sim signoff/viglo.toml flow --corner tt` in a clone of its own, beside other runs on the same machine (so CPU times carry some of their load).

| Attempt | Flow CPU minutes | Figures | Kept |
|---|---|---|---|
| Four threads (CI run of 49440a5) | 39.9 (bench 40.5) | setup 0.316 ns, hold 0.149 ns, 2.931 mW, 0 violations | replaced |
| 1. Placement density 0.55 instead of 0.70, four threads | 37.7 | setup 0.023 ns, hold 0.150 ns, 2.954 mW | no |
| 2. Cells padded by 2 sites in global and 1 in detailed placement | none | global placement refused a utilisation of 101.9% | no |
| 3. One thread | 30.0 (bench 30.5), 29.9 minutes | the same as on four threads | no, twice the wall time of two |
| 4. Two threads | 29.5 (bench 30.0), 16.4 minutes | the same as on four threads | yes |
| 5. Two threads, global routing's antenna repair again with a 10% ratio margin | 30.5 | the router still met 2 antenna violations after routing | no |
| 6. As 5 with a 20% margin | not measured, stopped after the router | the router still met 2 antenna violations after routing | no |
| 7. Four threads again, on the slower host of the CI run of a7e7246 | 64.3 (bench 65.1), 21.1 minutes beside one loop bench | setup 0.226 ns, hold 0.123 ns, 2.858 mW, 0 violations: the same as on two threads in that CI run (78.0 CPU minutes, 42.3 minutes) | yes, for the wall time |

Attempt 7 is in use (benches/flow.py). Attempt 4 gave a flow of 33.9 CPU minutes and a bench of 34.5 in the CI run of 0606f56, 18.7 minutes beside the other benches of that run, but on the slower hosts of later runs two threads took 36.2 and 42.3 minutes, and in the CI run of d0fe716 the flow bench gave no figure, most likely stopped by its 45-minute guard (doc/failures/flow-bench-time-out.md). The flow starts late in a sign-off run, when the other benches leave cores free, so four threads shorten the whole run for some more CPU. The router's work per iteration does not fall with placement density or with a margin on the antenna ratio, so a bench under 30 CPU minutes waits for a smaller logic (the logic's power goal asks for fewer flip-flops on the clock in lock) or for a router setting that removes the met1 shorts at the pins without a larger die.
