* rails check case: a current sink pulls a node inside a subcircuit 3.2 V below ground
vdd vdd 0 1.8
vcode band_code 0 17

.subckt pulled supply
rtop supply tap 1k
ipull tap 0 5m
.ends
xpulled vdd pulled

.control
tran 1n 5n
.endc
.end
