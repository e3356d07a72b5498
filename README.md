# VIGLO

VIGLO is a fractional-N clock generator IP for the per-tile clocks of a many-tile accelerator on
SKY130. It multiplies a shared 100 MHz reference to any frequency from 0.7 to 1.0 GHz, in steps of
about 95 Hz, and must stay locked from -40 to 125 C on 1.8 V +/-5%. The loop is a type-II
charge-pump PLL. A three-stage ring of low-threshold devices with a 4-bit capacitor bank is
supplied by a regulator whose reference is the loop filter voltage, and a 20-bit MASH 1-1-1 sets
the fractional ratio. The pump's unit current is a ladder voltage across a res_high_po resistor of
the filter resistor's width, and a 7-bit pump code set from the measured oscillator gain holds the
loop bandwidth at 2.4 to 2.6 MHz over bands, ratios and corners. The oscillator's buffer runs on a rail of
its own (VBUF) from a regulator sized for it, so supply ripple on VDD moves its delay little, and a
glitch-free gate in the oscillator, cleared from power-up, holds the tile's clock low until the
loop has locked.

```
          +-----+  UP/DN  +----+  VCTRL  +-----+  VREG  +-----------+   CLK (gated)
 REF ---->| pfd |-------->| cp |----+--->| reg |------->| vco       |---> tile (200 fF)
     +--->|     |  PHOK   +----+    |    +-----+        | ring+bank |
     |    +-----+           ^ I[6:0]+--> lf (R, C1, C2) | +buffer   |
     |                      |       +--> vmon ---+      | +gate     |
     |                      |          WHI/WLO   |      +-----------+
     |                      |                    |   VBUF ^   ^   | DIVCK
     |                      |  +---------------+ |        |   |   |
     |                      |  |    bufreg     |-|--------+   |   |
     |                      |  +---------------+ |            |   |
     |  FB  +-----+ P[3:0] +----------------------+ B, CKEN   |   |
     +------| div |<-------| logic: MASH, ratio,  |-----------+   |
            |4..15|        | sequencer, lock,     |               |
            +-----+        | registers (REF)      |               |
               ^           +----------------------+               |
               +--------------------------------------------------+
```

The control window is 0.50 to 0.78 of VDD on VCTRL, watched by the window monitor (vmon), whose
ladder also presets VCTRL to Vmid or to the two taps at which the sequencer counts the oscillator
gain. The register map is in doc/integration/register_map.md, and the start-up sequence and the
mode changes are in doc/integration/sequences.md.

## Results

Figures from the CI run of commit 434b890 (`bash .ci/run` on a clean clone with an empty HOME and
a read-only copy of the shared documents beside it, which drew the oscillator, ran the unit tests,
`signoff run signoff/viglo.toml` and `signoff run signoff/vco.toml`) at the three sign-off
corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low), and at -40 and 125 C on 1.71 and 1.89 V at each process where a row asks for it.
The oscillator (ring, band bank, buffer, clock gate, dummy loads and the 10 pF of VREG decoupling
beside the ring) is simulated from its extracted layout, capacitance only, in every bench that
lists it; every other block, the buffer rail's regulator and its reference (bref) among them, is
its schematic. The loop's lock time comes from the loop bench's settling run (pfd, cp, lf, reg and
vmon on transistors, oscillator and divider fitted at the corner from short runs of the extracted
oscillator); the CLK count and the correction's sign from ten REF cycles of the whole transistor
loop started 200 ps off in phase; spur and power from a whole-loop transistor run started at the
settling run's steady state, with CKEN high so the clock gate is open. The logic's rows come from
the stock OpenROAD flow on sky130hd (flow bench), timed on the routed layout's extracted
parasitics at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate. The
verdicts were SIGNOFF OPEN for the whole IP (spec 31 of 31, goals 1 of 2, planted faults 3 of 3;
the goal logic_power_mw is missed and on the pending list) and SIGNOFF PASS for the drawn
oscillator. The whole run took 31 minutes (1882 s, exit 0) on this 8-core machine: the sign-off
rows 1515 s, the planted faults 270 s, the unit tests (488) 46 s. The CI run of e39085c, whose
code differs only in the logic bench's step_lead_fast delays, gave the same figures but that case's
lead margin (8.387 ns) in 1727 s.

