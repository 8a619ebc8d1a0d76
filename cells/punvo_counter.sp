.subckt punvo_counter_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends punvo_counter_inv

.subckt punvo_counter_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ parallel pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ parallel pull-up
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
.ends punvo_counter_nand2

.subckt punvo_counter_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ parallel pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ parallel pull-up
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ parallel pull-up
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ triple stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ triple stack
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ triple stack
.ends punvo_counter_nand3

.subckt punvo_counter_nor2 a b y vdd vss
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
.ends punvo_counter_nor2

* y = not (a and b or c and d)
.subckt punvo_counter_aoi22 a b c d y vdd vss
xmpa top a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmpb top b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmpc y c top vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmpd y d top vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ double stack
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
xmnb mid1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
xmnc y c mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
xmnd mid2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double stack
.ends punvo_counter_aoi22

* static master-slave flop, captures on the rising clock
.subckt punvo_counter_flop d clock clock_b q q_b vdd vss
* MASTER
xm_in_n d clock_b master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input pass gate
xm_in_p d clock master vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ input pass gate
xm_master_p master_b master vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ forward inverter
xm_master_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forward inverter
xm_master_keep_p master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm_master_keep_n master_keep master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm_master_fb_n master_keep clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate
xm_master_fb_p master_keep clock_b master vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ feedback pass gate
* SLAVE
xm_slave_in_n master_b clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate
xm_slave_in_p master_b clock_b slave vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ slave pass gate
xm_slave_p q slave vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04 $ drives next-state logic
xm_slave_n q slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives next-state logic
xm_slave_keep_p slave_keep q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm_slave_keep_n slave_keep q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm_slave_fb_n slave_keep clock_b slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate
xm_slave_fb_p slave_keep clock slave vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ feedback pass gate
* COMPLEMENT OUTPUT
xm_out_b_p q_b q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04 $ drives next-state logic
xm_out_b_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives next-state logic
.ends punvo_counter_flop

.subckt punvo_counter clk nsel0 nsel1 fb vdd vss
* Every PMOS at L = 0.15 um here is hvt, 1.37 times the svt width for the same drive at tt. An off svt
* PMOS of that length carries about 175 nA per um at ff, 1.89 V, 125 C, which put 3.8 uA into pd.
* CLOCK BUFFER
xm_clock_b_p clock_b clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ five flops and wire
xm_clock_b_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops and wire
xm_clock_p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ five flops and wire
xm_clock_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops and wire
c_clock clock vss 3f $ clock wire, about 30 um
c_clock_b clock_b vss 3f $ clock wire, about 30 um

* COUNT FLOPS
xcount0 next0 clock clock_b count0 count0_b vdd vss punvo_counter_flop
xcount1 next1 clock clock_b count1 count1_b vdd vss punvo_counter_flop
xcount2 next2 clock clock_b count2 count2_b vdd vss punvo_counter_flop

* MODULUS FLOPS
xmodulus0 modulus_next0 clock clock_b modulus0 modulus0_b vdd vss punvo_counter_flop
xmodulus1 modulus_next1 clock clock_b modulus1 modulus1_b vdd vss punvo_counter_flop

* TERMINAL COUNT
xterminal_b count0 count1 count2 terminal_b vdd vss punvo_counter_nand3
xterminal terminal_b terminal vdd vss punvo_counter_inv

* LOAD VALUE
* /6 loads 2, /7 loads 1, /8 loads 0
xload1_b modulus0_b modulus1_b load1_b vdd vss punvo_counter_nand2
xload0_b modulus0 modulus1_b load0_b vdd vss punvo_counter_nand2
xload1 terminal_b load1_b set1 vdd vss punvo_counter_nor2
xload0 terminal_b load0_b set0 vdd vss punvo_counter_nor2

* BIT 0
xbit0_b count0_b set0 next0_b vdd vss punvo_counter_nor2
xbit0 next0_b next0 vdd vss punvo_counter_inv

* BIT 1
xbit1_sum count1 count0 count1_b count0_b sum1 vdd vss punvo_counter_aoi22
xbit1_b sum1 set1 next1_b vdd vss punvo_counter_nor2
xbit1 next1_b next1 vdd vss punvo_counter_inv

* BIT 2
* seven wraps to zero by itself
xcarry_b count1 count0 carry_b vdd vss punvo_counter_nand2
xcarry carry_b carry vdd vss punvo_counter_inv
xbit2 count2 carry count2_b carry_b next2 vdd vss punvo_counter_aoi22

* MODULUS SAMPLE AT TERMINAL COUNT
xsample0_b terminal nsel0 terminal_b modulus0 modulus_next0_b vdd vss punvo_counter_aoi22
xsample0 modulus_next0_b modulus_next0 vdd vss punvo_counter_inv
xsample1_b terminal nsel1 terminal_b modulus1 modulus_next1_b vdd vss punvo_counter_aoi22
xsample1 modulus_next1_b modulus_next1 vdd vss punvo_counter_inv

* FEEDBACK DRIVER
xm_fb_p fb count2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.74 l=0.15 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ pfd clock input, logic and wire
xm_fb_n fb count2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfd clock input, logic and wire
.ends punvo_counter
