# Plots

The plots are generated files, committed with their generators.

| File | Generator | Command | Run | Source of the figures |
|---|---|---|---|---|
| lock_transient.png | benches/loop.py | `make loop` | the loop bench at tt in the CI run of 49440a5 (the run `make loop` makes) | the loop bench's settling run at tt: pfd, cp, lf, reg and vmon schematics on transistors, oscillator and divider fitted at the corner from short runs of the extracted oscillator and the divider |
| vco_tuning.png | benches/plot_vco.py | `make plots` | vco_plot bench at tt on the code of 413f7fc, after its CI run | regulator schematic, oscillator extracted from its layout, at tt, frequency counted on CLK |
| vco_layout.png | benches/plot_layout.py | `make layout-plot` | layout/vco.tcl of abc1c2e (the cell of the CI run of 49440a5) | the drawn oscillator cell as Magic writes it (build/layout/vco.gds), rendered with KLayout and the kit's layer colours |
| phase_noise.png | benches/model.py | `make phase-noise` | model bench at tt in the CI run of 49440a5 | model estimate at tt, 901.25 MHz fractional, parameters from the model bench's block runs (oscillator extracted, other blocks schematic) |
| logic_layout.png | benches/flow.py (draw_layout) | `make flow-plot` | the flow bench on the logic of commit ea9dc87 (the RTL, constraints and flow settings of e39085c) before the CI run; the CI run of 434b890 gave the same flow figures to the last digit | the logic's routed layout from the stock OpenROAD flow (6_final.gds), metal 1 to 5 in the platform's colours, rendered with KLayout |
