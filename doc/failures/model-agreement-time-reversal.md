# Agreement: a time reversal in the step run at ff

The CI run of commit a870cbe stopped the agreement bench at ff with "time reversal (1.72763879e-07->1.727632125e-07) in Icarus Shim VPI" in the step run, so the model_agreement row had no figure at ff and the sign-off failed. tt and ss ran clean in the same run (6.8% and 6.4%).

The step from 880 to 900 MHz needs the modulator in d_cosim, because the ratio changes during the run. When ngspice rejects an analog time step after the Verilog side has already seen an oscillator edge, the co-simulation cannot go back and the run fails. The 100 ps step limit had made this rare, not impossible. Every run is deterministic, so the same corner fails at the same point every time.

The bench now makes the step run again on the next step limit of a fixed list (100, 90 and 110 ps) when, and only when, the failure is a time reversal, and prints the limit that gave the figure. A different limit moves every time point. The bench's printout names the limit behind each figure, and we have not compared the figures of two limits at one corner. Any other failure, or a reversal on the last limit, still ends the bench.

Runs: the CI run of a870cbe (`bash .ci/run`, schematic), then `signoff sim signoff/viglo.toml agreement --corner ff` with the retry.
