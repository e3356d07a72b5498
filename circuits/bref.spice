.subckt bref VBREF VBUF VDD VSS

* BUFFER RAIL REFERENCE
* A fixed fraction of VDD for the VBUF regulator, behind a pole near 120 kHz, so
* 20 MHz ripple on VDD reaches VBUF only through the regulator's rejection. Both
* arms are the same strip, so the fraction holds at every resistor corner and
* temperature, and the ladder draws about 2 uA.
XTOP VDD VBREF VSS sky130_fd_pr__res_high_po w=0.35 l=175 ; 0.16 MOhm, upper arm
XBOTTOM VBREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700 ; 0.64 MOhm, lower arm, VBREF at 0.80 of VDD
XFILTER VBREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=6 mult=6 ; 10 pF, 1.3 us with the arms' 0.13 MOhm

* RAIL LOAD
* The regulator was sized for the ring's milliamperes. Under the buffer's 0.1 to
* 0.3 mA alone its loop has little gain and the rail followed VDD at 20 MHz.
XBLEED VBUF VSS VSS sky130_fd_pr__res_high_po w=2 l=8.5 ; 1.4 kOhm, about 1 mA, where the regulator rejects VDD by 30 dB or more
.ends bref
