Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. A second review of the plan and the specification followed. Each
finding below has a failing case that was worked by hand from the plan's own numbers. The table
keeps the fix and the test or run that covers it. A test that is not built yet is named here and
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
       swept offsets from FB, built as a design bench. Logic bench cases 900 to 860 MHz and 740 to
       700 MHz: not built yet (pending ``logic``).
   * - R2
     - The supply-ripple budget held only at 0.9 GHz and 1 GHz/V. At 0.7 GHz and 1.5 GHz/V, 20 mV
       at 20 MHz gives 39 ps against 25 ps.
     - serious
     - Kv bounded to 1.2 GHz/V by the band design. VREG ripple under 0.56 mV at 20 MHz.
     - ``vco_supply`` at the slow corner on the band with the largest Kv/f0: not built yet
       (pending). The regulator bench prints its supply rejection at 20 MHz. The present ring
       does not hold the Kv bound (2 to 5 GHz/V on the vco bench, schematic), so this case is open.
   * - R3
     - A step inside a band kept the pump code trimmed at calibration, so bandwidth moved from
       1.89 to 3.26 MHz across the band.
     - serious
     - Every change of N + F reloads the pump code from the stored Kv count at the same REF edge.
     - Logic bench step case and model bench bandwidth at both ends of the accepted range: not built
       yet (pending ``logic``, ``model``).
   * - R4
     - A target accepted 0.1 V inside the window used up the whole temperature headroom, so WHI
       flagged loss of lock during drift.
     - serious
     - Accept a step in the loop only with 0.1 V plus the corner's measured drift inside the window.
     - ``vco_temp`` at the ends of the accepted range, and a logic bench case refusing a target in
       the guard: not built yet (pending).
   * - R5
     - Lock needed four 256-cycle counts (10.2 us) and a count cannot see a 2 ns phase error.
     - serious
     - The detector gives PHOK; lock after 64 REF cycles with no pulse over 3.5 ns.
     - The detector's bench prints PHOK for 2 ns and 5 ns errors. The lock detector and its logic
       bench case are not built yet (pending ``logic``). Note that a static 2 ns error keeps PHOK
       high with a 3.5 ns threshold, so the planned case (a 2 ns error must not flag lock) needs
       a tighter threshold or a second condition in the lock detector.
   * - R6
     - The Kv count started while VCTRL still settled through the ladder, switch and R (1.1 us), so
       the code came out 23% high.
     - serious
     - 512 REF cycles of settling after every preset change and at regulator start.
     - Logic bench case with the preset source resistance and a window monitor settling run: not
       built yet (pending ``logic``, ``vmon``).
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
     - ``mash`` bench sequence with the switch to F = 0, and tests/test_mash.py, built. Logic bench
       case: not built yet (pending ``logic``).
   * - R9
     - Whole CI came to about 37 minutes from the plan's own bench times.
     - moderate
     - Short block benches (pump as a DC sweep, oscillator mismatch at the window ends only) and a
       CPU table in the plan.
     - The CI log of each landing, read against the table.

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
     - Ratio register testbench with a fractional start and a slip (tests/test_ratio.py). The lock
       detector's gating is not built yet (pending ``logic``).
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
       same 47 MHz crossover. At 3 mA the slow corner gives -28.8 dB, still short of -31 dB.
       ``vco_supply``: not built yet (pending).
   * - S3
     - The window monitor's thresholds come from a ladder on VDD, so they move with VDD, while
       benches used a fixed 0.80 to 1.30 V window. A band that reaches 1.00 GHz at 1.28 V passes the
       range row and still trips WHI on silicon at 1.71 V.
     - moderate
     - Window ends are 0.444 and 0.722 of the corner's VDD in every bench and in the step check.
     - ``vco`` bench and the loop bench's calibration use the VDD-scaled window, built.
       ``vco_temp`` and the step check: not built yet (pending).
