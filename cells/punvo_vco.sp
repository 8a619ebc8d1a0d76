.subckt punvo_vco vctrl band0 band1 band2 band3 band4 nbias vload outp outn vdd vss
* RING
xstage1 outn outp stage1_p stage1_n vctrl vload load3 load4 tailbias band0 band1 band2 vdd vss punvo_vco_stage
xstage2 stage1_p stage1_n stage2_p stage2_n vctrl vload load3 load4 tailbias band0 band1 band2 vdd vss punvo_vco_stage
xstage3 stage2_p stage2_n outp outn vctrl vload load3 load4 tailbias band0 band1 band2 vdd vss punvo_vco_stage
cstage1_p stage1_p vss 3f $ 30 um of route
cstage1_n stage1_n vss 3f $ 30 um of route
cstage2_p stage2_p vss 3f $ 30 um of route
cstage2_n stage2_n vss 3f $ 30 um of route
coutp outp vss 3f $ 30 um of route
coutn outn vss 3f $ 30 um of route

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

* LOAD WELL
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=300 perim=70 $ drawn well about 20 um by 15 um
.ends

.subckt punvo_vco_stage inp inn outp outn vctrl vload load3 load4 tailbias band0 band1 band2 vdd vss
* INPUT PAIR
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ switches the tail at 0.4 V swing
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ switches the tail at 0.4 V swing

* LATCH
xlatch_p outn outp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to the pair, holds the swing
xlatch_n outp outn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to the pair, holds the swing

* LOADS
xxload_p_base vdd vload outp vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ vdd on the inner strip, always on
xxload_p_band3 vdd load3 outp vctrl sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ on with band3, keeps the overdrive
xxload_p_band4 vdd load4 outp vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ on with band4, keeps the overdrive
xxload_n_base vdd vload outn vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ vdd on the inner strip, always on
xxload_n_band3 vdd load3 outn vctrl sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ on with band3, keeps the overdrive
xxload_n_band4 vdd load4 outn vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ on with band4, keeps the overdrive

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
.ends
