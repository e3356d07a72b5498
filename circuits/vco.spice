.subckt vco VREG VBUF B0 B1 B2 B3 CKEN REGEN CLK DIVCK VDD VSS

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
* The restoring stages, the divider tap and the gate run on VBUF, whose own
* regulator keeps supply ripple off their delay. Only the final taper to the
* tile's load runs on VDD. Its input swings to VBUF only, and VDD - VBUF keeps
* its PMOS off. VBUF is 1.33 V at ss, 1.71 V, -40 C, where the standard
* thresholds add to 1.77 V, so every device on VBUF is low-threshold, sized to
* pass band 0 at the top of the window at every corner.
XCOUPLE BUFIN RING1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, twice the first stage's input with its Miller part, the ring node on the bottom plate; a larger one slows the ring
XBIAS BUFIN BUF1 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTP BUF1 BUFIN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; low threshold for the low rail, 8 fF gate load on the ring with its nmos
XFIRSTN BUF1 BUFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; low threshold, gain at the trip point
XSECONDP BUF2 BUF1 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fan-out of two from the first stage
XSECONDN BUF2 BUF1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fan-out of two from the first stage
XRESTOREP CLKR BUF2 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.740 as=1.740 pd=12.58 ps=12.58 ; restored clock, drives the gate, its clocks, the latch's clock and the divider tap, 6 um for CLK's swing at ss in band 0 with the clear's load
XRESTOREN CLKR BUF2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; restored clock, drives the gate, its clocks, the latch's clock and the divider tap, 3.6 um with the pmos
XTAPP DIVCK CLKR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.870 as=0.870 pd=6.58 ps=6.58 ; divider input and its wire, 20 fF, never gated
XTAPN DIVCK CLKR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; divider input and its wire, 20 fF, never gated

* CLOCK GATE
* CKEN comes from the logic on VDD. Two flip-flops on the restored clock take it
* into the ring's timing, and a latch that is open while CLKR is low hands it to
* the NAND, so the NAND's enable moves only while CLKR is low and CLK gets whole
* pulses or none. The flip-flops run on CKF and CLKB, a copy of CLKR one
* inverter later, because their gates on CLKR cost CLK its swing at ss in band
* 0. The latch's nmos takes CLKL, a lightly loaded complement of its own,
* because CLKB came too late for the enable to settle while CLKR is low at
* 1.35 GHz in the drawn cell. The flip-flops and the latch are dynamic: the
* ring runs at 0.17 GHz or faster whenever VBUF is up.
XCLKBP CLKB CLKR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; complement for the transmission gates, four gate loads, the CKF inverter and 12 fF of wiring across the clear columns
XCLKBN CLKB CLKR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08 ; complement for the transmission gates, four gate loads, the CKF inverter and 12 fF of wiring across the clear columns
XCKFP CKF CLKB VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; the flip-flops' own clock, so their gates stay off CLKR, four gate loads and 10 fF of wiring across the clear columns
XCKFN CKF CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; the flip-flops' own clock, so their gates stay off CLKR, four gate loads and 10 fF of wiring across the clear columns
XENINP ENB CKEN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; takes CKEN from VDD levels to VBUF
XENINN ENB CKEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; takes CKEN from VDD levels to VBUF
XM1TN ENB CLKB MASTER1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; first flip-flop, master open while CLKR is low
XM1TP ENB CKF MASTER1 VBUF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; first flip-flop, master open while CLKR is low
XM1IP MASTER1B MASTER1 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; resolves a late sample within a period at ss with the drawn wiring
XM1IN MASTER1B MASTER1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; resolves a late sample within a period at ss with the drawn wiring
XS1TN MASTER1B CKF SLAVE1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; first flip-flop, slave open while CLKR is high
XS1TP MASTER1B CLKB SLAVE1 VBUF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; first flip-flop, slave open while CLKR is high
XS1IP SYNC1 SLAVE1 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; resolves a late sample within a period at ss with the drawn wiring
XS1IN SYNC1 SLAVE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; resolves a late sample within a period at ss with the drawn wiring
XM2TN SYNC1 CLKB MASTER2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second flip-flop, master open while CLKR is low
XM2TP SYNC1 CKF MASTER2 VBUF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second flip-flop, master open while CLKR is low
XM2IP MASTER2B MASTER2 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; resolves a late sample within a period at ss with the drawn wiring
XM2IN MASTER2B MASTER2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; resolves a late sample within a period at ss with the drawn wiring
XS2TN MASTER2B CKF SLAVE2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second flip-flop, slave open while CLKR is high
XS2TP MASTER2B CLKB SLAVE2 VBUF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second flip-flop, slave open while CLKR is high
XS2IP SYNC2 SLAVE2 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; resolves a late sample within a period at ss with the drawn wiring
XS2IN SYNC2 SLAVE2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; resolves a late sample within a period at ss with the drawn wiring
XLCKP CLKL CLKR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; the latch nmos's own clock, one gate and a short wire, so it rises well before CLKB
XLCKN CLKL CLKR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; the latch nmos's own clock, closes the latch soon after CLKR rises
XLTN SYNC2 CLKL LATCH VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; latch, open while CLKR is low
XLTP SYNC2 CLKR LATCH VBUF sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; latch, open while CLKR is low, raises LATCH within a half period at 1.35 GHz at ss with the clear's load and the drawn wiring
XLIP GATEEN LATCH VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; drives the NAND enable within a quarter period at ss with the drawn wiring
XLIN GATEEN LATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drops the NAND enable before CLKR rises at ss with the clear's load and the drawn wiring
XNANDPC GATEDB CLKR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; clock input, as strong as the inverter that follows needs
XNANDPE GATEDB GATEEN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; holds the output high while gated, off the clock path
XNANDNC GATEDB CLKR NANDMID VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; clock input next to the output, two in series
XNANDNE NANDMID GATEEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; static enable at the foot, two in series
XGATEDP GATED GATEDB VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.450 as=1.450 pd=10.58 ps=10.58 ; drives the taper's first stage, 25 fF
XGATEDN GATED GATEDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives the taper's first stage, 25 fF

