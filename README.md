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

Figures from the CI run of commit 49440a5 (`bash .ci/run` on a clean clone with an empty HOME and
a read-only copy of the shared documents beside it, which drew the oscillator, ran the unit tests,
`signoff run signoff/viglo.toml` and `signoff run signoff/vco.toml`) at the three sign-off
corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low), and at -40 and 125 C on 1.71 and 1.89 V at each process where a row asks for it.
The oscillator (ring, band bank, buffer, clock gate with its clear, dummy loads and the 10 pF of
VREG decoupling beside the ring) is simulated from its extracted layout, capacitance only, in every
bench that lists it; every other block, the buffer rail's regulator (bufreg) among them, is its
schematic. The loop's lock time comes from the loop bench's settling run; the CLK count and the
correction's sign from ten REF cycles of the whole transistor loop; spur and power from a
whole-loop transistor run started at the settling run's steady state, with CKEN high. The logic's
rows come from the stock OpenROAD flow on sky130hd. The verdicts were SIGNOFF OPEN for the whole IP
(spec 36 of 36, goals 1 of 2, planted faults 3 of 3; the goal logic_power_mw is missed and on the
pending list) and SIGNOFF PASS for the drawn oscillator. The whole run took 45.1 minutes (2705 s,
exit 0) on this 8-core machine: the sign-off rows 2238 s, the planted faults 361 s, the unit tests
(532) 38 s. The CI runs of commits edd480a, 0606f56 and a50765e (the same circuits, later
documents, model parameters and test cases, and from 0606f56 the flow on two threads instead of
four), on clean clones in the same way, gave every figure of the table below again to the last
digit printed and the same verdicts. That of a50765e took 41.4 minutes (exit 0). Then the CI
run of commit a89d289, ran the lock detector whose count windows open after the first LOCKED of a
release, the logic bench's case integer_1000_ss_cold with its row logic_first_lock, and the gate
bench with 60 minutes allowed. It gave the same least and greatest value of every analog row
and the same loop and gate figures at each corner, the logic and flow figures of the table below,
and the verdicts SIGNOFF OPEN for the whole IP (spec 37 of 37, goals 1 of 2 with logic_power_mw
missed and pending, planted faults 3 of 3) and SIGNOFF PASS for the drawn oscillator. It took
89.9 minutes (exit 0): the sign-off rows 4690 s, the planted faults 553 s, the unit tests (532)
67 s, and the flow bench 67.0 CPU minutes in 36.2 minutes. Its host was about twice as slow as
that of a50765e, and an earlier run on it, of commit 6f6bbea, stopped the gate bench at its
default 30 minutes at tt and ff (doc/failures/gate-bench-time-out.md). The CI run of commit
a7e7246 (the same circuits, benches and limits, later documents) gave every figure of the
table below again to the last digit printed and the same verdicts, in 102.9 minutes (exit 0):
the sign-off rows 5236 s, the planted faults 777 s, the unit tests (532) 54 s, and the flow
bench 79.2 CPU minutes in 42.3 minutes. The CI run of d0fe716 (6656 s) gave no
figure from the flow bench and ended SIGNOFF FAIL (doc/failures/flow-bench-time-out.md). The last,
the CI run of commit 57f41df (the flow on four threads, the loop bench's ten-cycle and steady-state
runs side by side, the same circuits and limits), gave every figure of the table below again to
the last digit printed and the same verdicts, in 90.3 minutes (exit 0): the sign-off rows 4501 s,
the planted faults 738 s, the unit tests (532) 54 s, the flow bench 85.0 CPU minutes in 28.2
minutes, and the loop bench 34 to 35 minutes a corner.