| Figure (bench.figure) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lock time (loop.lock_us) | at most 5 us | 1.095 us | 2.315 us | 0.935 us | extracted oscillator, settling run | met (lock_typical, lock_corners) |
| Reference spur, integer mode at 900 MHz (loop.spur_dbc), last 32 REF cycles | at most -32 dBc | -75.36 dBc | -75.20 dBc | -69.73 dBc | extracted oscillator, steady-state transistor run of 48 REF cycles | met |
| Same run, last 16 REF cycles, and the spur that the VREG ripple at 100 MHz predicts | | -76.78 / -76.74 dBc | -76.04 / -76.26 dBc | -71.92 / -71.25 dBc | extracted oscillator, same run | printed; the two windows agree within 3 dB at every corner |
| Supply power in lock, buffer, VBUF rail, gate and 200 fF included (loop.power_mw) | at most 25 mW | 7.012 mW | 6.084 mW | 8.475 mW | extracted oscillator, steady-state transistor run | met (judged at tt) |
| CLK edges a REF cycle, correction sign, first REF-to-FB offset | 9, right sign, 2 ns +/- 50 ps | 9, right, 2.000 ns | 9, right, 1.999 ns | 9, right, 2.001 ns | extracted oscillator, both runs | checked by the bench |
| Band, Kv, pump code at 900 MHz | | 4, 1.94 GHz/V, 33 | 1, 1.93 GHz/V, 35 | 10, 1.83 GHz/V, 33 | extracted, short oscillator runs | printed |
| Lowest output frequency (vco.f_low_ghz) | at most 0.70 GHz | 0.237 GHz | 0.176 GHz | 0.359 GHz | extracted | met |
| Highest output frequency (vco.f_high_ghz) | at least 1.00 GHz | 2.050 GHz | 1.543 GHz | 2.738 GHz | extracted | met |
| Least band overlap (vco.overlap_pct) | at least 3% | 172.5% | 154.5% | 168.1% | extracted | met; 170.6% worst of 10 mismatch samples at tt (bands at the window ends) |
| Drawn block alone, fastest band, VREG at the window's top (ring.f_high_ghz, signoff/vco.toml) | at least 1.00 GHz | 2.248 GHz | 1.672 GHz | 3.036 GHz | extracted, `signoff run signoff/vco.toml` in the same CI run | met (drawn_high_end) |
| Targets of 0.7 to 1.0 GHz refused by the sequencer's rule at -40 and 125 C on 1.71 and 1.89 V (vco_temp.targets_refused) | 0 | 0 | 0 | 0 | extracted | met (calibration_coverage); least margin 60.2 / 28.3 / 45.9 mV, 28.3 mV at ss, -40 C, 1.71 V |
| Headroom of the band chosen at 27 C, -40 and 125 C at 1.71 and 1.89 V (vco_temp.headroom_mv) | at least 100 mV | 111.9 mV | 101.5 mV | 121.4 mV | extracted | met (least of four cases a corner) |
| Supply jitter, 20 mV at 20 MHz, ss at 1.71 V, -40 / 125 C (vco_supply.tj_pp_ps) | at most 25 ps | | 11.21 ps / 11.03 ps | | extracted | met; ripple on VREG 0.19 / 0.20 mV and on VBUF 0.30 / 1.57 mV at the worse point |
| Clock gate, CKEN at 16 phases at 1.0 GHz: shortest CLK pulse (gate.min_pulse_fraction) | at least 0.4 of the period | 0.488 | 0.466 | 0.488 | extracted | met (gate_pulse) |
| Clock gate: CLK edges after CKEN falls, partial pulses, lost DIVCK edges, CLK held low, dropped pulses | at most 4, 0, 0, held, 0 | 3, 0, 0, held, 0 | 3, 0, 0, held, 0 | 3, 0, 0, held, 0 | extracted | met (gate_stop, gate_partial, gate_divck, gate_held, gate_dropped) |
| Pump up/down mismatch (cp.mismatch_pct) | at most 3% | 1.93%, worst of 10 samples | | | pump schematic, codes from the extracted oscillator | met |
| Closed-loop bandwidth, N = 7 to 10 at both ends of the accepted range (model.bw_mhz) | 2 to 3 MHz | 2.42 to 2.57 MHz | 2.42 to 2.57 MHz | 2.51 to 2.55 MHz | model, parameters from block runs (oscillator extracted) | met |
| Phase margin, same points (model.pm_deg) | at least 55 deg | 60.1 to 60.2 deg | 59.2 to 59.7 deg | 59.2 to 59.2 deg | model | met |
| 20 MHz step settling to 5 deg (model.settle_us) | at most 3 us | 1.77 us | 2.56 us | 1.10 us | model | met |
| Random jitter, 901.25 MHz fractional (model.rj_frac_ps) | at most 30 ps | 10.1 ps | 9.1 ps | 12.0 ps | model estimate | met |
| Random jitter, 900 MHz integer (model.rj_int_ps) | at most 8 ps, stretch | 4.5 ps | 5.7 ps | 3.6 ps | model estimate | met (stretch) |
| Model against transistors, 880 to 900 MHz step (agreement.step_error_pct) | at most 20% | 8.4% | 9.1% | 7.6% | model and settling run | met |
| Modulator RTL against the bit-true model (mash.mismatches) | 0 | 0 | | | RTL in Icarus | met |
| Modulator spectrum against the model term (mash.psd_error_db) | at most 2 dB | 0.69 dB | | | bit-true model | met |
| Logic bench: failed checks, cases, unknown outputs after reset (logic) | 0, at least 7, 0 | 0, 26, 0 | | | RTL in Icarus around a behavioural loop | met |
| Routing and antenna violations of the routed logic (flow.violations) | 0 | 0 | | | stock flow, routed layout | met |
| Setup slack, slow and fast corners, 5% derate (flow.setup_slack_ns) | at least 0 ns | 0.316 ns (slow 0.316, fast 1.787) | | | stock flow, routed layout, extracted parasitics | met |
| Hold slack, same corners (flow.hold_slack_ns) | at least 0 ns | 0.149 ns (slow 0.369, fast 0.149) | | | stock flow, routed layout, extracted parasitics | met |
| Logic power, the worse of fractional lock at 701.25 MHz and integer lock at 900 MHz (flow.power_mw) | stretch, no limit | 2.93 mW: clock tree 1.10, sequential 1.28, combinational 0.55 | | | routed netlist at the typical corner, activity dumps of the routed netlist beside the RTL in the logic bench | printed; integer 1.64 mW; 11.78 mW at a default activity of 0.1; 7,223 cells, 52,029 um2 at 58% utilisation |
| Logic power goal of this project (goal logic_power_mw) | at most 1.5 mW | 2.93 mW | | | as above | missed, on the pending list after three attempts (doc/attempts/logic_power.md) |
| Total power, analog in lock and logic (goal power_total_mw) | at most 25 mW | 9.94 mW | | | loop.power_mw at tt plus flow.power_mw | met |

