.subckt punvo_vtoi pd iref_pump vdd vss
* POWER DOWN
xmpdinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL BIAS
xmbiasen bias_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ supply switch
xrbias0 bias_top bias1 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2  $ 5 x 40 kOhm, about 5 uA
xrbias1 bias1 bias2 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrbias2 bias2 bias3 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrbias3 bias3 bias4 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrbias4 bias4 tail_gate vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xmbiasd tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ reference diode, as wide as the tail
xmbiasoff tail_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SUPPLY DIVIDER
* 12 equal units, tap 5 units up: 5/12 of VDD
xmdiven divider_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drop under 0.1 % of the tap
xrdiv0 divider_top divider1 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2  $ 480 kOhm in all, 3.8 uA
xrdiv1 divider1 divider2 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv2 divider2 divider3 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv3 divider3 divider4 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv4 divider4 divider5 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv5 divider5 divider6 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv6 divider6 tap vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv7 tap divider8 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv8 divider8 divider9 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv9 divider9 divider10 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv10 divider10 divider11 vdd sky130_fd_pr__res_high_po w=0.35 l=39.2
xrdiv11 divider11 vss vdd sky130_fd_pr__res_high_po w=0.35 l=39.2

* AMPLIFIER
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ 5 uA, 1:1 with the diode; w = 2 sat 17 mV in triode at ss, 1.71 V, -40 C
xminref mirror tap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for a 0.71 V input
xminfb drive sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloado drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccomp drive vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.47 pF dominant pole
xmdriveoff drive pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CONVERTER
xmfollow follow drive sense vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA, lvt for drain headroom
xrconv0 sense sense1 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31  $ 10 x 7.5 kOhm, the filter unit
xrconv1 sense1 sense2 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv2 sense2 sense3 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv3 sense3 sense4 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv4 sense4 sense5 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv5 sense5 sense6 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv6 sense6 sense7 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv7 sense7 sense8 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv8 sense8 sense9 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrconv9 sense9 vss vdd sky130_fd_pr__res_high_po w=1.41 l=31.31

* OUTPUT MIRRORS
xmpdiode follow follow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ lvt and wide for the follower's drain headroom at ss, 1.71 V, -40 C
xmpcopy ndiode follow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=2 nf=2 ad=0.9135 as=1.827 pd=6.93 ps=13.86  $ 4.6 uA, the supply share; 3.15:8 of the diode, because the wider diode sits at a lower drain voltage and 3.4:8 read 7 % high
xmpoff follow pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmndiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmnout iref_pump ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ saturated above 0.3 V
xmnoff ndiode pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PTAT CORE
* A beta multiplier in weak inversion puts n VT ln(8) across six filter resistor units,
* so its share of Icp times the filter resistor rises with absolute temperature.
xmptatp1 ptat_gate ptat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmptatp2 ptat_mirror ptat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmptatn1 ptat_gate ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1.8 uA at tt, 27 C
xmptatn2_0 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ K = 8
xmptatn2_1 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_2 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_3 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_4 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_5 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_6 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatn2_7 ptat_mirror ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrptat0 ptat_source ptat1 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31  $ 6 x 7.5 kOhm, the filter unit
xrptat1 ptat1 ptat2 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrptat2 ptat2 ptat3 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrptat3 ptat3 ptat4 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrptat4 ptat4 ptat5 vdd sky130_fd_pr__res_high_po w=1.41 l=31.31
xrptat5 ptat5 vss vdd sky130_fd_pr__res_high_po w=1.41 l=31.31

* PTAT START-UP
xmptatpull ptat_start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, about 1.4 uA
xmptatsense ptat_start ptat_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, the core's gate sits low in weak inversion
xmptatkick ptat_mirror ptat_start ptat_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT OUTPUT
* three copies of the core, 5.5 uA at tt, 27 C, summed with the supply share into iref_pump
xmptatout0 iref_pump ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatout1 iref_pump ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmptatout2 iref_pump ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PTAT POWER DOWN
xmptatpd ptat_mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmptatoff ptat_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmptatstartoff ptat_start pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE
cwireptat ptat_gate vss 5f  $ 50 um to the output copies
.ends punvo_vtoi
