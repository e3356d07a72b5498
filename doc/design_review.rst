Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. A second review of the plan and the specification followed, then a
review of the first transistor loop, which ran its benches and probes, and a review of the revised
plan. Each finding below has a failing case. The table keeps the fix and the test or run that
covers it, with figures from the runs named there, schematic unless they say extracted. A test that is not built yet is named here and
stands in the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - P was changed on the falling REF edge while the divider latches it at FB. A 20 MHz step ending
       at 0.7 GHz plus the modulator's own wander moves FB by more than 5 ns, so the divider could
       latch a half-written code.
     - serious
     - Ratio register with two slots written in turn, read through an FB-domain select, so FB may
       wander 9 ns. In-loop steps of 40 MHz at most. Codes 0 to 3 divide by 4, and the divider
       latches P statically.
     - Ratio register testbench (tests/test_ratio.py), built. Divider bench with P changed at
       swept offsets from FB, built as a design bench. Logic bench cases ``steps`` (900 to 860 to
       880 MHz) and ``steps_700`` (740 to 700 MHz) assert P static around every FB edge, passing.
   * - R2
     - The supply-ripple budget held only at 0.9 GHz and 1 GHz/V. At 0.7 GHz and 1.5 GHz/V, 20 mV
       at 20 MHz gives 39 ps against 25 ps.
     - serious
     - Kv bounded to 1.2 GHz/V by the band design. VREG ripple under 0.56 mV at 20 MHz.
     - ``vco_supply`` at ss, band and VCTRL at the low end of the accepted range, after 600 ns
       for the bank's plates to settle: 20.2 ps peak-to-peak (extracted oscillator, CI run of af9944d).
       The plan's bound moved to Kv/f0, see D1.
   * - R3
     - A step inside a band kept the pump code trimmed at calibration, so bandwidth moved from
       1.89 to 3.26 MHz across the band.
     - serious
     - Every change of N + F reloads the pump code from the stored Kv count at the same REF edge.
     - Logic bench cases ``steps`` and ``steps_700`` check the code on the ratio's edge; the model
       bench gives 2.42 to 2.58 MHz at both ends of the accepted range for N = 7 to 10 at tt, ss
       and ff. Met.
   * - R4
     - A target accepted 0.1 V inside the window used up the whole temperature headroom, so WHI
       flagged loss of lock during drift.
     - serious
     - Accept a step in the loop only with 0.1 V plus the corner's measured drift inside the window.
     - ``vco_temp`` at the ends of the accepted range: at least 111.8 mV of headroom over every
       process, temperature and supply corner (extracted oscillator, CI run of af9944d). Logic
       case ``guard``. Met.
   * - R5
     - Lock needed four 256-cycle counts (10.2 us) and a count cannot see a 2 ns phase error.
     - serious
     - The detector gives PHOK; lock after 64 REF cycles with no pulse over 3.5 ns.
     - The detector's threshold is now 1.19 to 1.48 ns (see D8). Logic case ``static_error``: a
       static 2 ns error never sets LOCKED. Met.
   * - R6
     - The Kv count started while VCTRL still settled through the ladder, switch and R (1.1 us), so
       the code came out 23% high.
     - serious
     - 512 REF cycles of settling after every preset change and at regulator start.
     - Logic case ``kv_settling`` (VCTRL within 2 mV of its tap at every count, from a filter
       discharged at every cold start). The ``vmon`` bench settles every tap change to 1 mV within
       4.64 us through the real filter. The first preset from a discharged filter takes up to
       7.1 us, so the regulator start waits 1024 REF cycles (doc/failures/seq-first-preset.md). Met.
   * - R7
     - The jitter budget integrated the modulator term one-sided and took the regulator at
       1 GHz/V only.
     - moderate
     - Budget restated at worst corners with twice the single-sideband integral.
     - Known-answer test of the integrator, flat -100 dBc/Hz from 10 kHz to 50 MHz at 901.25 MHz
       giving 17.66 ps (tests/test_jitter.py), built and passing.
   * - R8
     - After a step from fractional to F = 0 the modulator kept its state and y stayed nonzero in
       67% of cycles.
     - moderate
     - The modulator clears its accumulators and pipeline on the REF edge where F becomes 0.
     - ``mash`` bench sequence with the switch to F = 0, tests/test_mash.py, and logic case
       ``fractional_to_integer``. Met.
   * - R9
     - Whole CI came to about 37 minutes from the plan's own bench times.
     - moderate
     - Short block benches (pump as a DC sweep, oscillator mismatch at the window ends only) and a
       CPU table in the plan.
     - The CI log of each landing, read against the table. The CI run of af9944d on a clean clone
       took 68 minutes on 8 cores shared for its first 26 minutes with a whole-loop run and single
       benches (unit tests 52 s, sign-off rows 3216 s, planted faults 709 s, 334 CPU minutes in all);
       on an idle machine it was not timed. With the calibration coverage and the cold supply case
       the CI run of bce4445 took 89 minutes on a shared machine. Commits ccc2e26 and 1742045 made the
       short oscillator runs cheaper (KLU, bounds from the nearest counted VCTRL with one wider retry,
       a band search that counts only the bands it visits, mismatch samples at the window ends only,
       the cold supply run settling long from the start, the agreement run without the noise runs):
       the CI run of 1742045 on a clean clone took 57 minutes on an idle machine (unit tests 53 s,
       sign-off rows 2737 s, planted faults 511 s, 334 CPU minutes in all), and that of 0d6d189,
       with the same figures, 49 min 33 s (sign-off rows 2230 s, planted faults 584 s, 286 CPU
       minutes). The loop and agreement benches, queued last, end the sign-off run about 18 minutes
       after they start, so the run has little margin to the 50 minutes asked.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - A cold start in fractional mode can slip cycles. After an odd number of slips the ratio
       select reads the slot being written, so modulator values are skipped, repeated or torn, and
       the lock flag still sets because PHOK and the FB count recover.
     - serious
     - The ratio register detects a slip (two edges of one detector input with none of the other)
       and realigns its select, and reports whether it is aligned. The lock detector must set
       LOCKED only while the select is aligned.
     - Ratio register testbench with a fractional start and a slip (tests/test_ratio.py), and logic
       cases ``fractional_slip`` and ``fractional_fast_slip`` with LOCKED gated on alignment. Met.
   * - S2
     - The plan's Miller capacitor from the pass gate to VREG holds the gate to VREG, so the gate
       cannot follow VDD. About 0.37 of a 20 MHz supply ripple then reaches VREG against a budget of
       0.03.
     - serious
     - The regulator has no Miller capacitor. VREG is the dominant pole, with decoupling on VREG,
       and the OTA drives the pass gate from a low enough resistance to keep that pole well above
       crossover.
     - Regulator bench, schematic at tt with a 1 kohm load: -43.0 dB at 20 MHz without the
       capacitor, against -8.4 dB for a scratch copy with 7.9 pF of Miller capacitance and the
       same 47 MHz crossover. The resized regulator gives -41.5 dB at ss under the ring (``reg``
       bench, schematic). Met.
   * - S3
     - The window monitor's thresholds come from a ladder on VDD, so they move with VDD, while
       benches used a fixed 0.80 to 1.30 V window. A band that reaches 1.00 GHz at 1.28 V passes the
       range row and still trips WHI on silicon at 1.71 V.
     - moderate
     - Window ends are fractions of the corner's VDD (0.50 and 0.78 since the ring moved to
       low-threshold devices) in every bench and in the step check.
     - ``vco``, ``vco_temp``, the loop bench and the logic's step check use the VDD-scaled window.
       Met.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - The ring of standard devices ran 0.05 to 0.55 V above the PMOS threshold, so Kv/f0 was 4.4
       per volt at 900 MHz, the window's low end gave 0.06 GHz, and a fixed frequency drifted 0.2 V
       in VCTRL from -40 to 125 C.
     - serious
     - Ring of low-threshold devices, bank of about 2 to 1 in steps of 8% or less, no fixed MOS
       load, window raised to 0.50 to 0.78 of VDD.
     - ``vco`` bench on the new ring (schematic): Kv/f0 of the band the search picks for 0.7, 0.9
       and 1.0 GHz is 1.99 to 2.07 per volt at tt, 1.80 to 2.01 at ss, 1.87 to 2.23 at ff and 2.68
       to 3.28 at the crossing ss -40 C 1.71 V; ``vco_temp`` drift at most 52 mV. Fixed. Two
       departures from the plan: a third of each pull-up is pfet_01v8 to set the temperature
       coefficient, and the bank spans 2.2 to 2.7 to 1 with steps of up to 9.4% at ss (8.2% at tt).
   * - D2
     - The loop bench ran 4.5 us after release and could not report a lock later than 4.0 us, and
       printed no spur or power when lock failed.
     - serious
     - Run at least 5 us plus 70 REF cycles; print band, Kv and code whatever the lock.
     - The loop bench's settling run lasts 5 us plus 70 REF cycles after release and prints band,
       Kv and code before the lock figure. Fixed; lock_corners met at tt, ss and ff.
   * - D3
     - The lock measure took the first in-band window, so a later slip, FB stopping, or a drifting
       offset still reported lock.
     - serious
     - The last in-band stretch that reaches the end of the run, a drift bound on the final offsets,
       and an error for REF edges without FB.
     - tests/test_measure.py: a slip after a first in-band window, FB stopping for 250 cycles and an
       offset drifting 25 ps per 100 cycles each refuse the early lock. Fixed.
   * - D4
     - The loop bench never checked the output frequency, and N = 9 hid a reversed P bit order.
     - serious
     - Count 9 CLK edges a REF cycle and fail otherwise; co-simulation test at an asymmetric ratio.
     - The loop bench's ten-cycle transistor run counts 9 CLK edges a REF cycle or fails; a test
       wires the codes port by port at an asymmetric ratio. Fixed.
   * - D5
     - The 2 ns starting error was not measured, and the 50 mV preset was a 145 to 240 MHz start
       error.
     - serious
     - Measure the offset at release and fail outside 2 ns +/- 50 ps; start at Vmid as the
       sequencer leaves the loop and print the start error in MHz.
     - The loop bench measures the first REF-to-FB offset after release (1.97 to 2.00 ns at tt, ss
       and ff) and fails outside 2 ns +/- 50 ps; it starts at Vmid through vmon's preset and prints
       the start error in MHz. Fixed.
   * - D6
     - Pump mismatch was judged at code 64 while the loop ran at 13 to 22, and the pump's bias
       started 0.3 to 1.4 us after EN.
     - serious
     - Mismatch at code 16, at the calibrated codes and at the top code. Bias started with the
       regulator, the PFD's EN releases the loop, codes outside 16 to 127 end in CAL_FAIL.
     - ``cp`` judges mismatch at code 16, at the codes calibration picks for 0.7, 0.9 and 1.0 GHz,
       and at 127 (worst 1.93% over 10 samples at tt); REGEN starts the pump's bias, which settles in
       0.64 to 0.93 us, and EN of the PFD releases the loop; logic case ``calibration_causes``. Fixed.
   * - D7
     - The regulator's OTA could not pull the pass gate low enough, rejection at 20 MHz was
       -28.8 dB at 3 mA at ss, and OTA noise was 14 nV/rtHz with a 1.8 MHz flicker corner.
     - serious
     - OTA, pass device and decoupling sized for the heaviest band's ring current, pair of at least
       200 um2 a side.
     - ``reg`` under the ring's own current (schematic, tt, ss, ff and the four crossings): bandwidth
       53 to 72 MHz, margin 66 to 75 deg, rejection at 20 MHz -39.7 to -43.3 dB, 382 to 440 mV
       across the pass device at the window's top, OTA noise 5.8 to 7.9 nV/rtHz at 1 MHz. The bias
       is a constant-gm reference, which holds the bandwidth at the crossing ff 125 C 1.71 V
       (doc/failures/reg-crossing-bandwidth.md). The pass device is pfet_01v8_lvt (doc/failures).
       Fixed.
   * - D8
     - PHOK's RC threshold moved from 2.25 to 4 ns over corners, so fractional lock at 0.7 GHz might
       never set and a static 2 ns error kept PHOK high.
     - serious
     - PHOK is trusted only on cycles where the modulator's accumulated phase is under 0.4 of an
       oscillator period, and the detector's threshold lies between 1.0 and 1.9 ns at every corner.
     - The detector's threshold is a ramp timed by the REF period: 1.19 to 1.48 ns at tt, ss, ff and
       every crossing (``pfd`` bench). The lock detector trusts PHOK only below 0.4 of a period of
       accumulated modulator phase. Logic cases ``static_error`` and ``fractional_700`` at four
       corners. Fixed.
   * - D9
     - The divider was checked to 1.3 to 1.8 GHz while the ring reached 1.96 GHz, and a miscount in
       acquisition could hold VCTRL at the top.
     - serious
     - Divider checked at 1.3 times the measured fastest ring of each corner at -40 and 125 C; WHI
       or WLO in lock restarts the band search.
     - Logic case ``window_restart``, fixed. The ``div`` bench counts every ratio at 1.3 times the
       fastest ring at -40 and 125 C at tt, ss, ff and the four crossings, since the ratio latches
       are written through a NAND load window with clocked keepers
       (doc/failures/div-long-range-speed.md, schematic). On the extracted oscillator at ff, its
       fastest corner, it counts at 3.276 GHz at -40 C and 2.727 GHz at 125 C with no miscount
       (doc/crossings.md). Fixed.
   * - D10
     - The sequencer rule had no tests, and a target above every band returned band 0.
     - moderate
     - The search ends in CAL_FAIL; known-answer tests of search, Kv and code.
     - tests/test_sequencer.py (search, nearest band, Kv, code floor and range, CAL_FAIL above and
       below every band) and logic case ``out_of_band``. Fixed.
   * - D11
     - The vco bench read the low end and the overlap on a ring node, not on CLK.
     - moderate
     - CLK at both window ends.
     - ``vco`` reads both window ends on CLK. Fixed.
   * - D12
     - The behavioural loop test accepted any lock from 0.5 to 5 us, so half the pump current
       passed.
     - moderate
     - A known answer within 5% and a half-current case that must differ.
     - tests/test_loop_behavioural.py compares the lock with an exact sampled model of the same loop
       and runs a half-current case that must differ. Fixed.
   * - D13
     - ``make loop`` stopped on a fresh machine because only the CI script installed the package.
     - moderate
     - The README's main command installs what it needs.
     - ``make loop`` depends on a setup target that installs the Python packages and the package
       with a temporary HOME where there is none. Fixed.
   * - D14
     - Off bank plates floated below ground, ring devices were single 29 um fingers, and all VREG
       decoupling sat 80 um from the ring.
     - moderate
     - Weak PMOS to VREG on off plates, fingers and shared junctions, part of the decoupling at the
       ring.
     - Off plates are held at VREG by a weak PMOS. The ring is drawn (layout/vco.tcl) from the
       kit's generators in 2.85 and 3.2 um fingers with shared drains, three identical columns
       under one guard ring, and 10 pF of MIM decoupling sits beside it; the other 30 pF is MOS in
       the regulator, so that the regulator's bandwidth does not follow the MIM corner. The drawn
       cell passes DRC and LVS in signoff/vco.toml, and every bench that lists vco simulates its
       extraction. Fixed.
   * - D15
     - Every bench wrote ``set ng_nomodcheck``, which silenced the kit's parameter checks and hid
       failing finger sizes in the pump's DAC.
     - serious
     - Bypass removed; failing sizes redrawn.
     - The bypass is removed and every bench runs without it at tt, ss and ff. Run here with the
       kit's combined models, the pump's DAC legs and the other named sizes passed the checks, so no
       size was redrawn. Fixed.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - The sequencer released the loop straight after the Kv count, with VCTRL on a tap and the
       pump's bias resettling, while the loop bench started from Vmid.
     - serious
     - Load the code, preset to Vmid, wait 512 cycles, then open the preset, align the ratio select
       and enable the PFD on one REF edge.
     - Logic case ``integer_900`` asserts the order; the loop bench releases from the Vmid preset
       with the preset opening and EN rising on one REF edge. Fixed.
   * - P2
     - The spur budget kept 3 mV on VCTRL at 100 MHz, which gives -31.4 to -28.6 dBc at 1.8 to
       2.5 GHz/V.
     - serious
     - VREG ripple at 100 MHz under 1.8 mV, regulator bandwidth 50 to 75 MHz.
     - Ten-cycle transistor run with the extracted oscillator: VREG ripple at 100 MHz 0.021 to
       0.041 mV, spur -68.8 to -71.5 dBc at tt, ss and ff (CI run of af9944d). ``reg`` bandwidth
       54.5 to 71.4 MHz at the corners and crossings but ff_passives_high, 46.0 MHz, where the
       drawn ring's heavier current unbalances the OTA (doc/failures/reg-heavier-ring.md). Open
       for the regulator; the spur row holds with 37 dB to spare.
   * - P3
     - Supply jitter was budgeted at Kv/f0 of 2.4, but the accepted range reaches Kv/f0 of 3.3 to
       3.6 at 1.71 V.
     - serious
     - Rejection of at least 35 dB at 20 MHz under the ring's current at ss; ``vco_supply`` at the
       low end of the accepted range.
     - ``reg`` rejection -36.1 to -40.0 dB under the extracted ring at the corners and
       crossings; ``vco_supply`` at ss, see R2. Fixed.
   * - P4
     - At ss -40 C and 1.71 V the pump code came to 20, under the old floor of 22.
     - serious
     - Code floor 16; pump mismatch held at code 16.
     - Code floor 16 in the sequencer rule and the logic; ``cp`` at code 16; logic case
       ``code_floor`` gives code 25 at ss -40 C 1.71 V. Fixed.
   * - P5
     - The whole transistor loop needs 45 to 65 CPU minutes a corner.
     - serious
     - The loop and agreement benches use the settling run and ten REF cycles of the whole loop;
       the whole loop stays a make target with recorded results.
     - The loop bench makes the two runs (15.1 to 16.1 CPU minutes a corner with the extracted
       oscillator in the CI run of af9944d); ``make loop-full`` runs the whole loop, recorded in
       doc/loop_full.md. Fixed.
   * - P6
     - One RC timer cannot both flag a static 2 ns error at ss and pass trusted fractional cycles
       at ff.
     - moderate
     - Trust only cycles under 0.4 of a period, and a detector threshold of 1.0 to 1.9 ns.
     - As D8. Fixed.
   * - P7
     - The low-threshold PMOS in the ring needed a stated reading of the device rule.
     - moderate
     - Low-threshold devices only where a stage needs speed, and the ring is that stage.
     - The ring's netlist states the reading beside each device. The regulator's pass device and
       gate diode are pfet_01v8_lvt as well, for drop-out at ss -40 C and the gate pole, which the
       plan's device rule does not name: a departure, stated in the netlist and in doc/failures.

