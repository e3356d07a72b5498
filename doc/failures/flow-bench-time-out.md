# Flow bench: no figure in a CI run on a slow host, near its own 45-minute guard

The CI run of commit d0fe716 (clean clone, empty HOME) ended SIGNOFF FAIL after 6656 s: the flow bench gave no figure (the figures that the run listed held none of it), so the goals power_total_mw and logic_power_mw and the rows that the bench drives had nothing to judge. Nothing in the logic, the flow's settings or the bench had changed since the CI run of a7e7246, in which the flow took 42.3 minutes on two threads. The part of that run's log on record ends with the verdicts and does not show the bench's own message. The bench stops the flow at 45 minutes, and the flow's normal time on these hosts had grown to within 3 minutes of that guard, so a run past it is the likely cause; the run took 482 s longer than that of a7e7246. A sign-off run starts the flow late, about 44 minutes in, because signoff runs the benches in the order of the rows of the specification and the flow's rows come last; in the run of a7e7246 it ended the whole sign-off at 87 minutes, while the other benches had left cores idle since 48 minutes.

## Fix

The flow runs on four threads (benches/flow.py), which gives the same routed layout and every figure alike, and uses cores that the last benches leave free: 21.1 minutes and 64.3 CPU minutes beside one loop bench, against 42.3 minutes and 78.0 CPU minutes on two threads in the CI run of a7e7246. The flow's own guard is 90 minutes and the bench's entry allows 100, as guards against a hung tool. The loop bench runs its ten-cycle run beside its steady-state run, which start from the same state and need nothing from each other, so the other bench at the end of a sign-off run is shorter too. In the CI run of 57f41df the flow took 28.2 minutes (84.0 CPU minutes), the loop bench 34 to 35 minutes a corner, and the whole run 90.3 minutes against 102.9 for that of a7e7246, with every figure as before.
