* punvo loop settling run: transistor bias, V-to-I, window, PFD, pump and filter under the RTL, fitted oscillator and dividers
* numbers, not voltages: xtop.xoscillator.*
.include header.spice
.include cells.spice
.include behavioural.sp
.include settling_top.sp
.param ref_delay=10n
.param early=160
.param burst_period=30p
.param v_start=1.605
.param fit_band=17
.param fit_f_below=780e6
.param fit_f_lock=800e6
.param fit_f_above=820e6
.param fit_k_below=800e6
.param fit_k_lock=800e6
.param fit_k_above=800e6
.param fit_vfb_mid=0.195
.param fit_i_sat=1e-15
.param fit_n_well=1.3632
.param fit_phase0=0
.csparam stop=4u
.csparam step=50p
.options method=trap

* SUPPLY
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
vreference reference_source 0 pulse(0 {vdd} {ref_delay} 200p 200p 9.8n 20n)
rreference reference_source ref_clk 1k

* RESET, POWER-DOWN AND EARLY START
* The burst clocks the logic early times before the first reference edge, so it reaches
* RELEASE after a few reference cycles instead of 164.
vrst_n rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vburst burst 0 pulse(0 {vdd} 1.5n 1p 1p {burst_period/3} {burst_period} {early})
vpd_set pd_set 0 0
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* LOGIC
* The bridges switch at VDD/2 and the RTL output delay is 1 ps, so the kit buffers set the real edges.
ainputs [ref_clk rst_n pd fb_clk comp_hi comp_lo burst]
+ [ref_clk_d rst_n_d pd_d fb_clk_d comp_hi_d comp_lo_d burst_d] logic_inputs
.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ref_clk_d rst_n_d pd_d fb_clk_d comp_hi_d comp_lo_d burst_d]
+ [band4_d band3_d band2_d band1_d band0_d icp2_d icp1_d icp0_d nsel1_d nsel0_d preset_d pfd_en_d bias_fast_d lock_d loss_of_lock_d]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1p
aoutputs [band4_d band3_d band2_d band1_d band0_d icp2_d icp1_d icp0_d nsel1_d nsel0_d preset_d pfd_en_d bias_fast_d lock_d]
+ [band4_set band3_set band2_set band1_set band0_set icp2_set icp1_set icp0_set nsel1_set nsel0_set preset_set pfd_en_set bias_fast_set lock]
+ logic_outputs
.model logic_outputs dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xbuffer_band0 band0_set 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuffer_band1 band1_set 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuffer_band2 band2_set 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuffer_band3 band3_set 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2
xbuffer_band4 band4_set 0 0 vbench vbench band4 sky130_fd_sc_hd__buf_2
xbuffer_icp0 icp0_set 0 0 vbench vbench icp0 sky130_fd_sc_hd__buf_2
xbuffer_icp1 icp1_set 0 0 vbench vbench icp1 sky130_fd_sc_hd__buf_2
xbuffer_icp2 icp2_set 0 0 vbench vbench icp2 sky130_fd_sc_hd__buf_2
xbuffer_nsel0 nsel0_set 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuffer_nsel1 nsel1_set 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2
xbuffer_preset preset_set 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xbuffer_pfd_en pfd_en_set 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_2
xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast sky130_fd_sc_hd__buf_2
rlock lock 0 1meg

* IP WITH FITTED OSCILLATOR AND DIVIDERS
xtop ref_clk pd bias_fast band0 band1 band2 band3 band4 icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top_settling

.ic v(vctrl)={v_start} v(xtop.xfilter.zero)={v_start}
.control
set num_threads=1
option numdgt=12
tran $&step $&stop 0 $&step
let supply = -i(vdd)
wrdata settling.data v(ref_clk) v(fb_clk) v(vctrl) supply v(comp_hi) v(comp_lo) v(pfd_en) v(lock) v(xtop.xfilter.zero)
rusage totcputime
.endc
.end
