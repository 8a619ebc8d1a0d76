.subckt punvo_vco vctrl band0 band1 band2 band3 band4 nbias vload outp outn vdd vss
* RING
xstage1 outn outp stage1_p stage1_n vctrl vload load_a load_b load_c tailbias band4 vdd vss punvo_vco_stage
xstage2 stage1_p stage1_n stage2_p stage2_n vctrl vload load_a load_b load_c tailbias band4 vdd vss punvo_vco_stage
xstage3 stage2_p stage2_n outp outn vctrl vload load_a load_b load_c tailbias band4 vdd vss punvo_vco_stage
cstage1_p stage1_p vss 3f $ 30 um of route
cstage1_n stage1_n vss 3f $ 30 um of route
cstage2_p stage2_p vss 3f $ 30 um of route
cstage2_n stage2_n vss 3f $ 30 um of route
coutp outp vss 3f $ 30 um of route
coutn outn vss 3f $ 30 um of route

* FINE DAC
xreference_base_1 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 17 units, code 0 reference
xreference_base_2 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_3 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_4 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_5 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_6 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_7 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_8 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_9 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_10 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_11 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_12 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_13 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_14 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_15 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_16 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_base_17 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_switch0 pmirror band0 reference0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 on
xreference_band0_1 reference0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, 5.88 % of base
xreference_switch1 pmirror band1 reference1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 on
xreference_band1_1 reference1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 11.76 % of base
xreference_band1_2 reference1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_switch2 pmirror band2 reference2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 on
xreference_band2_1 reference2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 23.53 % of base
xreference_band2_2 reference2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_band2_3 reference2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_band2_4 reference2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BAND3 MIRROR
xband3_invp band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 inverter
xband3_invn band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 inverter
xpmirror_diode_1 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode units
xpmirror_diode_2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_diode_3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_diode_4 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_diode_5 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_base_1 tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one copy
xpmirror_base_2 tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_base_3 tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_base_4 tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_base_5 tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_band3_1 pmirror3 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds 40 % with band3
xpmirror_band3_2 pmirror3 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror_switch3 tailbias band3_b pmirror3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 on
xtail_diode tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.5 nf=1 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ tail diode

* LOAD SEGMENT GATES
xload_a_pass3 vload band3 load_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment a on with band3 or band4
xload_a_pass4 vload band4 load_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_a_off3 load_a_off band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with neither
xload_a_off4 load_a band4 load_a_off vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b_pass vload band4 load_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment b on with band4
xload_b_off load_b band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_c_pass3 vload band3 load_c_pass vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment c on with band3 and band4
xload_c_pass4 load_c_pass band4 load_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_c_off3 load_c band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with either low
xload_c_off4 load_c band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD WELL
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=300 perim=70 $ drawn well about 20 um by 15 um
.ends

.subckt punvo_vco_stage inp inn outp outn vctrl vload load_a load_b load_c tailbias band4 vdd vss
* INPUT PAIR
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ switches the tail at 0.4 V swing
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ switches the tail at 0.4 V swing

* LATCH
xlatch_p outn outp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to the pair, holds the swing
xlatch_n outp outn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to the pair, holds the swing

* LOADS
xload_p_base vdd vload outp vctrl sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=2 ad=0.2537 as=0.5075 pd=2.33 ps=4.66 $ vdd on the inner strip, always on
xload_p_a vdd load_a outp vctrl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on from code 8, smallest step of load
xload_p_b vdd load_b outp vctrl sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=2 ad=0.1522 as=0.3045 pd=1.63 ps=3.26 $ on from code 16
xload_p_c vdd load_c outp vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ on from code 24, load width 1.5 times a quarter
xload_n_base vdd vload outn vctrl sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=2 ad=0.2537 as=0.5075 pd=2.33 ps=4.66 $ vdd on the inner strip, always on
xload_n_a vdd load_a outn vctrl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on from code 8, smallest step of load
xload_n_b vdd load_b outn vctrl sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=2 ad=0.1522 as=0.3045 pd=1.63 ps=3.26 $ on from code 16
xload_n_c vdd load_c outn vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ on from code 24, load width 1.5 times a quarter

* TAIL
xtail_base_switch tail vdd tail_base vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy switch, matches band4 leg
xtail_base_1 tail_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ code 0 tail, 2.5 times the tail diode
xtail_base_2 tail_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_base_3 tail_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_base_4 tail_base tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_band4_switch tail band4 tail_band4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ band4 on
xtail_band4_1 tail_band4 tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ adds 100 % with band4
xtail_band4_2 tail_band4 tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_band4_3 tail_band4 tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_band4_4 tail_band4 tailbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
