* punvo pd release: bias, tail DAC, replica and ring from pd high to the end of BIAS
.include header.spice
.include cells.spice
.param pd_fall=100n
.param bias_end=1.38u
.param hold=200u
.csparam supply=1.8
.csparam pd_fall=100n
.csparam band=16
.csparam bias_end=1.38u
.csparam hold=200u
.csparam release_lead=60n
.csparam settle_window=20n
.csparam swing_window=5n
.options method=trap

* SUPPLIES
* The ring has its own source so that its supply current can be read alone.
vsupply vdd 0 {vdd}
vsupply_ring vdd_ring 0 {vdd}
vmid vmid 0 {vdd*(1 - 0.195/1.8)}
vctrl vctrl 0 {vdd*(1 - 0.195/1.8)}

* CONTROLS
* pd falls with bias_fast high, and bias_fast falls 64 reference cycles later, as the sequencer drives them.
* The kit buffers give the real edges. The control block sets the band levels.
vpd pd_in 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 200p} 0)
vbias_fast bias_fast_in 0 pwl(0 {vdd} {bias_end} {vdd} {bias_end + 200p} 0)
vband0 band0_in 0 0
vband1 band1_in 0 0
vband2 band2_in 0 0
vband3 band3_in 0 0
vband4 band4_in 0 0
xbuffer_pd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuffer_bias_fast bias_fast_in 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2
xbuffer0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuffer3 band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuffer4 band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2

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
* The kick of the VCO bench, held: it pins outp low until release_lead before the end of BIAS, and its
* 200 ps fall starts the ring. A free ring starts by itself at ff and -40 C as the tail current arrives,
* and running it through the whole of BIAS took over 8 CPU-minutes.
ikick outp 0 pwl(0 {hold} 1 {hold})

.control
set num_threads=1
option numdgt=7
let code = $&band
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
let high = $&supply
let hold = $&hold

* FINAL VALUES
* pd low from the start and the kick released after 5 ns, so that the window sits as far from the kick's
* release as in the run from pd. bias_fast stays high because the solver can leave the 10 MOhm filter
* node astray when the bypass is open; at DC the filtered node sits on nbias either way.
let release = 5n
let release_end = release + 200p
let window_end = release + $&release_lead
let window_start = window_end - $&settle_window
let swing_start = window_end - $&swing_window
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vbias_fast[pwl] = [ 0 $&high 1 $&high ]
alter @ikick[pwl] = [ 0 $&hold $&release $&hold $&release_end 0 ]
tran 1n $&window_end 0 1n
let ring_diff = v(outp) - v(outn)
meas tran final_nbias avg v(nbias) from=$&window_start to=$&window_end
meas tran final_ring avg i(vsupply_ring) from=$&window_start to=$&window_end
meas tran final_swing pp ring_diff from=$&swing_start to=$&window_end
meas tran final_clock pp v(clock) from=$&swing_start to=$&window_end
echo "final_nbias = $&final_nbias"
echo "final_ring = $&final_ring"
echo "final_swing = $&final_swing"
echo "final_clock = $&final_clock"

* RELEASE FROM PD
let pd_start = $&pd_fall
let pd_end = pd_start + 200p
let fast_start = $&bias_end
let fast_end = fast_start + 200p
let release = fast_start - $&release_lead
let release_end = release + 200p
let window_end = $&bias_end
let window_start = window_end - $&settle_window
let swing_start = window_end - $&swing_window
alter @vpd[pwl] = [ 0 $&high $&pd_start $&high $&pd_end 0 ]
alter @vbias_fast[pwl] = [ 0 $&high $&fast_start $&high $&fast_end 0 ]
alter @ikick[pwl] = [ 0 $&hold $&release $&hold $&release_end 0 ]
tran 1n $&window_end 0 1n
let ring_diff = v(outp) - v(outn)
meas tran nbias_end avg v(nbias) from=$&window_start to=$&window_end
meas tran ring_end avg i(vsupply_ring) from=$&window_start to=$&window_end
meas tran swing_end pp ring_diff from=$&swing_start to=$&window_end
meas tran clock_end pp v(clock) from=$&swing_start to=$&window_end
echo "nbias_end = $&nbias_end"
echo "ring_end = $&ring_end"
echo "swing_end = $&swing_end"
echo "clock_end = $&clock_end"
.endc
.end
