# Charge pump: DAC legs of different finger width did not scale

The DAC legs were first drawn as single fingers of 1, 2, 4 ... 64 um at 2 um length. In a scratch operating-point run at tt with one bit set at a time, the legs gave 2.28, 3.22, 5.10, 8.68, 16.6, 32.6 and 64.3 units of 0.3125 uA. The narrow PMOS carries a much higher current density than the wide one, so code 127 came out 4% high and the low bits were far off.

Every leg and the reference diode are now built from 1 um fingers (nf equal to the weight), so every finger has the same geometry. The same run then gives 1.03, 2.04, 4.08, 8.16, 16.3, 32.6 and 65.1 units, and the reference resistor was trimmed to put code 64 at 20.0 uA at tt.
