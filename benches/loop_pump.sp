* punvo loop bench: pump current steered up and down at the lock point and the window's levels, and the filter impedance
.include header.spice
.include cells.spice
.param v_ctrl=1.6
.param v_mid=1.605
.csparam level_high=1.665
.csparam level_mid=1.605
.csparam level_low=1.545
.param icp0=0
.param icp1=1
.param icp2=0

* SUPPLY
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmid vmid 0 {v_mid}
vctrl vctrl 0 {v_ctrl}

* CODE AND STEERING
* Static levels through kit buffers, as the PFD and the logic drive them.
vpd_set pd_set 0 0
vicp0_set icp0_set 0 {vdd*icp0}
vicp1_set icp1_set 0 {vdd*icp1}
vicp2_set icp2_set 0 {vdd*icp2}
von_set on_set 0 {vdd}
voff_set off_set 0 0
xbuffer_pd pd_set 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuffer_icp0 icp0_set 0 0 vbench vbench icp0 sky130_fd_sc_hd__buf_2
xbuffer_icp1 icp1_set 0 0 vbench vbench icp1 sky130_fd_sc_hd__buf_2
xbuffer_icp2 icp2_set 0 0 vbench vbench icp2 sky130_fd_sc_hd__buf_2
xbuffer_on on_set 0 0 vbench vbench on sky130_fd_sc_hd__buf_2
xbuffer_off off_set 0 0 vbench vbench off sky130_fd_sc_hd__buf_2

* PUMP STEERED UP
vsense_up vctrl vctrl_up 0
xvtoi_up pd iref_up vdd 0 punvo_vtoi
xpump_up on off off on icp0 icp1 icp2 vctrl_up vmid off iref_up vdd 0 punvo_pump

* PUMP STEERED DOWN
vsense_dn vctrl vctrl_dn 0
xvtoi_dn pd iref_dn vdd 0 punvo_vtoi
xpump_dn off on on off icp0 icp1 icp2 vctrl_dn vmid off iref_dn vdd 0 punvo_pump

* FILTER
vfilter filter 0 dc {v_ctrl} ac 1
vfilter_vdd filter_vdd 0 {vdd}
xfilter filter filter_vdd punvo_filter

.control
set num_threads=1
op
let pump_up_a = i(vsense_up)
let pump_dn_a = -i(vsense_dn)
echo "pump_up_a = $&pump_up_a"
echo "pump_dn_a = $&pump_dn_a"
ac lin 1 1k 1k
let filter_total_f = -imag(i(vfilter))/(2*pi*1e3)
echo "filter_total_f = $&filter_total_f"
ac lin 1 1g 1g
let filter_c2_f = -imag(i(vfilter))/(2*pi*1e9)
echo "filter_c2_f = $&filter_c2_f"

* pump at the window's levels for the model
alter vctrl dc = $&level_high
op
let pump_up_high_a = i(vsense_up)
let pump_dn_high_a = -i(vsense_dn)
echo "pump_up_high_a = $&pump_up_high_a"
echo "pump_dn_high_a = $&pump_dn_high_a"
alter vctrl dc = $&level_mid
op
let pump_up_mid_a = i(vsense_up)
let pump_dn_mid_a = -i(vsense_dn)
echo "pump_up_mid_a = $&pump_up_mid_a"
echo "pump_dn_mid_a = $&pump_dn_mid_a"
alter vctrl dc = $&level_low
op
let pump_up_low_a = i(vsense_up)
let pump_dn_low_a = -i(vsense_dn)
echo "pump_up_low_a = $&pump_up_low_a"
echo "pump_dn_low_a = $&pump_dn_low_a"

* filter impedance for the model's R, C1 and C2
ac dec 20 1k 100meg
let impedance = -1/i(vfilter)
let zr = real(impedance)
let zi = imag(impedance)
wrdata loop_filter.data zr zi
.endc
.end
