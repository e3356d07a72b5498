.subckt div DIVCK P0 P1 P2 P3 FB VDD VSS

* INPUT
* DIVCK comes from the oscillator's buffer rail and swings to VBUF only, 0.3 to
* 0.4 V under VDD. That leaves the clocked pmos of a TSPC stage on VDD partly on
* at ff, 125 C, and the first cell lost its state at the slowest band. Two
* inverters on VDD give the cells a full-swing clock CK. The first one's pmos is
* high-threshold, because a standard one still conducts with its gate at VBUF.
XINP1 CKB DIVCK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=2 ad=0.435 as=0.870 pd=0.58 ps=3.58 ; high threshold, 1.2 uA with its gate at VBUF at ff, 1.89 V, 125 C where the standard 1.5 um device drew 12 uA, w=3 so CKB rises in time at 1.3 times the fastest ring at ss, 1.71 V, -40 C
XINN1 CKB DIVCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; low threshold, its gate swings to VBUF only
XINP2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.870 as=1.740 pd=0.58 ps=6.58 ; drives the clocked stages, about 18 fF
XINN2 CK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 ; drives the clocked stages, about 18 fF
Cckb CKB VSS 1f ; wire
Cck CK VSS 3f ; wire

* FIRST CELL, CK
* Every flop is TSPC on the rising edge of its clock, with its logic in the first
* stage. The clocked PMOS sits next to the first-stage node and the switching
* input at the foot of each pull-down stack, so no inner node can share charge
* into that node while the clock is high. Each cell is a toggle flop (out) and a
* modulus flop (mod): mod is one input period long, the first after out falls
* while the next cell asserts its own mod, and with mod and the ratio bit high
* out stays low one more input period. This cell sets the speed of the chain,
* so its NMOS are LVT.
XT0P1A toggle0_first CK toggle0_stack1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clocked, rises in the 280 ps half period at 1.8 GHz
XT0P1B toggle0_stack2 out0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; toggle input, in series
XT0P1C toggle0_stack1 mod0 toggle0_stack2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; swallow inputs, in parallel
XT0P1D toggle0_stack1 bit0 toggle0_stack2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; swallow inputs, in parallel
XT0P1E toggle0_stack1 swallow_enable toggle0_stack2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; swallow inputs, in parallel
XT0N1A toggle0_first out0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; toggle path
XT0N1B toggle0_first bit0 toggle0_stack3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, static inputs on top
XT0N1C toggle0_stack3 swallow_enable toggle0_stack4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, static inputs on top
XT0N1D toggle0_stack4 mod0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, switching input at the bottom
XT0P2 toggle0_second CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XT0N2A toggle0_second toggle0_first toggle0_foot2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XT0N2B toggle0_foot2 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XT0P3 out0 toggle0_second VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the second cell clock, 15 fF
XT0N3A out0 CK toggle0_foot3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the second cell clock, 15 fF
XT0N3B toggle0_foot3 toggle0_second VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the second cell clock, 15 fF
XI0P out0_b out0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local load only
XI0N out0_b out0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; local load only
Cout0 out0 VSS 3f ; wire
Cout0_b out0_b VSS 1f ; wire
* Modulus flop: mod0 is one DIVCK period, the first after out0 falls inside mod1.
XM0P1A modulus0_first CK modulus0_stack1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clocked
XM0P1B modulus0_stack2 mod1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, three in series with the clock
XM0P1C modulus0_stack1 out0_b modulus0_stack2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, three in series with the clock
XM0N1A modulus0_first mod1_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; parallel pull-down
XM0N1B modulus0_first out0_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; parallel pull-down
XM0P2 modulus0_second CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM0N2A modulus0_second modulus0_first modulus0_foot2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM0N2B modulus0_foot2 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM0P3 mod0 modulus0_second VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; local load only
XM0N3A mod0 CK modulus0_foot3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local load only
XM0N3B modulus0_foot3 modulus0_second VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local load only
Cmod0 mod0 VSS 1f ; wire

