* punvo loop transistor run: the whole IP on transistors from the settled control voltage, reference placed on a feedback edge
.include header.spice
.include cells.spice
.include punvo_top.sp
.param v_start=1.6
.param band0=1
.param band1=0
.param band2=0
.param band3=0
.param band4=1
.param icp0=0
.param icp1=1
.param icp2=0
.param nsel0=0
.param nsel1=1
.param first_edge=50n
.param enable=45n
.csparam stop=260n
.csparam step=25p
.options method=trap

* SUPPLY
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* first_edge is the 50 % point of the first rising edge
vreference reference_source 0 pulse(0 {vdd} {first_edge - 100p} 200p 200p 9.8n 20n)
rreference reference_source ref_clk 1k

* CONTROLS
vpd_set pd_set 0 0
vbias_fast_set bias_fast_set 0 0
vpreset_set preset_set 0 0
vpfd_en_set pfd_en_set 0 pulse(0 {vdd} {enable} 100p 100p 1 2)
vband0_set band0_set 0 {vdd*band0}
vband1_set band1_set 0 {vdd*band1}
vband2_set band2_set 0 {vdd*band2}
vband3_set band3_set 0 {vdd*band3}
vband4_set band4_set 0 {vdd*band4}
vicp0_set icp0_set 0 {vdd*icp0}
vicp1_set icp1_set 0 {vdd*icp1}
vicp2_set icp2_set 0 {vdd*icp2}
vnsel0_set nsel0_set 0 {vdd*nsel0}
vnsel1_set nsel1_set 0 {vdd*nsel1}
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast sky130_fd_sc_hd__buf_2
xbuffer_preset preset_set 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xbuffer_pfd_en pfd_en_set 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_2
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

* IP
xtop ref_clk pd bias_fast band0 band1 band2 band3 band4 icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

.ic v(vctrl)={v_start} v(xtop.xfilter.zero)={v_start} v(xtop.xvco.stage1_p)={vdd} v(xtop.xvco.stage1_n)={vdd - 0.4}
.control
set num_threads=1
option numdgt=12

tran $&step $&stop 0 $&step
let supply_current = -i(vdd)
wrdata transistor.data v(ref_clk) v(fb_clk) v(vctrl) supply_current v(xtop.clock) v(xtop.xfilter.zero) v(comp_hi) v(comp_lo)
rusage totcputime
.endc
.end