The analog power rose from 4.12 mW (CI run of 1125d6e) to 7.01 mW at tt: about 1.8 mW is the
buffer rail's 1 mA load, which its regulator needs in order to reject supply ripple (doc/failures/vbuf-light-load.md),
and the rest the rail's second regulator, the gate and the divider's input buffer.
The calibration table of every condition and crossing (band, code and predicted VCTRL for each
target) and the clock gate at the crossings are in doc/crossings.md.

## Integration package

For the chip team that places the macro: the datasheet (doc/datasheet.md: pins, operating
conditions, every row of the specification at each corner with its source and run, the plots),
and in doc/integration/ the register map (checked against the RTL by tests/test_register_map.py),
the start-up and mode-change sequences with their cycle counts and times, and the operating space
(band, Kv, pump code and predicted VCTRL for 0.7 to 1.0 GHz at every corner, temperature and
supply of the vco_temp bench, generated by `make operating-space` from a run's logs). The
phase-domain model imports as `from viglo import model`: `model.operating_point(corner,
output_hz)` gives bandwidth, phase margin, settling, jitter and phase noise by source at tt, ss or
ff, from viglo/model_parameters.py, which `make parameters` generates from the model bench's logs
(tests/test_model_module.py reproduces the model rows). The logic goes through the stock OpenROAD
flow on sky130hd from flow/config.mk and flow/viglo_top.sdc (`make flow`; `make flow-plot` renews
doc/plots/logic_layout.png); the flow's own `make lvs` fails as installed on sky130hd and is not
used.

The model module's parameters (viglo/model_parameters.py) are those fitted from the model bench on
the working tree after commit d3ac1d4, the ring and buffer before the VBUF rail; the model bench
of the CI run above gave bandwidth, margin, settling and jitter within 0.02 MHz, 0.02 deg, 0.001 us
and 0.02 ps of them, and the parameter file was not regenerated.

The drawn oscillator (layout/vco.tcl, `make layout`, plot doc/plots/vco_layout.png) has 22,593 um2
and 1,031 fF of extracted wiring, and LVS matched 100 devices and 11 ports (`signoff run
signoff/vco.toml` in the same CI run). Its configuration passed the kit's KLayout deck and
Magic's full rules with no error, LVS against circuits/vco.spice, and the planted layout fault (a
missing cut from the ring's nmos drains to the node) failed LVS. The ring is three inverters in
three identical columns, each with its node's fifteen bank units in an interleaved order (bits 3
2 3 1 3 2 3 0 3 2 3 1 3 2 3 from the bottom), its switch and hold rows, its coupling capacitor and
the first buffer stage or its dummy beside the node, under one substrate guard ring; the three ring
buses are of equal length. The buffer's second and restore stages, the divider tap and the clock
gate sit in a block of their own on VBUF wells at the upper left, with the final taper on VDD
under it. The buffer's restoring stages run on VBUF (0.77 of VDD), every device there is
low-threshold, and the divider takes DIVCK through two inverters of its own on VDD.

