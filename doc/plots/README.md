# Plots

Both plots are generated files, committed with their generators.

| File | Generator | Command | Source of the figures |
|---|---|---|---|
| lock_transient.png | benches/loop.py | `make loop` | schematic, closed loop on transistors at tt |
| vco_tuning.png | benches/plot_vco.py | `make plots` | schematic, regulator and oscillator at tt |
