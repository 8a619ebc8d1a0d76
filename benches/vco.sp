* punvo vco band table: ring, tail DAC, replica and bias, V_ctrl stepped V_H, V_mid, V_L for each code
.include header.spice
.include cells.spice
.param v_high=1.665
.param v_mid=1.605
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
vmid vmid 0 {v_mid}
vctrl vctrl 0 pwl(0 {v_high} 1n {v_high})

* BAND BITS AND BIAS FILTER
* The control block sets each level before every run. The kit buffers give the real edges.
* bias_fast is high for the operating point and falls at once, so every run starts with the filtered
* nbias settled. The solver can leave that 10 MOhm node astray when the bypass is open.
vband0 band0_in 0 0
vband1 band1_in 0 0
vband2 band2_in 0 0
vband3 band3_in 0 0
vband4 band4_in 0 0
vbias_fast bias_fast_in 0 pwl(0 {vdd} 100p {vdd} 300p 0)
xbuffer0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuffer3 band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuffer4 band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuffer_bias_fast bias_fast_in 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2

* RING, TAIL DAC, REPLICA AND BIAS
xbias pd nbias vdd 0 punvo_bias
xnbias_filter pd bias_fast nbias nbias_filtered vdd 0 punvo_nbias_filter
xdac band0 band1 band2 band3 band4 nbias_filtered vload tailbias load_1 load_2 load_3 vdd 0 punvo_tail_dac
xreplica pd tailbias load_1 load_2 load_3 nbias vmid vload vdd 0 punvo_replica
xvco vctrl tailbias load_1 load_2 load_3 vload outp outn vdd_ring 0 punvo_vco
cwire_nbias nbias 0 20f
cwire_vload vload 0 10f
cwire_tailbias tailbias 0 10f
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