Review of the drawn-ring design
-------------------------------

This review came after the ring was drawn and every row but the flow's was met at tt, ss and ff.
It read the netlists, the RTL, the benches and the model, and ran the sequencer's calibration rule
and the supply bench on the extracted oscillator of commit 828e45d at conditions off the sign-off
corners. The locked limits gained two rows from it: ``supply_jitter`` at -40 and 125 C on the slow
corner, and ``calibration_coverage`` at -40 and 125 C on 1.71 and 1.89 V at every process corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - E1
     - In lock at 900 MHz, STEP written to 880 MHz and five REF cycles later to 860 MHz. The
       second write was refused with ERR_STEP but replaced the STEP register, which the register
       block copied into RATIO when the first step was taken, so a later WLO or WHI restart
       relocked at the refused 860 MHz.
     - serious
     - A STEP write while a step is pending is refused and changes nothing; RATIO takes the ratio
       that the sequencer applied (doc/failures/regs-step-overwrite.md).
     - Logic case ``step_pending``: ERR_STEP, RATIO equal to ACTIVE at 880 MHz, lock at 880 MHz,
       and after a leak on VCTRL drives WLO, a relock at 880 MHz. It failed 5 of its 33 checks on
       the previous register block and passes now (logic bench, 0 failures in 23 cases). Fixed.
   * - E2
     - At ss, 1.71 V, -40 C the sequencer's rule refused 1.0 GHz: band 0 needed VCTRL 1.184 V
       against the accepted range's top of 1.174 V, so a cold start ended in CAL_FAIL.
     - serious
     - Ring pull-down at 0.2 um (was 0.3 um) for speed on a cold slow die, bank units of 3.2 um
       (was 2.8 um) so that band 15 still reaches 0.7 GHz on a hot fast die; layout redrawn
       (doc/failures/vco-cold-slow-range.md).
     - ``vco_temp`` calibrates 0.7, 0.8, 0.9 and 1.0 GHz at its own temperature and supply
       (``calibration_coverage``): nothing refused at the twelve conditions and the four
       crossings, least margin 26.8 mV at ss, 1.71 V, -40 C (extracted cell of commit b89caa2).
       ``temp_headroom`` holds by 1.1 mV at ss, 1.71 V, 125 C. Fixed.
   * - E3
     - At ss, 1.71 V, -40 C, at the lock point the sequencer picks for 0.7 GHz, 20 mV at 20 MHz
       on VDD gave 33.6 ps p-p against 25 ps. The supply bench could not run there, since no band
       reached 0.7 GHz at the accepted range's low end.
     - serious
     - The bench measures at the sequencer's lock point and at the low end where a band reaches
       it, and reports the worse. The split by path (``vco_supply_split``) puts the excess in the
       buffer's delay, fed from the vco cell's VDD (doc/failures/vco-supply-direct-path.md).
     - ``vco_supply`` on the re-centred cell (commit b89caa2): 21.3 ps at 125 C, 32.0 ps at -40 C
       at band 1, 1.080 V. Four buffer attempts are in doc/attempts/supply_jitter.md; the two that
       met 25 ps at -40 C slowed the ring so that 1.0 GHz at ss, 1.71 V, -40 C kept 12.9 and 0.5 mV
       of calibration margin. Open, on the pending list.
   * - E4
     - The regulator's drop-out (453 to 509 mV at tt, ff and ff_passives_high against 450 mV)
       and bandwidth at ff_passives_high (46 MHz against 50 to 75 MHz) stayed open after one
       attempt, and its error at the window's top (-48 to -93 mV) slowed the ring where E2 binds.
     - moderate
     - Attempts 2 and 3, a gate-current sink that balances the OTA's pair
       (doc/failures/reg-heavier-ring.md).
     - ``reg`` at tt, ss, ff and the four crossings: attempt 3 met every plan target (error at
       the accepted range's top -0.1 to -4.3 mV, drop-out 377 to 428 mV, bandwidth 53.6 to
       73.3 MHz), but its filtered sink makes every short oscillator run read VREG 6 to 14 mV high,
       so it was not adopted. E2 was mended in the ring instead. Open against the plan.

