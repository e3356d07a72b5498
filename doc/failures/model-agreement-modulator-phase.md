# Agreement: the step carried a phase step the model did not see

The first agreement run at tt gave a step error of 71%. The 5% settling times agreed (model 820 ns, transistors 760 ns), but the 10 to 90% rise time of the cycle-averaged VCTRL was 118 ns in the model and 69 ns on transistors.

The cause is the modulator. At 880 MHz (N = 8, F = 838861) the MASH moves FB by up to two oscillator periods from cycle to cycle. The step to 900 MHz loads F = 0, which clears the modulator on that REF edge, so the phase it had accumulated at that moment stays in the loop as a phase step on top of the 20 MHz frequency step. In that run it was +1.19 oscillator cycles (FB 1.3 ns late), which drives the pump the same way as the frequency step and shortens the rise. Its size and sign depend on the REF edge of the step.

The fix is in the comparison, not in the design. The bench now reads the divider's counts over the 128 FB periods before the ratio change, takes the modulator's phase left at the change, and gives the model the same phase step with the frequency step. On the same waveforms the error falls to 8% (rise 63 ns against 69 ns, settling 750 ns against 760 ns).

Runs: `signoff sim signoff/viglo.toml agreement --corner tt` (settling run of pll_core on transistors with the fitted oscillator and divider, schematic), and the model's step with the parameters measured in the same bench.
