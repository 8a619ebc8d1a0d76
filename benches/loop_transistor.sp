* punvo loop transistor run: the whole IP on transistors from the settled control voltage, reference placed on a feedback edge
.include header.spice
.include cells.spice
.include punvo_top.sp
.param v_start=1.6
.param band=17
.param icp0=0
.param icp1=1
.param icp2=0
.param nsel0=0
.param nsel1=1
.param first_edge=50n
.param enable=45n
.csparam stop=260n
.csparam step=25p
.csparam look=0
.csparam look_longer=0
.csparam lead=300p
.csparam cycles=10
.csparam supply={vdd}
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
vpreset_set preset_set 0 0
vpfd_en_set pfd_en_set 0 pulse(0 {vdd} {enable} 100p 100p 1 2)
vicp0_set icp0_set 0 {vdd*icp0}
vicp1_set icp1_set 0 {vdd*icp1}
vicp2_set icp2_set 0 {vdd*icp2}
vnsel0_set nsel0_set 0 {vdd*nsel0}
vnsel1_set nsel1_set 0 {vdd*nsel1}
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuffer_preset preset_set 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xbuffer_pfd_en pfd_en_set 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_2
xbuffer_icp0 icp0_set 0 0 vbench vbench icp0 sky130_fd_sc_hd__buf_2
xbuffer_icp1 icp1_set 0 0 vbench vbench icp1 sky130_fd_sc_hd__buf_2
xbuffer_icp2 icp2_set 0 0 vbench vbench icp2 sky130_fd_sc_hd__buf_2
xbuffer_nsel0 nsel0_set 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuffer_nsel1 nsel1_set 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2

* BIAS FILTER
* bias_fast stays low, as in lock. The operating point starts from the lock band's own (hints.sp),
* because at ff and V_mid every stepping failed from nothing, and with bias_fast high even from the
* hints, at the 10 MOhm filter node.
vbias_fast bias_fast_set 0 0
xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast sky130_fd_sc_hd__buf_2

vcode band_code 0 {band}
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

* IP
xtop ref_clk pd bias_fast
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

.ic v(vctrl)={v_start} v(xtop.xfilter.zero)={v_start} v(xtop.xvco.stage1_p)={vdd} v(xtop.xvco.stage1_n)={vdd - 0.4}
* OPERATING POINT HINT
.include hints.sp

.control
set num_threads=1
option numdgt=12

* LOOK AND PLACE THE REFERENCE
* With look set, the run pauses with the PFD in reset, finds the second feedback edge, places the
* reference a period after it, lead early, and goes on for the compared cycles. The counter's first
* cycle is short, so one edge is not enough and the run looks on to look_longer. Comparisons are
* written gt and lt, because the control shell reads > and < as redirection, and the edge count is
* rounded, because a mean times a length misses 2 by a rounding error.
if $&look gt 0
  stop when time gt $&look
end
tran $&step $&stop 0 $&step
if $&look gt 0
  let half = $&supply/2
  let above = v(fb_clk) gt half
  let points = length(above)
  let look_edges = floor(mean(above[1,points-1] gt above[0,points-2])*(points - 1) + 0.5)
  if look_edges lt 2
    delete all
    stop when time gt $&look_longer
    resume
    let above = v(fb_clk) gt half
    let points = length(above)
    let look_edges = floor(mean(above[1,points-1] gt above[0,points-2])*(points - 1) + 0.5)
  end
  echo "look_edges = $&look_edges"
  if look_edges ge 2
    meas tran look_last when v(fb_clk)=$&half rise=last
    let placed = look_last + 20n - $&lead
    let released = placed - 5n
    let reference_start = placed - 100p
    let final = placed + ($&cycles + 0.5)*20n
    echo "first_edge_s = $&placed"
    alter @vreference[pulse] = [ 0 $&supply $&reference_start 200p 200p 9.8n 20n ]
    alter @vpfd_en_set[pulse] = [ 0 $&supply $&released 100p 100p 1 2 ]
    delete all
    stop when time gt $&final
    resume
  end
end
let supply_current = -i(vdd)
wrdata transistor.data v(ref_clk) v(fb_clk) v(vctrl) supply_current v(xtop.clock) v(xtop.xfilter.zero) v(comp_hi) v(comp_lo)
rusage totcputime
.endc
.end
