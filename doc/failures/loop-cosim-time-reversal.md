# Loop: co-simulated divider and rejected time steps

The settling run first counted the oscillator model's edges in Icarus (d_cosim, with the modulator and ratio register). With the analog step limit raised from 100 ps to 300 ps or 1 ns, ngspice printed "time reversal in Icarus Shim VPI" two or three times a run. A rejected analog step takes the event queue back, but the Verilog simulation cannot go back, so an oscillator edge that it has already counted stays counted at the rejected time, and an FB edge can move by up to the length of the rejected step (86 ps in one case). The run's lock time and final offset moved by under 5 ps, but a single misplaced FB edge is enough to spoil the first offset.

The bench's error filter treats the message as a failure, so no figure came from such a run. A fixed integer ratio now uses XSPICE's own counter (d_fdiv), which is rolled back with the event queue. The modulator path in d_cosim is kept only for a ratio that changes (the agreement run's step from 880 to 900 MHz), and any time reversal there still fails the run. The co-simulation wrapper also moved to femtosecond precision, because the shim's time step is the Verilog precision and FB edges were rounded to 1 ps.

Runs: settling runs at tt with 300 ps and 1 ns step limits (old ring, band 8, code 22).
