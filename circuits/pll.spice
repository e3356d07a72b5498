.subckt pll_core REF FB EN REGEN PRE S0 S1 I0 I1 I2 I3 I4 I5 I6 PHOK WHI WLO VCTRL VREG VDD VSS

* DETECTOR AND PUMP
* The pump's bias starts with the regulator on REGEN, so both have settled
* when EN enables the detector and so releases the loop.
xpfd REF FB EN UP UPB DN DNB PHOK VDD_PFD VSS pfd
xcp UP UPB DN DNB VCTRL REGEN I0 I1 I2 I3 I4 I5 I6 VDD_CP VSS cp
xlf VCTRL VSS lf

* WINDOW MONITOR AND PRESET
xvmon VCTRL PRE S0 S1 WHI WLO VDD_VMON VSS vmon

* REGULATOR
xreg VCTRL VREG REGEN VDD_REG VSS reg

* WIRE LOADS
cup UP VSS 3f ; wire, 30 um pfd to pump
cupb UPB VSS 3f ; wire, 30 um pfd to pump
cdn DN VSS 3f ; wire, 30 um pfd to pump
cdnb DNB VSS 3f ; wire, 30 um pfd to pump
cvctrl VCTRL VSS 12f ; wire, 120 um pump to filter, regulator and monitor
* SUPPLY TAPS
* Zero-volt sources, so that a bench reads each block's own supply current.
vtap_pfd VDD VDD_PFD 0
vtap_cp VDD VDD_CP 0
vtap_vmon VDD VDD_VMON 0
vtap_reg VDD VDD_REG 0 ; the ring's current too, through VREG
.ends pll_core

.subckt pll REF EN REGEN PRE S0 S1 P0 P1 P2 P3 B0 B1 B2 B3 CKEN I0 I1 I2 I3 I4 I5 I6 CLK FB PHOK WHI WLO VCTRL VREG VBUF VDD VSS

* LOOP CORE
xcore REF FB EN REGEN PRE S0 S1 I0 I1 I2 I3 I4 I5 I6 PHOK WHI WLO VCTRL VREG VDD VSS pll_core

* BUFFER RAIL
* The buffer and gate have a regulator of their own. It starts with REGEN, as
* the ring's regulator does.
xbufreg VBUF REGEN VDD_BUFREG VSS bufreg

* OSCILLATOR
xvco VREG VBUF B0 B1 B2 B3 CKEN REGEN CLK DIVCK VDD_VCO VSS vco

* DIVIDER
xdiv DIVCK P0 P1 P2 P3 FB VDD_DIV VSS div

* WIRE LOADS
cvreg VREG VSS 8f ; wire, 80 um regulator to ring
cvbuf VBUF VSS 8f ; wire, 80 um buffer regulator to oscillator
cdivck DIVCK VSS 5f ; wire, 50 um buffer tap to divider
cfb FB VSS 5f ; wire, 50 um divider to pfd and logic

* SUPPLY TAPS
vtap_bufreg VDD VDD_BUFREG 0 ; the buffer's and the gate's current too, through VBUF
vtap_vco VDD VDD_VCO 0 ; the final taper into CLK's load, and the gate's clear
vtap_div VDD VDD_DIV 0
.ends pll