| Figure (bench.figure) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lock time (loop.lock_us) | at most 5 us | 1.065 us | 2.295 us | 0.935 us | extracted oscillator, settling run | met (lock_typical, lock_corners) |
| Reference spur, integer mode at 900 MHz (loop.spur_dbc), last 32 REF cycles | at most -32 dBc | -75.58 dBc | -72.67 dBc | -69.81 dBc | extracted oscillator, steady-state transistor run | met |
| Same run, last 16 REF cycles, and the spur that the VREG ripple predicts | | -76.96 / -76.88 dBc | -73.68 / -73.69 dBc | -72.05 / -71.40 dBc | extracted oscillator, same run | printed |
| Supply power in lock, buffer, VBUF rail, gate and 200 fF included (loop.power_mw) | at most 25 mW | 4.672 mW | 4.050 mW | 5.657 mW | extracted oscillator, steady-state transistor run | met (judged at tt); 7.012 mW at tt before the rail's own regulator |
| Power split by block (loop.power_*_mw, supply taps in the pll) | | reg and ring 2.459, bufreg and buffer 0.778, taper and CLK load 0.909, div 0.257, cp 0.150, pfd 0.092, vmon 0.026 mW | reg and ring 2.069, bufreg and buffer 0.684, taper 0.831, div 0.241 mW | reg and ring 3.143, bufreg and buffer 0.908, taper 0.994, div 0.278 mW | same run | printed |
| CLK edges a REF cycle, correction sign | 9, right sign | 9, right | 9, right | 9, right | extracted oscillator, both runs | checked by the bench; the ten cycles started 200.0 / 199.9 / 199.0 ps off in phase against the asked 200 ps |
| Lowest output frequency (vco.f_low_ghz) | at most 0.70 GHz | 0.237 GHz | 0.175 GHz | 0.359 GHz | extracted | met |
| Highest output frequency (vco.f_high_ghz) | at least 1.00 GHz | 2.048 GHz | 1.540 GHz | 2.738 GHz | extracted | met |
| Least band overlap (vco.overlap_pct) | at least 3% | 172.5% | 154.4% | 168.1% | extracted | met; 170.5% worst of 10 mismatch samples at tt |
| Drawn block alone, fastest band, VREG at the window's top (ring.f_high_ghz, signoff/vco.toml) | at least 1.00 GHz | 2.248 GHz | 1.672 GHz | 3.036 GHz | extracted | met (drawn_high_end) |
| Targets refused by the sequencer's rule at -40 and 125 C on 1.71 and 1.89 V (vco_temp.targets_refused) | 0 | 0 | 0 | 0 | extracted | met; least margin 60.4 / 28.0 / 45.9 mV (28.0 mV at ss, -40 C, 1.71 V, on the pending list against the earlier 28.3 mV after three recorded attempts) |
| Headroom of the band chosen at 27 C (vco_temp.headroom_mv) | at least 100 mV | 111.8 mV | 101.5 mV | 121.4 mV | extracted | met |
| Supply jitter, 20 mV amplitude at 20 MHz on VDD, ss at 1.71 V, -40 / 125 C (vco_supply.tj_pp_ps): regulators and oscillator alone, VCTRL from an ideal source through 1 kohm and 5.4 pF | at most 25 ps | | 12.28 ps / 8.58 ps | | extracted | met; VBUF ripple 0.205 / 0.286 mV at the worse point; leaves out the ripple that the window monitor and the pump couple into VCTRL in the whole IP |
| Buffer rail's own current beyond its load (bufreg.own_current_ma) | at most 0.1 mA | 0.072 mA | 0.058 mA | 0.088 mA | schematic | met (bufreg_current) |
| VBUF ripple from 20 mV at 20 MHz, 0.1 and 0.3 mA (bufreg.ripple_20mhz_mv) | at most 0.4 mV | 0.262 mV | 0.317 mV | 0.217 mV | schematic | met (bufreg_ripple); 0.55 mV at ss with 0.5 mA (scratch copy of the bench, schematic), on the pending list |
| VBUF 3 us after EN, and its dip under a 0.2 mA step (bufreg.start_error_mv, step_dip_mv) | at most 10 mV, 20 mV | 2.74, 12.98 mV | 3.56, 17.83 mV | 2.14, 10.02 mV | schematic | met (bufreg_start, bufreg_step) |
| Clock gate, CKEN at 16 phases at 1.0 GHz and at the fastest lock: shortest CLK pulse (gate.min_pulse_fraction) | at least 0.4 of the period | 0.486 | 0.4005 | 0.497 | extracted | met (gate_pulse); the fast case at ss has no margin |
| Clock gate: CLK edges after CKEN falls, partial pulses, lost DIVCK edges, CLK held low, dropped pulses | at most 4, 0, 0, held, 0 | 3, 0, 0, held, 0 | 4, 0, 0, held, 0 | 3, 0, 0, held, 0 | extracted | met |
| Clock gate from both rails off, REGEN raised with CKEN low (gate.startup_pulses) | 0 | 0 | 0 | 0 | extracted | met (gate_startup); GATEEN peaks at 7 mV |
| Whole CLK pulses in band 0 up to (gate.whole_pulse_ghz), and the taper's static current at 125 C, 1.89 V (gate.taper_static_ua) | printed | 2.33 GHz, 0.61 uA | 1.54 GHz, 0.30 uA | 3.16 GHz, 1.29 uA | extracted | printed; the taper drew 51 to 76 uA before |
| Pump up/down mismatch (cp.mismatch_pct) | at most 3% | 1.93%, worst of 10 samples | | | pump schematic, codes from the extracted oscillator | met |
| Closed-loop bandwidth (model.bw_mhz) | 2 to 3 MHz | 2.42 to 2.57 MHz | 2.42 to 2.57 MHz | 2.50 to 2.55 MHz | model, parameters from block runs | met |
| Phase margin (model.pm_deg) | at least 55 deg | 60.1 to 60.2 deg | 59.2 to 59.7 deg | 59.2 deg | model | met |
| 20 MHz step settling to 5 deg (model.settle_us) | at most 3 us | 1.77 us | 2.56 us | 1.10 us | model | met |
| Random jitter, 901.25 MHz fractional (model.rj_frac_ps) | at most 30 ps | 10.1 ps | 9.1 ps | 12.0 ps | model estimate | met |
| Random jitter, 900 MHz integer (model.rj_int_ps) | at most 8 ps, stretch | 4.5 ps | 5.7 ps | 3.6 ps | model estimate | met (stretch) |
| Model against transistors, 880 to 900 MHz step (agreement.step_error_pct) | at most 20% | 8.3% | 9.1% | 7.5% | model and settling run | met |
| Modulator RTL against the bit-true model, and its spectrum (mash) | 0, at most 2 dB | 0, 0.69 dB | | | RTL in Icarus, bit-true model | met |
| Logic bench: failed checks, cases, unknown outputs after reset (logic) | 0, at least 7, 0 | 0, 27, 0 | | | RTL in Icarus around a behavioural loop, CI run of 57f41df | met |
| Cold start at 1.0 GHz integer on the ss, -40 C ring, whose pull-in loses 5 FB edges: failed checks (logic.first_lock_failures) | 0 | 0 | | | RTL in Icarus around a behavioural loop, CI run of 57f41df | met (logic_first_lock); LOCKED held 2000 cycles, LOCK_LOST and COUNT_ERROR clear |
| Routing violations, setup and hold slack of the routed logic (flow) | 0, at least 0 ns | 0, 0.226 ns, 0.123 ns | | | stock flow, routed layout, extracted parasitics, CI run of 57f41df | met |
| Logic power in lock (flow.power_mw), and the goal logic_power_mw | at most 1.5 mW (goal) | 2.86 mW | | | routed netlist, activity dumps, CI run of 57f41df | missed, on the pending list after three attempts (doc/attempts/logic_power.md) |
| Total power, analog in lock and logic (goal power_total_mw) | at most 25 mW | 7.53 mW | | | loop.power_mw at tt plus flow.power_mw, CI run of 57f41df | met |

