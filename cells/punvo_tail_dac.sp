.subckt punvo_tail_dac leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ bias_fast nbias_filtered vload ring_vload tailbias ring_tailbias load_1 load_2 load_3 vdd vss
* UNIT ARRAY
* One array of 145 identical fingers (nfet_01v8 w=2 l=16, about 0.9 uA at tt): the base and one leg a
* code, each leg carrying the units its code adds, so that every code is 1.029 to 1.043 times the one below.
xbase pmirror nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5 $ 48 units, code 0 at the current of the earlier DAC
xleg1 leg1_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 1 at 1.042 times code 0
xleg2 leg2_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 2 at 1.040 times code 1
xleg3 leg3_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 3 at 1.038 times code 2
xleg4 leg4_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 4 at 1.037 times code 3
xleg5 leg5_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 5 at 1.036 times code 4
xleg6 leg6_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 6 at 1.034 times code 5
xleg7 leg7_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 7 at 1.033 times code 6
xleg8 leg8_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 8 at 1.032 times code 7
xleg9 leg9_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 9 at 1.031 times code 8
xleg10 leg10_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 10 at 1.030 times code 9
xleg11 leg11_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, code 11 at 1.029 times code 10
xleg12 leg12_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 12 at 1.043 times code 11
xleg13 leg13_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 13 at 1.041 times code 12
xleg14 leg14_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 14 at 1.039 times code 13
xleg15 leg15_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 15 at 1.038 times code 14
xleg16 leg16_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 16 at 1.037 times code 15
xleg17 leg17_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 17 at 1.035 times code 16
xleg18 leg18_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 18 at 1.034 times code 17
xleg19 leg19_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 19 at 1.033 times code 18
xleg20 leg20_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, code 20 at 1.032 times code 19
xleg21 leg21_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 21 at 1.041 times code 20
xleg22 leg22_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 22 at 1.040 times code 21
xleg23 leg23_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 23 at 1.038 times code 22
xleg24 leg24_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 24 at 1.037 times code 23
xleg25 leg25_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 25 at 1.035 times code 24
xleg26 leg26_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 26 at 1.034 times code 25
xleg27 leg27_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, code 27 at 1.033 times code 26
xleg28 leg28_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, code 28 at 1.040 times code 27
xleg29 leg29_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, code 29 at 1.038 times code 28
xleg30 leg30_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, code 30 at 1.037 times code 29
xleg31 leg31_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, code 31 at 1.036 times code 30

* LEG SWITCHES
* A selected leg sinks pmirror and an idle one runs into vdd, so every leg keeps its current and its gate
* charge, and a band step moves one leg's current at one node in one direction.
xselect1 pmirror leg1 leg1_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump1 leg1_drain leg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect2 pmirror leg2 leg2_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump2 leg2_drain leg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect3 pmirror leg3 leg3_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump3 leg3_drain leg3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect4 pmirror leg4 leg4_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump4 leg4_drain leg4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect5 pmirror leg5 leg5_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump5 leg5_drain leg5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect6 pmirror leg6 leg6_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump6 leg6_drain leg6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect7 pmirror leg7 leg7_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump7 leg7_drain leg7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect8 pmirror leg8 leg8_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump8 leg8_drain leg8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect9 pmirror leg9 leg9_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump9 leg9_drain leg9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect10 pmirror leg10 leg10_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump10 leg10_drain leg10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect11 pmirror leg11 leg11_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump11 leg11_drain leg11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect12 pmirror leg12 leg12_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump12 leg12_drain leg12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect13 pmirror leg13 leg13_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump13 leg13_drain leg13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect14 pmirror leg14 leg14_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump14 leg14_drain leg14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect15 pmirror leg15 leg15_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump15 leg15_drain leg15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect16 pmirror leg16 leg16_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump16 leg16_drain leg16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect17 pmirror leg17 leg17_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump17 leg17_drain leg17 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect18 pmirror leg18 leg18_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump18 leg18_drain leg18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect19 pmirror leg19 leg19_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump19 leg19_drain leg19 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect20 pmirror leg20 leg20_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump20 leg20_drain leg20 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect21 pmirror leg21 leg21_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump21 leg21_drain leg21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect22 pmirror leg22 leg22_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump22 leg22_drain leg22 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect23 pmirror leg23 leg23_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump23 leg23_drain leg23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect24 pmirror leg24 leg24_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump24 leg24_drain leg24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect25 pmirror leg25 leg25_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump25 leg25_drain leg25 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect26 pmirror leg26 leg26_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump26 leg26_drain leg26 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect27 pmirror leg27 leg27_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump27 leg27_drain leg27 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect28 pmirror leg28 leg28_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump28 leg28_drain leg28 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect29 pmirror leg29 leg29_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump29 leg29_drain leg29 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect30 pmirror leg30 leg30_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump30 leg30_drain leg30 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd
xselect31 pmirror leg31 leg31_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drops millivolts at 4.6 uA
xdump31 leg31_drain leg31 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds an idle drain at vdd