* SECOND CELL, out0
XT1P1A toggle1_first out0 toggle1_stack1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clocked, 0.9 GHz
XT1P1B toggle1_stack2 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; toggle input, in series
XT1P1C toggle1_stack1 mod1 toggle1_stack2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; swallow inputs, in parallel
XT1P1D toggle1_stack1 bit1 toggle1_stack2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; swallow inputs, in parallel
XT1P1E toggle1_stack1 swallow_enable toggle1_stack2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; swallow inputs, in parallel
XT1N1A toggle1_first out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; toggle path
XT1N1B toggle1_first bit1 toggle1_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series, static inputs on top
XT1N1C toggle1_stack3 swallow_enable toggle1_stack4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series, static inputs on top
XT1N1D toggle1_stack4 mod1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series, switching input at the bottom
XT1P2 toggle1_second out0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XT1N2A toggle1_second toggle1_first toggle1_foot2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XT1N2B toggle1_foot2 out0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XT1P3 out1 toggle1_second VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the third cell clock, 10 fF
XT1N3A out1 out0 toggle1_foot3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the third cell clock, 10 fF
XT1N3B toggle1_foot3 toggle1_second VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the third cell clock, 10 fF
Cout1 out1 VSS 3f ; wire
XM1P1A modulus1_first out0 modulus1_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked
XM1P1B modulus1_stack1 mod2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XM1P1C modulus1_stack1 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XM1N1A modulus1_first mod2 modulus1_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XM1N1B modulus1_stack3 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XM1P2 modulus1_second out0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM1N2A modulus1_second modulus1_first modulus1_foot2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM1N2B modulus1_foot2 out0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge stage
XM1P3 mod1_b modulus1_second VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; four gate loads
XM1N3A mod1_b out0 modulus1_foot3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; four gate loads
XM1N3B modulus1_foot3 modulus1_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; four gate loads
XI1P mod1 mod1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; retime and cell loads
XI1N mod1 mod1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; retime and cell loads
Cmod1_b mod1_b VSS 2f ; wire
Cmod1 mod1 VSS 2f ; wire

* THIRD CELL, out1
* Its own modulus input is high. With bit3 low the cell is held at out2 low and
* mod2 high, the state it has at every load in the long range, so the chain runs
* as two cells (4 to 7) and moves between ranges at a load with no wrong period.
XT2P1A toggle2_first out1 toggle2_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked, 0.45 GHz
XT2P1B toggle2_stack2 out2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; toggle input, in series
XT2P1C toggle2_stack5 bit3_b toggle2_stack2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; in series, off in the short range
XT2P1D toggle2_stack1 mod2 toggle2_stack5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; swallow inputs, in parallel
XT2P1E toggle2_stack1 bit2 toggle2_stack5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; swallow inputs, in parallel
XT2N1A toggle2_first out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down
XT2N1B toggle2_first bit3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down
XT2N1C toggle2_first bit2 toggle2_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series, static input on top
XT2N1D toggle2_stack3 mod2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series
XT2P2 toggle2_second out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XT2N2A toggle2_second toggle2_first toggle2_foot2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XT2N2B toggle2_foot2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XT2P3 out2 toggle2_second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local load only
XT2N3A out2 out1 toggle2_foot3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local load only
XT2N3B toggle2_foot3 toggle2_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local load only
XI2P out2_b out2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local load only
XI2N out2_b out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local load only
Cout2 out2 VSS 1f ; wire
Cout2_b out2_b VSS 1f ; wire
XM2P1A modulus2_first out1 modulus2_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked
XM2P1B modulus2_stack1 out2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XM2P1C modulus2_stack1 bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XM2N1A modulus2_first bit3 modulus2_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series, static input on top
XM2N1B modulus2_stack3 out2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series
XM2P2 modulus2_second out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XM2N2A modulus2_second modulus2_first modulus2_foot2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XM2N2B modulus2_foot2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge stage
XM2P3 mod2 modulus2_second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two gate loads
XM2N3A mod2 out1 modulus2_foot3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two gate loads
XM2N3B modulus2_foot3 modulus2_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two gate loads
Cmod2 mod2 VSS 2f ; wire

