# Closed-loop run costs five times the planned CPU

The first transistor loop at tt (about 300 MOS, 4.56 us simulated) took 1937 s of CPU, about
7 minutes per simulated microsecond against the plan's 75 s. A 120 ns profile of the same deck
(ngspice `rusage all`) showed an average step of 14 ps rather than the 20 ps maximum, 22% of the
time points rejected, 4.7 Newton iterations per accepted point, and about 1 ms of device load per
iteration, which is 3 us per MOS rather than the 1.8 us measured on a plain inverter ring.

The divider is the largest part of it: its 129 MOS run at the oscillator frequency, and alone it
costs 170 to 230 s per simulated microsecond at 50 points a cycle.

Fix so far: `reltol=3e-3` in the loop deck cut iterations by a third (same profile, 120 ns: 40.4k
iterations to 29.0k). The run length after release is 4.5 us rather than 6 us, which is enough for
a lock near 3.6 us plus the 50-cycle window. The loop bench still takes about 35 minutes of CPU per corner (CI run of commit a3a8fca),
so the corners run in parallel in CI. A smaller divider and a lower oscillator gain, which shortens
the lock, are the next steps.
