# Whole loop on transistors

The loop bench gives its figures from two runs, as the specification allows where the whole transistor loop would take more than 30 minutes a corner. The whole loop from the sequencer's release to lock stays a make target outside CI, and its results are recorded here, failures too.

```
make loop-full CORNER=ss            # 5 us plus 70 REF cycles after release
make loop-full CORNER=ff AFTER_US=2 # a shorter run, which can show an early lock but never rule one out
```

The target runs the loop bench's own entry in whole-loop mode, so the calibration and the start are those of the settling run:

- band and pump code by the sequencer's rule on the corner's own short runs of reg and vco;
- REGEN high from the operating point, so the regulator and the pump's bias have settled;
- VCTRL preset to Vmid through vmon (PRE high, S1 S0 = 00);
- on the falling REF edge half a period before the first REF edge that leads its FB edge by 2 ns, the preset opens and the PFD's EN rises.

Every block is on transistors: pfd, cp, lf, reg, vmon and div as schematics with their estimated wire loads, and the oscillator (ring, band bank, buffer into 200 fF) as its extracted layout in the first table below, as its schematic in the earlier ones. The modulator and ratio register run in Icarus through d_cosim, and the logic's outputs reach the loop through kit buffers. The first REF offset after release is measured in the run and must lie within 50 ps of 2 ns. The lock time follows the architecture's definition (the architecture, Verification, Lock time), from the same measure as the loop bench. With KLU as its solver, the whole loop cost 0.53 to 0.66 CPU seconds per simulated nanosecond on the schematic oscillator, so a full run of 5.7 us is 51 to 63 CPU minutes; on the extracted oscillator it costs about 1.1 CPU seconds per nanosecond (2916 CPU seconds for 2.7 us at tt), so a full run is about 105 CPU minutes, inside the bench entry's 300-minute limit.

## Results on the final cell

Run on the working tree after commit beeeac0 (the code of commit 413f7fc, whose CI run the README names): the oscillator with its buffer and clock gate on VBUF from the second regulator, the divider with its input buffer, extracted oscillator, every other block its schematic, CKEN high. `make loop-full CORNER=ss`, the whole 5.7 us after release, side by side with other benches.

