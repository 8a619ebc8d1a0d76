.subckt punvo_window_comparator inp inn pd pd_b nbias decision decision_b vdd vss
* TAIL
xmtail tail_source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ four unit fingers, about 10 uA
xmtailswitch tail pd_b tail_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down, small drop

* INPUT PAIR
xminp first_diode inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA each, large for matching, gate near vdd
xminn first_out inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA each, large for matching, gate near vdd

* LVT MIRROR LOAD
* The loads hang from a supply switch. With the tail off, the preset device on
* first_out would otherwise draw the loads' full current through the input pair.
xmloadswitch load_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, a few mV
xmloaddiode first_diode first_diode load_top vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48  $ lvt, low density: 0.7 V drop keeps the pair saturated
xmloadcopy first_out first_diode load_top vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48  $ matches the diode
xmfirstpreset first_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ power-down state is released

* SECOND STAGE
xmgainswitch gain_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter of the load switch, same drop
xmgain second first_out gain_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ half the load, 2.5 uA at balance
xmsinkswitch second pd_b sink_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same drop as the tail switch
xmsecondpreset second pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ power-down state is released
xmsink sink_source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit finger, quarter of the tail: no systematic offset

* SCHMITT TRIGGER AGAINST RIPPLE
xmschmittp1 schmitt_p second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive
xmschmittp2 sharp second schmitt_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive
xmschmittp3 schmitt_p sharp vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback sets the lower threshold
xmschmittn1 schmitt_n second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic drive
xmschmittn2 sharp second schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic drive
xmschmittn3 schmitt_n sharp vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback sets the upper threshold

* DECISION NAND WITH POWER-DOWN
xmnandsharpp decision_b sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive
xmnandenablep decision_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds decision_b high in power-down
xmnandsharpn decision_b sharp nand_middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-down, logic drive
xmnandenablen nand_middle pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-down, logic drive
xminvp decision decision_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive
xminvn decision decision_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic drive
.ends

.subckt punvo_window vctrl pd nbias vmid comp_hi comp_lo vdd vss
* POWER-DOWN INVERTER
xmpdinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive
xmpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic drive

* LADDER, 3 UA, 1.67 KOHM PER 5 MV AT 1.8 V
xrtop vdd tap_high_upper vss sky130_fd_pr__res_high_po w=0.35 l=44.19  $ 45 kOhm, vdd-0.135 V
xrhighstep tap_high_upper tap_high_lower vss sky130_fd_pr__res_high_po w=0.35 l=2.38  $ 3.3 kOhm, 10 mV hysteresis
xrhighmid tap_high_lower vmid vss sky130_fd_pr__res_high_po w=0.35 l=15.76  $ 16.7 kOhm, vmid at vdd-0.195 V
xrmidlow vmid tap_low_upper vss sky130_fd_pr__res_high_po w=0.35 l=15.76  $ 16.7 kOhm, vdd-0.245 V
xrlowstep tap_low_upper tap_low_lower vss sky130_fd_pr__res_high_po w=0.35 l=2.38  $ 3.3 kOhm, 10 mV hysteresis
xrbottom1 tap_low_lower ladder_1 vss sky130_fd_pr__res_high_po w=0.35 l=102.4  $ 103 kOhm, fifth of the foot
xrbottom2 ladder_1 ladder_2 vss sky130_fd_pr__res_high_po w=0.35 l=102.4  $ 103 kOhm, fifth of the foot
xrbottom3 ladder_2 ladder_3 vss sky130_fd_pr__res_high_po w=0.35 l=102.4  $ 103 kOhm, fifth of the foot
xrbottom4 ladder_3 ladder_4 vss sky130_fd_pr__res_high_po w=0.35 l=102.4  $ 103 kOhm, fifth of the foot
xrbottom5 ladder_4 ladder_foot vss sky130_fd_pr__res_high_po w=0.35 l=102.4  $ 103 kOhm, fifth of the foot
xctaphighupper tap_high_upper vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF: absorbs switch kicks
xctaphighlower tap_high_lower vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF: absorbs switch kicks
xctaplowupper tap_low_upper vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF: absorbs switch kicks
xctaplowlower tap_low_lower vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pF: absorbs switch kicks
xmladderswitch ladder_foot pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ under 1 kOhm, 0.1 mV tap error

* INPUT FILTER
xrfilter vctrl vctrl_filtered vss sky130_fd_pr__res_high_po w=0.35 l=59.24  $ 60 kOhm with 0.25 pF, 15 ns
xcfilter vctrl_filtered vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ about 0.25 pF to vdd, like the loop filter

* HYSTERESIS SWITCHES AND REFERENCE HOLD
xmhighbelow reference_high high_assert tap_high_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size: least charge kick, gate load only
xmhighabove reference_high high_assert_b tap_high_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size: least charge kick, gate load only
xmlowabove reference_low low_assert tap_low_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size: least charge kick, gate load only
xmlowbelow reference_low low_assert_b tap_low_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size: least charge kick, gate load only
xcreferencehigh reference_high vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 0.1 pF: holds the input through switching
xcreferencelow reference_low vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 0.1 pF: holds the input through switching

* COMPARATORS
xcomparatorhigh vctrl_filtered reference_high pd pd_b nbias high_assert high_assert_b vdd vss punvo_window_comparator
xcomparatorlow reference_low vctrl_filtered pd pd_b nbias low_assert low_assert_b vdd vss punvo_window_comparator

* OUTPUT BUFFERS
xmhighoutp comp_hi high_assert_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives gating and a flop
xmhighoutn comp_hi high_assert_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives gating and a flop
xmlowoutp comp_lo low_assert_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives gating and a flop
xmlowoutn comp_lo low_assert_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives gating and a flop
.ends
