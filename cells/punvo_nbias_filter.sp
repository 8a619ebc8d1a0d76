.subckt punvo_nbias_filter pd bias_fast nbias nbias_filtered vdd vss
* NBIAS FILTER
* 10 MOhm and some 14 pF (5 pF of MIM and the DAC gates) put the pole near 1.1 kHz, which keeps the
* resistor's own noise small.
xfilter_r1 nbias filter_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=750
xfilter_r2 filter_mid nbias_filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=750
xfilter_cap nbias_filtered vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF

* CONTROL INVERTERS
xpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfast_invp bias_fast_b bias_fast vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_invn bias_fast_b bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH-OVER TIMER
* An eighth of the reference current charges each ramp from pd falling, and a copy of the same device
* trips when its ramp passes nbias. The helper charges the filter with ten times the reference current
* up to nbias, so both trips follow the helper's charging time over process and temperature rather than
* a logic threshold. The first ramp stops the helper. The second, twice as large, closes the bypass
* once the helper's turn-off kick on nbias has settled, so that kick never reaches the filter capacitor.
* After the second trip the keepers hold both ramps at vdd and the timer draws no current until pd rises.
xtimer_copy timer_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the reference
xtimer_enable timer_gate bypass_late_b timer_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_pdiode timer_gate timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_pcopy1 ramp1 timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_pcopy2 ramp2 timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_cap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF
xtimer_cap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF
xtimer_reset1 ramp1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_reset2 ramp2 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_keep_pd keep_mid pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_keep1 ramp1 bypass_late_b keep_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_keep2 ramp2 bypass_late_b keep_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_source1 trip1_b timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_sense1 trip1_b ramp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the copy, so it trips at nbias
xtrip_preset1 trip1_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_source2 trip2_b timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_sense2 trip2_b ramp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_preset2 trip2_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhelper_late_p released_late trip1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhelper_late_n released_late trip1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_late_p bypass_late trip2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_late_n bypass_late trip2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_late_bp bypass_late_b bypass_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_late_bn bypass_late_b bypass_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HELPER AND BYPASS GATES
* The helper is held off in pd too, because with nbias at ground its diode cannot hold helper_node,
* and the mirror's leakage at 125 C would pull the filtered node and the DAC up through the connect switch.
xhelper_norp1 helper_nor_mid bias_fast_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ helper_on: bias_fast, not late, not pd
xhelper_norp2 helper_nor_low released_late helper_nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhelper_norp3 helper_on pd helper_nor_low vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhelper_norn1 helper_on bias_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_norn2 helper_on released_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_norn3 helper_on pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhelper_invp helper_off helper_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhelper_invn helper_off helper_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_norp1 bypass_nor_mid bias_fast_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass_on: bias_fast and late
xbypass_norp2 bypass_on bypass_late_b bypass_nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass_norn1 bypass_on bias_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_norn2 bypass_on bypass_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BYPASS
* lvt and wide, because at ss and -40 C a standard device with its source near 0.8 V is barely on
xbypass nbias bypass_on nbias_filtered vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* HELPER
* Copy and diode have equal source switches and l = 4, so the helper ends within a fraction of a
* millivolt of nbias. Its diode sits on helper_node, so when the helper stops the charge of both
* channels lands on nbias, which recovers before the bypass closes, and not on the filter.
* Every device on the filtered node sees nbias on its far side once the helper is off, because at
* 125 C a nanoampere of leakage would move the node 10 mV through the filter resistor.
xhelper_supply helper_top helper_off vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9
xhelper_pdiode helper_gate helper_gate helper_top vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=8 ad=18.56 as=23.2 pd=132.6 ps=165.8
xhelper_stop helper_gate helper_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stops the mirror at once
xhelper_pcopy helper_node helper_gate helper_top vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=8 ad=18.56 as=23.2 pd=132.6 ps=165.8
xhelper_copy copy_drain nbias copy_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ ten times the reference
xhelper_copy_cascode helper_gate nbias copy_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xhelper_copy_enable copy_source helper_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.45 ps=32.18
xhelper_diode diode_drain helper_node diode_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xhelper_diode_cascode helper_node nbias diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xhelper_diode_enable diode_source helper_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.45 ps=32.18
xhelper_connect helper_node helper_on nbias_filtered vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ carries 100 uA with its source at 0.8 V

* HELPER PARK
* The park switch closes some 30 ns after the helper stops, so the helper's last current does not land on nbias.
xpark_inv1p park_b helper_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_inv1n park_b helper_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_inv2p park_on park_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_inv2n park_on park_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_cap vss park_on vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhelper_park helper_node park_on nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