Review of the logic's timing
----------------------------

This review came with the logic's first pass through the stock flow (sky130hd, slow corner
ss_100C_1v60 and fast corner ff_n40C_1v95, 5% derate), which changed the architecture of the
ratio register's select. It read the flow's timing reports, the divider's schematic and the RTL.
The figures are those of the flow's netlist after the clock tree (flow/config.mk, flow/viglo_top.sdc).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The divider's ratio latches are open from one ring period before the rising FB edge to
       70 ps after it, and the select moved p on the falling FB edge, which comes two ring periods
       before the rising one at P = 4 and 5. At 0.99 GHz p had 1.0 ns to settle and took 2.8 to
       3.1 ns at the slow corner: setup slack -2.0 ns on the four p paths. The zero-delay benches
       held p still for 1 ns about each FB edge and did not see it.
     - serious
     - The select moves on the rising FB edge, one edge ahead, with the tracker's correction of
       that edge; the benches hold p to the divider's window; the co-simulated logic gives p the
       fast corner's 0.5 ns (doc/failures/ratio-select-divider-window.md).
     - Logic bench (23 cases), ``tests/test_ratio.py``, ``tests/test_cosim.py``, the flow bench's
       slack at both corners, the loop and agreement benches at tt, ss and ff. Fixed.
   * - L2
     - The sequencer's range test (a 12 by 8 bit product times 144, a 28-bit difference and a
       comparison), the band search's comparisons and the Kv difference each took one REF cycle,
       and the restoring division shifted by a variable amount: the REF domain was 10.2 ns short
       at the slow corner. The FB counter's 12-bit carry missed 2.93 ns by 1.8 ns.
     - serious
     - Registered range test (RANGE_LAG = 3, state STEP_CHECK), registered bounds, a pre-shifted
       denominator, a registered FB count, a three-part FB counter with registered carries, an
       internal REF reset synchronizer (doc/failures/seq-range-test-depth.md).
     - Logic bench, register map test, flow bench. Fixed.
   * - L3
     - A slot must reach p one ring period before the FB edge that reads it, so FB may lead the
       slot's REF edge by 10 ns less REF's tree, the slot, the multiplexer and the window: 5.65 ns
       at the slow corner and 7.65 ns at the fast one in the routed netlist, which the 20 MHz step
       of R1 (5.4 ns) meets. The sequencer allows 40 MHz steps, which the plan puts at up to 8.3 ns
       of lead.
     - moderate
     - A third slot, read two REF edges after its write, as H1 below.
     - Logic bench cases step_lead_slow and step_lead_fast (H1). Fixed; off the pending list.

