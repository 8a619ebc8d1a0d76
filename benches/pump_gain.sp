* punvo VCO gain of the band for 800 MHz, ring path of the top level, @CORNER@, @VDD@ V, @TEMP@ C
@INCLUDES@
.options method=trap
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vground vss 0 0

* CONTROLS
* pd low and the bias filter in place, as in lock; the band comes from the logic's table
@LEVELS@

* RING PATH
* instances and wire loads of the top level, without the pfd, pump, filter and counter
@RING@

* CONTROL VOLTAGE
* held at V_H, then stepped to V_L
vctrl_set vctrl 0 pwl(0 @V_HIGH@ @STEP_AT@ @V_HIGH@ @STEP_END@ @V_LOW@)

* LOADS
xclock_load clk_out 0 0 vbench vbench clock_load sky130_fd_sc_hd__clkbuf_16
xhigh_load comp_hi 0 0 vbench vbench high_load sky130_fd_sc_hd__inv_1
xlow_load comp_lo 0 0 vbench vbench low_load sky130_fd_sc_hd__inv_1
cclock_wire clk_out 0 50f

* the balanced ring is a metastable operating point; start it from an offset
.ic v(ring_p)={vdd} v(ring_n)={vdd - 0.4}

.control
set num_threads=1
option numdgt=12
tran @STEP@ @STOP@ 0 @STEP@
wrdata @DATA@ v(clk_out)
.endc
.end
