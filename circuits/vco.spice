.subckt vco VREG B0 B1 B2 B3 CLK DIVCK VDD VSS

* RING
XRINGP1 RING2 RING1 VREG VREG sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.410 as=8.410 pd=58.580 ps=58.580 ; 0.15 um, |Vtp| is 0.8 V at 0.30 um
XRINGN1 RING2 RING1 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.770 as=3.770 pd=26.580 ps=26.580 ; band 0 near 1.5 GHz at ss high end
XRINGP2 RING3 RING2 VREG VREG sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.410 as=8.410 pd=58.580 ps=58.580 ; 0.15 um, |Vtp| is 0.8 V at 0.30 um
XRINGN2 RING3 RING2 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.770 as=3.770 pd=26.580 ps=26.580 ; band 0 near 1.5 GHz at ss high end
XRINGP3 RING1 RING3 VREG VREG sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.410 as=8.410 pd=58.580 ps=58.580 ; 0.15 um, |Vtp| is 0.8 V at 0.30 um
XRINGN3 RING1 RING3 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.770 as=3.770 pd=26.580 ps=26.580 ; band 0 near 1.5 GHz at ss high end
CRING1 RING1 VSS 4f ; wire
CRING2 RING2 VSS 4f ; wire
CRING3 RING3 VSS 4f ; wire

* RING LOAD
XTRACK1 VREG RING1 VREG VREG sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.320 as=2.320 pd=16.580 ps=16.580 ; ring load, its charge grows with VREG
XTRACK2 VREG RING2 VREG VREG sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.320 as=2.320 pd=16.580 ps=16.580 ; ring load, its charge grows with VREG
XTRACK3 VREG RING3 VREG VREG sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.320 as=2.320 pd=16.580 ps=16.580 ; ring load, its charge grows with VREG

* BAND BANK
XBANK10 RING1 RING1_BIT0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; weight 1
XSWITCH10 RING1_BIT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.580 ps=3.580 ; RC under a tenth of a stage delay
XBANK11 RING1 RING1_BIT1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 ; weight 2
XSWITCH11 RING1_BIT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.580 ps=6.580 ; RC under a tenth of a stage delay
XBANK12 RING1 RING1_BIT2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; weight 4
XSWITCH12 RING1_BIT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.580 ps=12.580 ; RC under a tenth of a stage delay
XBANK13 RING1 RING1_BIT3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; weight 8
XSWITCH13 RING1_BIT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.480 as=3.480 pd=24.580 ps=24.580 ; RC under a tenth of a stage delay
XBANK20 RING2 RING2_BIT0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; weight 1
XSWITCH20 RING2_BIT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.580 ps=3.580 ; RC under a tenth of a stage delay
XBANK21 RING2 RING2_BIT1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 ; weight 2
XSWITCH21 RING2_BIT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.580 ps=6.580 ; RC under a tenth of a stage delay
XBANK22 RING2 RING2_BIT2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; weight 4
XSWITCH22 RING2_BIT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.580 ps=12.580 ; RC under a tenth of a stage delay
XBANK23 RING2 RING2_BIT3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; weight 8
XSWITCH23 RING2_BIT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.480 as=3.480 pd=24.580 ps=24.580 ; RC under a tenth of a stage delay
XBANK30 RING3 RING3_BIT0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; weight 1
XSWITCH30 RING3_BIT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.580 ps=3.580 ; RC under a tenth of a stage delay
XBANK31 RING3 RING3_BIT1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 ; weight 2
XSWITCH31 RING3_BIT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.580 ps=6.580 ; RC under a tenth of a stage delay
XBANK32 RING3 RING3_BIT2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; weight 4
XSWITCH32 RING3_BIT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.580 ps=12.580 ; RC under a tenth of a stage delay
XBANK33 RING3 RING3_BIT3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; weight 8
XSWITCH33 RING3_BIT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.480 as=3.480 pd=24.580 ps=24.580 ; RC under a tenth of a stage delay

* BUFFER
XCOUPLE RING1 BUFIN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load
XBIAS BUFIN BUF1 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point
XFIRSTP BUF1 BUFIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTN BUF1 BUFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
XSTAGE2P BUF2 BUF1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.580 ps=9.580 ; drives stage 3 and the divider tap
XSTAGE2N BUF2 BUF1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; drives stage 3 and the divider tap
XSTAGE3P BUF3 BUF2 VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.190 as=3.190 pd=22.580 ps=22.580 ; taper of three
XSTAGE3N BUF3 BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.450 as=1.450 pd=10.580 ps=10.580 ; taper of three
XSTAGE4P CLK BUF3 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.120 as=8.120 pd=56.580 ps=56.580 ; 200 fF tile load
XSTAGE4N CLK BUF3 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.770 as=3.770 pd=26.580 ps=26.580 ; 200 fF tile load
XTAPP DIVCK BUF2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.980 ps=4.980 ; divider input, about 8 fF
XTAPN DIVCK BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; divider input, about 8 fF
CBUFIN BUFIN VSS 2f ; wire
CBUF1 BUF1 VSS 2f ; wire
CBUF2 BUF2 VSS 3f ; wire
CBUF3 BUF3 VSS 4f ; wire

* DUMMY LOADS
XCOUPLEDUMMY2 RING2 DUMMYIN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load
XBIASDUMMY2 DUMMYIN2 DUMMY2 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point
XFIRSTPDUMMY2 DUMMY2 DUMMYIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTNDUMMY2 DUMMY2 DUMMYIN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
XCOUPLEDUMMY3 RING3 DUMMYIN3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load
XBIASDUMMY3 DUMMYIN3 DUMMY3 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point
XFIRSTPDUMMY3 DUMMY3 DUMMYIN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTNDUMMY3 DUMMY3 DUMMYIN3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
.ends vco