Review of the plan after the specification
------------------------------------------

This review read the plan's work after the specification (glide, spread spectrum, the
quantization-noise cancelling pump DAC, fractional spurs) and fixed its faults in the plan. None of
these parts is built, so no test covers them yet; the DAC is on the pending list as the
specification's later work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - A glide's ramp lag taken with too high a natural frequency: at the planned 6.5 MHz/us the
       lag at N = 7 exceeds the least PHOK threshold, so LOCKED could not hold.
     - serious
     - In the plan: lag from the loop's own natural frequency; rate capped near 3.5 MHz/us.
     - Not built (glide not built).
   * - G2
     - Hops to the adjacent band only, with a preset vmon cannot make: 3 to 5 hops and the clock
       8 to 11% off between them.
     - serious
     - In the plan: a glide stays in one band; larger moves are a fast retune to the fastest band
       at or below the target.
     - Not built (glide and retune not built).
   * - G3
     - The DAC's gain calibrated from the detector's UP/DN order, which equals the sign of the
       residue whatever the gain is.
     - serious
     - In the plan: correlate the residue with the sign of each cycle's net charge from a clocked
       comparator on VCTRL; freeze during steps, restarts and loop-open states.
     - Not built; on the pending list (qnc_dac).
   * - G4
     - A goal of rj_frac under 5 ps lies under rj_int at ss, so even a perfect DAC misses it.
     - serious
     - In the plan: the MASH term 20 dB lower and rj_frac within 0.5 ps of that corner's rj_int.
     - Not built; on the pending list (qnc_dac).
   * - G5
     - A fractional-spur run of 8 periods of 1.25 MHz cannot separate a -50 dBc spur from the
       MASH's own shaped noise.
     - serious
     - In the plan: 64 periods as a make target, only the bins at multiples of 1.25 MHz judged.
     - Not built (fractional-spur run not built).