* RETIME
* FB is mod1 taken again by CK, so its rising edge is one flop from CK.
* It stays high for one period of out0, two or three DIVCK periods.
XRP1A retime_first CK retime_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked
XRP1B retime_stack1 mod1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverting input
XRN1A retime_first mod1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverting input
XRP2 retime_second CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XRN2A retime_second retime_first retime_foot2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XRN2B retime_foot2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge stage
XRP3 retime_b retime_second VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output inverter
XRN3A retime_b CK retime_foot3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
XRN3B retime_foot3 retime_second VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
XIFP FB retime_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 fF of pfd, sampler and wire
XIFN FB retime_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 15 fF of pfd, sampler and wire
Cretime_b retime_b VSS 1f ; wire
CFB FB VSS 2f ; wire

* RATIO LATCHES
* load is high from the rising edge of mod1 to the rising edge of FB, each edge
* late by the NAND and inverter that make it (110 and 70 ps at tt, -40 C). The
* latches are static, so P may change at any time outside that window. The
* window is built from mod1 and retime_b by a NAND rather than from mod1_b and
* FB by a NOR, because the NOR's series PMOS could not raise load in time at 2.6
* GHz. Each keeper is cut off while load is high, so the pass gate writes
* without a fight.
XLDP1 load_b mod1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; closes the window, 8 fF
XLDP2 load_b retime_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; closes the window, 8 fF
XLDN1 load_b mod1 load_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the window, two in series
XLDN2 load_stack retime_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the window, two in series
XLDIP load load_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four pass gates and keepers, 7 fF
XLDIN load load_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; four pass gates and keepers, 7 fF
Cload load VSS 4f ; wire
Cload_b load_b VSS 4f ; wire
XL0SN bit0 load P0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL0SP bit0 load_b P0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL0P bit0_b bit0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives cell inputs, 4 fF
XL0N bit0_b bit0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives cell inputs, 4 fF
XL0KP1 keep0_up bit0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XL0KP2 bit0 load keep0_up VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL0KN2 bit0 load_b keep0_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL0KN1 keep0_down bit0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
Cbit0 bit0 VSS 3f ; wire
Cbit0_b bit0_b VSS 1f ; wire
XL1SN bit1 load P1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL1SP bit1 load_b P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL1P bit1_b bit1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives cell inputs, 4 fF
XL1N bit1_b bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives cell inputs, 4 fF
XL1KP1 keep1_up bit1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XL1KP2 bit1 load keep1_up VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL1KN2 bit1 load_b keep1_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL1KN1 keep1_down bit1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
Cbit1 bit1 VSS 3f ; wire
Cbit1_b bit1_b VSS 1f ; wire
XL2SN bit2 load P2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL2SP bit2 load_b P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL2P bit2_b bit2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives cell inputs, 4 fF
XL2N bit2_b bit2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives cell inputs, 4 fF
XL2KP1 keep2_up bit2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XL2KP2 bit2 load keep2_up VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL2KN2 bit2 load_b keep2_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL2KN1 keep2_down bit2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
Cbit2 bit2 VSS 3f ; wire
Cbit2_b bit2_b VSS 1f ; wire
XL3SN bit3 load P3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL3SP bit3 load_b P3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, 7 fF in 100 ps
XL3P bit3_b bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives cell inputs, 4 fF
XL3N bit3_b bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives cell inputs, 4 fF
XL3KP1 keep3_up bit3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XL3KP2 bit3 load keep3_up VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL3KN2 bit3 load_b keep3_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, off while loading
XL3KN1 keep3_down bit3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
Cbit3 bit3 VSS 3f ; wire
Cbit3_b bit3_b VSS 1f ; wire
* Codes 0 to 3 turn off every swallow and so divide by 4.
XSEP1 swallow_enable bit2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XSEP2 swallow_enable bit3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
XSEN1 swallow_enable bit2_b enable_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XSEN2 enable_stack bit3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
Cswallow_enable swallow_enable VSS 3f ; wire
CDIVCK DIVCK VSS 2f ; wire
.ends div
