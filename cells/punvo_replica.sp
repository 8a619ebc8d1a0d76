.subckt punvo_replica pd tailbias load_1 load_2 load_3 nbias vmid vload vdd vss
* HALF STAGE
xpair replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ input device fully on
xlatch replica vdd tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ latch device fully on
xload_base vdd vload replica vmid sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.609 pd=3.38 ps=5.07 $ fingers 1 and 2 of 6
xload_1 vdd load_1 replica vmid sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.1305 as=0.203 pd=1.19 ps=1.69 $ finger 3, on from code 8
xload_2 vdd load_2 replica vmid sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.19 ps=1.19 $ finger 4, on from code 16
xload_3 vdd load_3 replica vmid sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2 ad=0.1595 as=0.29 pd=1.68 ps=2.87 $ fingers 5 and 6, on from code 24
creplica replica vss 2f $ 20 um of route

* TAIL
xtail tail tailbias vss vss sky130_fd_pr__nfet_01v8 w=28 l=6 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 1.33 times the tail diode at code 0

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
xreference_cap reference vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, a pole near 2 MHz on the divider's 38 kOhm that settles within 0.1 us of pd falling

* AMPLIFIER
* The amplifier runs at 40 uA, so that vload follows a new segment line during a band step while it also
* carries the ring's vload filter capacitor through the bypass.
xamp_tail_1 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four bias units, 40 uA
xamp_tail_2 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_tail_3 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_tail_4 amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_ref amp_left reference amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ input pair, twice the width for twice the current
xamp_replica amp_right replica amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ input pair, twice the width for twice the current
xamp_left_diode amp_left amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt diode for 1.4 V input
xamp_right_diode amp_right amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt diode for 1.4 V input
xamp_left_copy amp_sink amp_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ times 2
xamp_sink_diode amp_sink amp_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output sink mirror
xamp_sink vload amp_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output sink, vload down to 0.05 V
xamp_source vload amp_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ output source, times 2
xvload_cap vdd vload vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5 pF to vdd, dominant pole of the replica loop
xpd_vload vload pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vload low in pd
.ends
