.subckt reg VCTRL VREG EN VDD VSS

* Multi-unit devices carry m= and an equal mult=. The kit's mult only scales
* the mismatch term, while m multiplies the device.

* BIAS
XRB VDD bias_top VSS sky130_fd_pr__res_high_po w=0.35 l=55 ; 56 kohm, 18 uA at tt
XMEN bias_top EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch, 30 mV drop
XMB bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail reference, 1:16
Cbias_top bias_top VSS 1f ; wire
Cbias bias VSS 2f ; wire

* BIAS FILTER
* The reference current follows VDD through the resistor. A 1 MHz low-pass
* keeps that ripple off the tail, which matters once a heavy load unbalances the pair.
XRF bias tail_bias VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm
XMBC VSS tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20 ; 3 pF, corner near 1 MHz
Ctail_bias tail_bias VSS 2f ; wire

* OTA
* The mirror is full (1:1), so tail current ripple cancels at the output.
XMT tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; about 290 uA at tt
XMF fold VREG tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 ; feedback input, weak inversion, twice minimum length
XMI gate VCTRL tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 ; reference input, weak inversion, twice minimum length
XMD fold fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 ; mirror diode, short for input headroom at 1.3 V
XMM gate fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 ; mirror output
Ctail tail VSS 2f ; wire
Cfold fold VSS 3f ; wire

* GATE LOAD
* The diode holds the pass gate near 1/gm from VDD, so the gate pole stays far
* above the crossover and the gate follows supply ripple. No Miller capacitor.
XMG gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=13.3 l=0.2 ad=3.86 as=3.86 pd=27.18 ps=27.18 ; 1:30 of the pass device
XMU gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate pull-up when disabled
Cgate gate VSS 5f ; wire

* PASS DEVICE
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 mult=40 ; 400 um for 3 mA, l=0.2 quarters the output conductance of l=0.15

* DECOUPLING
XMC VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1150 mult=1150 ; 170 to 180 pF over the window, the dominant pole

.ends reg
