# pfd: reset pulse four times too long

The first cut took the reset gate's inputs from UPB and DNB and gave its series pull-up a 0.5 um channel to stretch the delay. At zero phase error both UP and DN then stayed high for 825 ps, against the 150 to 300 ps wanted. The loop would see a needlessly long overlap of source and sink current, and the pump's mismatch would inject more charge each cycle.

The cause was a delay budget counted twice. The output inverters already add about 90 ps ahead of the reset gate, and the long pull-up and the 0.5 um clear device each added a few hundred picoseconds more.

The reset gate now reads the flip-flops' internal hold nodes, its pull-up is minimum length and 2 um wide, the clear devices are 1 um and the reset pull-ups 2 um. The pulse at zero error is 235 ps at tt, 300 ps at ss and 184 ps at ff.

Runs: scratch transients of the schematic with the kit models at tt (a REF and FB pair at 100 MHz with equal phase, edge times of the internal nodes), then `signoff sim signoff/viglo.toml pfd` at tt, ss and ff for the final figures.
