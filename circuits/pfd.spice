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

* TIMER REFERENCE
* A ramp capacitor charges from a mirrored current over each whole REF period and
* is emptied just after the rising edge, once the hold capacitor has let go of it.
* The hold capacitor follows the ramp while REF is low, so it holds Iramp x 10 ns /
* Cramp through the high half, the time at which the flag is decided. The timer
* charges from an equal current, so it passes the held level after Ctimer/Cramp of
* a REF period, a ratio of like capacitors whatever the corner or the REF duty.
XRB bias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170 ; about 170 kohm, 5 uA
XPB bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror master, 5 uA
XPRS ramp_source VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, matches the timer's switch
XPRM ramp bias ramp_source VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 9 uA, as the timer's source
XCR ramp VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; Cramp, about 250 fF, peak near 0.35 V
XNRR ramp ref_late ramp_clear VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; empties the ramp in 0.3 ns
XNRS ramp_clear ramp_stop VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; empties the ramp in 0.3 ns
XNSH held ref_bar ramp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follows the ramp while REF is low
XCH held VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF, small step on opening
Cramp ramp VSS 2f ; wire
Cramp_clear ramp_clear VSS 1f ; wire
Cheld held VSS 2f ; wire
Cbias bias VSS 2f ; wire
Cramp_source ramp_source VSS 1f ; wire

* RAMP CLEAR PULSE
* ref_late rises two gates after REF, once the hold switch is open, and the
* slow chain ends the clear about 0.3 ns later.
XPL1 ref_late ref_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on ref_bar
XNL1 ref_late ref_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on ref_bar
XPL2 stop_1 ref_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow, sets the clear pulse
XNL2 stop_1 ref_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, sets the clear pulse
XPL3 stop_2 stop_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow, sets the clear pulse
XNL3 stop_2 stop_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, sets the clear pulse
XPL4 ramp_stop stop_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow, sets the clear pulse
XNL4 ramp_stop stop_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, sets the clear pulse
Cref_late ref_late VSS 1f ; wire
Cstop_1 stop_1 VSS 1f ; wire
Cstop_2 stop_2 VSS 1f ; wire
Cramp_stop ramp_stop VSS 1f ; wire

* PHASE MONITOR
* timer charges while UP or DN is high and is cleared while REF is low and no
* pulse is on. The switches sit on the source side, so the timer sees only the
* mirror's fixed drain junction. The flag is sampled at the falling REF edge,
* which sees an UP pulse that started at the last rising edge and a DN pulse that
* ended there, and PHOK then holds it until the next falling edge. A timer that
* passes the held level only after the falling edge is not cleared until the next
* sample has seen it.
XPCU charge_source UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; starts the charge with UP
XPCD charge_source DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; starts the charge with DN
XPCM timer bias charge_source VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 9 uA, as the ramp's source
XCT timer VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 ; Ctimer with the junctions and the comparator gate, sets 1.4 ns
XNCR timer ref_bar clear_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears in the low half of REF
XNCU clear_ref UPB clear_up VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears in the low half of REF
XNCD clear_up DNB clear_hold VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears in the low half of REF
XNCS clear_hold sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears in the low half of REF
XNCV clear_hold slave VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears in the low half of REF
Ccharge_source charge_source VSS 1f ; wire
Ctimer timer VSS 1f ; wire
Cclear clear_hold VSS 1f ; wire

* LEVEL COMPARATOR
* PMOS pair for the low levels of both inputs. sense is low while the timer is
* above the held level.
XPKT comparator_tail bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA tail
XPKH comparator_mirror held comparator_tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate on the timer
XPKI sense timer comparator_tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate on the timer
XNKD comparator_mirror comparator_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
XNKO sense comparator_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
XPTL late sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; decides before the falling REF edge
XNTL late sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decides before the falling REF edge
Ccomparator_tail comparator_tail VSS 1f ; wire
Ccomparator_mirror comparator_mirror VSS 1f ; wire
Csense sense VSS 1f ; wire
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
