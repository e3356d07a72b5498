# pfd: phase monitor threshold spread

The lock rule needs PHOK low for any UP or DN pulse wider than a threshold between 1.0 and 1.9 ns at every corner and crossing. The first monitor discharged an 80 fF MIM capacitor through a 28 kohm res_high_po resistor, so its threshold followed the RC product, which the kit moves from 0.74 to 1.34 times typical between ff and ss. It gave 2.25 to 4 ns, and no single RC can be centred in a window of 1.9 to 1. A timer whose current is set by the REF period was needed.

Two designs were tried.

- A switched capacitor clocked by REF set the timer current to Csample x Vtrip x 100 MHz, with an amplifier holding the capacitor's node at the trip of a replica sense inverter. With a 10 pF compensation capacitor and a 1 uA amplifier tail the loop slewed at about 0.25 V/us, and after 3 us of REF at tt its node was still near 0 V and the timer current near zero, so PHOK never fell in the bench's 6.1 us sweep. Stability called for 20 pF or more of compensation at a useful tail current, and every run would need microseconds of REF before the monitor worked.
- A ramp reference, kept. A 250 fF ramp capacitor charges from a mirrored current over each whole REF period and is emptied by a 0.3 ns pulse just after the rising edge. A 55 fF hold capacitor follows it while REF is low and holds the peak through the high half. Charge conservation makes the held peak equal to Iramp x 10 ns / Cramp whatever the duty of REF. The timer charges from an equal current while UP or DN is high, and a PMOS comparator flags it when it passes the held level, so the threshold is Ctimer / Cramp of a REF period. The monitor works from the second REF cycle, with no loop to settle.

With 4.5 uA in the ramp the held peak was only 0.15 to 0.23 V, and fixed offsets at the comparator and the timer's switching moved the threshold by 0.2 ns between corners and between UP and DN (0.90 to 1.35 ns). Doubling both currents (about 9 uA, peak 0.3 to 0.45 V) brought that spread down to 0.3 ns. Ctimer was then trimmed to 3.4 um square.

| Corner | UP threshold (ns) | DN threshold (ns) | Reset pulse (ps) |
|---|---|---|---|
| tt | 1.313 | 1.354 | 237 |
| ss | 1.215 | 1.344 | 302 |
| ff | 1.311 | 1.483 | 186 |
| ss_cold | 1.191 | 1.291 | 330 |

Runs: `signoff sim signoff/viglo.toml pfd --corner tt|ss|ff` and `signoff sim benches/crossings.toml pfd --corner ss_cold`, schematic, figures phok_up_threshold_ns, phok_dn_threshold_ns and reset_up_ps. The threshold is the width of the pulse whose cycle first pulls PHOK low while the offset sweeps by 20 ps a REF cycle. Earlier versions were run the same way at tt, ss and ff, and the switched-capacitor version in a scratch transient at tt.
