.subckt punvo_nbias_filter pd bias_fast nbias nbias_filtered vdd vss
* NBIAS FILTER
* 10 MOhm and some 14 pF (5 pF of MIM and the DAC gates) put the pole near 1.1 kHz, which keeps the
* resistor's own noise small.
xfilter_r1 nbias filter_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=750
xfilter_r2 filter_mid nbias_filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=750
xfilter_cap nbias_filtered vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF

* FILTER START-UP
* With bias_fast high the filter is charged in two steps after pd falls. For some 0.8 us a copy of nbias
* charges it through a diode of the same size on the filtered node, while the reference starts unloaded.
* Then the helper stops and the bypass switch ties the filtered node to nbias for the rest of BIAS, so it
* ends on nbias itself.
* A bypass switch alone would hang the filter capacitor on the reference and slow it past BIAS.
xrelease_pull release_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_r release_top release vss sky130_fd_pr__res_xhigh_po w=0.35 l=280
xrelease_cap vss release vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.5 pF with 2.6 MOhm
xrelease_reset release pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_late_p released_late_b release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 1.05 V
xrelease_late_n released_late_b release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_inv_p released_late released_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_inv_n released_late released_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfast_invp bias_fast_b bias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_invn bias_fast_b bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_norp1 helper_nor_mid bias_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helper_on: bias_fast and not late
xhelper_norp2 helper_on released_late helper_nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhelper_norn1 helper_on bias_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_norn2 helper_on released_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_invp helper_off helper_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhelper_invn helper_off helper_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_norp1 bypass_nor_mid bias_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass_on: bias_fast and late
xbypass_norp2 bypass_on released_late_b bypass_nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass_norn1 bypass_on bias_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_norn2 bypass_on released_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass nbias bypass_on nbias_filtered vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Every device on the filtered node sees nbias on its far side once the helper is off, because at
* 125 C a nanoampere of leakage would move the node 10 mV through the filter resistor.
xhelper_supply helper_top helper_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhelper_copy helper_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ about 35 uA
xhelper_enable helper_gate helper_on helper_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhelper_pdiode helper_gate helper_gate helper_top vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xhelper_pcopy helper_node helper_gate helper_top vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xhelper_diode_enable helper_node helper_on helper_diode_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhelper_diode helper_diode_drain nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xhelper_connect helper_node helper_on nbias_filtered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The park switch closes some 30 ns after the helper stops, so the helper's last current does not land on nbias.
xpark_inv1p park_b helper_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_inv1n park_b helper_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_inv2p park_on park_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_inv2n park_on park_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_cap vss park_on vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhelper_park helper_node park_on nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
