.subckt punvo_d2s_pd inp inn pd out vdd vss
* POWER DOWN
xpd_inv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_inv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
xtail1 tail1 pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at vdd when running, off in pd
xinput_p stage1_n inp tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel, keeps the pair saturated at 1.8 V input
xinput_n stage1_p inn tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel, keeps the pair saturated at 1.8 V input
xload1_n stage1_n stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt diode, output common mode fixed by the load
xload1_p stage1_p stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt diode, output common mode fixed by the load

* SECOND STAGE
xtail2 tail2 pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at vdd when running, off in pd
xinput2_p mirror stage1_p tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input near 1.2 V, fixed by the lvt diodes
xinput2_n stage2 stage1_n tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input near 1.2 V, fixed by the lvt diodes
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror to single ended
xmirror_out stage2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror to single ended

* OUTPUT INVERTERS
xinv1_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold raised toward mid swing
xinv1_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold raised toward mid swing
xinv2_p stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the edges
xinv2_n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edges
xinv3_p out stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 10 fF of divider and buffer
xinv3_n out stage4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 fF of divider and buffer
cstage2 stage2 vss 1f $ 10 um of route

* POWER-DOWN LEVEL
* stage2 has no driver once the tails are off; hold it high so the inverters
* draw no crowbar current and out rests low
xpd_hold stage2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends punvo_d2s_pd

* Always on, for benches of the ring alone; the top level uses punvo_d2s_pd.
.subckt punvo_d2s inp inn out vdd vss
xconverter inp inn vss out vdd vss punvo_d2s_pd
.ends punvo_d2s
