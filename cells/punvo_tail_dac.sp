.subckt punvo_tail_dac band0 band1 band2 band3 band4 nbias_filtered vload tailbias load_1 load_2 load_3 vdd vss
* SWITCH DRIVERS
* A tail current that changes faster than the replica's vload loop first moves the ring the wrong way,
* so each switch gate is charged and discharged through its own kit resistor onto a MIM capacitor.
* The resistors set the order within a step, because each switch acts at its own point on its ramp
* (the fine legs near 0.5 V). At 7 to 8 and 23 to 24 the fine legs turn off before the band3 unit
* leaves, and going back the band3 unit returns before the fine legs do. At 15 to 16 the band4 mirror
* joins some 15 ns after the step while the band3 unit returns over 60 to 100 ns, and the replica's
* vload loop holds the overshoot under 1 %.
xband0_invp band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband0_invn band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband1_invp band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband1_invn band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband2_invp band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_invn band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband3_invp band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband3_invn band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband4_invp band4_b band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband4_invn band4_b band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine bits, on raises the current
xband0_upp band0_up band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband0_rise band0_up band0_slow vss sky130_fd_pr__res_xhigh_po w=0.35 l=47 $ about 320 kOhm, 35 ns with the capacitor
xband0_downn band0_down band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband0_fall band0_down band0_slow vss sky130_fd_pr__res_xhigh_po w=0.69 l=56 $ about 160 kOhm, off well before the band3 unit leaves
xband0_cap band0_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 110 fF
xband0_dumpp band0_dump band0_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 1 V
xband0_dumpn band0_dump band0_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband1_upp band1_up band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband1_rise band1_up band1_slow vss sky130_fd_pr__res_xhigh_po w=0.35 l=47
xband1_downn band1_down band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband1_fall band1_down band1_slow vss sky130_fd_pr__res_xhigh_po w=0.69 l=56
xband1_cap band1_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xband1_dumpp band1_dump band1_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 1 V
xband1_dumpn band1_dump band1_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband2_upp band2_up band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband2_rise band2_up band2_slow vss sky130_fd_pr__res_xhigh_po w=0.35 l=47
xband2_downn band2_down band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband2_fall band2_down band2_slow vss sky130_fd_pr__res_xhigh_po w=0.69 l=56
xband2_cap band2_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xband2_dumpp band2_dump band2_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 1 V
xband2_dumpn band2_dump band2_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band3 diode unit, off raises the current
xband3_upp band3_up band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband3_rise band3_up band3_slow_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=67
xband3_downn band3_down band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband3_fall band3_down band3_slow_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=45 $ leaves after the fine legs are off
xband3_cap band3_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* band4 mirror, on raises the current
xband4_upp band4_up band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband4_rise band4_up band4_slow_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=51
xband4_downn band4_down band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xband4_fall band4_down band4_slow_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=72
xband4_cap band4_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SEGMENT ENABLES
* Segments 1, 2 and 3 are on from codes 8, 16 and 24. A glitch while the bits swap lasts far less
* than the line's ramp.
xsegment1_nor_p1 segment1_mid band4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ segment1_off: not (band3 or band4)
xsegment1_nor_p2 segment1_off band3 segment1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsegment1_nor_n1 segment1_off band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsegment1_nor_n2 segment1_off band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsegment2_not_p segment2_off band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment2_off: not band4
xsegment2_not_n segment2_off band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsegment3_nand_p1 segment3_off band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment3_off: not (band3 and band4)
xsegment3_nand_p2 segment3_off band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment3_nand_n1 segment3_off band3 segment3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment3_nand_n2 segment3_mid band4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment1_inv_p segment1_on segment1_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment1_inv_n segment1_on segment1_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsegment2_inv_p segment2_on segment2_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment2_inv_n segment2_on segment2_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsegment3_inv_p segment3_on segment3_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment3_inv_n segment3_on segment3_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FINE DAC
xfine_base_1 pmirror nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 24 units of w=4 l=16 in two, 1.25 uA each
xfine_base_2 pmirror nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfine_switch0 pmirror band0_slow fine0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_band0 fine0 nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
xfine_switch1 pmirror band1_slow fine1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_band1 fine1 nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
xfine_switch2 pmirror band2_slow fine2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_band2 fine2 nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units

* BAND4 MIRROR
xpmirror_diode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=4 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ 9 units of w=5
xpmirror_base tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=4 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ one to one copy
xpmirror_band4 pmirror4 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=4 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 $ band4 adds 7 units
xpmirror_switch4 tailbias band4_slow_b pmirror4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL DIODE
* band3 drops 1 of the 4 diode units, so the tails copy 4/3 times more.
xtail_diode tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=6 nf=3 ad=3.045 as=3.045 pd=22.16 ps=22.16 $ 3 units of w=5.25, always in
xtail_diode_switch tailbias band3_slow_b diode3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_diode_band3 diode3 tailbias vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=6 nf=1 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ 1 unit

* LOAD SEGMENT GATES
* Each segment gate moves through a resistor onto a capacitor, so the replica's vload loop can follow
* the added or removed load. A gate leaving vload cuts the load fastest at first, so it takes the larger
* resistor. A transmission gate joins the line to vload, so the line starts to fall as soon as the
* segment is enabled. The capacitor also holds the ring's edges off the gate. The switches are 0.5 um
* long because in pd each line leaks from vdd through both of them into vload.
xload_1_off vdd load_1_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107 $ about 150 kOhm
xload_1_offp load_1 segment1_on load_1_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_on vload load_1_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=49 $ about 70 kOhm, some 55 ns with the line's capacitance
xload_1_pass_n load_1_down segment1_on load_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_pass_p load_1_down segment1_off load_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_cap load_1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF
xload_2_off vdd load_2_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107
xload_2_offp load_2 segment2_on load_2_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_on vload load_2_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=49
xload_2_pass_n load_2_down segment2_on load_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_pass_p load_2_down segment2_off load_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_cap load_2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xload_3_off vdd load_3_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107
xload_3_offp load_3 segment3_on load_3_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_on vload load_3_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=49
xload_3_pass_n load_3_down segment3_on load_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_pass_p load_3_down segment3_off load_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_cap load_3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRE LOADS
ctailbias tailbias vss 5f $ 50 um spine along the three tails
cload_1 load_1 vss 5f $ 50 um spine along the loads, each of three
cload_2 load_2 vss 5f
cload_3 load_3 vss 5f

* FINE LEG STEERING
* An unselected fine leg runs into a dump diode instead of stopping at its drain. A stopped leg takes its
* channel charge from nbias_filtered, which moved that node 7 mV (5 % of the ring current) at each band4
* step, and the node recovers only through the 10 MOhm filter.
xdump_diode1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three mirror diode units
xdump_diode2 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdump_diode3 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfine_dump0 dump band0_dump fine0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_dump1 dump band1_dump fine1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_dump2 dump band2_dump fine2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdump dump vss 2f $ 20 um along the fine legs
.ends