`make loop` from a clone in a folder with capital letters (/tmp/VIGLO_Run3/VIGLO, empty HOME, commit
c41c2ce) exited 0 with the lock time, spur and power of the CI run of 49440a5 at tt (1.0649 us,
-75.58 dBc, 4.672 mW, 9 CLK edges a REF cycle), the logic image passed to d_cosim by its name in
the run folder. The calibration table of every condition and crossing and the crossings of the
buffer rail, the gate, the divider and the supply jitter are in doc/crossings.md.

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

The model module's parameters (viglo/model_parameters.py) were regenerated by `make parameters`
from the model bench's logs of the CI run above, with the ring, the buffer on VBUF, the gate's
clear and the regulators' discharge while disabled; tests/test_model_module.py reproduces that run's model rows from the file.

The drawn oscillator (layout/vco.tcl, `make layout`, plot doc/plots/vco_layout.png) has 25,359 um2
and 1,107 fF of extracted wiring, and LVS matched 114 devices and 12 ports (`signoff run
signoff/vco.toml` in the same CI run). Its configuration passed the kit's KLayout deck and
Magic's full rules with no error, LVS against circuits/vco.spice, and the planted layout fault (a
missing cut from the ring's nmos drains to the node) failed LVS. The ring is three inverters in
three identical columns, each with its node's fifteen bank units in an interleaved order (bits 3
2 3 1 3 2 3 0 3 2 3 1 3 2 3 from the bottom), its switch and hold rows, its coupling capacitor and
the first buffer stage or its dummy beside the node, under one substrate guard ring; the three ring
buses are of equal length. The buffer's second and restore stages, the divider tap and the clock
gate sit in a block of their own on VBUF wells at the upper left, with the final taper on VDD
under it. The buffer's restoring stages run on VBUF (0.80 of VDD), every device there is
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

