* punvo pump currents at every code, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmid vmid 0 @V_MID@
vctrl vctrl 0 @V_START@

* CODE
* one swept source sets the code, and each bit reaches the pumps through a kit buffer
vcode code 0 0
bicp0_set icp0_set 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2 + 0.25))
bicp1_set icp1_set 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bicp2_set icp2_set 0 v = {vdd} * floor(v(code) / 4 + 0.125)
xbuffer_icp0 icp0_set 0 0 vbench vbench icp0 sky130_fd_sc_hd__buf_2
xbuffer_icp1 icp1_set 0 0 vbench vbench icp1 sky130_fd_sc_hd__buf_2
xbuffer_icp2 icp2_set 0 0 vbench vbench icp2 sky130_fd_sc_hd__buf_2

* PUMPS
* one pump steered up and one steered down, each with its own V-to-I converter
* and sense source into vctrl
@LEVELS@
vsense_up vctrl up_vctrl 0
vsense_dn vctrl dn_vctrl 0
xvtoi_up pd iref_up vdd 0 punvo_vtoi
xpump_up up_up up_upb up_dn up_dnb icp0 icp1 icp2 up_vctrl vmid preset iref_up vdd 0 punvo_pump
xvtoi_dn pd iref_dn vdd 0 punvo_vtoi
xpump_dn dn_up dn_upb dn_dn dn_dnb icp0 icp1 icp2 dn_vctrl vmid preset iref_dn vdd 0 punvo_pump

.control
set num_threads=1
dc vctrl @V_START@ @V_STOP@ @V_STEP@ vcode 0 7 1
* up sinks from vctrl, dn sources into it
let current_up = i(vsense_up)
let current_dn = -i(vsense_dn)
let code_read = v(icp0) / @VDD@ + 2 * v(icp1) / @VDD@ + 4 * v(icp2) / @VDD@
wrdata @DATA@ current_up current_dn code_read
.endc
.end
