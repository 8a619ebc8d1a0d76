* punvo model bench: loop filter impedance for the model's R, C1 and C2
.include header.spice
.include cells.spice

* SUPPLY
vdd vdd 0 {vdd}

* FILTER
* A 1 A AC current into vctrl gives the impedance; the 1 TOhm resistor only sets the DC point.
xfilter vctrl vdd punvo_filter
itest vdd vctrl dc 0 ac 1
rdc vctrl vdd 1e12

.control
set num_threads=1
option numdgt=12
ac dec 20 1k 100Meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata model_filter.data zr zi
.endc
.end
