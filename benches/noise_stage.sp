* punvo ring stage noise at its bias points, @CORNER@, @VDD@ V, @TEMP@ C, band @BAND@
@INCLUDES@
vsupply vdd 0 {vdd}
vground vss 0 0

* STAGE
* Every port and the tail are held at the ring transient's voltages at one phase of the
* cycle, so the noise current that each held node takes is the short-circuit current
* that the ring's impulse sensitivity weighs.
xstage @STAGE_NETS@ @STAGE_NAME@
@HOLDS@
vhold_tail xstage.tail 0 dc @TAIL@ ac 1

* SENSES
hsense_outp sense_outp 0 vhold_outp 1
hsense_outn sense_outn 0 vhold_outn 1
hsense_tail sense_tail 0 vhold_tail 1

.control
set num_threads=1
set wr_singlescale
option sparse
@SWEEPS@
.endc
.end