| Corner | After release | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | CLK edges a REF cycle | Spur, last 32 / 16 REF cycles (dBc) | Predicted from VREG ripple (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 5.7 us | 1 | 1.931 | 35 | +13.20 | 1.9998 | 2.385 | -61.0 | 9 | -70.01 / -70.01 | -79.41 | 6.088 | 36.1 |

The loop locks 3.3 us before the end of its run. The loop bench's settling run at ss on the same cell locked at 2.315 us, 2.9% earlier, with a static offset of -62.4 ps. The spur here is over the run's last 32 REF cycles at the whole run's 20 ps step, which the loop bench found to read 2 to 7 dB above a 5 ps step in lock; the loop bench's steady-state run at 5 ps gave -75.20 / -76.04 dBc at ss with -76.26 dBc predicted. tt and ff were not run on this cell.

## Results on the extracted oscillator (earlier cell)

Runs on commit 70bdb92, the design of the CI run of af9944d (which changed only the supply-jitter bench), each with `signoff sim -j 1 signoff/viglo.toml loop --corner C`, VIGLO_LOOP_RUN=full and VIGLO_LOOP_AFTER_US set as below, which is what `make loop-full CORNER=C AFTER_US=...` runs. The oscillator is extracted from its layout; every other block is its schematic. The runs were shortened to about 1 us past the settling run's lock at each corner, to fit the session: they can show the lock, never rule one out. The three ran side by side with the CI run and other benches.

| Corner | Run | After release | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | CLK edges a REF cycle | Spur (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 70bdb92, 2026-12-21 | 2.7 us | 3 | 1.896 | 34 | +33.58 | 1.9991 | 1.885 | -17.1 | 9 | -82.3 | 3.942 | 48.6 |
| ss | 70bdb92, 2026-12-21 | 3.4 us | 0 | 1.762 | 38 | +8.48 | 1.9996 | 2.175 | -59.6 | 9 | -75.7 | 3.501 | 52.8 |
| ff | 70bdb92, 2026-12-21 | 2.0 us | 11 | 1.738 | 35 | -8.94 | 1.9997 | 0.525 | -10.5 | 9 | -68.8 | 4.923 | 40.5 |

The loop locks at every corner, 0.8 us or more before the end of its run, with 9 CLK edges a REF cycle. Spur and power are over the last 8 REF cycles of each run, buffer and 200 fF included, and the VREG ripple at 100 MHz is 0.009 to 0.012 mV. The loop bench's settling run in the CI run of af9944d, on the same design, locked at 1.895, 2.125 and 0.555 us: within 0.5%, 2.3% and 5.7% of these whole-loop runs (1.885, 2.175 and 0.525 us), and its ten-cycle transistor run gave spurs of -69.3, -68.8 and -71.5 dBc and 3.946, 3.504 and 4.933 mW. The ten-cycle run's window holds the correction of its 200 ps start error, which is why its spur reads higher than the whole loop in lock.

## Results on the schematic

Full-length runs (5 us plus 70 REF cycles after release) on commit 92b794f, the commit of the final CI run, each with `signoff sim -j 1 signoff/viglo.toml loop --corner C` and VIGLO_LOOP_RUN=full, which is what `make loop-full CORNER=C` runs. Schematic.

| Corner | Run | After release | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | CLK edges a REF cycle | Spur (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 92b794f, 2026-12-20 | 5.7 us | 4 | 1.826 | 35 | -22.83 | 1.9996 | 1.685 | -16.1 | 9 | -77.2 | 3.070 | 56 |
| ss | 92b794f, 2026-12-20 | 5.7 us | 0 | 1.791 | 38 | +14.28 | 1.9997 | 2.465 | -58.0 | 9 | -77.5 | 2.795 | 51 |
| ff | 92b794f, 2026-12-20 | 5.7 us | 11 | 1.806 | 34 | -3.30 | 1.9998 | 0.845 | -11.3 | 9 | -75.7 | 3.513 | 63 |

The loop locks at every corner, 3.2 us or more before the end of its run. Spur and power are over the last 8 REF cycles of each run, buffer and 200 fF included, and the VREG ripple at 100 MHz is 0.008 to 0.009 mV.

## The two-run bench on the same commit

For comparison, the loop bench in the final CI run on the same commit. The lock time is from the settling run (pll_core on transistors, oscillator and divider fitted at the corner), and count, correction, spur, power and ripple are from ten REF cycles of the whole transistor loop started at the settling run's final VCTRL with REF 200 ps further ahead of FB than in lock.

| Corner | Run | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | Correction (mV) | Spur (dBc) | Power (mW) | VREG ripple at 100 MHz (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | CI run of 92b794f | 4 | 1.826 | 35 | -23.17 | 2.0002 | 1.695 | -17.1 | +0.302 | -69.1 | 3.075 | 0.034 | 8.2 |
| ss | CI run of 92b794f | 0 | 1.791 | 38 | +13.20 | 1.9999 | 2.385 | -59.4 | +0.246 | -64.2 | 2.799 | 0.014 | 8.2 |
| ff | CI run of 92b794f | 11 | 1.806 | 34 | -3.50 | 1.9998 | 0.885 | -9.0 | +0.365 | -68.4 | 3.518 | 0.050 | 9.0 |

The settling run's lock time lies within 5% of the whole loop's at every corner (1.695 against 1.685 us at tt, 2.385 against 2.465 us at ss, 0.885 against 0.845 us at ff), and the static offsets agree within 2.3 ps. The start errors differ by 0.2 to 1.1 MHz because the settling run's oscillator is a fit of the ring's short runs. The ten-cycle run's spur window holds the correction of its 200 ps start error, which is why it reads 7 to 13 dB higher than the whole loop in lock.

## Earlier runs

The whole loop was first run on the ring and regulator of the afternoon of 2026-12-20, shortened to 1.6 to 3.5 us after release (commits 6e18a96, f201c52 and 77e942a): it locked at 1.595, 2.615 and 0.875 us at tt, ss and ff with spurs of -73.5 to -83.2 dBc. Those runs came before the regulator's constant-gm bias and the divider's new ratio latches.
