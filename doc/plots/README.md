# Plots

The plots are generated files, committed with their generators.

| File | Generator | Command | Source of the figures |
|---|---|---|---|
| lock_transient.png | benches/loop.py | `make loop` | schematic, the loop bench's settling run at tt (pfd, cp, lf, reg and vmon on transistors, oscillator and divider fitted at the corner) |
| vco_tuning.png | benches/plot_vco.py | `make plots` | schematic, regulator and oscillator at tt, frequency counted on CLK |
| phase_noise.png | benches/model.py | `make phase-noise` | model estimate at tt, 901.25 MHz fractional, parameters from the model bench's schematic block runs |
