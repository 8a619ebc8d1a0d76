* punvo window trip points, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vdd vdd 0 {vdd}
vss vss 0 0

* POWER-DOWN
* released at 0.2 us through a logic-like source impedance
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0)
rpd pd_source pd 1k

* CONTROL VOLTAGE
* slow ramp through 1 kOhm in place of the loop filter
vctrl vctrl_source 0 pwl(@RAMP@)
rctrl vctrl_source vctrl 1k

* BIAS AND WINDOW
xbias pd nbias vdd vss punvo_bias
xwindow vctrl pd nbias vmid comp_hi comp_lo vdd vss punvo_window

* LOADS
* a kit inverter on each output in place of the PFD gate and the synchroniser flop
xloadhigh comp_hi vss vss vdd vdd load_high sky130_fd_sc_hd__inv_1
xloadlow comp_lo vss vss vdd vdd load_low sky130_fd_sc_hd__inv_1
* the replica well and the pump's preset amplifier on vmid
cvmid vmid vss 1p

.control
set num_threads=1
tran 10n @STOP@ 0 @MAX_STEP@
wrdata @DATA@ v(vctrl) v(comp_hi) v(comp_lo) v(vmid)
.endc
.end
