.subckt cp UP UPB DN DNB VCTRL EN I0 I1 I2 I3 I4 I5 I6 VDD VSS

* ENABLE
Xenable_p enable_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
Xenable_n enable_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
Xoff_reference reference_mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the DAC legs off
Xoff_source source_bias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the pump source off
Xoff_sink sink_bias enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the pump sink off

* AMPLIFIER BIAS
Xbias_resistor amplifier_bias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=180 ; about 5 uA through the diode
Xbias_diode amplifier_bias amplifier_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail mirror master

* LADDER
Xladder_0 VDD ladder_5 VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segments, tap at VDD/6
Xladder_1 ladder_5 ladder_4 VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segment
Xladder_2 ladder_4 ladder_3 VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segment
Xladder_3 ladder_3 ladder_2 VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segment
Xladder_4 ladder_2 tap VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segment
Xladder_5 tap VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80 ; equal segment

* REFERENCE CURRENT
Xreference_tail reference_tail amplifier_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA tail
Xreference_plus reference_load tap reference_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair, input near VSS
Xreference_minus reference_gate sense reference_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair, input near VSS
Xreference_load reference_load reference_load VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
Xreference_out reference_gate reference_load VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
Xreference_compensation reference_gate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; dominant pole of the reference loop
Xreference_pass reference_drain reference_gate sense VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower into the reference resistor
Xreference_resistor sense VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127.2 ; 30 kohm, filter resistor width
Xreference_enable reference_mirror EN reference_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the reference branch
Xreference_diode reference_mirror reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 10 uA, 32 unit fingers

* CODE DAC
Xleg_0 leg_0 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit finger of 0.3125 uA
Xleg_switch_0 sink_bias I0 leg_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg switch
Xleg_1 leg_1 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 unit fingers of 0.3125 uA
Xleg_switch_1 sink_bias I1 leg_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg switch
Xleg_2 leg_2 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 unit fingers of 0.3125 uA
Xleg_switch_2 sink_bias I2 leg_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg switch
Xleg_3 leg_3 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 unit fingers of 0.3125 uA
Xleg_switch_3 sink_bias I3 leg_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; leg switch, body effect at the summing node
Xleg_4 leg_4 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 unit fingers of 0.3125 uA
Xleg_switch_4 sink_bias I4 leg_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; leg switch, body effect at the summing node
Xleg_5 leg_5 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 32 unit fingers of 0.3125 uA
Xleg_switch_5 sink_bias I5 leg_5 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; leg switch, body effect at the summing node
Xleg_6 leg_6 reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=64 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; 64 unit fingers of 0.3125 uA
Xleg_switch_6 sink_bias I6 leg_6 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; leg switch, body effect at the summing node

* CASCODE BIAS
Xsink_cascode_feed sink_cascode reference_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; fixed 5 uA
Xsink_cascode_diode sink_cascode sink_cascode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak diode, sink drain near 0.4 V
Xsource_cascode_feed source_cascode sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=7 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; a quarter of the pump current
Xsource_cascode_diode source_cascode source_cascode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak diode, source drain near 0.3 V

* SINK MASTER
Xsink_master_cascode sink_bias sink_cascode sink_master_middle VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low-voltage cascode
Xsink_master sink_master_middle sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; as the pump sink

* SOURCE MASTER
Xsink_copy sink_copy_middle sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; matched to the pump sink
Xsink_copy_cascode source_bias sink_cascode sink_copy_middle VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as the pump sink cascode
Xsource_master_cascode source_bias source_cascode source_master_middle VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; low-voltage cascode
Xsource_master source_master_middle source_bias VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; matched to the pump source

* PUMP
Xsource source_middle source_bias VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; large area for up/down matching
Xsource_cascode source_out source_cascode source_middle VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; small saturation voltage
Xup_switch VCTRL UPB source_out VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers to VCTRL
Xup_dummy dummy UP source_out VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers to the dummy node
Xdown_switch VCTRL DN sink_out VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; steers from VCTRL, gate drive near 0.5 V
Xdown_dummy dummy DNB sink_out VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; steers from the dummy node
Xsink_cascode sink_out sink_cascode sink_middle VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; small saturation voltage
Xsink sink_middle sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; large area for up/down matching

* DUMMY BUFFER
Xbuffer_tail buffer_tail sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; tail twice the pump current
Xbuffer_plus buffer_load VCTRL buffer_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide pair for input range at 0.76 V
Xbuffer_minus dummy dummy buffer_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide pair for input range at 0.76 V
Xbuffer_load buffer_load buffer_load VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load
Xbuffer_out dummy buffer_load VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load
Xdummy_capacitor dummy VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds the dummy node through a pulse

* WIRING
Cwire_reference_mirror reference_mirror VSS 5f ; wire
Cwire_reference_gate reference_gate VSS 1f ; wire
Cwire_sense sense VSS 2f ; wire
Cwire_tap tap VSS 2f ; wire
Cwire_sink_bias sink_bias VSS 5f ; wire
Cwire_source_bias source_bias VSS 4f ; wire
Cwire_sink_cascode sink_cascode VSS 3f ; wire
Cwire_source_cascode source_cascode VSS 3f ; wire
Cwire_source_out source_out VSS 2f ; wire
Cwire_sink_out sink_out VSS 2f ; wire
Cwire_dummy dummy VSS 3f ; wire
Cwire_buffer_load buffer_load VSS 1f ; wire
Cwire_enable_bar enable_bar VSS 2f ; wire
.ends cp
