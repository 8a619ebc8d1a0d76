* punvo loop bench: ring frequency and current from V_ctrl of consecutive bands at V_H, V_mid, V_L and 20 mV below V_L
.include header.spice
.include cells.spice
.include bands_top.sp
.param v_high=1.665
.param v_mid=1.605
.param v_low=1.548
.param v_beyond=1.528
.csparam first=16
.csparam count=3
.csparam supply={vdd}
.options method=trap

* SUPPLY
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROLS
* Static levels through kit buffers; the band bits are set for each code below.
vpd_set pd_set 0 0
vbias_fast_set bias_fast_set 0 0
vnsel0_set nsel0_set 0 0
vnsel1_set nsel1_set 0 {vdd}
vband0 band0_set 0 0
vband1 band1_set 0 0
vband2 band2_set 0 0
vband3 band3_set 0 0
vband4 band4_set 0 0
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast sky130_fd_sc_hd__buf_2
xbuffer_nsel0 nsel0_set 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuffer_nsel1 nsel1_set 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2
xbuffer_band0 band0_set 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuffer_band1 band1_set 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuffer_band2 band2_set 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuffer_band3 band3_set 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2
xbuffer_band4 band4_set 0 0 vbench vbench band4 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* V_H for 10 ns, then V_mid, V_L and 20 mV below V_L for 6 ns each, through the filter's series resistance
vctrl vctrl_source 0 pwl(0 {v_high} 10n {v_high} 10.05n {v_mid} 16n {v_mid} 16.05n {v_low} 22n {v_low}
+ 22.05n {v_beyond} 28n {v_beyond})
rctrl vctrl_source vctrl 100

* IP WITHOUT PFD, PUMP, FILTER, V-TO-I AND COUNTER
* The inputs and output of the blocks left out are grounded.
xtop 0 pd bias_fast band0 band1 band2 band3 band4 0 0 0 nsel0 nsel1 0 0
+ clk_out 0 comp_hi comp_lo vctrl vdd 0 punvo_top_bands
cload clk_out 0 50f

* START
* The ring leaves its balanced operating point from these initial voltages at every run.
.ic v(xtop.xvco.stage1_p)={vdd} v(xtop.xvco.stage1_n)={vdd - 0.4}

.control
set num_threads=1
set wr_singlescale
option numdgt=12
let code = $&first
let last = $&first + $&count - 1
while code <= last
  let level = $&supply*(code - 2*floor(code/2))
  alter vband0 dc = $&level
  let level = $&supply*(floor(code/2) - 2*floor(code/4))
  alter vband1 dc = $&level
  let level = $&supply*(floor(code/4) - 2*floor(code/8))
  alter vband2 dc = $&level
  let level = $&supply*(floor(code/8) - 2*floor(code/16))
  alter vband3 dc = $&level
  let level = $&supply*floor(code/16)
  alter vband4 dc = $&level
  tran 25p 28n 0 25p
  wrdata band_$&code v(xtop.clock) v(vctrl) i(v.xtop.vwells)
  let code = code + 1
end
.endc
.end
