* punvo noise current into vctrl from the pump, V-to-I and filter, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vground vss 0 0

* CONTROLS
* up and dn both steered to vctrl, as in the reset overlap of every locked cycle
vmid vmid 0 @V_MID@
@LEVELS@

* PUMP, V-TO-I AND FILTER
@PUMP@

* HELD CONTROL VOLTAGE
* vctrl is held at the lock point, so each source's noise is its short-circuit current
* into the node, the Norton source that the loop filter's impedance turns into voltage.
vhold_ctrl vctrl 0 dc @V_CTRL@ ac 1
hsense_ctrl sense_ctrl 0 vhold_ctrl 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
* pump current, each side alone
alter vdn_set dc = 0
alter vdnb_set dc = @VDD@
op
let up_current = abs(i(vhold_ctrl))
echo "icp_up_a = $&up_current"
alter vup_set dc = 0
alter vupb_set dc = @VDD@
alter vdn_set dc = @VDD@
alter vdnb_set dc = 0
op
let dn_current = abs(i(vhold_ctrl))
echo "icp_dn_a = $&dn_current"
alter vup_set dc = @VDD@
alter vupb_set dc = 0
destroy all
noise v(sense_ctrl) vhold_ctrl dec @POINTS@ @START@ @STOP@ 1
setplot noise1
wrdata @DATA@ all
.endc
.end
