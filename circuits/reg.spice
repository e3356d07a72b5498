.subckt reg VCTRL VREG EN VDD VSS

* Multi-unit devices carry m= and an equal mult=. The kit's mult only scales
* the mismatch term, while m multiplies the device.

* BIAS
XRB VDD bias_top VSS sky130_fd_pr__res_high_po w=0.35 l=55 ; 56 kohm, 18 uA at tt
XMEN bias_top EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch, 30 mV drop
XMB bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; tail reference, 32 um2 for low flicker
Cbias_top bias_top VSS 1f ; wire
Cbias bias VSS 2f ; wire

* BIAS FILTER
* The reference current follows VDD through the resistor, and the reference
* device's flicker noise reaches the output while the pair is unbalanced by
* the pass gate current. A 100 kHz low-pass keeps both off the tail.
XRF bias tail_bias VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm
XMBC VSS tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=200 mult=200 ; 30 pF, corner near 100 kHz
Ctail_bias tail_bias VSS 2f ; wire

* OTA
* The mirror is full (1:1), so tail current ripple cancels at the output.
XMT tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=84 mult=84 ; 1:21, about 380 uA at tt
XMF fold VREG tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 mult=30 ; feedback input, 300 um2 for flicker, weak inversion
XMI gate VCTRL tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 mult=30 ; reference input, 300 um2 for flicker, weak inversion
XMD fold fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 ; mirror diode, short and wide for input headroom at 1.33 V
XMM gate fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 ; mirror output
Ctail tail VSS 5f ; wire
Cfold fold VSS 5f ; wire

* GATE LOAD
* The diode holds the pass gate near 1/gm from VDD, so the gate pole stays
* above the crossover and the gate follows supply ripple. No Miller capacitor.
XMG gate gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; 1:15 of the pass device
XMU gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate pull-up when disabled
Cgate gate VSS 5f ; wire

* PASS DEVICE
* A standard device needs its gate near 0.5 V for the ring's current at ss
* -40 C, below what the pair's tail allows, and four times the gate area,
* which would pull the gate pole under the crossover.
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20 ; low threshold for drop-out and the gate pole, 100 um for 0.8 mA

* DECOUPLING
* With the 40 pF in the vco cell, VREG carries about 92 pF, the dominant pole.
XMC VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=350 mult=350 ; 52 pF

.ends reg
