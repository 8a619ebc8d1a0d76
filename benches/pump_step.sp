* punvo pump code steps at V_mid and replica amplifier range, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vmid vmid 0 @V_MID@
vhold hold 0 @V_MID@

* CODE
* every code boundary, up through the codes and back down
vicp0_set icp0_set 0 pwl(@BIT0@)
vicp1_set icp1_set 0 pwl(@BIT1@)
vicp2_set icp2_set 0 pwl(@BIT2@)
xbuffer_icp0 icp0_set 0 0 vbench vbench icp0 sky130_fd_sc_hd__buf_2
xbuffer_icp1 icp1_set 0 0 vbench vbench icp1 sky130_fd_sc_hd__buf_2
xbuffer_icp2 icp2_set 0 0 vbench vbench icp2 sky130_fd_sc_hd__buf_2

* PUMPS
* the source pump is steered down and the sink pump up, each into the held node
@LEVELS@
vsense_source hold source_out 0
vsense_sink hold sink_out 0
xvtoi_source pd iref_source vdd 0 punvo_vtoi
xpump_source source_up source_upb source_dn source_dnb icp0 icp1 icp2 source_out vmid preset iref_source vdd 0 punvo_pump
xvtoi_sink pd iref_sink vdd 0 punvo_vtoi
xpump_sink sink_up sink_upb sink_dn sink_dnb icp0 icp1 icp2 sink_out vmid preset iref_sink vdd 0 punvo_pump

* REPLICA AMPLIFIER
* an idle pump at the design code with its vctrl ramped slowly past V_H + 0.1 V
vramp ramp 0 pwl(0 @RAMP_START@ @STOP@ @RAMP_STOP@)
xvtoi_idle pd iref_idle vdd 0 punvo_vtoi
xpump_idle idle_up idle_upb idle_dn idle_dnb idle_icp0 idle_icp1 idle_icp2 ramp vmid preset iref_idle vdd 0 punvo_pump

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @MAX_STEP@
let source = -i(vsense_source)
let sink = i(vsense_sink)
let follow = v(xpump_idle.dump) - v(ramp)
wrdata @DATA@ source sink v(ramp) follow
.endc
.end