* CLEAR FROM POWER-UP
* The flip-flops and the latch are cleared to the state that CKEN low leaves
* in them, and CLK is held low, while REGEN is low and until VBUF has risen to
* 0.40 to 0.52 of VDD. The ring starts while VBUF is still low, and a latch that
* kept its discharged node would open the NAND then. CLR is a NAND on VDD of
* REGEN and VBUF. The NMOS clears work while VBUF is near 0 because their gates
* swing to VDD.
XCLRPR CLR REGEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; asserts the clear while REGEN is low, about 18 fF of track and gates
XCLRPV CLR VBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; holds the clear until VBUF is 0.40 VDD or more against the weak pull-down; l=0.5 keeps it under 3 nA with its gate at VBUF
XCLRNR CLR REGEN CLRMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two in series, REGEN next to the output
XCLRNV CLRMID VBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so that the pmos on VBUF sets the release well above the nmos threshold
XCLRBP CLRB CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; complement for the pmos clears, three gates and the channel track
XCLRBN CLRB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; complement for the pmos clears, three gates and the channel track
XCLRS1 SLAVE1 CLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the first slave low, minimum to keep the node's load, low threshold as the gate's row
XCLRM1 MASTER1 CLRB VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the first master high, low threshold to pull up on a low VBUF
XCLRS2 SLAVE2 CLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears the second slave low, minimum to keep the node's load, low threshold as the gate's row
XCLRM2 MASTER2 CLRB VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the second master high, low threshold to pull up on a low VBUF
XCLRGE GATEEN CLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the NAND shut while VBUF is too low for the latch, stronger than the latch inverter's pmos there
XCLRLT LATCH CLRB VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the latch high, low threshold to pull up on a low VBUF

* FINAL TAPER ON VDD
* While GATED is high the first pmos has its gate at VBUF, 0.38 to 0.42 V under
* its source. At l=0.15 it drew 90 uA there at ff, 1.89 V, 125 C, and at l=0.2 it
* draws 1.4 uA, because the shorter channel loses its threshold to the drain.
XTAPER1P TAPER1 GATED VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=2 ad=2.030 as=4.060 pd=0.58 ps=14.58 ; l=0.2 keeps it off with its gate at VBUF, w=14 restores 88% of the drive of the 11/0.15 it replaced
XTAPER1N TAPER1 GATED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.450 as=1.450 pd=10.580 ps=10.580 ; taper of three, low threshold because its gate swings to VBUF only, which held CLK high for 0.42 of the period at ss
XTAPER2P CLK TAPER1 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.060 as=6.090 pd=1.16 ps=15.16 ; 200 fF tile load
XTAPER2N CLK TAPER1 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.770 pd=0.58 ps=13.58 ; 200 fF tile load

* DUMMY LOADS
XCOUPLEDUMMY2 DUMMYIN2 RING2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, as the buffer's coupling capacitor
XBIASDUMMY2 DUMMYIN2 DUMMY2 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTPDUMMY2 DUMMY2 DUMMYIN2 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; matches the first stage on the other ring nodes
XFIRSTNDUMMY2 DUMMY2 DUMMYIN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; matches the first stage on the other ring nodes
XCOUPLEDUMMY3 DUMMYIN3 RING3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, as the buffer's coupling capacitor
XBIASDUMMY3 DUMMYIN3 DUMMY3 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 110 kohm, holds the trip point, drawn in eight 15 um segments
XFIRSTPDUMMY3 DUMMY3 DUMMYIN3 VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; matches the first stage on the other ring nodes
XFIRSTNDUMMY3 DUMMY3 DUMMYIN3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; matches the first stage on the other ring nodes
.ends vco
