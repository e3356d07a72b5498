# Regulator: long PMOS mirror left no headroom for the input pair

The first OTA used a PMOS mirror of w=4 um, l=0.3 um (two fingers). In a scratch operating-point run at tt, 1 kohm load, VCTRL at 1.05 V, the mirror diode sat at 1.19 V source-gate (threshold 0.93 V), which put its drain at 0.61 V. The feedback input, with its gate at 1.04 V, was then in triode. A diode scan of pfet_01v8 at 1 uA per square gave 0.83 V at l=0.15 um and 1.03 to 1.08 V at l=0.3 um, so a long PMOS cannot sit above an NMOS pair whose inputs reach 1.3 V on a 1.71 V supply.

The mirror is now l=0.18 um and 40 um wide. Its diode sits at 0.91 V at tt, and the inputs stay at twice the minimum length as planned. The PMOS mirror is the one place in the OTA below twice the minimum length.
