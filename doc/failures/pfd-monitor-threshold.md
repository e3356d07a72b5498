# pfd: phase monitor threshold off target

The phase monitor discharges an 80 fF capacitor through a res_high_po resistor while UP or DN is high and compares it with the trip of an inverter. Three versions missed the 3.5 ns aimed at.

- With a 24 kohm resistor and a sense inverter of 0.5 um channels, the steady lag that pulled PHOK low lay between 2 and 3 ns at ff, 3 and 3.5 ns at tt and above 4.5 ns at ss. The slow sense inverter switched well after the timer crossed its trip, which at ss came after the falling REF edge that samples the flag.
- With minimum-length sense devices the flag was decided in time, but the trip rose to about 0.47 VDD and the threshold fell to under 2.5 ns at ff, 2.5 to 2.75 ns at tt and 3.25 to 3.5 ns at ss.

With a 30.5 um resistor (about 31 kohm) and minimum-length sense devices the threshold sat near 3.5 ns at tt, but at ss a timer that ran out after the falling REF edge was recharged before the next one, so a steady 5 ns lag left PHOK high. The recharge now waits while the timer has run out and the master has not yet seen it, and the resistor is 27 um long (about 28 kohm). PHOK falls for a steady lag between 3 and 3.25 ns at tt, 3.75 and 4 ns at ss and 2.25 and 2.5 ns at ff, and for a steady lead between 2.5 and 3 ns at tt, 3 and 3.5 ns at ss and under 2.5 ns at ff. The reset pulse adds 0.18 to 0.3 ns to each as a pulse width. At ss a timer that runs out only a few tenths of a nanosecond before the falling REF edge is sometimes missed, so for a steady lag of 4 to 5 ns PHOK is low at most rising REF edges but not all (three of four at 5 ns).

The remaining spread is the RC product itself, which the kit moves from 0.74 to 1.34 times its typical value between the ff and ss corners (resistor 20.9, 24.3 and 28.4 kohm, capacitor 72, 83 and 96 fF at ff, tt and ss). A single RC cannot hold 3 to 4.5 ns at every corner. Comparing the timer with a second one discharged for the REF high time would make the threshold a resistor ratio.

Runs: scratch sweeps of the schematic with the kit models at tt, ss and ff, steady offsets of 2 to 9 ns lagging and 2.5 to 6 ns leading, PHOK read over the last 40 ns of 70 ns, and an operating point of the resistor and capacitor alone at each corner.
