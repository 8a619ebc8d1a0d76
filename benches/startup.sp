* punvo pd release: bias, tail DAC, replica and ring from pd high to the end of BIAS
.include header.spice
.include cells.spice
.param pd_fall=100n
.param bias_end=1.38u
.csparam supply=1.8
.csparam pd_fall=100n
.csparam band=16
.csparam bias_end=1.38u
.csparam stop=1.4u
.csparam settle_window=20n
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
xdac pd bias_fast band0 band1 band2 band3 band4 nbias vload tailbias load_a load_b load_c vdd 0 punvo_tail_dac
xreplica pd tailbias load_a load_b load_c nbias vmid vload vdd 0 punvo_replica
xvco vctrl tailbias load_a load_b load_c vload outp outn vdd_ring 0 punvo_vco
cwire_nbias nbias 0 20f
cwire_vload vload 0 10f
cwire_tailbias tailbias 0 10f
cwire_load_a load_a 0 10f
cwire_load_b load_b 0 10f
cwire_load_c load_c 0 10f

* RING LOAD
* The ring is not kicked: its balanced operating point carries the same tail current and needs no
* picosecond steps over the whole microsecond.
xd2s outp outn pd clock vdd 0 punvo_d2s_pd
cclock clock 0 10f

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

* final values: pd low
* bias_fast stays high here because the solver can leave the 10 MOhm filter node astray when the
* bypass is open. At DC the filtered node sits on nbias either way.
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vbias_fast[pwl] = [ 0 $&supply 1 $&supply ]
op
let final_nbias = v(nbias)
let final_filtered = v(xdac.nbias_filtered)
let final_ring = i(vsupply_ring)
echo "final_nbias = $&final_nbias"
echo "final_filtered = $&final_filtered"
echo "final_ring = $&final_ring"

* release from pd
let high = $&supply
let pd_start = $&pd_fall
let pd_end = pd_start + 200p
let fast_start = $&bias_end
let fast_end = fast_start + 200p
alter @vpd[pwl] = [ 0 $&high $&pd_start $&high $&pd_end 0 ]
alter @vbias_fast[pwl] = [ 0 $&high $&fast_start $&high $&fast_end 0 ]
tran 1n $&stop 0 1n

* averages over the window that ends as bias_fast falls
let window_end = $&bias_end
let window_start = window_end - $&settle_window
meas tran nbias_end avg v(nbias) from=$&window_start to=$&window_end
meas tran filtered_end avg v(xdac.nbias_filtered) from=$&window_start to=$&window_end
meas tran ring_end avg i(vsupply_ring) from=$&window_start to=$&window_end
echo "nbias_end = $&nbias_end"
echo "filtered_end = $&filtered_end"
echo "ring_end = $&ring_end"
.endc
.end
