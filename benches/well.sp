* punvo well current: ring, tail DAC, replica and bias with V_ctrl held past the lower comparator
.include header.spice
.include cells.spice
.param v_mid=1.605
.param v_ctrl=1.53
.csparam first_code=0
.csparam second_code=31
.csparam first_period=1.7n
.csparam second_period=0.55n
.csparam settle_cycles=12
.csparam averaged_cycles=20
.csparam steps=60
.csparam supply=1.8
.options method=trap

* SUPPLIES
* The ring has its own source so that its supply current can be read alone.
vsupply vdd 0 {vdd}
vsupply_ring vdd_ring 0 {vdd}
vpd pd 0 0
vmid vmid 0 {v_mid}
vctrl vctrl 0 {v_ctrl}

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
option numdgt=8
* The period guesses are shorter than the true periods, so that every cycle gets at least the set steps.
set code = $&first_code
set period = $&first_period
set round = 1
while $round <= 2
  let code = $code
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
  let period = $period
  let stop = ($&settle_cycles + $&averaged_cycles + 4)*period
  let step = period/$&steps
  tran $&step $&stop 0 $&step
  wrdata well$code v(outp) v(outn) i(vctrl)
  set code = $&second_code
  set period = $&second_period
  let next = $round + 1
  set round = $&next
end
.endc
.end