Review of the design after the flow and the package
---------------------------------------------------

This review came after the logic was routed and the integration package written, with every row
met at tt, ss and ff but supply jitter at ss, 1.71 V and -40 C (32.5 ps). It read the netlists,
the RTL, the constraints, the flow and supply benches and the documents of commit 3908042 and
worked its cases by hand, then checked each finding against the files and reran the loop bench
with longer transistor runs for H6. H1, H3 and H5 concern the logic and were mended after the
other rows, in the logic's own change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - H1
     - A 40 MHz STEP down to 0.7 GHz in fractional lock leads FB on its REF edge by about 8.3 ns,
       while the two ratio slots allow 5.65 ns at the slow corner in the routed logic, so p can
       move inside the divider's latch window with LOCKED high.
     - serious
     - Three ratio slots written in turn; the FB edge of REF edge k reads the slot written at
       k-2, which holds still until k+1, through a tracker on a Johnson count of REF edges. The
       divider's window is taken at 0.7 GHz (1.54 ns) and the slot path bounded at 6.36 ns, so
       FB may lead by 12.1 ns, past the detector's own 10 ns pairing
       (doc/failures/ratio-select-divider-window.md, doc/failures/ratio-tracker-depth.md).
     - Logic bench cases step_lead_slow and step_lead_fast (CI run of 434b890): 40 MHz down to
       701.25 MHz in fractional lock, FB leading by up to 9.04 ns, the divider reading p through
       6.36 and 3.2 ns (the constraints' bounds; the routed logic gave 3.25 ns) and then the
       fast corner's 0.94 and 0.58 ns; no p move in the window, no code other than the logic's,
       no realignment or slip, 3.0 ns of lead margin at the bounds. ``tests/test_ratio.py`` (9
       and 8.4 ns of lead and lag without a slip), ``tests/test_cosim.py``, the flow bench's
       slack on the new constraints, the loop and agreement benches at tt on the new register
       (lock 1.095 us, spur -75.36 dBc, agreement 8.41%, as before). Fixed; off the pending list.
   * - H2
     - CLK drove the tile with no gate through every loop-open sequence: band 0 during the
       regulator's start, about 25% above the target at the high Kv tap, and again after a RATIO
       write across bands or a window-fault restart.
     - serious
     - A glitch-free gate in the vco cell on VBUF: CKEN through two flip-flops on the restored
       clock and a latch open while it is low, into a NAND ahead of the final taper; DIVCK never
       gated. CKEN is LOCKED or CLK_FREE (CONTROL bit 2) from one REF flip-flop, and falls on the
       edge on which EN falls. The datasheet gives CLK in every sequence.
     - Gate bench (rows gate_pulse, gate_stop, gate_partial, gate_divck, gate_held,
       gate_dropped) at tt, ss and ff and at the four crossings, extracted oscillator: shortest CLK pulse 0.488, 0.466 and 0.488 of the period at tt, ss and ff
       (CI run of 413f7fc) and 0.455 to 0.488 at the crossings, three CLK edges after CKEN
       falls, no partial pulse, no lost DIVCK edge.
       Logic bench: CKEN checked after every REF edge in every case, and case clock_free (24
       cases). Register map test with CLK_FREE. Loop bench with CKEN high. Fixed.
   * - H3
     - A window fault in lock drops EN on the same REF edge as LOCKED, so LOCK_LOST never records
       the restart.
     - serious
     - A sticky RESTARTED status bit (STATUS bit 18), set on the sequencer's own restart, the
       window fault in RUN or STEP_CHECK, which is the only restart the logic makes by itself (a
       lost count drops LOCKED with EN high and sets LOCK_LOST and COUNT_ERROR), and cleared with
       the other flags.
     - Logic bench case window_restart asserts RESTARTED clear before the fault, set after the
       new release and clear after CLEAR; in that case LOCK_LOST is set too, because the drop
       first costs the select its alignment with EN high. Register map test with the new bit
       (CI run of 434b890). Fixed.
   * - H4
     - The buffer's delay on raw VDD moved 10.2 ps for 20 mV at ss, -40 C, 60% of it through the
       self-bias; the regulator's path was about 5.6 ps more than Kv and the VREG ripple explain.
     - serious
     - The restoring stages, the divider tap and the gate on VBUF from a second reg cell whose
       reference is a filtered 0.80 VDD (cell bref), with a 1.4 kohm rail load; only the final
       taper on VDD. On the way: the reg cell lost its loop above 0.8 VDD and under 0.3 mA, and
       standard devices on a 1.32 V rail stopped at 1.2 GHz, so every device on VBUF is
       low-threshold and the divider has its own full-swing input buffer (failure notes
       vbuf-reference-level, vbuf-light-load, vbuf-standard-thresholds, div-vbuf-clock-swing).
     - ``vco_supply`` at ss, 1.71 V, extracted oscillator, CI run of 413f7fc: 11.21 ps at -40 C and
       11.03 ps at 125 C (32.5 and 21.3 ps before), VBUF ripple 0.30 and 1.57 mV.
       calibration_coverage least margin 28.3 mV (26.7 mV before) and temp_headroom 111.9, 101.5
       and 121.4 mV at tt, ss and ff (111.5, 101.1 and 121.2 mV before), with the coupling
       capacitors at 20 fF so that the larger first stages do not slow the ring. The regulator's
       path, traced by ``vco_supply_split`` at ss, -40 C on the schematic cell with the ripple on
       EN alone: EN moves CLK by under 0.01 ps, and the regulator-only run matches
       (Kv/f0) v/(pi fm) with the point's own Kv within 0.1 ps (doc/attempts/supply_jitter.md).
       Fixed.
   * - H5
     - The logic's 12.45 mW comes from a default activity and is mostly the clock power of 880
       flip-flops.
     - serious
     - Power from activity dumps of the routed netlist, simulated beside the RTL in the logic
       bench's cases fractional_700_tt and integer_900, by part. The range test computed on
       demand in the code divider's registers, the bounds combinational, the lock detector's copy
       of the MASH pipeline replaced by the MASH's own phase output, the kit's clock gate on the
       sequencer, the register file, the idle MASH and the lock detector's count crossing, area
       mapping with each clock's period left to the timing repair, 50% utilisation and smaller
       clock buffers (doc/attempts/logic_power.md).
     - Flow bench (CI run of 434b890): power_mw 2.93 mW in fractional lock at 701.25 MHz (clock tree 1.10, sequential
       1.28, combinational 0.55 mW) and 1.64 mW in integer lock at 900 MHz, from the activity dumps,
       99.996% of nets annotated; 11.78 mW at the default activity; 7,223 cells, 52,029 um2 at 58%
       utilisation (12.45 mW, 63,393 um2 before). Setup slack 0.316 and 1.787 ns, hold 0.369 and
       0.149 ns at the slow and fast corners, no violation. Goal logic_power_mw at most 1.5 mW missed after
       three recorded attempts; on the pending list with its best figure.
   * - H6
     - The reference spur came from the last 8 REF cycles of a ten-cycle run that starts 200 ps
       off in phase, inside the settling tail of the loop's zero.
     - moderate
     - The ten-cycle run keeps its phase error for the count and the correction's sign. The spur
       comes from a whole-loop transistor run started at the settling run's steady state (VCTRL,
       the C1 node, VREG and the static offset), long enough that the figure over its last 32
       and its last 16 REF cycles agree within 3 dB, with the spur that beta = Kv A/fref
       predicts from the VREG ripple printed beside it.
     - Loop bench at tt, ss and ff, CI run of 413f7fc: -75.36, -75.20 and -69.73 dBc over the
       last 32 REF cycles, -76.78, -76.04 and -71.92 dBc over the last 16, against -76.74, -76.26
       and -71.25 dBc predicted from the VREG ripple. Known-answer test of the measure with a
       decaying start transient and a -70 dBc tone (tests/test_measure.py). Fixed.

