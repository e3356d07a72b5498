# 40 MHz step refused by code rounding

The sequencer refused a step from 860 MHz (F = 629146) to 820 MHz (F = 209715) as over 40 MHz.
Both fractions are rounded to the nearest code, so their difference is 419431, one more than
0.4 x 2^20 = 419430.4 truncated. The limit is now 419431, which is 40.00004 MHz.
