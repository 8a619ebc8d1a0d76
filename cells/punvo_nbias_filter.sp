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
* a logic threshold. The first ramp stops the helper and starts the booster. The second, 1.25 times as
* large, closes the bypass. Whatever the helper left undone then settles through the booster, so the
* helper's timing no longer sets the error at the end of BIAS.
* After the second trip the keepers hold both ramps at vdd and the timer draws no current until pd rises.
xtimer_copy timer_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the reference
xtimer_enable timer_gate bypass_late_b timer_sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_pdiode timer_gate timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_pcopy1 ramp1 timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_pcopy2 ramp2 timer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_cap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF
xtimer_cap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.75 pF, 1.25 times the first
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

* FIRST BIAS LATCH
* Set when bias_fast first falls after pd and cleared only by pd, so the booster serves the first BIAS alone.
* done_b is held high by its capacitor alone and decays in some 10 us, so an operating point with pd low
* always finds the booster off. The simulator failed to converge with it on.
xdone_preset done_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives the keeper in pd
xdone_set1 done_b bias_fast_b done_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_set2 done_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_invp done done_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_invn done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_hold_cap done_b vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF
xdone_hold_r done_b pd vss sky130_fd_pr__res_xhigh_po w=0.35 l=750 $ about 5 MOhm, with the capacitor some 10 us; returned to pd, so it draws nothing in pd
xdone_keepn done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the preset wins

* BOOSTER GATES
* boost_on: first trip passed, first BIAS not done, not pd. A slow pull-up on boost_b delays its fall
* after bias_fast, so the bypass is open before the booster's switches release their charge.
xlate_invp late_b released_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_invn late_b released_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_norp1 boost_nor_mid late_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboost_norp2 boost_nor_low done boost_nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboost_norp3 boost_set pd boost_nor_low vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboost_norn1 boost_set late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_norn2 boost_set done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_norn3 boost_set pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_delayp boost_b boost_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise sets the release delay
xboost_delayn boost_b boost_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_delay_cap vss boost_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboost_invp boost_on boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_invn boost_on boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOSTER
* Ten copies of the beta multiplier's core share nbias with it from the first trip to the end of the
* first BIAS, so the reference drives the filter capacitor eleven times as hard and still settles at its
* own voltage. Without them the reference alone took some 0.9 us to pull the filter capacitor the last
* few millivolts at ff, 125 C. The copies have no start-up of their own. Only their gates and their
* output are switched, because a switch in a supply or a drain moved the operating point by up to 4 mV.
xboost_gate_switch boost_gate boost_on nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, l = 1 for a small leak when off
xboost_gate_off boost_gate boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_out_off boost_out boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_connect boost_out boost_on nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ not lvt, it holds 0.8 V off at 125 C
xboost_ref0 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref1 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref2 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref3 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref4 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref5 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref6 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref7 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref8 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_ref9 boost_out boost_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_degen0 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen1 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen2 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen3 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen4 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen5 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen6 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen7 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen8 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_degen9 boost_mirror boost_gate boost_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xboost_rdegen0 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen1 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen2 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen3 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen4 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen5 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen6 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen7 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen8 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rdegen9 boost_source boost_mid vss sky130_fd_pr__res_generic_nd w=1 l=60
xboost_rwell0 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell1 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell2 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell3 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell4 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell5 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell6 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell7 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell8 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_rwell9 boost_mid vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=1.6
xboost_pdiode0 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode1 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode2 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode3 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode4 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode5 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode6 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode7 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode8 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pdiode9 boost_mirror boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy0 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy1 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy2 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy3 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy4 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy5 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy6 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy7 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy8 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_pcopy9 boost_out boost_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Each copy also carries the leakage of the reference's pd switches and start-up kick, because at
* ff, 125 C those leaks move nbias by some 4 mV and the copies must settle where the reference does.
xboost_leak_nbias0 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias1 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias2 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias3 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias4 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias5 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias6 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias7 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias8 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_nbias9 boost_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on nbias
xboost_leak_mirror0 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror1 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror2 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror3 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror4 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror5 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror6 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror7 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror8 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_mirror9 boost_mirror boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pd switch on pmirror, and holds the copies off
xboost_leak_kick0 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick1 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick2 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick3 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick4 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick5 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick6 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick7 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick8 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick
xboost_leak_kick9 boost_mirror vss boost_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the start-up kick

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
xhelper_supply helper_top helper_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9
xhelper_top_off helper_top helper_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverses the copy when off, whose lvt leak otherwise lifted nbias 1.5 mV at ff, 125 C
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