Review of the output path on its own rail and the logic with three slots
------------------------------------------------------------------------

This review came after the buffer moved to VBUF behind a glitch-free gate and the logic took
three ratio slots, with every row met at tt, ss and ff and the drawn oscillator SIGNOFF PASS. It
read the netlists, the RTL, the gate bench and the documents of commit b0768b4, ran three
schematic decks (start-up of both rails, the rails at ff hot and cold with a load and a VDD step,
the ring slowing under CKEN high), probed the output path's fastest whole pulses on the extracted
cell at ss, 1.71 V, -40 C, and reran the loop bench at ff from a folder outside the checkout. J1
and J3 concern the logic and wait for its next change, on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - J2
     - The VBUF rail was a second instance of the ring's regulator (about 0.5 mA of OTA tail,
       97 pF of MOS decoupling) with a 1 mA bleed, for a buffer that draws a few tenths of a
       milliampere. It cost 2.5 to 2.8 mW, most of the rise of loop.power_mw from 4.12 to
       7.01 mW at tt, and rejected only 22 dB at ss, 125 C (VBUF 1.57 mV for 20 mV).
     - serious
     - A regulator of the rail's own size, cell bufreg: a five-unit res_high_po ladder at 0.80 VDD
       on VDD behind 2 us, an nmos pair near weak inversion on a 65 uA tail, a pass device 50
       times its gate diode, 150 pF of MOS decoupling, no bleed. It meets 0.4 mV at 0.1 to
       0.3 mA, but the supply taps showed the buffer drawing 0.36 mA in lock at tt. 225 pF met
       0.4 mV under 0.5 mA and took the gate's fast case at ss to five stop cycles, so the rail
       keeps 150 pF (doc/failures/bufreg-pass-conductance.md,
       bufreg-load-step.md, bufreg-mirror-headroom.md, bufreg-disabled-leakage.md,
       bufreg-in-lock-load.md).
     - bufreg bench (CI runs of 8f5bff9 and 49440a5, schematic, the same figures): own current 0.072, 0.058 and 0.088 mA at tt,
       ss and ff; ripple at 20 MHz 0.262, 0.317 and 0.217 mV; 3 us start error 2.7, 3.6 and
       2.1 mV; step dip 13.0, 17.8 and 10.0 mV; and every figure met at the four crossings
       (doc/crossings.md). loop.power_mw 4.672 mW at tt in the CI run of 49440a5 (7.012 before), of which the rail and
       its load take 0.778 mW; supply_jitter 12.28 and 8.58 ps at ss, -40 and 125 C, VBUF ripple
       0.205 and 0.286 mV in place. Under a 0.5 mA load the rail keeps 0.55 mV at ss and 0.59 mV
       at ff_hot_low: on the pending list.
   * - J4
     - The gate's flip-flops and latch are dynamic, and CLK stayed low through a cold start only
       because their nodes start discharged. REGEN rises before VBUF, and a discharged latch
       opens the NAND.
     - moderate
     - The vco cell takes REGEN. CLR, a NAND on VDD of REGEN and VBUF, clears the synchroniser
       and the latch to the state that CKEN low holds, and holds GATEEN low, until VBUF reaches
       0.40 to 0.52 of VDD (doc/failures/vco-gate-power-up-state.md,
       vco-gate-clear-load.md).
     - Gate bench start-up case (CI runs of 8f5bff9 and 49440a5, extracted, the same figures): both rails off, REGEN raised with
       CKEN low, 5 us: no CLK pulse above 10% of VDD at tt, ss and ff (row gate_startup), GATEEN
       at most 7.1 mV, GATED at most 0.10 V; ss_cold the same. Without the clear a schematic
       start-up reached 0 pulses too, because the taper nmos threshold held CLK, while GATEEN rose
       to 0.37 V; GATEEN's peak is printed to show the clear. Fixed.
   * - J5
     - The final taper's first pmos (gate at VBUF, source at VDD) conducted 51 uA at ff, 125 C,
       1.8 V and about 76 uA at 1.89 V; the divider's input pmos 10 uA.
     - moderate
     - The taper's first pmos at l=0.2 (14 um, 88% of the drive of the 11/0.15 it replaced), whose
       threshold no longer falls with the drain's voltage; the divider's input pmos
       high-threshold, 3/0.15 in two fingers (doc/failures/vco-taper-static-current.md,
       div-input-static-current.md).
     - Gate bench (CI runs of 8f5bff9 and 49440a5, extracted): taper_static_ua 0.61, 0.30 and 1.29 uA at
       tt, ss and ff processes at 125 C, 1.89 V. The div bench prints the input pmos's current
       with DIVCK at 0.78 VDD at its process at 125 C, 1.89 V: div_input_static_ua 1.156 uA at ff
       (`signoff sim signoff/viglo.toml div --corner ff`, schematic). A 2/0.15 high-threshold
       device first cost the divider its margin at two crossings; the 3 um device counts at 1.3
       times the fastest ring at every corner and crossing (doc/crossings.md). Fixed.
   * - J6
     - On the extracted cell at ss, 1.71 V, -40 C, CLK's high time fell to 0.39 of the period at
       1.52 GHz, and at 1.7 GHz CLK dropped pulses. The datasheet did not say up to which
       frequency CLK is whole.
     - moderate
     - The gate bench finds the highest frequency with whole pulses in band 0, and toggles CKEN at
       the fastest frequency a lock can reach, the band for 1.0 GHz with VCTRL 0.1 V above the
       accepted range. The drawn cell needed a wider restoring stage, a latch clock of its own and
       a wider latch for that case (doc/failures/vco-gate-clear-load.md). The datasheet gives the
       whole-pulse range at each corner and says that CLK_FREE passes the trial bands' clocks.
     - Gate bench (CI runs of 8f5bff9 and 49440a5, extracted): whole pulses in band 0 up to 2.33, 1.54 and
       3.16 GHz at tt, ss and ff; fast case at 1.403, 1.421 and 1.423 GHz with shortest pulses of
       0.486, 0.4005 and 0.497 and 3, 4 and 3 edges after CKEN falls, judged by the gate rows
       (met, with no margin at ss). Datasheet, Clock output. Fixed.
   * - J7
     - ngspice lowercases d_cosim's sim_args, so from a folder whose path holds a capital letter
       Icarus did not find the image, the logic never started and P stayed 0.
     - serious
     - The image is passed by its path relative to the folder where ngspice runs, and a path that
       would still hold a capital is refused. A run whose log shows "Unable to open input file" or
       d_cosim's port-count warning is stopped at once and fails with that line, because ngspice
       otherwise waits on the logic until its time-out.
     - ``tests/test_cosim.py``: a co-simulated deck built and run from a folder named with
       capitals and a space, an absolute image path planted in a deck run from a folder with
       capitals (stopped, failing with Icarus's line), the port-count warning of a recorded log
       (tests/cases/cosim/unstarted.log) failing the log check. ``make loop`` from a clone in
       /tmp/VIGLO_Run/VIGLO with an empty HOME (commit abc1c2e) exited 0 with 9 CLK edges a
       REF cycle, lock 1.0849 us, spur -75.69 dBc, and again from /tmp/VIGLO_Run3/VIGLO
       (commit c41c2ce) with 9 CLK edges, lock 1.0649 us, spur -75.58 dBc. Fixed.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - K1
     - LOCKED fell, setting LOCK_LOST, just after the first lock at ss, -40 C, 1.0 GHz: the first
       count window held FB edges lost in the pull-in.
     - serious
     - Count windows open after the first LOCKED.
     - Case integer_1000_ss_cold, row logic_first_lock. Fixed.
   * - K2
     - Supply-jitter rows read as the IP's figure; their bench holds VCTRL on an ideal source,
       leaving out the ripple that the window monitor and pump couple into it.
     - moderate
     - Rows say so; ripple as 20 mV amplitude.
     - Documents. Fixed.
