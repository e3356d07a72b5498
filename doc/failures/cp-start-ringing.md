# cp: bias start time read from a ringing current

The cp bench measures how long the pump's currents take to come within 1% of their final value after EN rises. Its first run failed at tt with "the pump current has not settled by the end of the run". The current into the source that holds VCTRL alternated from step to step between 5.54 and 4.47 uA to the end of the 12 us transient. Trapezoidal integration rings on the current of an ideal source across a capacitive node after a step, and nothing damps it.

That transient now uses Gear integration. The current then settles smoothly, and the start time is 0.78 us at code 16 and 0.22 us at code 127 at tt (`signoff sim signoff/viglo.toml cp --corner tt --samples 0`, schematic).
