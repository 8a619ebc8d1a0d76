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
vctrl vctrl 0 {vdd*(1 - 0.195/1.8)}

* CONTROLS
* pd falls with bias_fast high, and bias_fast falls 64 reference cycles later, as the sequencer drives them.
* The kit buffers give the real edges. The control block sets the band code.
vpd pd_in 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 200p} 0)
vbias_fast bias_fast_in 0 pwl(0 {vdd} {bias_end} {vdd} {bias_end + 200p} 0)
vcode band_code 0 0
xbuffer_pd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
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
* The window's ladder gives vmid, as in the top level.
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
* The kick of the VCO bench, held: it pins outp low until release_lead before the end of BIAS, and its
* 200 ps fall starts the ring. A free ring starts by itself at ff and -40 C as the tail current arrives,
* and running it through the whole of BIAS took over 8 CPU-minutes.
ikick outp 0 pwl(0 {hold} 1 {hold})

.control
set num_threads=1
option numdgt=7
let code = $&band
alter vcode dc = $&code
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
