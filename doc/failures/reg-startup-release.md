# Regulator: start-up of the constant-gm bias did not release at -40 C

The constant-gm reference has a second state with no current, so it carries a start-up: a pull-up holds a node high while the reference is off, and that node turns on a device that draws the PMOS mirror's gate down. Once the reference conducts, a sensing NMOS on its diode voltage must pull the node back to ground and keep the kick off.

The first sensing device was 4 um by 0.5 um. In scratch operating points it released everywhere with a 0.42 um by 8 um pull-up, but the operating point of the reg bench at ss_cold then needed ngspice's true gmin stepping (dynamic gmin stepping failed in 11 analyses). A stronger pull-up (2 um long) cured that and left the kick on at ff, ss_cold and ff_passives_high: the diode voltage there (0.68 to 0.72 V) is close to the threshold of a short device at -40 C, and up to 5 uA of kick current went into the reference. A 0.15 um sensing device did no better at ss_cold. A 0.42 um by 20 um PMOS leak into the reference, tried in place of the start-up, stopped the run at ss -40 C ("Pclm is not positive").

The sensing device is now a copy of the reference diode itself (eight 4 um by 2 um units, twice the diode), so it sinks a fixed multiple of the reference current at every corner, and the pull-up is 0.42 um by 2 um (4 to 8 uA). The kick node sits at 9 to 22 mV at every corner and crossing (scratch operating points). With the final pair the reg bench's operating points converge without gmin stepping warnings at every corner and crossing. An intermediate sizing still needed true gmin stepping at ss_cold in 7 analyses, so the operating point there stays one to watch. The bias filter's resistor is 25 kohm, half the former value, because with 50 kohm VREG was still 280 mV low 3 us after EN at ff_passives_high. The reg bench now starts a copy from EN with discharged capacitors and the ring's current as a resistor: VREG is within 18 mV of VCTRL after 3 us and within 8.4 mV after 5 us at every corner and crossing (figures `reg_start_3us_mv` and `reg_start_5us_mv`, schematic). The former regulator was within 2 mV after 3 us in the same scratch transient.
