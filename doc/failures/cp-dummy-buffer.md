# Charge pump: dummy buffer could not hold the dummy node

The dummy-node buffer first had a tail equal to the pump current, biased from the sink mirror. With UP held on and DN off, the sink pulls its whole current from the dummy node, and a five-transistor amplifier can source no more than its tail. In a scratch operating-point run at tt, code 64, VCTRL at 1.05 V, the dummy node sat at 0.33 V instead of 1.05 V, and the first cascode bias (sink cascode gate at 1.48 V) had also put the sink drain at 0.7 V, far more than it needs.

The tail is now twice the pump current. The dummy node then stays within 75 mV of VCTRL in both static states, and within 40 mV of it through 1 ns pulses. The sink cascode diode was resized (w=1 um, l=7 um) to bring the sink drain to 0.41 V at tt.
