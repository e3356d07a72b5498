.subckt pfd REF FB EN UP UPB DN DNB PHOK VDD VSS

* UP FLIP-FLOP
* ready_up precharges while REF is low and clears on reset. hold_up falls at the
* rising REF edge when ready_up is high, and rises again on reset.
XPRU1 stack_up REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge, 5 ns available
XPRU2 ready_up reset stack_up VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge, off in reset
XNRU ready_up reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear, a few fF only
XPHU hold_up ready_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset pull-up, sets pulse end
XNHU1 hold_up REF foot_up VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast pulse start
XNHU2 foot_up ready_up VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast pulse start
Cready_up ready_up VSS 1f ; wire
Chold_up hold_up VSS 2f ; wire

* DOWN FLIP-FLOP
XPRD1 stack_dn FB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge, 5 ns available
XPRD2 ready_dn reset stack_dn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge, off in reset
XNRD ready_dn reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear, a few fF only
XPHD hold_dn ready_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset pull-up, sets pulse end
XNHD1 hold_dn FB foot_dn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast pulse start
XNHD2 foot_dn ready_dn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fast pulse start
Cready_dn ready_dn VSS 1f ; wire
Chold_dn hold_dn VSS 2f ; wire

* UP OUTPUTS
* UP goes through a pass gate that matches the extra inverter on UPB, so the
* two edges cross together at the pump's steering pair.
XPUM mid_up hold_up VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives one inverter
XNUM mid_up hold_up VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives one inverter
XPUB UPB mid_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 fF pump gate
XNUB UPB mid_up VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF pump gate
XNUP pass_up VDD hold_up VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay match, always on
XPUP pass_up VSS hold_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay match, always on
XPUO UP pass_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 fF pump gate and monitor
XNUO UP pass_up VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF pump gate and monitor
Cmid_up mid_up VSS 1f ; wire
Cpass_up pass_up VSS 1f ; wire

* DOWN OUTPUTS
XPDM mid_dn hold_dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives one inverter
XNDM mid_dn hold_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives one inverter
XPDB DNB mid_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 fF pump gate
XNDB DNB mid_dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF pump gate
XNDP pass_dn VDD hold_dn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay match, always on
XPDP pass_dn VSS hold_dn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay match, always on
XPDO DN pass_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 fF pump gate and monitor
XNDO DN pass_dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 fF pump gate and monitor
Cmid_dn mid_dn VSS 1f ; wire
Cpass_dn pass_dn VSS 1f ; wire

* RESET
* reset = not((hold_up or hold_dn) and EN). Its delay through the clear and the
* reset pull-up keeps both pulses 0.18 to 0.3 ns wide at zero phase error, longer
* than the pump's switch turn-on, so there is no dead zone.
XPSU reset_stack hold_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets reset delay
XPSD reset hold_dn reset_stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets reset delay
XPSE reset EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears a live pulse in 0.3 ns
XNSU reset hold_up reset_foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quick release
XNSD reset hold_dn reset_foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quick release
XNSE reset_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quick release
Creset reset VSS 3f ; wire, both flip-flops

* PHASE MONITOR
* timer is recharged while REF is low and no pulse is on, and discharged through
* the resistor while UP or DN is high, so it crosses the sense trip about 3.3 ns
* into a pulse at tt. The point moves with the kit's resistor and capacitor corners.
* The flag is sampled at the falling REF edge, which sees an UP pulse that started
* at the last rising edge and a DN pulse that ended there, and PHOK then holds it
* until the next falling edge. A timer that runs out only after the falling edge
* (a long UP pulse at ss) is not recharged until the next sample has seen it.
XPTR timer_ref REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within the low half of REF
XPTU timer_up UP timer_ref VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within the low half of REF
XPTD timer_hold DN timer_up VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within the low half of REF
XPTL timer late timer_hold VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within the low half of REF
XPTM timer master timer_hold VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges within the low half of REF
XNTU timer UP timer_bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small against the resistor
XNTD timer DN timer_bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small against the resistor
XRT timer_bottom VSS VSS sky130_fd_pr__res_high_po w=0.35 l=27 ; about 28 kohm, sets the 3.3 ns
XCT timer VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 ; 80 fF, sets the 3.3 ns
XPTS late timer VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; decides before the falling REF edge
XNTS late timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trip near 0.47 VDD
Ctimer_bottom timer_bottom VSS 1f ; wire
Clate late VSS 1f ; wire

* PHASE FLAG
* Two clocked inverters, master open while REF is high, slave while it is low.
* Both nodes are dynamic and hold for half a REF period at most.
XPCI ref_bar REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on REF
XNCI ref_bar REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on REF
XPMD master_top late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, 5 ns to settle
XPMC master ref_bar master_top VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, 5 ns to settle
XNMC master REF master_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5 ns to settle
XNMD master_foot late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5 ns to settle
XPVM slave_top master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, 5 ns to settle
XPVC slave REF slave_top VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, 5 ns to settle
XNVC slave ref_bar slave_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5 ns to settle
XNVM slave_foot master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5 ns to settle
XPFO PHOK slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic input load
XNFO PHOK slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic input load
Cref_bar ref_bar VSS 1f ; wire
Cmaster master VSS 1f ; wire
Cslave slave VSS 1f ; wire

.ends pfd
