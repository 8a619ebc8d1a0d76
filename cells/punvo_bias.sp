.subckt punvo_bias pd nbias vdd vss
* POWER-DOWN INVERTER
xmpdinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic drive, static
xmpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic drive, static

* BETA MULTIPLIER CORE
* reference diode, same device the mirrors copy
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA reference, nbias output
* four times wider, degenerated
xmdegen pmirror nbias source_degen vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ K = 4 sets about 0.1 V across R
* The degeneration mixes n-diffusion (7.2 kOhm) with isolated p-well (3 kOhm), whose steeper temperature
* coefficients cancel the mobility's, so nbias holds within about 10 % from -40 to 125 C.
xrdegen source_degen degen_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xrdegen_well degen_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6  $ deep n-well tied to vdd
* pmos mirror, lvt for headroom
xmpdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps 0.3 V on xmdegen at ss -40 C
xmpcopy nbias pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy into the reference
* nbias decoupling
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pF, holds nbias against tail kicks

* START-UP
xmstartpull start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA
xmstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the pull-up once nbias is up
xmstartkick pmirror start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ injects current while start is high

* POWER-DOWN SWITCHES
xmpdnbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nbias to vss
xmpdstart start pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start node to vss
xmpdmirror pmirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pmos mirror off
.ends
