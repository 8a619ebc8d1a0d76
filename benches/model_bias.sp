* punvo model bench: nbias start-up after pd falls, for the model's bias settling
.include header.spice
.include cells.spice
.csparam stop=3e-6

* SUPPLY
vdd vdd 0 {vdd}

* POWER-DOWN
* Released at 0.2 us through a logic-like source impedance.
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0)
rpd pd_source pd 1k

* BIAS
xbias pd nbias vdd 0 punvo_bias
cnbias nbias 0 20f $ wire to the ring, replica and window

.options method=trap
.control
set num_threads=1
option numdgt=12
tran 1n $&stop 0 2n
wrdata model_bias.data v(nbias)
.endc
.end
