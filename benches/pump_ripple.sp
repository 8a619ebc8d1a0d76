* punvo pump ripple on vctrl, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmid vmid 0 @V_MID@
vpump vdd pump_vdd 0
vconverter vdd converter_vdd 0

* CONTROLS
@LEVELS@

* STEERING
* up and dn overlap for the PFD reset width once a reference cycle, as in lock
vup_set up_set 0 pulse(0 {vdd} @PULSE@)
vupb_set upb_set 0 pulse({vdd} 0 @PULSE@)
vdn_set dn_set 0 pulse(0 {vdd} @PULSE@)
vdnb_set dnb_set 0 pulse({vdd} 0 @PULSE@)
xbuffer_up up_set 0 0 vbench vbench up sky130_fd_sc_hd__buf_2
xbuffer_upb upb_set 0 0 vbench vbench upb sky130_fd_sc_hd__buf_2
xbuffer_dn dn_set 0 0 vbench vbench dn sky130_fd_sc_hd__buf_2
xbuffer_dnb dnb_set 0 0 vbench vbench dnb sky130_fd_sc_hd__buf_2

* PUMP, V-TO-I AND FILTER
xvtoi pd iref converter_vdd 0 punvo_vtoi
xpump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref pump_vdd 0 punvo_pump
xfilter vctrl vdd punvo_filter
cwells vctrl 0 @WELL_LOAD@ $ ring wells and comparator inputs
.ic v(vctrl)=@V_MID@ v(xfilter.zero)=@V_MID@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @MAX_STEP@
meas tran pump_current avg i(vpump) from=@FROM@ to=@STOP@
meas tran converter_current avg i(vconverter) from=@FROM@ to=@STOP@
echo "pump_current_a = $&pump_current"
echo "converter_current_a = $&converter_current"
wrdata @DATA@ v(vctrl)
.endc
.end
