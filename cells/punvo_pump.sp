.subckt punvo_pump_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends punvo_pump_inv

.subckt punvo_pump_nand a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb stack b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends punvo_pump_nand

.subckt punvo_pump_nor a b y vdd vss
xmpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends punvo_pump_nor

.subckt punvo_pump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref_pump vdd vss
* CONTROL INVERTERS
xinvcode0 icp0 icp0_b vdd vss punvo_pump_inv
xinvcode1 icp1 icp1_b vdd vss punvo_pump_inv
xinvcode2 icp2 icp2_b vdd vss punvo_pump_inv
xinvpreset preset preset_b vdd vss punvo_pump_inv

* REFERENCE
xmref iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=23.2 as=23.2 pd=162.3 ps=162.3  $ 10 uA in weak inversion, 7 units
xmfeed sink_gate iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmsinkdiode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ 7 units, long for low output conductance

* SOURCE
* Weak inversion keeps the source saturated with 0.12 V across it at V_H.
* The code legs are switched at their drains, so their gates stay on iref_pump
* and a code change takes no charge from the reference.
xmsource source_node iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=23.2 as=23.2 pd=162.3 ps=162.3  $ base 7 units, 10 uA
xmsource0 source_leg0 iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16  $ 3 units
xmsourceon0 source_node icp0_b source_leg0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsource1 source_leg1 iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3  $ 6 units
xmsourceon1 source_node icp1_b source_leg1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsource2 source_leg2 iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ 12 units
xmsourceon2 source_node icp2_b source_leg2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK
xmsink sink_node sink_gate vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ base 7 units, 10 uA
xmsink0 sink_leg0 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 3 units
xmsinkon0 sink_node icp0 sink_leg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink1 sink_leg1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ 6 units
xmsinkon1 sink_node icp1 sink_leg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink2 sink_leg2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ 12 units
xmsinkon2 sink_node icp2 sink_leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MATCHING REPLICA
* One source and one sink unit meet at replica, which is held at vctrl by
* trimming the sink mirror. The source then runs at the same drain voltage as
* in use, so the up and down currents match across the whole window.
xmrepsource replica_top iref_pump vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=23.2 as=23.2 pd=162.3 ps=162.3  $ same as base source
xmrepswitchp replica vss replica_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drop of the steering switch
xmrepswitchn replica vdd replica_bottom vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrepsink replica_bottom sink_gate vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ same as base sink
xcreplica replica vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, dominant pole of the trim loop

* TRIM AMPLIFIER
xmttail trim_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ 4.3 uA, trim range about 60 %
xmtinrep trim_left replica trim_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtinctrl trim_right vctrl trim_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtloadl trim_left trim_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for inputs up to VDD
xmtloadr trim_right trim_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtcopyl sink_gate trim_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ gain of 3 into the sink mirror
xmtcopyr trim_return trim_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmtreturnd trim_return trim_return vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtreturn sink_gate trim_return vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STEERING
xmdnon vctrl dn_on source_node vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 mV at 40 uA
xmdnoff dump dn_off source_node vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmupon vctrl up_on sink_node vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ saturated, cascodes the sink
xmupoff dump up_off sink_node vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING GATE DRIVE
* Cross-coupled gates make before break: both sink switches are briefly on
* together, likewise both source switches, so neither current is ever cut.
xnandon upb up_off up_on vdd vss punvo_pump_nand
xnandoff up up_on up_off vdd vss punvo_pump_nand
xnoron dn dn_off dn_on vdd vss punvo_pump_nor
xnoroff dnb dn_on dn_off vdd vss punvo_pump_nor
* dummy gates give the sink switches the source switch gate load
xmupondummy vdd up_on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches up and dn steering delay
xmupoffdummy vdd up_off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* REPLICA AMPLIFIER INPUT
xminctrln amp_in preset_b vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminctrlp amp_in preset vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminmidn amp_in preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminmidp amp_in preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA AMPLIFIER
* The first stage is long (L = 4 um) for gain, so the output device can be sized
* for the top of the range: it follows to V_H + 0.1 V with about 30 mV across it at
* 1.71 V. A wider output gives more range but a larger offset inside the window,
* and that offset lands on vctrl at every DN pulse, so it is held near 0.5 mV.
xmatail amp_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ 10 uA
xmainp amp_first amp_in amp_tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long, for gain
xmainn amp_mirror dump amp_tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmaloadd amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ lvt for inputs up to VDD, long for gain
xmaloado amp_first amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmaout dump amp_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcdump dump vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF holds dump while the current is steered
xmasink dump sink_gate vss vss sky130_fd_pr__nfet_01v8 w=175 l=4 nf=35 ad=26.1 as=26.1 pd=190.4 ps=190.4  $ 50 uA, above the largest source current
xcmiller amp_first dump sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.47 pF

* PRESET SWITCH
xmpresetn vctrl preset dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpresetp vctrl preset_b dump vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the preset current near VDD

* WIRE
cwiredump dump vss 5f  $ 50 um
cwiresource source_node vss 5f  $ 50 um
cwiresink sink_node vss 5f  $ 50 um
.ends punvo_pump
