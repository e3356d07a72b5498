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

RESULTS_TABLE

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
