# VIGLO

VIGLO is a fractional-N clock generator IP for the per-tile clocks of a many-tile accelerator on
SKY130. It multiplies a shared 100 MHz reference to any frequency from 0.7 to 1.0 GHz, in steps of
about 95 Hz, and must stay locked from -40 to 125 C on 1.8 V +/-5%. The loop is a type-II
charge-pump PLL. A three-stage inverter ring with a 4-bit capacitor bank is supplied by a regulator
whose reference is the loop filter voltage, and a 20-bit MASH 1-1-1 sets the fractional ratio. The
pump's unit current is a ladder voltage across a res_high_po resistor of the filter resistor's
width, and a 7-bit pump code set from the measured oscillator gain holds the loop bandwidth.

```
          +-----+  UP/DN  +----+  VCTRL  +-----+  VREG  +-----------+   CLK
 REF ---->| pfd |-------->| cp |----+--->| reg |------->| vco       |---> tile (200 fF)
     +--->|     |         +----+    |    +-----+        | ring+bank |
     |    +-----+           ^ I[6:0]|                   | +buffer   |
     |                      |      lf (R, C1, C2)       +-----------+
     |                      |       |                     ^ B[3:0]  | DIVCK
     |  FB  +-----+ P[3:0] +----------------------+        |         |
     +------| div |<-------| logic: MASH, ratio,  |--------+         |
            |4..15|        | sequencer, lock,     |                  |
            +-----+        | registers (REF)      |                  |
               ^           +----------------------+                  |
               +-----------------------------------------------------+
```

## Results

Figures from the CI run of commit a3a8fca (`bash .ci/run` on a clean clone, which ran
`signoff run signoff/viglo.toml`), at the typical corner (tt, 1.8 V, 27 C) unless a column says
otherwise. Every analog figure comes from the schematic; nothing is extracted yet. The verdict of
that run was SIGNOFF OPEN: every failing row is on the pending list.

| Figure | Limit | tt | Other corners | Source | Status |
|---|---|---|---|---|---|
| Lock time, closed loop on transistors (loop.lock_us) | at most 5 us | 3.59 us | ff 2.44 us, ss no lock within the 4.5 us run | schematic | met at tt (lock_typical), open at ss |
| Reference spur, integer mode at 900 MHz (loop.spur_dbc) | at most -32 dBc | -74.1 dBc | ff -68.2 dBc, ss not measured | schematic | open at ss |
| Supply power of the analog blocks in lock (loop.power_mw) | at most 25 mW | 2.64 mW | | schematic | met |
| Lowest output frequency (vco.f_low_ghz) | at most 0.70 GHz | 0.059 GHz | worst 0.107 GHz at ss | schematic | met |
| Highest output frequency (vco.f_high_ghz) | at least 1.00 GHz | 1.955 GHz | worst 1.589 GHz at ss | schematic | met |
| Least band overlap (vco.overlap_pct) | at least 3% | 1574% | worst 551% at ss, 1535% over 10 mismatch samples | schematic | met |
| Oscillator gain at the loop's band (loop.kv_ghz_per_v) | plan: 0.6 to 1.2 GHz/V | 4.04 GHz/V | ff 4.78 GHz/V | schematic | plan's bound missed, see doc/failures |
| Pump up/down mismatch over the window (cp.mismatch_pct) | at most 3% | 1.20%, worst of 10 mismatch samples | | schematic | met |
| Modulator RTL against the bit-true model (mash.mismatches) | 0 | 0 | | RTL in Icarus | met |
| Modulator spectrum against the model term, 1 to 40 MHz (mash.psd_error_db) | at most 2 dB | 0.69 dB | | bit-true model | met |

The loop bench chose band 0 and pump code 16 at tt by the sequencer's rule (band search at Vmid,
two-point Kv), and band 5 with code 13 at ff. The whole CI run took 41 minutes on 8 cores, most of
it the closed loop, which costs about 35 minutes of CPU per corner (doc/failures/loop-cpu-cost.md).
The lock transient is doc/plots/lock_transient.png and the tuning curves doc/plots/vco_tuning.png.

## Commands

The closed loop on transistors at 900 MHz, typical corner (prints lock time, spur and power, and
writes doc/plots/lock_transient.png):

    make loop

The tests, as CI runs them (unit tests, then the whole sign-off run, then the pending list):

    make check

`.ci/run` installs the Python packages (numpy, scipy, control, matplotlib, pytest from PyPI) and
calls `make check`.

## Tools

The project needs the sign-off command `signoff`, which judges every bench and row of the
specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
prints. The machine also provides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and the
sky130A kit under $PDK_ROOT.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one analog block a file (pfd, cp, lf, reg, vco, div), and pll.spice, which wires them |
| rtl/ | modulator, ratio register and the co-simulation wrapper (SystemVerilog) |
| benches/ | sign-off benches (loop, vco, cp, mash), design benches (pfd, div, reg) and the loop closed on behavioural blocks |
| viglo/ | bench helpers, measurements (lock time, spur, power, jitter), the modulator's bit-true model and the sequencer's calibration rule |
| tests/ | unit tests and RTL testbenches |
| signoff/ | sign-off configuration, the specification's limits, and the pending list |
| doc/ | design review table, design failures, plots |
