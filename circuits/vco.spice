.subckt vco VREG B0 B1 B2 B3 CLK DIVCK VDD VSS

* SUPPLY AT THE RING
RVREG VREG VRING 0.5 ; wire, 40 um of VREG strap from the cell pin
XDECAP VSS VRING VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=270 mult=270 ; 40 pF at the ring, the rest of the decoupling is in the regulator
CVRING VRING VSS 10f ; wire

* RING
* A pull-up of low-threshold devices alone slows by 10% from 27 to 125 C at
* the top of the accepted range at ff, 1.89 V. A third of it in standard
* devices, which run faster when hot at this overdrive, holds the VCTRL
* drift within 45 mV at every corner.
XRINGP1 RING1 RING3 VRING VRING sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.35 nf=2 ad=0.827 as=1.653 pd=0.58 ps=6.86 ; low threshold, the ring is the stage that needs speed, 2.9 um fingers with a shared drain
XRINGS1 RING1 RING3 VRING VRING sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 nf=1 ad=0.827 as=0.827 pd=6.28 ps=6.28 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN1 RING1 RING3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 nf=2 ad=0.928 as=1.856 pd=0.58 ps=7.56 ; low threshold, twice minimum length for flicker, 3.2 um fingers with a shared drain
XRINGP2 RING2 RING1 VRING VRING sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.35 nf=2 ad=0.827 as=1.653 pd=0.58 ps=6.86 ; low threshold, the ring is the stage that needs speed, 2.9 um fingers with a shared drain
XRINGS2 RING2 RING1 VRING VRING sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 nf=1 ad=0.827 as=0.827 pd=6.28 ps=6.28 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN2 RING2 RING1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 nf=2 ad=0.928 as=1.856 pd=0.58 ps=7.56 ; low threshold, twice minimum length for flicker, 3.2 um fingers with a shared drain
XRINGP3 RING3 RING2 VRING VRING sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.35 nf=2 ad=0.827 as=1.653 pd=0.58 ps=6.86 ; low threshold, the ring is the stage that needs speed, 2.9 um fingers with a shared drain
XRINGS3 RING3 RING2 VRING VRING sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 nf=1 ad=0.827 as=0.827 pd=6.28 ps=6.28 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN3 RING3 RING2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.3 nf=2 ad=0.928 as=1.856 pd=0.58 ps=7.56 ; low threshold, twice minimum length for flicker, 3.2 um fingers with a shared drain
CRING1 RING1 VSS 6f ; wire
CRING2 RING2 VSS 6f ; wire
CRING3 RING3 VSS 6f ; wire

* BAND BANK
* An off plate follows its ring node about VREG, so it never swings below VSS.
* The hold device conducts harder above VREG than below it, and the plate
* settles some 0.3 V lower, which takes about 10 ns after a band change.
XBANK10 PLATE10 RING1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1 mult=1 ; weight 1, 7.6 fF units
XSWITCH10 PLATE10 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD10 PLATE10 B0 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE10 PLATE10 VSS 0.8f ; wire and bottom plate
XBANK11 PLATE11 RING1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2 mult=2 ; weight 2, 7.6 fF units
XSWITCH11 PLATE11 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD11 PLATE11 B1 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE11 PLATE11 VSS 1.1f ; wire and bottom plate
XBANK12 PLATE12 RING1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4 mult=4 ; weight 4, 7.6 fF units
XSWITCH12 PLATE12 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD12 PLATE12 B2 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE12 PLATE12 VSS 1.7f ; wire and bottom plate
XBANK13 PLATE13 RING1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8 mult=8 ; weight 8, 7.6 fF units
XSWITCH13 PLATE13 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.160 as=2.320 pd=0.58 ps=9.16 ; 1 um a unit, under 5 ps with its capacitor
XHOLD13 PLATE13 B3 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE13 PLATE13 VSS 2.9f ; wire and bottom plate
XBANK20 PLATE20 RING2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1 mult=1 ; weight 1, 7.6 fF units
XSWITCH20 PLATE20 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD20 PLATE20 B0 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE20 PLATE20 VSS 0.8f ; wire and bottom plate
XBANK21 PLATE21 RING2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2 mult=2 ; weight 2, 7.6 fF units
XSWITCH21 PLATE21 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD21 PLATE21 B1 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE21 PLATE21 VSS 1.1f ; wire and bottom plate
XBANK22 PLATE22 RING2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4 mult=4 ; weight 4, 7.6 fF units
XSWITCH22 PLATE22 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD22 PLATE22 B2 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE22 PLATE22 VSS 1.7f ; wire and bottom plate
XBANK23 PLATE23 RING2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8 mult=8 ; weight 8, 7.6 fF units
XSWITCH23 PLATE23 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.160 as=2.320 pd=0.58 ps=9.16 ; 1 um a unit, under 5 ps with its capacitor
XHOLD23 PLATE23 B3 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE23 PLATE23 VSS 2.9f ; wire and bottom plate
XBANK30 PLATE30 RING3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1 mult=1 ; weight 1, 7.6 fF units
XSWITCH30 PLATE30 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD30 PLATE30 B0 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE30 PLATE30 VSS 0.8f ; wire and bottom plate
XBANK31 PLATE31 RING3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2 mult=2 ; weight 2, 7.6 fF units
XSWITCH31 PLATE31 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD31 PLATE31 B1 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE31 PLATE31 VSS 1.1f ; wire and bottom plate
XBANK32 PLATE32 RING3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4 mult=4 ; weight 4, 7.6 fF units
XSWITCH32 PLATE32 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 ; 1 um a unit, under 5 ps with its capacitor
XHOLD32 PLATE32 B2 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE32 PLATE32 VSS 1.7f ; wire and bottom plate
XBANK33 PLATE33 RING3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8 mult=8 ; weight 8, 7.6 fF units
XSWITCH33 PLATE33 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.160 as=2.320 pd=0.58 ps=9.16 ; 1 um a unit, under 5 ps with its capacitor
XHOLD33 PLATE33 B3 VRING VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
CPLATE33 PLATE33 VSS 2.9f ; wire and bottom plate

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
CDUMMYIN2 DUMMYIN2 VSS 2f ; wire
CDUMMY2 DUMMY2 VSS 2f ; wire
CDUMMYIN3 DUMMYIN3 VSS 2f ; wire
CDUMMY3 DUMMY3 VSS 2f ; wire
.ends vco
