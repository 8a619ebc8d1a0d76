.subckt punvo_outbuf in pd clk_out vdd vss
* POWER-DOWN INVERTER
xm_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xm_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* INPUT NAND
* pd high forces clk_out low
xm_nand_p1 drive_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on d2s
xm_nand_p2 drive_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal rise with stacked fall
xm_nand_n1 drive_b in nand_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ double stack
xm_nand_n2 nand_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ double stack

* OUTPUT INVERTER
xm_out_p clk_out drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 60 fF at 800 MHz
xm_out_n clk_out drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 60 fF at 800 MHz
.ends punvo_outbuf
