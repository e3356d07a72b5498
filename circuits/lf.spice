.subckt lf VCTRL VSS

* ZERO RESISTOR
* Width matches the pump's reference resistor, so Icp*R holds across corners.
XR VCTRL zero VSS sky130_fd_pr__res_high_po w=1.41 l=18.77 ; 4.6 kohm at tt, 13.5 squares of 325 ohm plus a 221 ohm head
Czero zero VSS 5f ; wire

* INTEGRATING CAPACITOR
* m= multiplies the unit, mult= only scales the kit's mismatch term.
XC1 zero VSS sky130_fd_pr__cap_mim_m3_1 w=29.665 l=29.665 mult=54 m=54 ; 54 units of 1.78 pF, 96 pF, under the 30 um maximum

* RIPPLE CAPACITOR
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 mult=3 m=3 ; 3 units of 1.8 pF, 5.4 pF

.ends lf
