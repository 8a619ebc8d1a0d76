* punvo vco band table: ring, tail DAC, replica and bias, V_ctrl stepped V_H, V_mid, V_L for each code
.include header.spice
.include cells.spice
.param v_high=1.665
.csparam supply=1.8
.csparam v_high=1.665
.csparam v_mid=1.605
.csparam v_low=1.55
.csparam first_code=0
.csparam last_code=31
.csparam first_period=3n
.csparam start_cycles=5
.csparam segment_cycles=2.5
.csparam measured_cycles=2
.csparam steps=50
.options method=trap

* SUPPLIES
* The ring has its own source so that its supply current can be read alone.
vsupply vdd 0 {vdd}
vsupply_ring vdd_ring 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 pwl(0 {v_high} 1n {v_high})

* BAND CODE AND BIAS FILTER
* The control block sets the code before every run. A kit buffer gives bias_fast its real edges.
* bias_fast is high for the operating point and falls at once, so every run starts with the filtered
* nbias settled. The solver can leave that 10 MOhm node astray when the bypass is open.
vcode band_code 0 0
vbias_fast bias_fast_in 0 pwl(0 {vdd} 100p {vdd} 300p 0)
xbuffer_bias_fast bias_fast_in 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2

* LEG DRIVE
* The logic's thermometer code through the 1 kOhm of a logic output: leg j is high while the
* code is j or more.
.subckt leg_drive code leg supply threshold=0.5
bdrive drive 0 v = v(code) > {threshold} ? v(supply) : 0
rdrive drive leg 1k
.ends
xleg1 band_code leg1 vdd leg_drive threshold=0.5
xleg2 band_code leg2 vdd leg_drive threshold=1.5
xleg3 band_code leg3 vdd leg_drive threshold=2.5
xleg4 band_code leg4 vdd leg_drive threshold=3.5
xleg5 band_code leg5 vdd leg_drive threshold=4.5
xleg6 band_code leg6 vdd leg_drive threshold=5.5
xleg7 band_code leg7 vdd leg_drive threshold=6.5
xleg8 band_code leg8 vdd leg_drive threshold=7.5
xleg9 band_code leg9 vdd leg_drive threshold=8.5
xleg10 band_code leg10 vdd leg_drive threshold=9.5
xleg11 band_code leg11 vdd leg_drive threshold=10.5
xleg12 band_code leg12 vdd leg_drive threshold=11.5
xleg13 band_code leg13 vdd leg_drive threshold=12.5
xleg14 band_code leg14 vdd leg_drive threshold=13.5
xleg15 band_code leg15 vdd leg_drive threshold=14.5
xleg16 band_code leg16 vdd leg_drive threshold=15.5
xleg17 band_code leg17 vdd leg_drive threshold=16.5
xleg18 band_code leg18 vdd leg_drive threshold=17.5
xleg19 band_code leg19 vdd leg_drive threshold=18.5
xleg20 band_code leg20 vdd leg_drive threshold=19.5
xleg21 band_code leg21 vdd leg_drive threshold=20.5
xleg22 band_code leg22 vdd leg_drive threshold=21.5
xleg23 band_code leg23 vdd leg_drive threshold=22.5
xleg24 band_code leg24 vdd leg_drive threshold=23.5
xleg25 band_code leg25 vdd leg_drive threshold=24.5
xleg26 band_code leg26 vdd leg_drive threshold=25.5
xleg27 band_code leg27 vdd leg_drive threshold=26.5
xleg28 band_code leg28 vdd leg_drive threshold=27.5
xleg29 band_code leg29 vdd leg_drive threshold=28.5
xleg30 band_code leg30 vdd leg_drive threshold=29.5
xleg31 band_code leg31 vdd leg_drive threshold=30.5

* RING, TAIL DAC, REPLICA AND BIAS
xbias pd nbias vdd 0 punvo_bias
xnbias_filter pd bias_fast nbias nbias_filtered vdd 0 punvo_nbias_filter
xdac leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ bias_fast nbias_filtered vload ring_vload tailbias ring_tailbias load_1 load_2 load_3 vdd 0 punvo_tail_dac
xreplica pd tailbias load_1 load_2 load_3 nbias vmid vload vdd 0 punvo_replica
* The window's ladder gives vmid, as in the top level. Its comparators load logic inputs.
xwindow vctrl pd nbias vmid comp_hi comp_lo vdd 0 punvo_window
xhigh_load comp_hi 0 0 vdd vdd high_load sky130_fd_sc_hd__inv_1
xlow_load comp_lo 0 0 vdd vdd low_load sky130_fd_sc_hd__inv_1
cwire_vmid vmid 0 15f
xvco vctrl ring_tailbias load_1 load_2 load_3 ring_vload outp outn vdd_ring 0 punvo_vco
cwire_nbias nbias 0 20f
cwire_vload vload 0 5f
cwire_ring_vload ring_vload 0 5f
cwire_tailbias tailbias 0 10f
cwire_ring_tailbias ring_tailbias 0 5f
cwire_load_1 load_1 0 10f
cwire_load_2 load_2 0 10f
cwire_load_3 load_3 0 10f

* RING LOAD
xd2s outp outn pd clock vdd 0 punvo_d2s_pd
cclock clock 0 10f $ divider and output buffer inputs

* START-UP KICK
* The balanced operating point is metastable, so each run starts the ring with a short pulse.
ikick outp 0 pulse(0 200u 20p 20p 20p 200p 1)

.control
set num_threads=1
set wr_singlescale
option numdgt=7
* Counters live in shell variables, because each tran opens a new plot.
set period = $&first_period
set code = $&first_code
while $code <= $&last_code
  let code = $code
  let period = $period
  alter vcode dc = $&code

  * start-up cycles, then one segment at each V_ctrl level
  let t1 = $&start_cycles*period
  let t2 = t1 + $&segment_cycles*period
  let t3 = t2 + $&segment_cycles*period
  let e1 = t1 + 0.05*period
  let e2 = t2 + 0.05*period
  let step = period/$&steps
  alter @vctrl[pwl] = [ 0 $&v_high $&t1 $&v_high $&e1 $&v_mid $&t2 $&v_mid $&e2 $&v_low $&t3 $&v_low ]
  echo "per_$code = $period"
  tran $&step $&t3 0 $&step
  wrdata code$code v(xvco.stage1_p) v(xvco.stage1_n) v(xvco.stage2_p) v(xvco.stage2_n) v(outp) v(outn) v(clock) v(vctrl) i(vsupply_ring)

  * next period from the measured cycles at V_mid, kept when the ring has stopped
  let period = $period
  let t2 = ($&start_cycles + $&segment_cycles)*period
  let dd = v(outp) - v(outn)
  let n = length(dd)
  let high = dd gt 0
  let change = abs(high[1,n-1] - high[0,n-2])
  let inside = (time gt (t2 - $&measured_cycles*period)) and (time lt t2)
  let count = mean(change*inside[1,n-1])*(n-1)
  if count > 2
    let next = 1.1*$&measured_cycles*period/(count/2)
    set period = $&next
  end
  let next = $code + 1
  set code = $&next
end
.endc
.end