* MIRROR AND TAIL DIODE
xmirror_diode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ leaves the units 0.19 V above saturation at code 31, ss, 1.71 V, -40 C
xmirror_copy tailbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ one to one
xtail_diode tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=21 l=6 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24 $ four units of w=5.25, the ring tails are 1.33 times

* RING FILTERS
* Bypassed while bias_fast is high, so that through a band step the ring follows the replica, and each
* filter then holds the settled value.
xfast_invp bias_fast_b bias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xfast_invn bias_fast_b bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xtail_r tailbias ring_tailbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=272 $ about 2 MOhm, pole near 5 kHz
xtail_cap vss ring_tailbias vss vss sky130_fd_pr__nfet_01v8 w=288 l=8 nf=36 ad=41.76 as=44.08 pd=298.4 ps=315 $ about 17 pF, whose kT/C sets the resistor's share of the jitter
xtail_bypass_n tailbias bias_fast ring_tailbias vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, a plain nfet left tailbias some 40 kOhm from the capacitor at ss, -40 C
xtail_bypass_p tailbias bias_fast_b ring_tailbias vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about the nfet's channel charge, so the two cancel when bias_fast falls
xvload_r vload ring_vload vss sky130_fd_pr__res_xhigh_po w=0.35 l=1088 $ about 8 MOhm, pole near 5 kHz, one body because two in series let the solver park their middle node at 1e14 V
xvload_cap vdd ring_vload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ about 5 pF to the loads' own supply, lvt to stay inverted at the highest vload
xvload_bypass_n vload bias_fast ring_vload vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the pfet under 1 kOhm over the whole vload range
xvload_bypass_p vload bias_fast_b ring_vload vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the nfet, so their channel charges cancel

