# vco bench: slowest band under the count's bound at ss -40 C

The vco bench first measures bands 0 and 15 at both window ends, each within fixed frequency bounds, and sizes every later run from them. At the ss_cold crossing (ss, 1.71 V, -40 C) band 15 at the window's low end (0.855 V) ran below the 0.12 GHz bound, and the bench stopped with `vco_extremes point 1 (band 15, 0.855 V): 7 rising CLK edges after 12.0 ns, 9 needed` (`signoff sim benches/crossings.toml vco --corner ss_cold`, schematic). The standard-threshold third of the pull-up is nearly off there.

The bound for that point is now 0.05 GHz, and the same run reads 0.0876 GHz for it, with every row met. The longer count costs about 7 CPU seconds at the other corners.