The whole transistor loop from release to lock on the extracted oscillator (`make loop-full
CORNER=ss`, outside CI, on the code of 413f7fc) locked at 2.385 us, 2.9% after the settling run,
with 9 CLK edges a REF cycle; it is recorded in doc/loop_full.md with the runs on earlier cells.
The crossings of the corners (slow and cold, fast and hot at low supply, passives against the
process) are in doc/crossings.md.

Plots (doc/plots, with their generators in doc/plots/README.md): tuning curves of the extracted
oscillator at tt (vco_tuning.png), the layout of the drawn
oscillator (vco_layout.png, the present cell), the lock transient of the settling run at tt
(lock_transient.png) and phase noise by source at tt (phase_noise.png, model estimate).

Release runs on the code of e39085c (the product code of 434b890; its logic bench then ran
step_lead_fast at 0.97 ns from REF instead of 0.94 ns): `signoff run signoff/vco.toml --release` ended SIGNOFF PASS
(6 passed); `signoff run signoff/viglo.toml --release` ended "SIGNOFF FAIL viglo (not signed
off): 3 passed; failed: goals": spec 31 of 31 (1615 s), planted faults 3 of 3, goals 1 of 2. A
release allows nothing open, and the one failed item is the goal logic_power_mw of this project
(2.93 mW against 1.5 mW). The whole IP is therefore not signed off.

