# Regulator under the three-times-wider ring

The drawn ring needed devices three times the first cut to reach 1.0 GHz at ss inside the accepted range (note on the extracted ring's speed). Its current at the top of the control window in band 0 rose with them: 1.40 mA at tt, 1.03 mA at ss, 1.92 mA at ff and 1.83 mA at ff_passives_high, against about 0.5 to 0.7 mA before.

## What failed

The regulator's OTA drives a gate diode at a ninth of the pass device's current (1:8.2). At the heaviest load its output current approaches half the tail current, the pair runs unbalanced and its gm falls. From `signoff sim -j 1 --samples 0 signoff/viglo.toml reg` and `benches/crossings.toml reg` on commit ff8306e, extracted oscillator:

| Corner | Error of VREG at the window's top | Drop-out (plan: under 450 mV) | Bandwidth (plan: 50 to 75 MHz) |
|---|---|---|---|
| tt | -56.7 mV | 453 mV | 63.6 MHz |
| ss | -48.3 mV | 425 mV | 57.3 MHz |
| ff | -69.6 mV | 485 mV | 67.9 MHz |
| ff_passives_high | -93.0 mV | 509 mV | 46.0 MHz |

The drop-out figure is VDD less VREG with VCTRL at 0.78 VDD, so it grows by the regulation error: the pass device is not short of headroom there.

At the top of the accepted range (0.78 VDD less 0.16 V, so 1.174 V at 1.71 V and 1.314 V at 1.89 V) the same bench with the figure `reg_error_accept_mv` added gave, on commit 828e45d:

| Corner | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Ring current | 0.99 mA | 0.73 mA | 1.40 mA | 0.61 mA | 1.02 mA | 0.74 mA | 1.35 mA |
| Error of VREG | -33.2 mV | -27.1 mV | -42.4 mV | -22.1 mV | -29.8 mV | -20.7 mV | -55.7 mV |

A larger pass-to-diode ratio cannot mend this by itself. The diode and the pass device share their gate voltage, so the diode carries I/r of the load current I and has a conductance of gm/r. The error is the diode's current over the pair's transconductance, and the crossover is that transconductance times r over the decoupling, so their product is the load current over the decoupling whatever r and the tail current are. At 1.6 mA on 77 pF an error of 15 mV needs a crossover near 200 MHz.

## Tried

- Pass device and gate diode both 1.5 times wider (m=30 and m=3, the 1:8.2 ratio kept), scratch: the error at ff went from -69.6 to -65.9 mV and the bandwidth at ff to 78.7 MHz (with the ring's 40 pF of MIM then in the cell). Reverted.
- Gate-current compensation into the mirror's diode side, scratch: a replica of the gate diode, its gate behind a 200 kHz filter, fed three quarters of the diode's current into the mirror diode's drain. The error at the window's top fell to -15 mV at tt and ss, but at ff and ff_passives_high near the window's top the replica's current exceeded the feedback input's, the mirror diode turned off and the bandwidth fell to 11 to 22 MHz. The tail at ff_passives_high is only about 350 uA. Dropped.

### Bench for the sink

The sink of attempt 2 and of attempt 3's first form settles over microseconds from the operating point, and a ring run from its operating point reads VREG 6 to 17 mV above its settled value 30 to 60 ns in (`reg_offset_run_mv` against `reg_offset_mv` below). The bench therefore measures the ring's current in the ring runs and reads the errors and the drop-out at the small-signal copy's operating point with a load set to that current. The rejection is the 20 MHz part of VREG in the run with ripple less that in a run without, both 300 ns long. On commit 828e45d at ff_passives_high this reads -36.35 dB, against -36.25 dB from the ripple run alone, and the errors agree with the ring runs' within 1 mV, because that regulator settles in nanoseconds.

### Attempt 2: gate-current sink

A replica of the gate diode (three of four units) drives an NMOS diode, whose gate voltage is filtered at 200 kHz (25 kohm, 30 pF) and mirrored 1:1 onto the pass gate, so the sink takes three quarters of the diode's current at DC and the pair stays balanced. At the crossover the filter holds the sink constant and the gate load is the diode alone. The sink stays under the diode's current, so the gate keeps a positive conductance at DC. Pass device unchanged (l=0.5 um).

`signoff sim -j 1 signoff/viglo.toml reg --corner tt,ss,ff`, `signoff sim -j 1 benches/crossings.toml reg --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high`, the reg bench as changed above, extracted oscillator:

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz | Error at the accepted top | Error at the window's top | Ring current there | Drop-out | Noise at 1 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 64.9 MHz | 76.4 deg | -36.7 dB | -6.4 mV | -16.7 mV | 1.59 mA | 413 mV | 6.9 nV/rtHz |
| ss | 56.7 MHz | 74.0 deg | -36.8 dB | -5.3 mV | -15.8 mV | 1.15 mA | 392 mV | 8.1 nV/rtHz |
| ff | 72.2 MHz | 79.3 deg | -35.8 dB | -8.0 mV | -18.4 mV | 2.22 mA | 434 mV | 6.3 nV/rtHz |
| ss_cold | 56.5 MHz | 76.3 deg | -39.0 dB | -3.5 mV | -8.8 mV | 1.13 mA | 385 mV | 6.4 nV/rtHz |
| ff_hot_low | 65.8 MHz | 75.3 deg | -34.7 dB | -4.1 mV | -17.5 mV | 1.56 mA | 394 mV | 7.7 nV/rtHz |
| ss_passives_low | 70.6 MHz | 71.1 deg | -37.9 dB | -2.8 mV | -12.4 mV | 1.16 mA | 389 mV | 7.7 nV/rtHz |
| ff_passives_high | 51.8 MHz | 82.6 deg | -34.4 dB | -11.8 mV | -24.6 mV | 2.21 mA | 440 mV | 6.8 nV/rtHz |

The error, the drop-out and the bandwidth met the plan, but the rejection missed 35 dB at ff_hot_low and ff_passives_high. VREG now sits at VCTRL, 35 mV higher than before at ff_passives_high, so the pass device has that much less source-drain voltage and the ring draws 1.20 mA instead of 1.04 mA. At an equal 1.2 mA load, a scratch AC run at ff_passives_high gave -36.7 dB against -37.5 dB for the regulator of commit 828e45d, and removing the sink restored it. The four crossings were first run on the bench of commit 828e45d, whose single ripple run and early window read -30.2 to -36.2 dB and offsets of +5 to +14 mV at Vmid, both from the sink's settling, which led to the bench change above.

### Attempt 3: longer pass device, seven-eighths sink

The pass device went to l=0.6 um (w=6 um, m=20) for a lower output conductance, and the gate diode to eight units of 1.76 um at the same length (1:8.5). The sink takes seven eighths of the diode's current. The longer pass device raised the loop gain, so XMC grew from 15 to 22.5 pF to hold the bandwidth under 75 MHz at ff.

First form, with the sink's filter still at 200 kHz, same commands and bench. The last two columns are VREG less VCTRL at Vmid, 30 to 60 ns into the ring run and at the copy's operating point.

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz | Error at the accepted top | Error at the window's top | Ring current there | Drop-out | Noise at 1 MHz | Ring run at Vmid | Settled at Vmid |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 64.9 MHz | 73.2 deg | -37.6 dB | -1.9 mV | -9.0 mV | 1.62 mA | 405 mV | 7.0 nV/rtHz | +13.0 mV | +0.8 mV |
| ss | 56.4 MHz | 70.6 deg | -37.6 dB | -1.8 mV | -9.6 mV | 1.17 mA | 386 mV | 8.2 nV/rtHz | +13.1 mV | +0.5 mV |
| ff | 72.8 MHz | 76.2 deg | -36.8 dB | -2.3 mV | -8.9 mV | 2.28 mA | 425 mV | 6.3 nV/rtHz | +14.5 mV | +1.0 mV |
| ss_cold | 56.9 MHz | 73.2 deg | -40.0 dB | -0.3 mV | -1.1 mV | 1.16 mA | 377 mV | 6.4 nV/rtHz | +7.7 mV | +1.7 mV |
| ff_hot_low | 64.1 MHz | 72.4 deg | -35.5 dB | -0.2 mV | -10.7 mV | 1.58 mA | 387 mV | 7.7 nV/rtHz | +18.6 mV | +2.4 mV |
| ss_passives_low | 69.0 MHz | 67.5 deg | -38.7 dB | -0.1 mV | -7.3 mV | 1.17 mA | 384 mV | 7.7 nV/rtHz | +12.0 mV | +1.9 mV |
| ff_passives_high | 52.7 MHz | 79.9 deg | -35.5 dB | -4.4 mV | -12.7 mV | 2.28 mA | 429 mV | 6.9 nV/rtHz | +16.4 mV | -0.6 mV |

With this form the model bench at ss (`signoff sim -j 1 signoff/viglo.toml model --corner ss`) gave bw_mhz 2.43 to 2.55 MHz, pm_deg 59.18 to 59.57 deg and settle_us 2.50 us, against 2.46 to 2.54 MHz, 59.3 to 59.6 deg and 2.59 us in the README. It measured the regulator's pole at 66.75 MHz (ss, band 1 at 1.094 V). The supply bench, `signoff sim -j 1 signoff/viglo.toml vco_supply --corner ss --at temp=-40`, failed with "mean period moves 5.257 ps over the window, the ring is still settling": a 200 kHz filter lets VREG drift for microseconds from the run's operating point, longer than the bench's 600 ns wait.

Final form: the filter's resistor went from 25 kohm to about 1 kohm, which with the NMOS diode's 1/gm puts the corner near 3 MHz, still more than a decade under the crossover. In scratch AC runs this added 0.3 to 0.9 nV/rtHz at 1 MHz, cost under 0.2 dB of rejection and moved the bandwidth and the phase margin by under 1 MHz and 1 deg. Same commands and bench, with the start-up copy at Vmid's load:

| Corner | Bandwidth | Phase margin | Rejection at 20 MHz | Error at the accepted top | Error at the window's top | Ring current there | Drop-out | Noise at 1 MHz | Ring run at Vmid | Settled at Vmid | Start-up error at 3 us / 5 us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.0 MHz | 72.0 deg | -37.6 dB | -1.8 mV | -8.8 mV | 1.60 mA | 405 mV | 7.5 nV/rtHz | +9.3 mV | +0.9 mV | -1.3 mV / 0.5 mV |
| ss | 56.3 MHz | 69.5 deg | -37.6 dB | -1.7 mV | -9.4 mV | 1.16 mA | 386 mV | 8.6 nV/rtHz | +9.8 mV | +0.5 mV | -2.4 mV / 0.0 mV |
| ff | 73.3 MHz | 74.9 deg | -36.7 dB | -2.1 mV | -8.7 mV | 2.25 mA | 424 mV | 6.9 nV/rtHz | +9.7 mV | +1.1 mV | -0.5 mV / 0.9 mV |
| ss_cold | 57.0 MHz | 72.0 deg | -39.8 dB | -0.2 mV | -0.9 mV | 1.15 mA | 377 mV | 6.8 nV/rtHz | +6.1 mV | +1.8 mV | -1.2 mV / 1.3 mV |
| ff_hot_low | 64.1 MHz | 71.3 deg | -35.8 dB | -0.1 mV | -10.5 mV | 1.57 mA | 387 mV | 8.2 nV/rtHz | +13.7 mV | +2.6 mV | 0.8 mV / 2.3 mV |
| ss_passives_low | 68.7 MHz | 66.7 deg | -38.7 dB | -0.1 mV | -7.2 mV | 1.16 mA | 383 mV | 8.0 nV/rtHz | +8.9 mV | +2.0 mV | 0.3 mV / 1.7 mV |
| ff_passives_high | 53.6 MHz | 78.4 deg | -35.7 dB | -4.3 mV | -12.4 mV | 2.25 mA | 428 mV | 7.7 nV/rtHz | +11.5 mV | -0.5 mV | -4.3 mV / -1.1 mV |

The supply bench on the final form, same command, still failed its settling check, now with "mean period moves 0.100 ps over the window" against a limit of 0.1 ps, where the first form moved 5.257 ps. Its jitter was therefore not measured. That bench was being changed in the same working tree at the time, and its drift with the regulator of commit 828e45d was not run, so the part of the 0.100 ps that the sink's remaining settling causes is not known. A faster filter (15 pF, corner near 6 MHz) gave 65.9 deg of phase margin at ss_passives_low and 8.7 nV/rtHz at 1 MHz at ss in scratch AC runs, and was not run on the benches.

Noise at 10 kHz and 100 kHz fell with the pair balanced, to about 35 to 43 and 14 to 17 nV/rtHz (42 to 98 and 16 to 33 before), so the flicker corner moved down. With VREG at VCTRL the ring draws more at the same VCTRL (2.25 mA at the window's top at ff_passives_high against 1.83 mA), and VCTRL for a given VREG near the accepted top falls by 20 to 50 mV against commit 828e45d.

Open points of this form:

- The rejection holds 35 dB with under 1 dB to spare at ff_hot_low and ff_passives_high.
- A ring run from an operating point sees VREG 4 to 12 mV above its settled value 30 to 60 ns in (ring-run and settled columns), because the sink starts from the ring's current at the operating point, where the ring is held by its initial condition. The oscillator benches read frequency 12 to 25 ns into such runs, so they read VREG, and the frequency against VCTRL, too high by about that much until they let the sink settle or start it from its settled state. The sequencer waits 512 cycles after each preset, far longer than the sink's settling.
- At ss_cold with VCTRL above about 1.28 V, over 0.1 V beyond the accepted range, the feedback input runs into triode under the mirror (its drain near 0.59 V). A scratch AC run at the window's top with the ring's current gave a low-frequency gain of 1.13 and a rejection at 20 MHz of about -17 dB. The regulator of commit 828e45d had that input at 0.12 V drain-source there as well.

## Status

Attempt 3's final form met the plan on the reg bench: with band 0's ring current, the error of VREG against VCTRL was -0.1 to -4.3 mV at the accepted range's top and -0.9 to -12.4 mV at the window's top at tt, ss, ff and the four crossings (-21 to -56 mV and -39 to -93 mV before), with drop-out 377 to 428 mV, bandwidth 53.6 to 73.3 MHz, phase margin 66.7 deg or more, rejection at 20 MHz 35.7 dB or more, noise at 1 MHz 8.6 nV/rtHz or less and the start-up within 5 mV 3 us after EN.

It was not adopted, and circuits/reg.spice stays the regulator of commit 828e45d. The sink's filtered node starts each ring run from the ring's current at the operating point, so for the first 30 to 60 ns VREG sits 6 to 14 mV above its settled value (the ring-run and settled columns above). Every calibration in the benches reads the oscillator 12 to 40 ns into such runs: the sequencer's rule in vco_temp, cp and the loop, the model's fit and the settling run. Their frequency against VCTRL would read high by about that much, which is most of the 20 mV margin that the calibration coverage row is judged with. Letting the sink settle in every short run costs about five times their CPU. The supply bench on the final form also failed its settling check (0.100 ps against 0.1 ps). A sink whose filter settles within the runs' 12 ns would put its corner near 30 MHz, inside a decade of the crossover, and was not tried.

The bench keeps the changes made for the sink: errors read at the copy's operating point with the ring's measured current, `reg_error_accept_mv`, and the rejection against a run without ripple. On the committed regulator these read as the first table of this note and within 0.1 dB of the single ripple run.

Still open against the plan, after three attempts: drop-out 453 to 509 mV at tt, ff and ff_passives_high (plan under 450 mV) and bandwidth 46.0 MHz at ff_passives_high (plan 50 to 75 MHz), the figures of the first table. The oscillator's range at the cold slow die was mended in the ring instead (note on the cold slow die's range).
