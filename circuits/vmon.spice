.subckt vmon VCTRL PRE S0 S1 WHI WLO VDD VSS

* PRESET LADDER
* Equal units in series make each tap an exact fraction of VDD: 23/36 (0.639)
* for Vmid, 21/36 and 25/36 for the Kv taps, 0.2 V apart at 1.8 V. The ladder
* draws current only while PRE is high.
Xpreset_1 preset_1 preset_foot VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; 36 equal units of 430 ohm, taps at 21, 23 and 25
Xpreset_2 preset_2 preset_1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_3 preset_3 preset_2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_4 preset_4 preset_3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_5 preset_5 preset_4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_6 preset_6 preset_5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_7 preset_7 preset_6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_8 preset_8 preset_7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_9 preset_9 preset_8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_10 preset_10 preset_9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_11 preset_11 preset_10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_12 preset_12 preset_11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_13 preset_13 preset_12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_14 preset_14 preset_13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_15 preset_15 preset_14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_16 preset_16 preset_15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_17 preset_17 preset_16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_18 preset_18 preset_17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_19 preset_19 preset_18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_20 preset_20 preset_19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_21 low_tap preset_20 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_22 preset_22 low_tap VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_23 middle_tap preset_22 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_24 preset_24 middle_tap VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_25 high_tap preset_24 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_26 preset_26 high_tap VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_27 preset_27 preset_26 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_28 preset_28 preset_27 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_29 preset_29 preset_28 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_30 preset_30 preset_29 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_31 preset_31 preset_30 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_32 preset_32 preset_31 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_33 preset_33 preset_32 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_34 preset_34 preset_33 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_35 preset_35 preset_34 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_36 VDD preset_35 VSS sky130_fd_pr__res_high_po w=2.85 l=2.5 ; equal unit
Xpreset_switch preset_foot PRE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 25 ohm, 0.2% of the ladder

* TAP SELECT
* S1 S0 = 00 selects Vmid, 01 the low tap and 10 the high tap, and 11 opens the preset.
XS0_inverter_p S0_bar S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XS0_inverter_n S0_bar S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
XS1_inverter_p S1_bar S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XS1_inverter_n S1_bar S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xmiddle_select_pre_p middle_off PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xmiddle_select_S1_bar_p middle_off S1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xmiddle_select_S0_bar_p middle_off S0_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xmiddle_select_pre_n middle_off PRE middle_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xmiddle_select_S1_bar_n middle_stack_1 S1_bar middle_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xmiddle_select_S0_bar_n middle_stack_2 S0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xmiddle_enable_p middle_on middle_off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xmiddle_enable_n middle_on middle_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xlow_select_pre_p low_off PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xlow_select_S1_bar_p low_off S1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xlow_select_S0_p low_off S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xlow_select_pre_n low_off PRE low_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xlow_select_S1_bar_n low_stack_1 S1_bar low_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xlow_select_S0_n low_stack_2 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xlow_enable_p low_on low_off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xlow_enable_n low_on low_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xhigh_select_pre_p high_off PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xhigh_select_S1_p high_off S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xhigh_select_S0_bar_p high_off S0_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-input NAND
Xhigh_select_pre_n high_off PRE high_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xhigh_select_S1_n high_stack_1 S1 high_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xhigh_select_S0_bar_n high_stack_2 S0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
Xhigh_enable_p high_on high_off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xhigh_enable_n high_on high_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter

* PRESET SWITCHES
* Each PMOS sits in its own well tied to its tap, which spares it 0.7 V of body
* bias. At ss -40 C and 1.71 V the low tap at 1.0 V is only just above |Vtp|,
* and with the well at VDD that switch barely conducted. In the window VCTRL
* stays within 0.5 V of every tap, so the well diodes stay off, and a larger
* excursion only discharges VCTRL into the ladder.
Xmiddle_pass_p VCTRL middle_off middle_tap middle_tap sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; well on the tap, no body effect
Xmiddle_pass_n VCTRL middle_on middle_tap VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; helps below 1.1 V
Xlow_pass_p VCTRL low_off low_tap low_tap sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; well on the tap, no body effect
Xlow_pass_n VCTRL low_on low_tap VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; helps below 1.1 V
Xhigh_pass_p VCTRL high_off high_tap high_tap sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; well on the tap, no body effect
Xhigh_pass_n VCTRL high_on high_tap VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; helps below 1.1 V

