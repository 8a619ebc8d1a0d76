* punvo comparator offsets, pump matching and window trips, one mismatch sample, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* BIAS AND WINDOW
* instances of the top level; pd stays low, so the operating point is settled
vpd pd 0 0
vbias_fast bias_fast 0 0
@WINDOW@
xhigh_load comp_hi 0 0 vdd vdd high_load sky130_fd_sc_hd__inv_1
xlow_load comp_lo 0 0 vdd vdd low_load sky130_fd_sc_hd__inv_1

* CONTROL VOLTAGE
* through 1 kOhm, slowly up through V_H and down through V_L
vctrl_source ctrl_source 0 pwl(@RAMP@)
rctrl ctrl_source vctrl 1k

* PUMP
* held at V_mid by vhold; steered up, then down
vhold hold 0 @V_MID@
@LEVELS@
xvtoi pump_pd iref_pump vdd 0 punvo_vtoi
xpump pump_up pump_upb pump_dn pump_dnb pump_icp0 pump_icp1 pump_icp2 hold vmid pump_preset iref_pump vdd 0 punvo_pump

.control
set num_threads=1
op
let up_current = -i(vhold)
echo "up_current_a = $&up_current"
alter vpump_up_set dc = 0
alter vpump_upb_set dc = @VDD@
alter vpump_dn_set dc = @VDD@
alter vpump_dnb_set dc = 0
op
let dn_current = i(vhold)
echo "dn_current_a = $&dn_current"
tran 10n @STOP@ 0 @MAX_STEP@
wrdata @DATA@ v(xwindow.vctrl_filtered) v(xwindow.tap_high_upper) v(xwindow.tap_low_lower) v(comp_hi) v(comp_lo) v(vctrl) v(vmid)
.endc
.end
