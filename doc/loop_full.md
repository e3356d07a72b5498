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

Every block is a transistor schematic with its estimated wire loads (pfd, cp, lf, reg, vmon, vco with its buffer into 200 fF, div). The modulator and ratio register run in Icarus through d_cosim, and the logic's outputs reach the loop through kit buffers. The first REF offset after release is measured in the run and must lie within 50 ps of 2 ns. The lock time follows the architecture's definition (the architecture, Verification, Lock time), from the same measure as the loop bench. The whole loop cost 0.7 to 0.9 CPU seconds per simulated nanosecond in these runs, so a full run of 5.7 us is 70 to 85 CPU minutes.

## Results

| Corner | Run | After release | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | CLK edges a REF cycle | Spur (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6e18a96, 2026-12-20 | 2.5 us | 4 | 1.853 | 35 | +9.28 | 1.9961 | 1.595 | -18.1 | 9 | -76.9 | 2.83 | 36 |
| ss | f201c52, 2026-12-20 | 3.5 us | 0 | 1.794 | 38 | +24.62 | 1.9852 | 2.615 | -61.5 | 9 | -83.2 | 2.37 | 42 |
| ff | 77e942a, 2026-12-20 | 1.6 us | 12 | 1.722 | 35 | -0.65 | 1.9688 | 0.875 | -12.5 | 9 | -73.5 | 3.54 | 24 |

The run column names the commit that was checked out when the run started, and the date. Every block netlist that signoff used equals that commit's, except in the ss whole-loop run, whose window monitor was the one committed next (eb773d3, preset switches in wells tied to their taps). The whole-loop runs were shortened with AFTER_US to fit the afternoon, and each still ends on a stretch of at least 50 in-band REF cycles with the drift bound met. Spur and power are over the last 8 REF cycles of each run, buffer and 200 fF included.

## The two-run bench at the same time

For comparison, the loop bench (`signoff sim signoff/viglo.toml loop --corner C`) on the schematics of the same afternoon. The lock time is from the settling run (pll_core on transistors, oscillator and divider fitted at the corner), and count, correction, spur, power and ripple are from ten REF cycles of the whole transistor loop started at the settling run's final VCTRL with REF 200 ps further ahead of FB than in lock.

| Corner | Run | Band | Kv (GHz/V) | Code | Start error (MHz) | First offset (ns) | Lock (us) | Static offset (ps) | Correction (mV) | Spur (dBc) | Power (mW) | VREG ripple at 100 MHz (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | fa631dd, 2026-12-20 | 4 | 1.835 | 35 | +0.79 | 1.9734 | 1.325 | -17.2 | +0.300 | -71.3 | 2.85 | 0.033 | 10.6 |
| ss | 522075e, 2026-12-20 | 0 | 1.817 | 37 | +35.67 | 1.9966 | 2.795 | -49.6 | +0.240 | -65.0 | 2.35 | 0.015 | 11.7 |
| ff | 39cd125, 2026-12-20 | 12 | 1.722 | 35 | -0.73 | 1.9948 | 0.945 | -8.8 | +0.382 | -71.4 | 3.55 | 0.049 | 13.2 |

The tt row of the bench came after a change to the ring (wire loads on the buffer's dummy nodes), so its start error differs from the whole-loop tt run by 8.5 MHz, and the two lock times (1.595 and 1.325 us) are not a like-for-like comparison. Its first offset of 1.9734 ns, and the 1.9688 ns of the whole-loop ff run, came before the placement correction for the preset switch's charge at release; the bench's ss and ff rows came before the window monitor's new switches. The ten-cycle run's spur window holds the correction of its 200 ps start error, which is why it reads higher than the whole loop in lock.
