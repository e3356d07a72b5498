.subckt vco VREG B0 B1 B2 B3 CLK DIVCK VDD VSS

* SUPPLY AT THE RING
XDECAP VREG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=6 mult=6 ; 10 pF at the ring for its own edges; the other 30 pF of the ring decoupling is MOS in the regulator, which does not follow the MIM corner

* RING
* A pull-up of low-threshold devices alone slows by 10% from 27 to 125 C at
* the top of the accepted range at ff, 1.89 V. A third of it in standard
* devices, which run faster when hot at this overdrive, held the VCTRL drift
* within 45 mV at every corner with a 0.3 um pull-down. The 0.2 um pull-down,
* which a cold slow die needs for 1.0 GHz, also runs faster when hot and takes
* the drift at the bottom of the accepted range to 59 mV at ss, 1.71 V, 125 C.
XRINGP1 RING1 RING3 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=17.1 l=0.35 nf=6 ad=2.480 as=3.306 pd=1.74 ps=8.02 ; low threshold, the ring is the stage that needs speed, 2.85 um fingers with shared drains, three times the first cut to drive the drawn wiring
XRINGS1 RING1 RING3 VREG VREG sky130_fd_pr__pfet_01v8 w=8.55 l=0.15 nf=3 ad=1.653 as=1.653 pd=1.16 ps=6.86 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN1 RING1 RING3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.2 nf=6 ad=2.784 as=3.712 pd=1.74 ps=8.72 ; low threshold, 3.2 um fingers with shared drains, three times the first cut, l=0.2 so that band 0 reaches 1.0 GHz on a cold slow die
XRINGP2 RING2 RING1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=17.1 l=0.35 nf=6 ad=2.480 as=3.306 pd=1.74 ps=8.02 ; low threshold, the ring is the stage that needs speed, 2.85 um fingers with shared drains, three times the first cut to drive the drawn wiring
XRINGS2 RING2 RING1 VREG VREG sky130_fd_pr__pfet_01v8 w=8.55 l=0.15 nf=3 ad=1.653 as=1.653 pd=1.16 ps=6.86 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN2 RING2 RING1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.2 nf=6 ad=2.784 as=3.712 pd=1.74 ps=8.72 ; low threshold, 3.2 um fingers with shared drains, three times the first cut, l=0.2 so that band 0 reaches 1.0 GHz on a cold slow die
XRINGP3 RING3 RING2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=17.1 l=0.35 nf=6 ad=2.480 as=3.306 pd=1.74 ps=8.02 ; low threshold, the ring is the stage that needs speed, 2.85 um fingers with shared drains, three times the first cut to drive the drawn wiring
XRINGS3 RING3 RING2 VREG VREG sky130_fd_pr__pfet_01v8 w=8.55 l=0.15 nf=3 ad=1.653 as=1.653 pd=1.16 ps=6.86 ; standard threshold, a third of the pull-up, sets the temperature coefficient
XRINGN3 RING3 RING2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.2 nf=6 ad=2.784 as=3.712 pd=1.74 ps=8.72 ; low threshold, 3.2 um fingers with shared drains, three times the first cut, l=0.2 so that band 0 reaches 1.0 GHz on a cold slow die

* BAND BANK
* An off plate follows its ring node about VREG, so it never swings below VSS.
* The hold device conducts harder above VREG than below it, and the plate
* settles some 0.3 V lower, which takes about 10 ns after a band change.
XBANK10 PLATE10 RING1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1 mult=1 ; weight 1, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH10 PLATE10 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD10 PLATE10 B0 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK11 PLATE11 RING1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2 mult=2 ; weight 2, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH11 PLATE11 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=0.58 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD11 PLATE11 B1 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK12 PLATE12 RING1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4 mult=4 ; weight 4, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH12 PLATE12 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=1.16 ps=4.76 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD12 PLATE12 B2 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK13 PLATE13 RING1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 ; weight 8, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH13 PLATE13 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=8 ad=2.088 as=2.610 pd=2.32 ps=5.92 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD13 PLATE13 B3 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK20 PLATE20 RING2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1 mult=1 ; weight 1, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH20 PLATE20 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD20 PLATE20 B0 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK21 PLATE21 RING2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2 mult=2 ; weight 2, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH21 PLATE21 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=0.58 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD21 PLATE21 B1 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK22 PLATE22 RING2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4 mult=4 ; weight 4, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH22 PLATE22 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=1.16 ps=4.76 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD22 PLATE22 B2 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK23 PLATE23 RING2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 ; weight 8, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH23 PLATE23 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=8 ad=2.088 as=2.610 pd=2.32 ps=5.92 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD23 PLATE23 B3 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK30 PLATE30 RING3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=1 mult=1 ; weight 1, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH30 PLATE30 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD30 PLATE30 B0 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK31 PLATE31 RING3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2 mult=2 ; weight 2, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH31 PLATE31 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=0.58 ps=4.18 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD31 PLATE31 B1 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK32 PLATE32 RING3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4 mult=4 ; weight 4, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH32 PLATE32 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=1.16 ps=4.76 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD32 PLATE32 B2 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate
XBANK33 PLATE33 RING3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8 mult=8 ; weight 8, 22.9 fF units, so that band 15 reaches 0.7 GHz at ff inside the accepted range with the shorter pull-down
XSWITCH33 PLATE33 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=8 ad=2.088 as=2.610 pd=2.32 ps=5.92 ; 1.8 um fingers, one for each unit capacitor, under 6 ps with it
XHOLD33 PLATE33 B3 VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, l=1 keeps its channel under 4 fF on the plate

* BUFFER
XCOUPLE BUFIN RING1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load, the ring node on the bottom plate
XBIAS BUFIN BUF1 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTP BUF1 BUFIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTN BUF1 BUFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
XSTAGE2P BUF2 BUF1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.580 ps=9.580 ; drives stage 3 and the divider tap
XSTAGE2N BUF2 BUF1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; drives stage 3 and the divider tap
XSTAGE3P BUF3 BUF2 VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.190 pd=0.58 ps=11.58 ; taper of three
XSTAGE3N BUF3 BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.450 as=1.450 pd=10.580 ps=10.580 ; taper of three
XSTAGE4P CLK BUF3 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.060 as=6.090 pd=1.16 ps=15.16 ; 200 fF tile load
XSTAGE4N CLK BUF3 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.770 pd=0.58 ps=13.58 ; 200 fF tile load
XTAPP DIVCK BUF2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.980 ps=4.980 ; divider input, about 8 fF
XTAPN DIVCK BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; divider input, about 8 fF

* DUMMY LOADS
XCOUPLEDUMMY2 DUMMYIN2 RING2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load, the ring node on the bottom plate
XBIASDUMMY2 DUMMYIN2 DUMMY2 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTPDUMMY2 DUMMY2 DUMMYIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTNDUMMY2 DUMMY2 DUMMYIN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
XCOUPLEDUMMY3 DUMMYIN3 RING3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, nine times the gate load, the ring node on the bottom plate
XBIASDUMMY3 DUMMYIN3 DUMMY3 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTPDUMMY3 DUMMY3 DUMMYIN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580 ; 4 fF gate load on the ring
XFIRSTNDUMMY3 DUMMY3 DUMMYIN3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580 ; low threshold, gain at the trip point
.ends vco
