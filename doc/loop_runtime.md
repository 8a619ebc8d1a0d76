# Transistor loop run time

The whole transistor loop was timed before the loop bench went into CI. The pilot ran the top level (netlist/punvo_top.sp, every analog block as transistors, 4441 circuit equations) for 1 µs at ss, 1.71 V and 125 °C, with band 16 and V_ctrl at the measured V_mid, from `loop.pilot()` in punvo/benches/loop.py. It ran on one thread with trap integration and a 20 ps largest step.

| item | value |
|---|---|
| simulated time | 1 µs |
| time points | 50,602 (none rejected) |
| Newton iterations | 203,790 |
| CPU time | 1567 s, of which 1045 s device evaluation |
| wall time | 1608 s |

The step is held at its 20 ps ceiling by the ring's edges, so the cost grows linearly with simulated time. The behavioural loop (punvo/loop_behavioural.py) needs 2.2 to 3 µs to settle within 50 ps from preset phase errors of 0.3 to 0.9 of a cycle, and about 6 µs to leave less than a few picoseconds of the slow tail that the filter zero at 212 kHz gives. A whole transistor loop of 5 µs would take about 2.2 hours at ss, far beyond 30 minutes a corner.

The loop bench therefore uses the two runs that the specification allows. The settling run closes the loop through the transistor bias, V-to-I, window, PFD, pump and filter around a behavioural oscillator and dividers (benches/behavioural.sp), fitted at the same corner to the VCO bench's band and to the well bench's current. The transistor run starts the whole IP in lock and runs ten reference cycles. `make loop-full CORNER=tt` runs the whole transistor loop for 3 µs from a 0.1 cycle phase error, after a PFD-off run that sets V_ctrl for 800 MHz on the whole IP's own ring. Its results are recorded below.

A whole CI run on this machine's 8 cores took 3018 s, of which the loop bench at ss (window, VCO band table, two well runs, the settling run and the transistor run) was the longest part.

## Whole transistor loop runs

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | `make loop-full CORNER=tt`: band 17 from the VCO bench, V_ctrl preset to 1.6068 V from a PFD-off run of the whole IP, reference early by 0.1 of a cycle, 3 µs at a 20 ps largest step | locked (every analog block as transistors); the PFD saw 711 ps of initial phase error, which settled within 50 ps by 1.39 µs; static phase error 24 ps over the last 20 cycles; 2.82 mW over the last 20 cycles; 151,813 time points, 650,848 iterations, 4098 s of CPU |

The ss and ff whole runs have not been made.
