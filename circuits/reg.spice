.subckt reg VCTRL VREG EN VDD VSS

* Multi-unit devices carry m= and an equal mult=. The kit's mult only scales
* the mismatch term, while m multiplies the device.

* ENABLE
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable inverter
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; enable inverter
Cenb ENB VSS 1f ; wire

* CONSTANT-GM BIAS
* The pair's transconductance, not its current, sets the loop bandwidth. A
* resistor from VDD gave a current that followed the supply and the resistor,
* while the pair's gm per amp fell with temperature, so the bandwidth spread
* 1.6 to 1 over the corners and crossings. This self-biased reference holds
* gm near 1/R, so mainly the resistor's corner and temperature move it.
XBP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; long for low supply sensitivity
XBP2 nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; mirror of XBP1
XBN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; reference diode, the tail's unit, about 16 uA at tt
XBN2 pb nb source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; four times XBN1
XRS source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3 ; 3.9 kohm sets gm
Cpb pb VSS 2f ; wire
Cnb nb VSS 2f ; wire
Csource source VSS 1f ; wire

* START-UP AND DISABLE
* The reference also rests with no current. While nb is low the pull-up holds
* start high and XSK draws pb down, until XBN1 conducts and XSS, a copy of it,
* takes start back to ground. A short sensing device missed nb at ss -40 C and
* left the kick on. A weaker pull-up made the operating point hard to find at
* ss -40 C (gmin stepping failed).
XSU start ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pull-up, 4 to 8 uA
XSS start nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 ; twice XBN1, so it overrides the pull-up at every corner
XSK pb start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up kick
XOFFN nb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the reference off when disabled
XOFFS start ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no kick when disabled
XOFFP pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the reference off when disabled
Cstart start VSS 1f ; wire

* BIAS FILTER
* The reference device's flicker noise reaches the output while the pair is
* unbalanced by the pass gate current. A 200 kHz low-pass keeps it off the tail.
XRF nb tail_bias VSS sky130_fd_pr__res_high_po w=0.35 l=25 ; 25 kohm, VREG within 30 mV 3 us after EN
XMBC VSS tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=200 mult=200 ; 30 pF, corner near 200 kHz
Ctail_bias tail_bias VSS 2f ; wire

* OTA
* The mirror is full (1:1), so tail current ripple cancels at the output.
XMT tail tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=126 mult=126 ; 1:31.5, about 500 uA at tt
XMF fold VREG tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40 ; feedback input, 300 um2 for flicker
XMI gate VCTRL tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40 ; reference input, 200 um wide to limit its gate-drain charge into VCTRL
XMD fold fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=31 mult=31 ; mirror diode, as long as the input headroom at ss -40 C allows
XMM gate fold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=31 mult=31 ; mirror output, its output conductance kept under the gate diode's
Ctail tail VSS 5f ; wire
Cfold fold VSS 5f ; wire

* GATE LOAD
* The diode holds the pass gate near 1/gm from VDD, so the gate pole stays
* above the crossover and the gate follows supply ripple. No Miller capacitor.
XMG gate gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78 m=2 mult=2 ; 1:8.2 of the pass device, sets the loop gain
XMU gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate pull-up when disabled
Cgate gate VSS 5f ; wire

* PASS DEVICE
* A standard device needs its gate near 0.5 V for the ring's current at ss
* -40 C, below what the pair's tail allows, and four times the gate area,
* which would pull the gate pole under the crossover.
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20 ; low threshold for drop-out and the gate pole, 0.5 um for output conductance

* DISCHARGE
* The pass device's leakage at ff 125 C held VREG near 0.3 V with EN low, where
* the ring draws as much. The ring's rail is brought to ground instead.
XOFFV VREG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; w=2 holds VREG at 3 mV when disabled at ff, 1.71 V, 125 C, where the pass device leaks

* DECOUPLING
* With the 10 pF of MIM in the vco cell, VREG carries about 77 pF. The damped
* part behind 74 ohm adds phase near the crossover. MIM moves 12% either way
* with the capacitor corner, which the crossings pair against the process, so
* the bulk of the ring's decoupling is MOS here.
XMC VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100 ; 15 pF
XMR VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=200 mult=200 ; 30 pF of the ring's decoupling
XRD VREG damp VSS sky130_fd_pr__res_high_po w=5.73 l=1.3 m=2 mult=2 ; 74 ohm damping
XMCD VSS damp VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=150 mult=150 ; 22 pF
Cdamp damp VSS 2f ; wire

.ends reg
