* punvo analog top in power-down, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE CLOCK
* 50 MHz, 200 ps edges, through 1 kOhm
vref ref_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rref ref_source ref_clk 1k

* CONTROLS
* levels the logic holds while pd is high: sequencer in BIAS, pfd off, filter bypass closed
@LEVELS@

* ANALOG TOP
xtop ref_clk pd bias_fast
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top

* LOADS
* clk_out into its next stage; flag outputs into logic inputs
xclock_load clk_out 0 0 vbench vbench clock_load sky130_fd_sc_hd__clkbuf_16
cclock_wire clk_out 0 50f
xfeedback_load fb_clk 0 0 vbench vbench feedback_load sky130_fd_sc_hd__inv_1
xhigh_load comp_hi 0 0 vbench vbench high_load sky130_fd_sc_hd__inv_1
xlow_load comp_lo 0 0 vbench vbench low_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 20p @STOP@ 0 @MAX_STEP@
let supply = -i(vsupply)
meas tran supply_current avg supply from=@FROM@ to=@STOP@
meas tran clk_out_max max v(clk_out) from=@FROM@ to=@STOP@
echo "supply_current_a = $&supply_current"
echo "clk_out_max_v = $&clk_out_max"
.endc
.end
