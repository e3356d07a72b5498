# pfd: averaging phase monitor too slow

The first phase monitor averaged the pulse duty on a 580 fF capacitor, discharged through about 50 kohm while UP or DN was high and recharged through about 115 kohm otherwise, and buffered that level as PHOK. Its threshold was a resistor ratio, so it held 3.5 to 4.1 ns of pulse width at tt, ss and ff.

It did not flag single cycles. A steady 5 ns lag took about 10 REF cycles to pull PHOK low, and one or three isolated cycles with a 5 ns error did not pull it low at all (the averaged node fell only to 1.60 and 1.37 V). Near the threshold PHOK also toggled at arbitrary times in the cycle.

The monitor now times each pulse on an 80 fF capacitor and samples the result at the falling REF edge, so PHOK reports each cycle and changes only in the low half of REF. In the same tests at tt it goes low at the falling edge of the first 5 ns cycle and stays low at exactly one rising REF edge for the single cycle and three for the burst. The price is a threshold that follows the kit's RC corners, described in the note on the monitor threshold.

Runs: scratch transients of the schematic with the kit models at tt, with a 5 ns lag from the start that steps to zero after 15 cycles, and with one and with three cycles of 5 ns lag among zero-error cycles.
