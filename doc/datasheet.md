# VIGLO datasheet

VIGLO is a fractional-N clock generator for the per-tile clocks of a many-tile accelerator on SKY130. It multiplies a shared 100 MHz reference to any frequency from 0.7 to 1.0 GHz in steps of about 95 Hz (100 MHz / 2^20), and must stay locked from -40 to 125 C on 1.8 V +/-5%. The loop is a type-II charge-pump PLL. A three-stage ring of low-threshold devices with a 4-bit capacitor bank (16 bands, band 0 the fastest) is supplied by a regulator whose reference is the loop filter voltage VCTRL. A 20-bit MASH 1-1-1 sets the fractional ratio, with N from 7 to 10. A start-up sequencer searches the band, measures the oscillator gain at two preset taps and sets a 7-bit pump code, which holds the loop bandwidth at 2.42 to 2.56 MHz over bands, ratios and corners in the model. A window monitor flags VCTRL outside 0.50 to 0.78 VDD, and a lock detector drives LOCKED.

The macro is the analog top `pll` (circuits/pll.spice: pfd, cp, lf, reg, bufreg, vmon, vco, div) and the logic `viglo_top` (rtl/viglo_top.sv: MASH, ratio register, sequencer, lock detector, registers). Only the oscillator (ring, band bank, buffer, clock gate with its clear, dummy loads and 10 pF of VREG decoupling) is drawn, in a cell of 221.7 by 114.4 um (25,359 um2 by the sign-off's area figure). In the run below the cell had no DRC error, matched its schematic in LVS (114 devices, 12 ports) and gave 1,107 fF of extracted wiring capacitance. The other analog blocks are schematics simulated with junction areas and estimated wire loads. The logic goes through the stock OpenROAD flow on sky130hd (flow/config.mk, flow/viglo_top.sdc): 7,162 cells in 51,879 um2 of cell area at 57% utilisation (CI run of a89d289), routed with no DRC or antenna violation.

Every figure below is from the CI run of commit 49440a5 (`bash .ci/run` on a clean clone with an empty HOME: layout, unit tests, then `signoff run` on the whole IP and on the drawn oscillator) unless its row names another run. That run ended SIGNOFF OPEN for the whole IP, with every row met (spec 36 of 36) and the goal logic_power_mw of this project missed (2.93 mW against 1.5 mW, on the pending list), and SIGNOFF PASS for the drawn oscillator. The CI run of commit a89d289, with the lock detector's count windows opening after the first LOCKED of a release, gave the same least and greatest value of every analog row and the same loop and gate figures at each corner, and the logic and flow figures that name it below. It ended SIGNOFF OPEN (spec 37 of 37, the goal logic_power_mw missed at 2.86 mW) and SIGNOFF PASS for the drawn oscillator.

## Pins

Pins that the chip connects:

| Pin | Block port | Direction | Width | Function |
|---|---|---|---|---|
| REF | pll REF, viglo_top ref_clk | in | 1 | 100 MHz reference to the detector and the logic's clock |
| CLK | pll CLK | out | 1 | output clock, 0.7 to 1.0 GHz, for a 200 fF tile clock load; held low until LOCKED unless CLK_FREE is set (Clock output, below) |
| VDD, VSS | pll VDD, VSS | supply | | 1.8 V +/-5% and ground of the analog blocks |
| rst_n | viglo_top rst_n | in | 1 | asynchronous reset, low active |
| address | viglo_top address | in | 4 | register word address |
| write_data | viglo_top write_data | in | 32 | register write data |
| write_enable | viglo_top write_enable | in | 1 | write at the rising REF edge |
| read_data | viglo_top read_data | out | 32 | registered, valid one REF cycle after the address |
| locked | viglo_top locked | out | 1 | LOCKED |
| cal_fail | viglo_top cal_fail | out | 1 | CAL_FAIL, the sequencer could not calibrate the target |

The logic's supply pins are not in the RTL. They come with its routed layout.

Nets between the analog top and the logic, inside the macro:

| Net | pll port | viglo_top port | From | Function |
|---|---|---|---|---|
| FB | FB | fb | divider | divided oscillator clock |
| PHOK | PHOK | phok | detector | low for a REF cycle whose UP or DN pulse passed the threshold |
| WHI, WLO | WHI, WLO | whi, wlo | window monitor | VCTRL above 0.78 VDD, below 0.50 VDD |
| EN | EN | en | logic | enables the detector and so releases the loop |
| REGEN | REGEN | regen | logic | both regulators and the pump bias on; while low, and until VBUF is up, the oscillator's clock gate is held closed |
| PRE | PRE | pre | logic | VCTRL preset closed |
| S1, S0 | S1, S0 | tap[1:0] | logic | preset tap: 00 Vmid, 01 low Kv tap, 10 high Kv tap |
| P3 to P0 | P3 to P0 | p[3:0] | logic | divider ratio; moves just after a rising FB edge and holds still while the divider's ratio latches are open (one ring period before the next edge to 70 ps after it) |
| B3 to B0 | B3 to B0 | band[3:0] | logic | oscillator band |
| I6 to I0 | I6 to I0 | code[6:0] | logic | pump code |
| CKEN | CKEN | cken | logic | opens the clock gate in the oscillator: LOCKED, or CLK_FREE in CONTROL |

VCTRL (the loop filter voltage), VREG (the regulated ring supply) and VBUF (the regulated buffer rail) are also on the port list of `pll`. They are internal analog nodes, and the loop bench only probes them. The meaning of every register and status bit is given in the [Register map](integration/register_map.md).

## Divider ratio (P)

P3 to P0 carry the divider's ratio from the logic's ratio register, which holds three slots written in turn on the rising REF edges: each takes N plus the MASH output of the edge before. The FB edge that belongs to REF edge k (the one within 10 ns of it, as the PFD pairs them) latches the slot written at REF edge k-2, which holds still from that edge until edge k+1. The divider's ratio latches are open from one ring period plus 0.11 ns before the rising FB edge to 0.07 ns after it, 1.54 ns at 0.7 GHz.

P moves at these times, and at no other:

- After each rising FB edge, when the read select moves to the slot that the next FB edge reads: 0.58 ns after the edge at the fast corner at the earliest, and by the constraints at most 3.2 ns after it: the shortest FB period (4.545 ns, at 0.88 GHz) less the window there (1.25 ns) and 0.1 ns of uncertainty.
- When FB leads its REF edge by more than 10 ns less the slot path, the newly selected slot is still being written: P then moves again after the REF edge that writes it, by the slot path, which the constraints bound at 6.36 ns (the routed logic gave 3.25 ns at the slow corner).

Both moves come at least the window before the next FB edge while FB leads its REF edge by up to 20 - 6.36 - 1.54 = 12.1 ns, and the PFD pairs FB with the edge before at 10 ns. A 40 MHz step down to 701.25 MHz, the largest step the sequencer takes, led FB by up to 9.04 ns in the logic bench (cases step_lead_slow and step_lead_fast, RTL with P delayed by the constraints' bounds and by the fast corner's routed delays, behavioural loop, CI run of 434b890): no FB edge saw P move in its window. A STEP reaches P on the FB edge of the third REF edge after the edge that applies it.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.71 to 1.89 V (1.8 V +/-5%) |
| Die temperature | -40 to 125 C |
| Reference REF | 100 MHz |
| Output CLK | 0.7 to 1.0 GHz, 100 MHz x (N + F/2^20), N from 7 to 10 |
| CLK load | 200 fF |

The sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Rows that ask for it also run at -40 and 125 C on 1.71 and 1.89 V with each corner's process and passives.

## Clock output

CLK comes from the oscillator through a glitch-free gate. While CKEN is low CLK is held low, and it passes only whole pulses when CKEN changes. CKEN is LOCKED, or CLK_FREE (CONTROL bit 2) for bring-up, from one REF flip-flop in the logic; inside the oscillator it goes through two flip-flops on the ring's restored clock and a latch that is open while that clock is low, so CLK starts or stops two to three ring periods after CKEN moves. DIVCK, the divider's clock, is never gated, so calibration and the loop do not depend on CKEN.

| Sequence | CLK |
|---|---|
| Reset, and REGEN low | low (the ring and VBUF are off) |
| Cold start, from RUN to LOCKED | low through the regulator's start, the band search, the Kv counts and the settling, until one REF edge after LOCKED rises |
| Locked | running at the target |
| A STEP in lock | running; LOCKED stays high through a step that the loop follows |
| A RATIO write, RUN = 0, a window-fault restart | low from the REF edge on which EN falls until one edge after LOCKED returns |
| Lock lost with the loop closed (a count fault, a slip) | low from one REF edge after LOCKED falls until one edge after it returns; the count check starts after the first LOCKED of a release, so the pull-in from the preset never closes CLK |
| CAL_FAIL | low |
| CLK_FREE set | running in every state, at the trial bands and Kv taps while the loop is open: during the regulator's start band 0 at the top of its range, at the high Kv tap about 25% above the target |

The cycle-level timing of CKEN against the sequencer's states is in [Start-up and mode-change sequences](integration/sequences.md).

The gate's flip-flops and latch are dynamic, so they are cleared from power-up by design. CLR, a NAND on VDD of REGEN and VBUF, forces the state that CKEN low holds and holds the NAND's enable low while REGEN is low and until VBUF reaches 0.40 to 0.52 of VDD, which is after the ring has started. The gate bench starts with both rails off and CKEN low, raises REGEN and runs 5 us: no CLK pulse rose above 10% of VDD at tt, ss or ff, the NAND's enable (GATEEN) peaked at 6.9, 6.7 and 7.1 mV and the taper's input (GATED) at 55, 102 and 56 mV (CI run of 49440a5, extracted oscillator). In a schematic start-up at tt without the clear, GATEEN followed VBUF to 0.37 V, and only the taper nmos threshold kept CLK low.

CLK's pulses are whole (each half at least 0.4 of the period) up to the frequencies below, in band 0 with CKEN high and VCTRL swept up to VDD (gate bench, extracted oscillator, CI run of 49440a5). A lock never runs faster than the band for 1.0 GHz with VCTRL 0.1 V above the accepted range, which the bench also toggles CKEN at. CLK_FREE passes the trial bands' clocks while the loop is open, and during the regulator's start these can exceed the whole-pulse range, so CLK_FREE may deliver short pulses until LOCKED.

| Corner | Whole pulses up to | Fastest lock (band, VCTRL) | Shortest pulse there, CKEN at 16 phases |
|---|---|---|---|
| tt | 2.33 GHz (VCTRL 1.602 V) | band 3, 1.344 V, 1.403 GHz | 0.486 of the period, 3 edges after CKEN falls |
| ss | 1.54 GHz (VCTRL 1.334 V) | band 0, 1.274 V, 1.421 GHz | 0.4005 of the period, 4 edges after CKEN falls |
| ff | 3.16 GHz (VCTRL at VDD, every point whole) | band 8, 1.414 V, 1.423 GHz | 0.497 of the period, 3 edges after CKEN falls |

At ss the fast case holds the gate rows with no margin (0.4005 against 0.4, and four edges against at most four).

## Supplies

The analog blocks share VDD. The ring runs on VREG from the loop's regulator. The buffer's restoring stages, the divider tap and the clock gate run on VBUF from a regulator of their own (cell bufreg), whose reference is 0.80 of VDD from a ladder of five res_high_po units that stays on VDD, behind a filter of about 2 us. Its pass device is 50 times its gate diode, so the gate follows VDD and the pass device rejects the ripple, and 150 pF of MOS decoupling, about 20,000 um2 of gate, holds VBUF above the loop's crossover near 20 MHz. It draws 0.072 mA at tt (0.058 at ss, 0.088 at ff) of its own and needs no bleed. VBUF is 1.435 V at tt, 1.360 V at ss and 1.509 V at ff with 0.12 mA (0.797, 0.795 and 0.798 of VDD), and it keeps 0.22 to 0.32 mV of a 20 mV, 20 MHz VDD ripple at 0.1 to 0.3 mA (bufreg bench, schematic, CI run of 49440a5). In lock the buffer and the gate draw about 0.36 mA at tt (loop bench's supply taps, same run), more than that range, and with a 0.5 mA sink the rail keeps 0.55 mV at ss and 0.59 mV at ff_hot_low (scratch copies of the bufreg bench on the cell of 8f5bff9, schematic; on the pending list). Only the final taper to the 200 fF load runs on VDD. Both regulators start with REGEN, and while it is low each discharges its rail through an nmos, so the ring and the gate rest at VSS and draw no leakage from the pass devices (VREG at 3.5 mV at ff, 1.71 V, 125 C in the gate bench's start-up case at the crossing ff_hot_low).

The analog supply power in lock is 4.672 mW at tt (loop bench, steady-state run, CI run of 49440a5), measured on a zero-volt tap in each block's supply inside `pll`:

| Block | Power at tt | Includes |
|---|---|---|
| reg | 2.459 mW | the ring's regulator and the ring's current through VREG |
| bufreg | 0.778 mW | the buffer rail's regulator and the restoring stages, divider tap and gate on VBUF |
| vco | 0.909 mW | the final taper on VDD into the 200 fF load, and the gate's clear |
| div | 0.257 mW | |
| cp | 0.150 mW | |
| pfd | 0.092 mW | |
| vmon | 0.026 mW | |

At ss and ff the same run gave 4.050 and 5.657 mW (bufreg 0.684 and 0.908 mW). Before the rail had a regulator of its own size, the figure at tt was 7.012 mW (CI run of 434b890).

The logic is a separate routed macro whose supply pins come with its layout. It must run on the analog VDD: its outputs to the analog blocks (REGEN, EN, PRE, S1 S0, B3 to B0, I6 to I0, CKEN, P3 to P0) drive gates of pmos whose sources sit at VDD, with no level shifter, so a lower logic supply would leave them partly on. The analog benches drive these inputs from static sources through 1 kohm, and the supply-jitter bench ties EN to the ring regulator's VDD through 10 kohm.

## Netlists of each bench

The drawn oscillator is simulated from its extracted layout (capacitance only) in every bench that lists it. Every other block is its schematic.

| Bench | Blocks | Netlists |
|---|---|---|
| bufreg | bufreg | schematic, with a DC sink for the buffer's load |
| vco, vco_temp, vco_supply, gate | reg, bufreg, vco | both regulators schematic, oscillator extracted |
| cp | cp, reg, bufreg, vco | pump and regulators schematic, oscillator extracted |
| model | all eight | pfd, cp, lf, reg, div and vmon schematic, oscillator extracted; the figures are the phase-domain model's, with parameters from these block runs |
| agreement | all eight | the model against a settling run of the 880 to 900 MHz step |
| loop, calibration | reg, bufreg, vco | regulators schematic, oscillator extracted (band, Kv and pump code at 900 MHz) |
| loop, settling run | all eight | pfd, cp, lf, reg and vmon schematic on transistors, oscillator and divider behavioural, fitted at the corner from runs of the extracted oscillator |
| loop, ten REF cycles and steady-state run | all eight | every block on transistors, oscillator extracted, the others schematic, CKEN high; the ten cycles started 200 ps off in phase, the steady-state run at the settling run's steady state |
| mash | none | RTL in Icarus against the bit-true model |
| logic | none | RTL in Icarus, loops closed around a behavioural model of the analog blocks |
| ring (drawn oscillator alone) | vco | extracted |

In the tables below, "schematic, oscillator extracted" means an extracted oscillator with every other block listed by the bench as its schematic.

## Specification rows at the corners

Limits are the specification's limits, but for the gate and buffer rail rows, which are this project's own. Run "CI 49440a5" is the CI run of commit 49440a5 named above. An empty cell is a corner at which the row does not run.

| Row (figure) | Limit | tt | ss | ff | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| freq_low (vco.f_low_ghz), slowest band at the window's low end | at most 0.70 GHz | 0.2370 GHz | 0.1754 GHz | 0.3588 GHz | schematic, oscillator extracted | CI 49440a5 | met |
| freq_high (vco.f_high_ghz), fastest band at the window's high end | at least 1.00 GHz | 2.0484 GHz | 1.5404 GHz | 2.7379 GHz | schematic, oscillator extracted | CI 49440a5 | met |
| band_overlap (vco.overlap_pct) | at least 3% | 172.46% | 154.35% | 168.13% | schematic, oscillator extracted | CI 49440a5 | met |
| band_overlap_mismatch (vco.overlap_pct), 10 mismatch samples | at least 3% | 170.49%, least of 10 | not run | not run | schematic, oscillator extracted | CI 49440a5 | met (samples at tt only) |
| drawn_high_end (ring.f_high_ghz), drawn oscillator alone, fastest band, VREG at the window's top | at least 1.00 GHz | 2.2481 GHz | 1.6721 GHz | 3.0356 GHz | extracted | CI 49440a5 | met |
| temp_headroom (vco_temp.headroom_mv), band chosen at 27 C, at -40 and 125 C on 1.71 and 1.89 V | at least 100 mV | 111.8 mV | 101.5 mV | 121.4 mV | schematic, oscillator extracted | CI 49440a5 | met (least of four conditions, each at 125 C, 1.71 V) |
| calibration_coverage (vco_temp.targets_refused), 0.7 to 1.0 GHz at -40 and 125 C on 1.71 and 1.89 V | 0 | 0 | 0 | 0 | schematic, oscillator extracted | CI 49440a5 | met (least margin 60.4, 28.0 and 45.9 mV at tt, ss and ff; 28.0 mV is 0.3 mV under the earlier cell's and on the pending list) |
| supply_jitter (vco_supply.tj_pp_ps), 20 mV amplitude at 20 MHz on VDD, ss at 1.71 V; regulators and oscillator alone, VCTRL from an ideal source through 1 kohm and 5.4 pF | at most 25 ps |  | 12.276 ps at -40 C, 8.577 ps at 125 C |  | schematic, oscillator extracted | CI 49440a5 | met; VBUF ripple 0.205 and 0.286 mV at the worse points; leaves out the ripple that the window monitor and the pump couple into VCTRL in the whole IP |
| cp_mismatch (cp.mismatch_pct), 10 mismatch samples | at most 3% | 1.9341%, worst of 10 | not run | not run | schematic, oscillator extracted | CI 49440a5 | met (samples at tt only) |
| bandwidth (model.bw_mhz), N = 7 to 10 at both ends of the accepted range | 2 to 3 MHz | 2.4233 to 2.5673 MHz | 2.4191 to 2.5698 MHz | 2.5033 to 2.5499 MHz | model (block runs schematic, oscillator extracted) | CI 49440a5 | met |
| phase_margin (model.pm_deg), same points | at least 55 deg | 60.077 to 60.244 deg | 59.229 to 59.712 deg | 59.163 to 59.204 deg | model (block runs schematic, oscillator extracted) | CI 49440a5 | met |
| settling (model.settle_us), 20 MHz step to 900 MHz, to 5 deg | at most 3 us | 1.7725 us | 2.559 us | 1.098 us | model (block runs schematic, oscillator extracted) | CI 49440a5 | met |
| jitter_fractional (model.rj_frac_ps), 901.25 MHz, 10 kHz to 50 MHz | at most 30 ps | 10.1065 ps | 9.0658 ps | 11.9800 ps | model estimate (block runs schematic, oscillator extracted) | CI 49440a5 | met |
| jitter_integer (model.rj_int_ps), 900 MHz, stretch | at most 8 ps | 4.5325 ps | 5.7025 ps | 3.5954 ps | model estimate (block runs schematic, oscillator extracted) | CI 49440a5 | met (stretch) |
| model_agreement (agreement.step_error_pct), 880 to 900 MHz step | at most 20% | 8.333% | 9.094% | 7.542% | model against the settling run (schematic, oscillator and divider fitted to the extracted oscillator) | CI 49440a5 | met |
| lock_typical (loop.lock_us) | at most 5 us at tt | 1.0649 us |  |  | settling run (schematic, oscillator and divider fitted to the extracted oscillator) | CI 49440a5 | met |
| lock_corners (loop.lock_us) | at most 5 us | 1.0649 us | 2.2949 us | 0.9349 us | settling run (schematic, oscillator and divider fitted to the extracted oscillator) | CI 49440a5 | met |
| spur (loop.spur_dbc), integer mode at 900 MHz, last 32 REF cycles | at most -32 dBc | -75.58 dBc | -72.67 dBc | -69.81 dBc | steady-state run of 48 REF cycles, schematic, oscillator extracted | CI 49440a5 | met; last 16 cycles -76.96, -73.68 and -72.05 dBc, predicted from the VREG ripple -76.88, -73.69 and -71.40 dBc |
| power (loop.power_mw), analog blocks in lock, buffer, VBUF rail, gate and 200 fF included | at most 25 mW at tt | 4.672 mW | 4.050 mW, not judged | 5.657 mW, not judged | steady-state run, schematic, oscillator extracted | CI 49440a5 | met; split by block under Supplies |
| gate_pulse (gate.min_pulse_fraction), CKEN at 16 phases at the 1.0 GHz lock point and at the fastest lock, a row of this project | at least 0.4 | 0.4858 | 0.4005 | 0.4965 | schematic, oscillator extracted | CI 49440a5 | met |
| gate_stop, gate_partial, gate_divck, gate_held, gate_dropped (gate bench), same two cases, rows of this project | at most 4, 0, 0, 1, 0 | 3, 0, 0, 1, 0 | 4, 0, 0, 1, 0 | 3, 0, 0, 1, 0 | schematic, oscillator extracted | CI 49440a5 | met |
| gate_startup (gate.startup_pulses), both rails off, REGEN raised with CKEN low, a row of this project | 0 | 0 | 0 | 0 | schematic, oscillator extracted | CI 49440a5 | met |
| bufreg_current (bufreg.own_current_ma), a row of this project | at most 0.1 mA | 0.0715 mA | 0.0585 mA | 0.0882 mA | schematic | CI 49440a5 | met |
| bufreg_ripple (bufreg.ripple_20mhz_mv), 20 mV at 20 MHz, 0.1 and 0.3 mA, a row of this project | at most 0.4 mV | 0.262 mV | 0.317 mV | 0.217 mV | schematic | CI 49440a5 | met; 9.2 / 1.15 / 0.075 mV at 100 kHz / 1 MHz / 100 MHz at tt |
| bufreg_start (bufreg.start_error_mv), 3 us after EN, a row of this project | at most 10 mV | 2.74 mV | 3.56 mV | 2.14 mV | schematic | CI 49440a5 | met |
| bufreg_step (bufreg.step_dip_mv), 0.1 to 0.3 mA, a row of this project | at most 20 mV | 12.98 mV | 17.83 mV | 10.02 mV | schematic | CI 49440a5 | met |

Lock time is measured in the settling run from preset codes and voltages with a phase error. The CLK count and the correction's sign come from ten REF cycles of the whole transistor loop started 200 ps off in phase, and spur and power from a whole-loop transistor run started at the settling run's steady state (its VCTRL, C1 node, VREG and static offset), which lasts until its spur over the last 32 and the last 16 REF cycles agree within 3 dB. The calibration of every target at every condition (band, Kv, pump code, predicted VCTRL and its margin to the accepted range) is in [Operating space](integration/operating_space.md), generated from the same CI run.

## Logic rows

These rows have no process corner of their own. The flow bench times the routed logic on parasitics extracted from its layout (OpenRCX with the platform's rules), one corner a session: slow ss_100C_1v60 and fast ff_n40C_1v95 with a 5% derate on cells and nets, early and late; power at the typical corner tt_025C_1v80 from value change dumps of the routed netlist, simulated with the kit's cell models beside the RTL in the logic bench's cases fractional_700_tt (fractional lock at 701.25 MHz) and integer_900 (integer lock at 900 MHz), each split into clock tree, sequential and combinational parts; the figure at a default input activity of 0.1 is printed beside it, labelled. The bench took 40.5 CPU minutes in the CI run (14.2 minutes and 39.9 CPU minutes of flow on four threads, beside the other benches of that run). On two threads, which give the same routed layout and figures, it took 34.5 and 32.0 CPU minutes in the CI runs of 0606f56 and a50765e (18.7 and 17.6 minutes, 33.9 and 31.5 CPU minutes of flow), and on slower hosts 67.0 and 79.2 CPU minutes in those of a89d289 and a7e7246 (36.2 and 42.3 minutes). The flow starts late in a sign-off run, when the other benches leave cores free, and it now runs on four threads again: 21.1 minutes and 64.3 CPU minutes of flow beside one loop bench, with every figure as on two threads (a `signoff sim signoff/viglo.toml flow --corner tt` run on the change to four threads), and in the CI run of 57f41df 28.2 minutes and 84.0 CPU minutes of flow (85.0 for the bench), with the figures of this table. Every count is over the 30 CPU minutes that a bench may take, and on the pending list (doc/attempts/flow_cpu_time.md). The flow's own `make lvs` fails as installed on sky130hd and is not used. The constraints and the fastest FB they assume are in flow/viglo_top.sdc.

| Row (figure) | Limit | Figure | Source | Run | Status |
|---|---|---|---|---|---|
| mash_bit_true (mash.mismatches) | 0 | 0 | RTL in Icarus against the bit-true model | CI 49440a5 | met |
| mash_spectrum (mash.psd_error_db), 1 to 40 MHz | at most 2 dB | 0.694 dB | bit-true model against the model's modulator term | CI 49440a5 | met |
| logic_failures (logic.failures) | 0 | 0 | RTL in Icarus around a behavioural loop | CI a89d289 | met |
| logic_cases (logic.cases) | at least 7 | 27 | RTL in Icarus around a behavioural loop | CI a89d289 | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | RTL in Icarus | CI a89d289 | met |
| logic_first_lock (logic.first_lock_failures), cold start at 1.0 GHz integer on the ss, -40 C ring, row of this project | 0 | 0 (5 FB edges lost in the pull-in, LOCKED 217 REF cycles after the release and held for 2000, LOCK_LOST and COUNT_ERROR clear) | RTL in Icarus around a behavioural loop | CI a89d289 | met |
| route_violations (flow.violations) | 0 | 0 (routing DRC 0, antenna 0) | routed logic, stock flow | CI a89d289 | met |
| setup_slack (flow.setup_slack_ns), slow and fast corners, 5% derate | at least 0 ns | 0.226 ns (slow 0.226, fast 1.768) | routed logic, extracted parasitics | CI a89d289 | met |
| hold_slack (flow.hold_slack_ns), slow and fast corners, 5% derate | at least 0 ns | 0.123 ns (slow 0.192, fast 0.123) | routed logic, extracted parasitics | CI a89d289 | met |
| logic_power (flow.power_mw), the worse of fractional lock at 701.25 MHz and integer lock at 900 MHz, stretch | no limit | 2.858 mW (clock tree 1.002, sequential 1.282, combinational 0.573); integer 1.584 mW (0.769, 0.696, 0.118); 14.408 mW at the default activity | routed netlist, typical corner, activity dumps of the routed netlist in the logic bench | CI a89d289 | printed |
| logic_power_mw (goal), flow.power_mw | at most 1.5 mW | 2.858 mW | as logic_power | CI a89d289 | missed, on the pending list after three attempts (doc/attempts/logic_power.md) |
| power_total_mw (goal), power + logic_power | at most 25 mW | 7.53 mW (4.67 + 2.86) | loop.power_mw at tt plus flow.power_mw | CI a89d289 | met |

## Plots

| Plot | Shows | Generator | Run | Source |
|---|---|---|---|---|
| [vco_tuning.png](plots/vco_tuning.png) | frequency of each band against VCTRL at tt | benches/plot_vco.py, `make plots` | vco_plot bench at tt on the code of 413f7fc | schematic, oscillator extracted |
| [lock_transient.png](plots/lock_transient.png) | lock transient at tt | benches/loop.py, `make loop` | loop bench at tt in the CI run of 49440a5 | settling run (schematic, oscillator and divider fitted to the extracted oscillator) |
| [phase_noise.png](plots/phase_noise.png) | phase noise by source at tt, 901.25 MHz fractional | benches/model.py, `make phase-noise` | model bench at tt in the CI run of 49440a5 | model estimate, parameters from block runs (oscillator extracted, other blocks schematic) |
| [vco_layout.png](plots/vco_layout.png) | the drawn oscillator cell | benches/plot_layout.py, `make layout-plot` | layout/vco.tcl of abc1c2e, the cell of the CI run of 49440a5 | drawn layout as Magic writes it, rendered with KLayout |
| [logic_layout.png](plots/logic_layout.png) | the routed logic, metal 1 to 5 | benches/flow.py, `make flow-plot` | the flow bench on the logic of ea9dc87 (the RTL, constraints and flow settings of e39085c) before the CI run, which reproduced its figures to the last digit | routed layout of the stock flow, rendered with KLayout |

The tuning curves (vco_tuning.png) are from the cell before the buffer rail's own regulator and the gate's clear; the ring and the bank have not changed since, and the bench was not run again.

## Integration package

- [Operating space](integration/operating_space.md): band, Kv, pump code, predicted VCTRL and margin for 0.7 to 1.0 GHz at every corner, at -40 and 125 C on 1.71 and 1.89 V.
- [Start-up and mode-change sequences](integration/sequences.md).
- [Register map](integration/register_map.md).
- The phase-domain model, imported as [`from viglo import model`](../viglo/model.py), which gives the model rows above.
