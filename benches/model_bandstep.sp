* punvo band steps 15 to 16 and back for the model's band-step law, V_ctrl held at a window edge
@INCLUDES@
.options method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vpd pd 0 0
vmid vmid 0 @V_MID@
vctrl vctrl 0 @V_CTRL@

* LEGS AND BIAS_FAST
* The stepped leg and bias_fast go through kit buffers and change on the same edge, as the logic
* drives them. The control block rewrites each PWL before every run.
@LEGS@
vbias_fast bias_fast_in 0 pwl(0 0 1n 0)
xbuffer_bias_fast bias_fast_in 0 0 vdd vdd bias_fast sky130_fd_sc_hd__buf_2

* RING, TAIL DAC, REPLICA AND BIAS
@BLOCKS@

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
