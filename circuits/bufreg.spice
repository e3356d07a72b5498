.subckt bufreg VBUF EN VDD VSS

* Multi-unit devices carry m= and an equal mult=. The kit's mult only scales
* the mismatch term, while m multiplies the device.

* ENABLE
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable inverter
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; enable inverter
Cenb ENB VSS 1f ; wire

* REFERENCE LADDER
* The ladder stays on VDD while disabled, so its filter is settled when EN
* rises. Five equal units set the ratio to 0.80 without end effects.
XTOP VDD tap VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 92 kohm unit, 3.9 uA through the ladder
XBOTTOM1 tap bottom1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; lower arm, unit
XBOTTOM2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; lower arm, unit
XBOTTOM3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; lower arm, unit
XBOTTOM4 bottom3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; lower arm, unit
XRREF tap VREF VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 183 kohm, with the ladder's 73 kohm behind the filter capacitor
XCREF VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=52 mult=52 ; 8 pF, 2 us with the arms and XRREF
Ctap tap VSS 2f ; wire
Cbottom bottom2 VSS 2f ; wire

* TAIL BIAS
XBS bias_top ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias switch
XRB bias_top nbias VSS sky130_fd_pr__res_high_po w=0.35 l=330 ; 300 kohm, about 3.2 uA at tt
XBN nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode, the tail's unit
XOFFB nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the tail off when disabled
XRBF nbias tail_bias VSS sky130_fd_pr__res_high_po w=0.35 l=270 ; 250 kohm, keeps the supply ripple on nbias off the tail
XCBF VSS tail_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15 mult=15 ; 2 pF near threshold, 0.5 us with XRBF
Cnbias nbias VSS 2f ; wire

* OTA
* The pair runs near weak inversion, where its gm per amp is highest. The
* full mirror cancels tail ripple at the output.
XMT tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 ; 1:20, about 65 uA at tt
XMF fold VBUF tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24 ; feedback input, W/L 240 for gm
XMI gate VREF tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24 ; reference input, matches XMF
Ctail tail VSS 2f ; wire

* The gate diode drops to 0.21 V at ff 125 C with the lightest load, so the
* mirror output is wide enough to stay out of triode there.
XMD fold fold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; mirror diode, low threshold for the pair's headroom
XMM gate fold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; mirror output, W/L 128 for a low saturation voltage
Cfold fold VSS 2f ; wire

* GATE LOAD
* The diode holds the pass gate a fixed drop under VDD, so the gate follows
* supply ripple. The pass device's 1:50 gives the loop its transconductance.
XMG gate gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; unit of the pass device, 2 to 6 uA
XMU gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate pull-up when disabled
Cgate gate VSS 2f ; wire

* PASS DEVICE
XMP VBUF gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=50 mult=50 ; 0.3 mA with 0.34 V across it at ss, 0.5 um for output conductance
XOFF VBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; discharges VBUF when disabled, against 13 uA of pass leakage at ff 125 C

* DECOUPLING
* The load step's dip is the step over the output capacitance times the
* loop's response time, and the gate pole limits the crossover to about 20 MHz.
XMC VSS VBUF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1000 mult=1000 ; 150 pF, for a 0.2 mA step within 20 mV
.ends bufreg
