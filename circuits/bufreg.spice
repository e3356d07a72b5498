.subckt bufreg VBUF EN VDD VSS

* INTERIM: the earlier rail (ladder, a reg instance and a bleed) behind the new ports
XTOP VDD VBREF VSS sky130_fd_pr__res_high_po w=0.35 l=175 ; 0.16 MOhm, upper arm
XBOTTOM VBREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700 ; 0.64 MOhm, lower arm, VBREF at 0.80 of VDD
XFILTER VBREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=6 mult=6 ; 10 pF, 1.3 us with the arms' 0.13 MOhm
XREG VBREF VBUF EN VDD VSS reg
XBLEED VBUF VSS VSS sky130_fd_pr__res_high_po w=2 l=8.5 ; 1.4 kOhm, about 1 mA
.ends bufreg
