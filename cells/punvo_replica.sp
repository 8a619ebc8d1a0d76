.subckt punvo_replica pd band0 band1 band2 band3 band4 nbias vmid vload vdd vss
* HALF STAGE
xpair replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ input device fully on
xlatch replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ latch device fully on
xxload_base vdd vload replica vmid sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ vdd on the inner strip, always on
xxload_band3 vdd load3 replica vmid sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ on with band3, keeps the overdrive
xxload_band4 vdd load4 replica vmid sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ on with band4, keeps the overdrive
creplica replica vss 2f $ 20 um of route

* TAIL DAC
xswitch_base tail vdd leg_base vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy switch, matches the bit legs
xunit_base_1 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 tail units, code 0 current
xunit_base_2 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_3 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_4 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_5 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_6 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_7 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_8 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_9 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_10 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_11 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_12 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_13 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_14 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_15 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_16 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_17 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_18 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_19 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_base_20 leg_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_0 tail band0 leg_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop well below the leg
xunit_0_1 leg_0 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 5 % of base
xswitch_1 tail band1 leg_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop well below the leg
xunit_1_1 leg_1 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 units, 10 % of base
xunit_1_2 leg_1 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_2 tail band2 leg_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop well below the leg
xunit_2_1 leg_2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 units, 20 % of base
xunit_2_2 leg_2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_2_3 leg_2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_2_4 leg_2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COARSE REFERENCE
xband4_invp band4_b band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band4 inverter
xband4_invn band4_b band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band4 inverter
xreference_base_1 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five half bias units, 25 uA
xreference_base_2 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_3 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_4 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_5 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_switch3 pmirror band3 reference3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 on
xreference_band3_1 reference3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two more units, times 1.4 with band3
xreference_band3_2 reference3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmirror_diode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode
xpmirror_base tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy to the tail diode
xpmirror_band4 pmirror4 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second copy, times 2 with band4
xpmirror_switch4 tailbias band4_b pmirror4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ band4 on
xtail_diode_1 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail diode, same units as the legs
xtail_diode_2 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_3 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_4 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_5 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_6 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_7 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_diode_8 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD SEGMENT GATES
xload3_pass vload band3 load3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vload up to 1 V
xload3_off load3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment off at vdd
xload4_pass vload band4 load4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vload up to 1 V
xload4_off load4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment off at vdd

* SWING REFERENCE
xpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd inverter
xpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pd inverter
xdivider_1 vdd divider1 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 5 of 18 units, 0.50 V at 1.8 V
xdivider_2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_5 divider4 reference vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_6 reference divider5 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_7 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_8 divider6 divider7 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_9 divider7 divider8 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_10 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_11 divider9 divider10 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_12 divider10 divider11 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_13 divider11 divider12 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_14 divider12 divider13 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_15 divider13 divider14 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_16 divider14 divider15 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_17 divider15 divider16 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_18 divider16 divider_bottom vss sky130_fd_pr__res_high_po w=0.35 l=10
xdivider_switch divider_bottom pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the divider in pd

* AMPLIFIER
xamp_tail_1 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 20 uA
xamp_tail_2 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_ref amp_left reference amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xamp_replica amp_right replica amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xamp_left_diode amp_left amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode for 1.4 V input
xamp_right_diode amp_right amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode for 1.4 V input
xamp_left_copy amp_sink amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ times 2
xamp_sink_diode amp_sink amp_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink mirror
xamp_sink vload amp_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink, vload down to 0.05 V
xamp_source vload amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output source, times 2
xvload_cap vdd vload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF to vdd, dominant pole, holds vload against ring kicks
xpd_vload vload pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vload low in pd
.ends
