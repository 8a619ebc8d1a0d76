* punvo bias operating point after power-down is released
@INCLUDES@
.options method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vsense vdd sense 0

* POWER-DOWN
* released at 0.2 us through a logic-like source impedance
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0)
rpd pd_source pd 1k

* BIAS
xbias pd nbias vdd 0 punvo_bias
cwire_nbias nbias 0 20f     $ 200 um to the ring, replica and window

* REFERENCE COPY
* One unit of the reference diode reads the nbias current. It stands in for a ring DAC unit.
xcopy sense nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 1n @STOP@ 0 1n
meas tran nbias_end find v(nbias) at=@STOP@
meas tran reference_end find i(vsense) at=@STOP@
meas tran supply_end find i(vsupply) at=@STOP@
let reference = 1e6*reference_end
let supply = -1e6*supply_end
echo "nbias_v = $&nbias_end"
echo "reference_ua = $&reference"
echo "supply_ua = $&supply"
.endc
.end
