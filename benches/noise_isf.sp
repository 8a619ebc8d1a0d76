* punvo ring impulse sensitivity at @CORNER@, @VDD@ V, @TEMP@ C, band @BAND@
@INCLUDES@
.options method=trap
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vground vss 0 0

* CONTROLS
* bias_fast is held high so that the nbias filter is bypassed and the ring current settles
* within the run. The filter carries no DC current, so the operating point is the same.
vmid vmid 0 @V_MID@
vctrl vctrl 0 @V_CTRL@
@CONTROLS@

* RING WITH ITS BIAS, REPLICA AND D2S
@RING@
cclock_load clock vss 10f $ stand-in for the divider and outbuf inputs

* KICKS
* Short charge pulses on one ring output and on the tail of the same stage, each
* several cycles after the last, so the ring has settled before the next.
ikick_out 0 @OUTPUT_NODE@ pwl(@OUTPUT_KICKS@)
ikick_tail 0 @TAIL_NODE@ pwl(@TAIL_KICKS@)

* SENSITIVITY STEPS
* The ring's load gates (vload and every segment line) are held at their operating points by
* bench sources, so the tail bias step below is a partial sensitivity at fixed load gates. A
* small current into the node on the stages' tail gates comes first, then a small step of each
* load gate source in turn, each held to the end of the run.
itail_step 0 @TAILBIAS_NODE@ pwl(0 0 @TAIL_STEP_TIME@ 0 @TAIL_STEP_END@ @TAIL_STEP_CURRENT@)
@LOAD_HOLDS@

* The ring's balanced operating point is metastable, so one output gets a start-up kick.
istart @START_NODE@ 0 pulse(0 200u 20p 20p 20p 200p 1)

.save @VECTORS@ @LOAD_VECTORS@
.control
set num_threads=1
set wr_singlescale
option numdgt=10
op
@LOAD_STEPS@
destroy all

* V_CTRL TRIM
* The ring here runs a few percent off the band table's, so V_ctrl is moved twice by the
* measured gain to bring it to the target. The kicks are placed for the target period,
* and a ring off by more than a few tenths of a percent would bunch their phases.
tran @STEP@ @TRIM_STOP@ 0 @STEP@
meas tran edge_first when v(@RING_P@)=v(@RING_N@) rise=@TRIM_FIRST@
meas tran edge_last when v(@RING_P@)=v(@RING_N@) rise=@TRIM_LAST@
let f_trim = (@TRIM_LAST@ - @TRIM_FIRST@)/(edge_last - edge_first)
let v_trimmed = @V_CTRL@ + (f_trim - @TARGET@)/@KV@
echo "f_untrimmed_hz = $&f_trim"
set v_first = "$&v_trimmed"
alter vctrl dc = $&v_trimmed
destroy all
tran @STEP@ @TRIM_STOP@ 0 @STEP@
meas tran edge_first when v(@RING_P@)=v(@RING_N@) rise=@TRIM_FIRST@
meas tran edge_last when v(@RING_P@)=v(@RING_N@) rise=@TRIM_LAST@
let f_trim = (@TRIM_LAST@ - @TRIM_FIRST@)/(edge_last - edge_first)
let v_trimmed = $v_first + (f_trim - @TARGET@)/@KV@
echo "v_ctrl_trimmed = $&v_trimmed"
alter vctrl dc = $&v_trimmed
destroy all

tran @STEP@ @STOP@ 0 @STEP@
wrdata @DATA@ @VECTORS@
rusage totaltime
.endc
.end
