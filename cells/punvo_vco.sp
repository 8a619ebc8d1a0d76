.subckt punvo_vco vctrl tailbias load_1 load_2 load_3 vload outp outn vdd vss
* RING
xstage1 outn outp stage1_p stage1_n vctrl vload load_1 load_2 load_3 tailbias vdd vss punvo_vco_stage
xstage2 stage1_p stage1_n stage2_p stage2_n vctrl vload load_1 load_2 load_3 tailbias vdd vss punvo_vco_stage
xstage3 stage2_p stage2_n outp outn vctrl vload load_1 load_2 load_3 tailbias vdd vss punvo_vco_stage

* WIRE LOADS
* Three stages on one 15 um pitch with the tail DAC beside them.
cstage1_p stage1_p vss 2f $ 20 um, stage 1 to stage 2
cstage1_n stage1_n vss 2f
cstage2_p stage2_p vss 2f $ 20 um, stage 2 to stage 3
cstage2_n stage2_n vss 2f
coutp outp vss 5f $ 50 um, back to stage 1 and out to the d2s
coutn outn vss 5f
cvload vload vss 5f $ 50 um spine along the loads

* LOAD WELL
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=300 perim=70 $ drawn well about 20 um by 15 um
.ends

.subckt punvo_vco_stage inp inn outp outn vctrl vload load_1 load_2 load_3 tailbias vdd vss
* INPUT PAIR
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* LATCH
xlatch_p outn outp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to the pair, holds the swing
xlatch_n outp outn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* LOADS
* Each side is one row of six fingers with shared strips, the output on both ends and vdd only on
* inner strips, which keeps the forward-biased diffusion edge in the well short. Each segment adds a
* quarter of the width at a quarter boundary, because a step of half again moved the ring backwards
* at one crossing and left too little overlap at another.
xload_p_base vdd vload outp vctrl sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.609 pd=3.38 ps=5.07 $ fingers 1 and 2 of 6
xload_p_1 vdd load_1 outp vctrl sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.1305 as=0.203 pd=1.19 ps=1.69 $ finger 3, on from code 8
xload_p_2 vdd load_2 outp vctrl sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.19 ps=1.19 $ finger 4, on from code 16
xload_p_3 vdd load_3 outp vctrl sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2 ad=0.1595 as=0.29 pd=1.68 ps=2.87 $ fingers 5 and 6, on from code 24
xload_n_base vdd vload outn vctrl sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.609 pd=3.38 ps=5.07 $ fingers 1 and 2 of 6
xload_n_1 vdd load_1 outn vctrl sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.1305 as=0.203 pd=1.19 ps=1.69 $ finger 3, on from code 8
xload_n_2 vdd load_2 outn vctrl sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.1305 as=0.1305 pd=1.19 ps=1.19 $ finger 4, on from code 16
xload_n_3 vdd load_3 outn vctrl sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2 ad=0.1595 as=0.29 pd=1.68 ps=2.87 $ fingers 5 and 6, on from code 24

* TAIL
xtail tail tailbias vss vss sky130_fd_pr__nfet_01v8 w=28 l=6 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 1.33 times the tail diode at code 0
.ends
