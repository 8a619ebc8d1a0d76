* punvo band steps of the ring with V_ctrl held at a window edge
@INCLUDES@
.options method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vpd pd 0 0
vmid vmid 0 @V_MID@
vctrl vctrl 0 @V_CTRL@

* BAND BITS
* The control block rewrites each PWL before every run. The kit buffers give the real edges.
vband0 band0_in 0 pwl(0 0 1n 0)
vband1 band1_in 0 pwl(0 0 1n 0)
vband2 band2_in 0 pwl(0 0 1n 0)
vband3 band3_in 0 pwl(0 0 1n 0)
vband4 band4_in 0 pwl(0 0 1n 0)
xbuffer0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuffer3 band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuffer4 band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2

* BIAS FILTER IN
* bias_fast is low in lock, so the nbias filter is in circuit for every step.
vbias_fast bias_fast_in 0 0
xbuffer_bias_fast bias_fast_in 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2

* RING, TAIL DAC, REPLICA AND BIAS
* The script copies these instances from the top level, with the ring outputs named outp and outn.
@BLOCKS@
cwire_nbias nbias 0 20f         $ 200 um to the tail DAC and window
cwire_vload vload 0 10f         $ 100 um replica to ring
cwire_tailbias tailbias 0 10f   $ 100 um tail DAC to replica
cwire_load_1 load_1 0 10f   $ 100 um tail DAC to replica, each of three
cwire_load_2 load_2 0 10f
cwire_load_3 load_3 0 10f

* RING LOAD
xd2s outp outn clock vdd 0 punvo_d2s
cclock clock 0 10f          $ divider and output buffer inputs

* START-UP KICK
* The balanced operating point is metastable, so each run starts the ring with a short pulse.
ikick outp 0 pulse(0 200u 20p 20p 20p 200p 1)

.control
set num_threads=1
set wr_singlescale
option numdgt=7
@RUNS@
.endc
.end