* LIMIT LADDER
Xsense_1 sense_1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; 50 equal units of 7.1 kohm, limits at 25 and 39
Xsense_2 sense_2 sense_1 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_3 sense_3 sense_2 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_4 sense_4 sense_3 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_5 sense_5 sense_4 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_6 sense_6 sense_5 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_7 sense_7 sense_6 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_8 sense_8 sense_7 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_9 sense_9 sense_8 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_10 sense_10 sense_9 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_11 sense_11 sense_10 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_12 sense_12 sense_11 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_13 sense_13 sense_12 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_14 sense_14 sense_13 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_15 sense_15 sense_14 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_16 sense_16 sense_15 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_17 sense_17 sense_16 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_18 sense_18 sense_17 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_19 sense_19 sense_18 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_20 sense_20 sense_19 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_21 sense_21 sense_20 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_22 sense_22 sense_21 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_23 sense_23 sense_22 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_24 sense_24 sense_23 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_25 low_limit sense_24 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_26 sense_26 low_limit VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_27 sense_27 sense_26 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_28 sense_28 sense_27 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_29 sense_29 sense_28 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_30 sense_30 sense_29 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_31 sense_31 sense_30 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_32 sense_32 sense_31 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_33 sense_33 sense_32 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_34 sense_34 sense_33 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_35 sense_35 sense_34 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_36 sense_36 sense_35 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_37 sense_37 sense_36 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_38 sense_38 sense_37 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_39 high_limit sense_38 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_40 sense_40 high_limit VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_41 sense_41 sense_40 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_42 sense_42 sense_41 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_43 sense_43 sense_42 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_44 sense_44 sense_43 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_45 sense_45 sense_44 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_46 sense_46 sense_45 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_47 sense_47 sense_46 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_48 sense_48 sense_47 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_49 sense_49 sense_48 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit
Xsense_50 VDD sense_49 VSS sky130_fd_pr__res_high_po w=0.69 l=14 ; equal unit

* COMPARATOR BIAS
Xbias_resistor VDD bias VSS sky130_fd_pr__res_high_po w=0.35 l=220 ; 220 kohm, about 5 uA
Xbias_diode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tails and sinks at half its current

* HIGH LIMIT COMPARATOR
Xhigh_tail high_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the bias current
Xhigh_pair_diode high_mirror high_limit high_tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; high Vgs leaves the pair 0.2 V at 0.78 VDD
Xhigh_pair_output high_stage VCTRL high_tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; high Vgs leaves the pair 0.2 V at 0.78 VDD
Xhigh_load_diode high_mirror high_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, short for headroom
Xhigh_load_output high_stage high_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, short for headroom
Xhigh_hysteresis high_hysteresis_source high_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1/64 of the load, about 5 mV
Xhigh_hysteresis_switch high_stage high_second high_hysteresis_source VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while the flag is low
Xhigh_gain_p high_second high_stage VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the load, balances the sink
Xhigh_gain_n high_second bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the bias current
Xhigh_buffer_p high_flag_bar high_second VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xhigh_buffer_n high_flag_bar high_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xhigh_output_p WHI high_flag_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic input load
Xhigh_output_n WHI high_flag_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic input load
Cwire_high_tail high_tail VSS 1f ; wire
Cwire_high_mirror high_mirror VSS 1f ; wire
Cwire_high_stage high_stage VSS 1f ; wire
Cwire_high_second high_second VSS 1f ; wire
Cwire_high_flag_bar high_flag_bar VSS 1f ; wire

* LOW LIMIT COMPARATOR
Xlow_tail low_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the bias current
Xlow_pair_diode low_mirror VCTRL low_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, input down to 0.85 V
Xlow_pair_output low_stage low_limit low_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, input down to 0.85 V
Xlow_load_diode low_mirror low_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, short for headroom
Xlow_load_output low_stage low_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, short for headroom
Xlow_hysteresis low_hysteresis_source low_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1/32 of the load, about 4 mV
Xlow_hysteresis_switch low_stage low_second low_hysteresis_source VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while the flag is low
Xlow_gain_p low_second low_stage VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the load, balances the sink
Xlow_gain_n low_second bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the bias current
Xlow_buffer_p low_flag_bar low_second VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xlow_buffer_n low_flag_bar low_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xlow_output_p WLO low_flag_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic input load
Xlow_output_n WLO low_flag_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic input load
Cwire_low_tail low_tail VSS 1f ; wire
Cwire_low_mirror low_mirror VSS 1f ; wire
Cwire_low_stage low_stage VSS 1f ; wire
Cwire_low_second low_second VSS 1f ; wire
Cwire_low_flag_bar low_flag_bar VSS 1f ; wire

* WIRING
Cwire_preset_foot preset_foot VSS 2f ; wire
Cwire_low_tap low_tap VSS 2f ; wire
Cwire_middle_tap middle_tap VSS 2f ; wire
Cwire_high_tap high_tap VSS 2f ; wire
Cwire_low_limit low_limit VSS 2f ; wire
Cwire_high_limit high_limit VSS 2f ; wire
Cwire_bias bias VSS 3f ; wire
Cwire_S0_bar S0_bar VSS 1f ; wire
Cwire_S1_bar S1_bar VSS 1f ; wire
Cwire_middle_off middle_off VSS 2f ; wire
Cwire_middle_on middle_on VSS 2f ; wire
Cwire_low_off low_off VSS 2f ; wire
Cwire_low_on low_on VSS 2f ; wire
Cwire_high_off high_off VSS 2f ; wire
Cwire_high_on high_on VSS 2f ; wire
.ends vmon
