# Model: the settling time moved with the BLAS thread count

The model bench's settling time was the step response of the phase error, (1 - G) 2 pi df / s^2, taken by `control.step_response` on an 11th-order polynomial transfer function (the type-II loop, the regulator pole and the sixth-order Pade delay). The loop's double zero at the origin stayed in the numerator against the ramp's poles there, and the state-space step of that form lost most of its digits. Its rounding follows the order of the BLAS sums, so the figure depended on the thread count. On one thread, as signoff runs the benches, the CI run of 0d6d189 gave 1.7960, 2.4980 and 1.0985 us at tt, ss and ff. The same loops on eight threads gave 1.7900, 2.5405 and 1.1040 us. The exact settling times of those loops on the bench's 0.5 ns grid are 1.772, 2.559 and 1.097 us, from the partial fractions of the same polynomials at 60 digits. The importable model had to set one thread before numpy loaded to give the bench's figure.

The step response is now summed from the partial fractions of H(s) / s (scipy's residue) after the powers of s common to the numerator and the denominator are cancelled. The phase error is then a strictly proper 10th-order function with no pole at the origin. The sum is taken elementwise, so it makes no BLAS call. The waveform agrees with the 60-digit partial fractions to 4e-15 of its peak, and it is the same bit for bit on one, two, four and eight threads. The VCTRL step of the agreement bench goes through the same code. It was off by up to 0.05% of the step on one thread and 0.08% on eight, and is now within 1e-13 of its peak of the exact step. The loop, its parameters and the 5 degree tolerance are unchanged, and the one-thread setting is gone from the parameter generator and its tests.

| corner | settle_us, one thread | eight threads | settle_us now | step_error_pct before | now |
| --- | --- | --- | --- | --- | --- |
| tt | 1.7960 | 1.7900 | 1.7720 | 8.288 | 8.225 |
| ss | 2.4980 | 2.5405 | 2.5590 | 9.435 | 9.426 |
| ff | 1.0985 | 1.1040 | 1.0970 | 7.570 | 7.558 |

The ss figure rises by 2.4% and stays 0.44 us under its 3 us limit. No other figure of either bench changed.

Runs: the CI run of 0d6d189 for the figures before, and `signoff sim signoff/viglo.toml model --corner C` and `signoff sim signoff/viglo.toml agreement --corner C` at tt, ss and ff on the working tree after commit d3ac1d4 with the new step (schematic blocks, extracted oscillator). The eight-thread figures come from the same loops in the importable model before the fix, run with OPENBLAS_NUM_THREADS=8.
