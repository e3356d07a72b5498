# P one nanosecond late from the co-simulated logic

The first d_cosim deck left the d_cosim delay at its default of 1 ns. P then changed 1.06 ns
after the REF edge that wrote it instead of about 0.1 ns, which shortens the margin that the
two slots give the divider. viglo/cosim.py now sets delay=50p on the d_cosim model, 20 ps on
the input bridges and 30 ps edges on the output bridge. The scratch deck in the co-simulation
trial showed the change at 6.065 ns for a REF edge at 5 ns before the fix.
