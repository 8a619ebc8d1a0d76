.subckt punvo_replica pd band0 band1 band2 band3 band4 nbias vmid vload vdd vss
* HALF STAGE
xpair replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ input device fully on
xlatch replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ latch device fully on
xload_base vdd vload replica vmid sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=2 ad=0.2537 as=0.5075 pd=2.33 ps=4.66 $ vdd on the inner strip, always on
xload_a vdd load_a replica vmid sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on from code 8, smallest step of load
xload_b vdd load_b replica vmid sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=2 ad=0.1522 as=0.3045 pd=1.63 ps=3.26 $ on from code 16
xload_c vdd load_c replica vmid sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ on from code 24, load width 1.5 times a quarter
creplica replica vss 2f $ 20 um of route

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
xamp_left_diode amp_left amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode for 1.4 V input
xamp_right_diode amp_right amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode for 1.4 V input
xamp_left_copy amp_sink amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ times 2
xamp_sink_diode amp_sink amp_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink mirror
xamp_sink vload amp_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output sink, vload down to 0.05 V
xamp_source vload amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output source, times 2
xvload_cap vdd vload vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5 pF to vdd, dominant pole of the replica loop
xpd_vload vload pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vload low in pd
.ends