* LOAD SEGMENT LINES
* Segment k is on with leg 8k. While bias_fast is high a new line falls from vdd through its on-resistor
* into vload, the replica's own node, and after the step a switch ties it to ring_vload. A line that turns
* off rises on a weak pull-up, so that the segment fades no faster than the replica can follow.
* The hold switch is two in series with their middle parked on vload while open, because a line at vdd
* leaked into the 8 MOhm filter node and moved ring_vload by some 0.3 V at ff, 125 C. Standard devices
* rather than lvt, whose gate leakage pulled ring_vload down 4 mV at ss, 125 C.
xsegment1_invp segment1_off leg8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xsegment1_invn segment1_off leg8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_1_pull load_1 leg8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA at ss, -40 C, so the segment fades over some 50 ns
xload_1_on vload load_1_down vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 70 kOhm, 15 uA of first current into vload and settled within the fast cycles
xload_1_pass_n1 load_1_down leg8 load_1_pass_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with 70 kOhm, l=0.5 for low leakage
xload_1_pass_n2 load_1_pass_n bias_fast load_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_1_pass_p1 load_1_down segment1_off load_1_pass_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_1_pass_p2 load_1_pass_p bias_fast_b load_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_1_hold_norp1 load_1_hold_nor segment1_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_1_hold_norp2 load_1_hold_on bias_fast load_1_hold_nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_1_hold_norn1 load_1_hold_on segment1_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_1_hold_norn2 load_1_hold_on bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_1_hold_invp load_1_hold_off load_1_hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_1_hold_invn load_1_hold_off load_1_hold_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_1_hold_line_n load_1 load_1_hold_on load_1_hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the switches' noise under the filter's, while its charge moves the line less than 0.5 %
xload_1_hold_line_p load_1 load_1_hold_off load_1_hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_1_hold_ring_n load_1_hold load_1_hold_on ring_vload vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_1_hold_ring_p load_1_hold load_1_hold_off ring_vload vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_1_park_n load_1_hold load_1_hold_off vload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the leakage of an open line switch
xload_1_park_p load_1_hold load_1_hold_on vload vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as park_n
xload_1_cap load_1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF, a line ramp of some 40 ns on 70 kOhm
xsegment2_invp segment2_off leg16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xsegment2_invn segment2_off leg16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_2_pull load_2 leg16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA at ss, -40 C, so the segment fades over some 50 ns
xload_2_on vload load_2_down vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 70 kOhm, 15 uA of first current into vload and settled within the fast cycles
xload_2_pass_n1 load_2_down leg16 load_2_pass_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with 70 kOhm, l=0.5 for low leakage
xload_2_pass_n2 load_2_pass_n bias_fast load_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_2_pass_p1 load_2_down segment2_off load_2_pass_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_2_pass_p2 load_2_pass_p bias_fast_b load_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_2_hold_norp1 load_2_hold_nor segment2_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_2_hold_norp2 load_2_hold_on bias_fast load_2_hold_nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_2_hold_norn1 load_2_hold_on segment2_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_2_hold_norn2 load_2_hold_on bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_2_hold_invp load_2_hold_off load_2_hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_2_hold_invn load_2_hold_off load_2_hold_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_2_hold_line_n load_2 load_2_hold_on load_2_hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the switches' noise under the filter's, while its charge moves the line less than 0.5 %
xload_2_hold_line_p load_2 load_2_hold_off load_2_hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_2_hold_ring_n load_2_hold load_2_hold_on ring_vload vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_2_hold_ring_p load_2_hold load_2_hold_off ring_vload vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_2_park_n load_2_hold load_2_hold_off vload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the leakage of an open line switch
xload_2_park_p load_2_hold load_2_hold_on vload vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as park_n
xload_2_cap load_2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF, a line ramp of some 40 ns on 70 kOhm
xsegment3_invp segment3_off leg24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xsegment3_invn segment3_off leg24 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_3_pull load_3 leg24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA at ss, -40 C, so the segment fades over some 50 ns
xload_3_on vload load_3_down vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 70 kOhm, 15 uA of first current into vload and settled within the fast cycles
xload_3_pass_n1 load_3_down leg24 load_3_pass_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with 70 kOhm, l=0.5 for low leakage
xload_3_pass_n2 load_3_pass_n bias_fast load_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_3_pass_p1 load_3_down segment3_off load_3_pass_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_3_pass_p2 load_3_pass_p bias_fast_b load_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pass_n1
xload_3_hold_norp1 load_3_hold_nor segment3_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_3_hold_norp2 load_3_hold_on bias_fast load_3_hold_nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_3_hold_norn1 load_3_hold_on segment3_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_3_hold_norn2 load_3_hold_on bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_3_hold_invp load_3_hold_off load_3_hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive
xload_3_hold_invn load_3_hold_off load_3_hold_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive
xload_3_hold_line_n load_3 load_3_hold_on load_3_hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the switches' noise under the filter's, while its charge moves the line less than 0.5 %
xload_3_hold_line_p load_3 load_3_hold_off load_3_hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_3_hold_ring_n load_3_hold load_3_hold_on ring_vload vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_3_hold_ring_p load_3_hold load_3_hold_off ring_vload vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as hold_line_n
xload_3_park_n load_3_hold load_3_hold_off vload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the leakage of an open line switch
xload_3_park_p load_3_hold load_3_hold_on vload vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as park_n
xload_3_cap load_3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.55 pF, a line ramp of some 40 ns on 70 kOhm

* WIRE LOADS
cpmirror pmirror vss 10f $ 100 um along the unit array
.ends
