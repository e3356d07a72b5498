# Bench sweep that measured one point

The first scratch sweep changed the VREG source with `alter` and then called `reset` before each `tran`. In ngspice 45 `reset` reloads the circuit, so every point ran at the netlist value of the source, and the frequency did not change along the sweep.

The vco bench now calls `reset` first and `alter` after it, for the band sources and the control source. Its band table shows a different frequency for every band and window end.

Shown by the scratch sweep at tt with VREG from an ideal source, schematic.
