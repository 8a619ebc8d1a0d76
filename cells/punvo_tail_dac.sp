.subckt punvo_tail_dac leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ bias_fast nbias_filtered vload ring_vload tailbias ring_tailbias load_1 load_2 load_3 vdd vss
* UNARY LEGS
* Every unit is nfet_01v8 w=2 l=16, about 0.9 uA at tt. Code k carries the base and legs 1 to k, a near
* geometric series of about 1.037 a code. An unselected leg runs into vdd through its dump switch, so
* its gate charge never moves off nbias_filtered.
xleg_base pmirror nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5 $ 48 units
xleg1 leg1_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect1 pmirror leg1 leg1_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump1 leg1_drain leg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg2 leg2_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect2 pmirror leg2 leg2_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump2 leg2_drain leg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg3 leg3_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect3 pmirror leg3 leg3_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump3 leg3_drain leg3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg4 leg4_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect4 pmirror leg4 leg4_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump4 leg4_drain leg4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg5 leg5_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect5 pmirror leg5 leg5_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump5 leg5_drain leg5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg6 leg6_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect6 pmirror leg6 leg6_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump6 leg6_drain leg6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg7 leg7_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect7 pmirror leg7 leg7_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump7 leg7_drain leg7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg8 leg8_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect8 pmirror leg8 leg8_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump8 leg8_drain leg8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg9 leg9_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect9 pmirror leg9 leg9_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump9 leg9_drain leg9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg10 leg10_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect10 pmirror leg10 leg10_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump10 leg10_drain leg10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg11 leg11_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xselect11 pmirror leg11 leg11_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump11 leg11_drain leg11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg12 leg12_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect12 pmirror leg12 leg12_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump12 leg12_drain leg12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg13 leg13_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect13 pmirror leg13 leg13_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump13 leg13_drain leg13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg14 leg14_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect14 pmirror leg14 leg14_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump14 leg14_drain leg14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg15 leg15_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect15 pmirror leg15 leg15_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump15 leg15_drain leg15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg16 leg16_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect16 pmirror leg16 leg16_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump16 leg16_drain leg16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg17 leg17_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect17 pmirror leg17 leg17_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump17 leg17_drain leg17 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg18 leg18_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect18 pmirror leg18 leg18_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump18 leg18_drain leg18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg19 leg19_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect19 pmirror leg19 leg19_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump19 leg19_drain leg19 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg20 leg20_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xselect20 pmirror leg20 leg20_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump20 leg20_drain leg20 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg21 leg21_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect21 pmirror leg21 leg21_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump21 leg21_drain leg21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg22 leg22_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect22 pmirror leg22 leg22_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump22 leg22_drain leg22 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg23 leg23_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect23 pmirror leg23 leg23_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump23 leg23_drain leg23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg24 leg24_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect24 pmirror leg24 leg24_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump24 leg24_drain leg24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg25 leg25_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect25 pmirror leg25 leg25_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump25 leg25_drain leg25 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg26 leg26_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect26 pmirror leg26 leg26_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump26 leg26_drain leg26 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg27 leg27_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xselect27 pmirror leg27 leg27_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump27 leg27_drain leg27 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg28 leg28_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units
xselect28 pmirror leg28 leg28_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump28 leg28_drain leg28 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg29 leg29_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units
xselect29 pmirror leg29 leg29_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump29 leg29_drain leg29 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg30 leg30_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units
xselect30 pmirror leg30 leg30_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump30 leg30_drain leg30 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg31 leg31_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units
xselect31 pmirror leg31 leg31_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump31 leg31_drain leg31 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR AND TAIL DIODE
xpmirror_diode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=4 nf=15 ad=20.88 as=20.88 pd=148.6 ps=148.6 $ three times the top current of the binary cut
xpmirror_copy tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=4 nf=15 ad=20.88 as=20.88 pd=148.6 ps=148.6 $ one to one
xtail_diode tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=21 l=6 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24 $ 4 units of w=5.25, tails are 1.33 times

* RING FILTERS
* Closed while bias_fast is high: in BIAS and for some cycles after every band change.
xfast_invp bias_fast_b bias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_invn bias_fast_b bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_r tailbias ring_tailbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ about 40 kOhm
xtail_cap ring_tailbias vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ about 7 pF with the tail gates
xtail_bypass tailbias bias_fast ring_tailbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvload_r vload ring_vload vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
xvload_cap ring_vload vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xvload_bypass_n vload bias_fast ring_vload vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvload_bypass_p vload bias_fast_b ring_vload vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD SEGMENT GATES
* Segment k is on with leg 8k. Its line falls from vdd to ring_vload through the on-resistor onto the
* line capacitor, slowly enough that the replica's vload loop follows it.
xsegment1_invp segment1_off leg8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment1_invn segment1_off leg8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_1_off vdd load_1_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107 $ about 150 kOhm
xload_1_offp load_1 leg8 load_1_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_on ring_vload load_1_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=196 $ about 280 kOhm
xload_1_pass_n load_1_down leg8 load_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_pass_p load_1_down segment1_off load_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_1_cap load_1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF
xsegment2_invp segment2_off leg16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment2_invn segment2_off leg16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_2_off vdd load_2_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107 $ about 150 kOhm
xload_2_offp load_2 leg16 load_2_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_on ring_vload load_2_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=196 $ about 280 kOhm
xload_2_pass_n load_2_down leg16 load_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_pass_p load_2_down segment2_off load_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_2_cap load_2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF
xsegment3_invp segment3_off leg24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsegment3_invn segment3_off leg24 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_3_off vdd load_3_up vss sky130_fd_pr__res_xhigh_po w=1.41 l=107 $ about 150 kOhm
xload_3_offp load_3 leg24 load_3_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_on ring_vload load_3_down vss sky130_fd_pr__res_xhigh_po w=1.41 l=196 $ about 280 kOhm
xload_3_pass_n load_3_down leg24 load_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_pass_p load_3_down segment3_off load_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_3_cap load_3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF

* WIRE LOADS
cring_tailbias ring_tailbias vss 5f $ 50 um spine along the three tails
cload_1 load_1 vss 5f $ 50 um spine along the loads, each of three
cload_2 load_2 vss 5f
cload_3 load_3 vss 5f
cpmirror pmirror vss 10f $ 100 um along the leg array
.ends