What stays open is listed in signoff/pending, which CI prints: the logic's power in lock, 2.93 mW
in fractional lock against the goal of 1.5 mW after three recorded attempts
(doc/attempts/logic_power.md), and the specification's later work, the pump-side DAC that
cancels the MASH quantization error (qnc_dac, not built; listed after the CI run above, whose
printed list lacks it). Two of the plan's
regulator targets stay missed under the heavier drawn ring (doc/failures/reg-heavier-ring.md):
the drop-out (458, 492 and 518 mV at tt, ff and ff_passives_high against 450 mV) and the
bandwidth at ff_passives_high (44.7 MHz against 50 to 75 MHz), reg bench on the present cell in
doc/crossings.md.

## Commands

The loop bench at 900 MHz, typical corner (installs the Python packages it needs, prints lock
time, spur and power, and writes doc/plots/lock_transient.png):

    make loop

The tests, as CI runs them (unit tests, then the whole sign-off run, then the pending list):

    make check

`.ci/run` installs the Python packages (numpy, scipy, control, matplotlib, pytest from PyPI), checks
for the tools and the kit, and calls `make check`, which draws the oscillator (`make layout`), runs
the unit tests, then `signoff run signoff/viglo.toml` and `signoff run signoff/vco.toml`. Other
targets: `make vco`, `make model` and the other bench names run one bench at tt; `make loop-full
CORNER=ss` runs the whole transistor loop at a corner (about 105 CPU minutes at full length on the
extracted oscillator; `AFTER_US=2.7` shortens it); `make layout` writes build/layout/vco.gds and
`make layout-plot` renders it; `make plots` and `make phase-noise` renew the plots; `make flow`
runs the logic through the stock flow and `make flow-plot` renders its layout; `make parameters`
and `make operating-space` regenerate the model's parameter file and the operating-space table
from a sign-off run's logs. `signoff sim signoff/viglo.toml vco_supply_split --corner ss --at temp=-40`
splits the supply jitter by path (the ring's regulator, its enable, the buffer rail, the vco cell's VDD, the band bits) and prints the VBUF ripple.

## Tools

The project needs the sign-off command `signoff`, which judges every bench and row of the
specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
prints. The machine also provides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic (which
draws the oscillator from the kit's device generators and extracts it), Netgen and KLayout (which
signoff uses for LVS and DRC, and which renders the layout plots), OpenROAD, Yosys and the stock
OpenROAD flow scripts under $FLOW_HOME (which take the logic to a routed layout and time it), and
the sky130A kit under $PDK_ROOT.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one analog block a file (pfd, cp, lf, reg, bref, vco, div, vmon), and pll.spice, which wires them as pll_core (pfd, cp, lf, reg, vmon) and pll (with the buffer rail's bref and second reg, vco and div) |
| layout/ | the Magic script that draws the oscillator cell (ring, band bank, buffer, dummy loads, VREG decoupling) |
| rtl/ | modulator, ratio register, sequencer, lock detector, registers, the top module viglo_top, and the co-simulation wrappers (SystemVerilog) |
| benches/ | sign-off benches (vco, vco_temp, vco_supply, gate, cp, model and agreement, loop, logic, mash, flow), the model parameters generator, design benches (pfd, div, reg, vmon, vco_plot, vco_supply_split), the loop closed on behavioural blocks, and the crossings configuration |
| viglo/ | bench helpers, short oscillator runs and the sequencer's rule, the settling run, measurements (lock time, CLK count, spur, power, time interval error, jitter), the modulator's bit-true model, the phase-domain model and its generated parameter file (model_parameters.py) |
| tests/ | unit tests, RTL testbenches (the logic bench among them) and the planted faults |
| signoff/ | sign-off configurations (viglo.toml for the whole IP, vco.toml for the drawn oscillator), the specification's limits, and the pending list |
| flow/ | the stock OpenROAD flow's design configuration and the logic's timing constraints |
| doc/ | datasheet, integration package (register map, sequences, operating space), design review table, crossings and calibration tables, whole-loop records, design failures, attempts at rows still missed, plots |
