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
* Static levels through kit buffers; the band code is set for each run below.
vpd_set pd_set 0 0
vnsel0_set nsel0_set 0 0
vnsel1_set nsel1_set 0 {vdd}
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuffer_nsel0 nsel0_set 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuffer_nsel1 nsel1_set 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2

* BIAS FILTER
* bias_fast stays low, as in lock and in the transistor run. The held tail and vload lines then sit
* where their leakage leaves them, and the ring runs 1.3 % slower at ss and 125 C than just after
* bias_fast falls. A code whose operating point fails or leaves the rails runs again from a
* neighbour's (hints.sp).
vbias_fast bias_fast_set 0 0
xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast sky130_fd_sc_hd__buf_2

vcode band_code 0 0
* LEG DRIVE
* The logic's thermometer code through the 1 kOhm of a logic output: leg j is high while the
* code is j or more.
.subckt leg_drive code leg supply threshold=0.5
bdrive drive 0 v = v(code) > {threshold} ? v(supply) : 0
rdrive drive leg 1k
.ends
xleg1 band_code leg1 vbench leg_drive threshold=0.5
xleg2 band_code leg2 vbench leg_drive threshold=1.5
xleg3 band_code leg3 vbench leg_drive threshold=2.5
xleg4 band_code leg4 vbench leg_drive threshold=3.5
xleg5 band_code leg5 vbench leg_drive threshold=4.5
xleg6 band_code leg6 vbench leg_drive threshold=5.5
xleg7 band_code leg7 vbench leg_drive threshold=6.5
xleg8 band_code leg8 vbench leg_drive threshold=7.5
xleg9 band_code leg9 vbench leg_drive threshold=8.5
xleg10 band_code leg10 vbench leg_drive threshold=9.5
xleg11 band_code leg11 vbench leg_drive threshold=10.5
xleg12 band_code leg12 vbench leg_drive threshold=11.5
xleg13 band_code leg13 vbench leg_drive threshold=12.5
xleg14 band_code leg14 vbench leg_drive threshold=13.5
xleg15 band_code leg15 vbench leg_drive threshold=14.5
xleg16 band_code leg16 vbench leg_drive threshold=15.5
xleg17 band_code leg17 vbench leg_drive threshold=16.5
xleg18 band_code leg18 vbench leg_drive threshold=17.5
xleg19 band_code leg19 vbench leg_drive threshold=18.5
xleg20 band_code leg20 vbench leg_drive threshold=19.5
xleg21 band_code leg21 vbench leg_drive threshold=20.5
xleg22 band_code leg22 vbench leg_drive threshold=21.5
xleg23 band_code leg23 vbench leg_drive threshold=22.5
xleg24 band_code leg24 vbench leg_drive threshold=23.5
xleg25 band_code leg25 vbench leg_drive threshold=24.5
xleg26 band_code leg26 vbench leg_drive threshold=25.5
xleg27 band_code leg27 vbench leg_drive threshold=26.5
xleg28 band_code leg28 vbench leg_drive threshold=27.5
xleg29 band_code leg29 vbench leg_drive threshold=28.5
xleg30 band_code leg30 vbench leg_drive threshold=29.5
xleg31 band_code leg31 vbench leg_drive threshold=30.5

* CONTROL VOLTAGE
* V_H for 10 ns, then V_mid, V_L and 20 mV below V_L for 6 ns each, through the filter's series resistance
vctrl vctrl_source 0 pwl(0 {v_high} 10n {v_high} 10.05n {v_mid} 16n {v_mid} 16.05n {v_low} 22n {v_low}
+ 22.05n {v_beyond} 28n {v_beyond})
rctrl vctrl_source vctrl 100

* IP WITHOUT PFD, PUMP, FILTER, V-TO-I AND COUNTER
* The inputs and output of the blocks left out are grounded.
xtop 0 pd bias_fast
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ 0 0 0 nsel0 nsel1 0 0
+ clk_out 0 comp_hi comp_lo vctrl vdd 0 punvo_top_bands
cload clk_out 0 50f

* START
* The ring leaves its balanced operating point from these initial voltages at every run.
.ic v(xtop.xvco.stage1_p)={vdd} v(xtop.xvco.stage1_n)={vdd - 0.4}

* OPERATING POINT HINT
.include hints.sp

.control
set num_threads=1
set wr_singlescale
option numdgt=12
let code = $&first
let last = $&first + $&count - 1
while code <= last
  alter vcode dc = $&code
  tran 25p 28n 0 25p
  wrdata band_$&code v(xtop.clock) v(vctrl) i(v.xtop.vwells)
  let code = code + 1
end
.endc
.end
