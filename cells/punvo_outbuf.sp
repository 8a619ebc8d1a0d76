.subckt punvo_outbuf in pd clk_out vdd vss
* INPUT NOR
* pd high forces clk_out low
xm_nor_p1 nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.74 l=0.15 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ double stack
xm_nor_p2 drive in nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2.74 l=0.15 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ double stack, light load on d2s
xm_nor_n1 drive in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on d2s
xm_nor_n2 drive pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* DRIVER CHAIN
* hvt PMOS at 1.37 times the svt width keep the edges at tt. The svt output device leaked 1.4 uA
* at ff, 1.89 V, 125 C with clk_out held low in pd.
xm_mid_p drive_b drive vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.12 l=0.15 nf=2 ad=0.5974 as=1.1948 pd=4.7 ps=9.4 $ fanout of three
xm_mid_n drive_b drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of three
xm_out_p clk_out drive_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12.32 l=0.15 nf=4 ad=1.7864 as=2.6796 pd=13.48 ps=20.22 $ 60 fF in 100 ps, equal edges
xm_out_n clk_out drive_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 60 fF in 100 ps, equal edges
.ends punvo_outbuf
