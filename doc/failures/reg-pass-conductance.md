# Regulator: minimum-length pass device passed the supply ripple

The first pass device was 200 um at l=0.15 um. In a scratch operating-point run at tt with 1 mA load it had gm = 10.4 mS and gds = 1.34 mS, an intrinsic gain of 7.8. The scratch AC run at tt with 1 kohm gave -19.5 dB from VDD to VREG at 20 MHz and a closed-loop bandwidth of 19.8 MHz, against -31 dB and 50 MHz.

A sweep at 1 mA with W/L held gave gds of 1.31, 0.56, 0.33, 0.29 and 0.21 mS for l = 0.15, 0.18, 0.2, 0.25 and 0.3 um, at source-gate voltages of 0.85 to 1.06 V. We took l=0.2 um, which quarters the output conductance for 0.14 V more gate drive. A longer pass device needs a gate below what the NMOS pair can reach when VCTRL is at 1.3 V. The pass device is now 400 um, and the gate load is one 13.3 um unit of the same length, so the pass current is 30 times the diode current.
