.subckt pll REF EN REGEN P0 P1 P2 P3 B0 B1 B2 B3 I0 I1 I2 I3 I4 I5 I6 CLK FB PHOK VCTRL VREG VDD VSS

* DETECTOR AND PUMP
xpfd REF FB EN UP UPB DN DNB PHOK VDD VSS pfd
xcp UP UPB DN DNB VCTRL EN I0 I1 I2 I3 I4 I5 I6 VDD VSS cp
xlf VCTRL VSS lf

* REGULATOR AND OSCILLATOR
xreg VCTRL VREG REGEN VDD VSS reg
xvco VREG B0 B1 B2 B3 CLK DIVCK VDD VSS vco

* DIVIDER
xdiv DIVCK P0 P1 P2 P3 FB VDD VSS div

* WIRE LOADS
cup UP VSS 3f ; wire, 30 um pfd to pump
cupb UPB VSS 3f ; wire, 30 um pfd to pump
cdn DN VSS 3f ; wire, 30 um pfd to pump
cdnb DNB VSS 3f ; wire, 30 um pfd to pump
cvctrl VCTRL VSS 10f ; wire, 100 um pump to filter and regulator
cvreg VREG VSS 8f ; wire, 80 um regulator to ring
cdivck DIVCK VSS 5f ; wire, 50 um buffer tap to divider
cfb FB VSS 5f ; wire, 50 um divider to pfd and logic
.ends pll
