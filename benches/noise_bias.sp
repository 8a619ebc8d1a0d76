* punvo bias noise into the ring's tails and vload, @CORNER@, @VDD@ V, @TEMP@ C, band @BAND@
@INCLUDES@
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vground vss 0 0

* CONTROLS
* bias_fast low: the nbias filter is in, as in lock
vmid vmid 0 @V_MID@ ac 1
vctrl vctrl 0 @V_CTRL@
@CONTROLS@

* RING WITH ITS BIAS, REPLICA AND NEXT STAGES
* The ring outputs are held at one phase of the cycle, so the ring stands still and
* every bias branch sits at its operating point in the running ring.
@RING@
vhold_p @RING_P@ 0 dc @HOLD_P@
vhold_n @RING_N@ 0 dc @HOLD_N@

* KIT RESISTOR BODIES
* The body of res_xhigh_po is a voltage-dependent expression, which .noise treats as
* noiseless. Each body's thermal noise is put back as a Norton current across it, from a
* linear resistor set in the control block to the resistance of a copy of the device.
@THERMAL@

* FREQUENCY READOUT
* Noiseless sources sum the ring's tail bias, its vload and each segment line, each weighted by
* the ring's measured frequency sensitivity in MHz/V, so the output reads MHz/rtHz and a device
* that moves several of them is counted once, with its own sign. Their nodes sit at thousands of
* volts in the operating point, so the rails check passes over them.
* numbers, not voltages: frequency frequency_*
@READOUT@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
@SWEEPS@
.endc
.end