Release runs were last made on the code of e39085c (`signoff run signoff/viglo.toml --release`
ended SIGNOFF FAIL on the goal logic_power_mw alone); they were not repeated on this code. The
whole IP is not signed off.

What stays open is listed in signoff/pending, which CI prints: the logic's power in lock (2.86 mW
against the goal of 1.5 mW after three recorded attempts), the specification's later work (the
pump-side DAC, not built), the design review's J1 and J3 (the logic's REF watchdog and slip
check), VBUF's ripple under the buffer's in-lock load (0.55 mV at ss with 0.5 mA; 225 pF met it
but took the gate's fast case at ss to five stop cycles), the calibration margin at ss,
-40 C, 1.71 V (28.0 mV against 28.3 mV after three recorded attempts, doc/attempts/calibration_margin.md),
and the flow bench's CPU time (32.0 CPU minutes on two threads in the CI run of a50765e, 67.0 and
79.2 on the slower hosts of a89d289 and a7e7246, and 85.0 on four threads in that of 57f41df,
against 30, after seven recorded attempts, doc/attempts/flow_cpu_time.md). On those hosts the loop
bench also took 30.5 to 38.0 CPU minutes a corner and vco_supply about 32 to 34 minutes at ss,
-40 C; the gate bench took 21 to 27 minutes a corner in the runs of a89d289, a7e7246 and 57f41df
and was stopped at 30 at tt and ff in that of 6f6bbea.
The gate meets its fast case at ss with no margin (doc/failures/vco-gate-fast-case-margin.md), and
every ring speed-up tried for the calibration margin lost it.
Two of the plan's regulator targets stay missed under the heavier drawn ring
(doc/failures/reg-heavier-ring.md): the drop-out at tt, ff and ff_passives_high, and the
bandwidth at ff_passives_high (regulator bench on commit 51446c1, doc/crossings.md).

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
| circuits/ | one analog block a file (pfd, cp, lf, reg, bufreg, vco, div, vmon), and pll.spice, which wires them as pll_core (pfd, cp, lf, reg, vmon) and pll (with the buffer rail's bufreg, vco and div), with a zero-volt supply tap for each block |
| layout/ | the Magic script that draws the oscillator cell (ring, band bank, buffer, dummy loads, VREG decoupling) |
| rtl/ | modulator, ratio register, sequencer, lock detector, registers, the top module viglo_top, and the co-simulation wrappers (SystemVerilog) |
| benches/ | sign-off benches (vco, vco_temp, vco_supply, gate, cp, model and agreement, loop, logic, mash, flow), the model parameters generator, design benches (pfd, div, reg, vmon, vco_plot, vco_supply_split), the loop closed on behavioural blocks, and the crossings configuration |
| viglo/ | bench helpers, short oscillator runs and the sequencer's rule, the settling run, measurements (lock time, CLK count, spur, power, time interval error, jitter), the modulator's bit-true model, the phase-domain model and its generated parameter file (model_parameters.py) |
| tests/ | unit tests, RTL testbenches (the logic bench among them) and the planted faults |
| signoff/ | sign-off configurations (viglo.toml for the whole IP, vco.toml for the drawn oscillator), the specification's limits, and the pending list |
| flow/ | the stock OpenROAD flow's design configuration and the logic's timing constraints |
| doc/ | datasheet, integration package (register map, sequences, operating space), design review table, crossings and calibration tables, whole-loop records, design failures, attempts at rows still missed, plots |
