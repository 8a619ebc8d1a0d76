# Loop bench and its run time

The whole transistor loop costs about 26 CPU-minutes for each microsecond of simulated time and needs 2 to 4 µs to settle from a preset phase error, so the loop bench stands in for it with the two runs that the specification allows. Both are built from plain decks in benches/ that punvo/benches/loop.py fills with the corner's models, cells and values.

## Settling run

The settling run closes the loop through the transistor bias, V-to-I, window, PFD, pump and filter of netlist/punvo_top.sp, with their wire loads, around a behavioural oscillator and dividers (benches/behavioural.sp). The script derives that netlist from the top by keeping those six blocks, so it follows the top as it changes.

The real RTL (rtl/punvo_logic.f) drives band, pump code, n_sel, preset, pfd_en and bias_fast through ngspice's d_cosim and Icarus. tb/cosim/punvo_logic_cosim.sv puts the logic behind one input and one output vector, and every output reaches the analog blocks through a kit buf_2. The bench pulses an extra clock input 160 times before the first reference edge, so the sequencer passes BIAS and most of PRESET within 5 ns and releases the PFD on the sixth reference edge. The product RTL has no switch for this. Where the corner's lock band is not the table's preset band, the wrapper writes BAND and override_en on those pulses.

The oscillator is fitted at the corner from a short run of the lock band and its two neighbours (benches/loop_bands.sp, on the top without PFD, pump, filter, V-to-I and counter). The search starts at the table's preset band and its neighbours. The next three codes are centred on the code that the measured band step puts nearest 800 MHz at V_mid, both when none of the measured bands holds 800 MHz inside the window and when one holds it only near a window edge. A corner whose lock band lies four or six codes away then needs two runs. The lock band's law passes through 800 MHz at its lock point with the measured local gain. The wells' current is read through a sense source on the ring's own V_ctrl pin, because the window's 15 ns input filter draws about 1 µA for several nanoseconds after each V_ctrl step. It follows a diode law through the currents at V_mid and 20 mV past V_L, with the kit's emission coefficient unless both currents rise more slowly than a junction allows.

V_ctrl starts at V_mid, as PRESET leaves it, and the feedback edge is placed 0.3 of a reference period before the first compared reference edge for the frequency at V_mid. The run lasts 3.5 µs with a largest step of 500 ps. It is locked when the last 20 edge offsets stay within 20 ps of their mean and neither comparator is set over them.

The static phase error is still creeping at 3.5 µs (26.3 ps at 3.0 µs and 40.0 ps at 3.5 µs at tt in the CI run), because the filter zero at 212 kHz sets a slow tail, so the run is not cut shorter.

Note that the RTL raises pfd_en just after a rising reference edge, so the PFD misses that edge. A feedback edge that lags the reference at release is then read as a lead of the rest of the period, and the loop first pulls the wrong way. We start with the feedback early for that reason.

## Model comparison

The model (model/, in Verilator) is compared with the settling run on the settling run's own step. Its parameters come from this bench's block runs at the corner, with nothing measured again:

| model part | from |
|---|---|
| window trips | the window run that the settling run uses |
| ring | the lock band and its neighbours (benches/loop_bands.sp), other codes stepped on geometrically |
| pump | the lock band's pump code at V_H, V_mid and V_L (benches/loop_pump.sp) |
| filter | R, C1 and C2 fitted to the filter's impedance from 1 kHz to 100 MHz (benches/loop_pump.sp) |
| wells | the diode law of the fitted oscillator |

The model runs with the same band, pump code and N, from V_ctrl and the integrating capacitor (xfilter.zero) as the settling run has them when pfd_en rises. Its first compared feedback edge is placed at the settling run's first offset, within 1 ps, and the two responses are compared edge by edge from there. `model_error_pct` is the largest difference as a share of that first offset. Both curves are printed in the log, and `make plots` draws them in doc/lock_tt.png.

The model holds the band and has no logic in this run, which matches the settling run as long as neither comparator fires. Its unoptimised Verilator build takes most of the 0.8 CPU-minutes of this part.

At ff, 1.89 V and 125 °C the settling run starts in lock with no step, so no comparison is made there.

## Transistor run

The whole IP starts on transistors at the settling run's V_ctrl, with the lock band and its table pump code. A 30 ns run with the PFD in reset finds the second feedback edge (50 ns if it holds fewer than two), and a true 20 ns reference is then placed 300 ps early on the next one. After ten reference cycles the bench judges:

- every feedback cycle holds 16 ring cycles
- neither comparator is set once the PFD is enabled
- the filter charge per cycle falls with the feedback delay at 0.5 to 2 times the pump current measured at this corner (benches/loop_pump.sp), read from the filter voltages with this corner's capacitors
- the feedback period grows with the mean V_ctrl of its cycle at 0.5 to 2 times N·Kv/f² from the fitted gain, so a ring that ignores V_ctrl fails

`locked` is 1 only when the settling run locked and all four hold. `static_phase_error_ps` is the larger of the settling run's mean offset and the transistor run's balance offset, where the charge per cycle crosses zero.

At ff, 1.89 V and 125 °C the bench runs only the settling run, started in lock for 2 µs with the lock point 5 mV above the lower comparator's rising trip and the table's pump code, and prints `static_phase_error_hot_fast_ps`. The burst runs at 4 ps there, so PRESET holds for 0.4 ns and barely moves V_ctrl. A lock point inside the 10 mV hysteresis does not work as a start, because the operating point can leave comp_lo set, which blocks UP while the wells pull V_ctrl up (7.9 ns of lag after 2 µs in a development run).

## CPU time

CPU minutes of each part. The CI rows come from the CI run of commit 98c3038 (`signoff run` whole, 8 cores). The other rows come from `python3 -m punvo.characterise loop --corner CORNER` on the cells of commit 1016206 with other engineers' runs beside it. The same work took 16.00 and 18.05 CPU-minutes in two tt runs with identical figures, so only the two tt rows marked "side by side" compare like with like: the bench of commit 1016206 and this bench ran at the same time at a load near 5.

| corner | run | window and bands | settling run | pump, filter and model | transistor run | whole bench |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | CI | 1.09 | 10.25 | | 8.57 with the pump | 19.93 |
| tt, 1.8 V, 27 °C | side by side, commit 1016206 | 0.95 | 9.60 | | 9.21 with the pump | 19.79 |
| tt, 1.8 V, 27 °C | side by side, this bench | 0.96 | 8.00 | 0.81 | 8.24 | 18.05 |
| tt, 1.8 V, 27 °C | this bench, load near 10 | 0.91 | 6.85 | 0.76 | 7.44 | 16.00 |
| ss, 1.71 V, 125 °C | CI | 2.58 | 9.13 | | 8.18 with the pump | 19.92 |
| ss, 1.71 V, 125 °C | this bench, load 10 to 14 | 1.98 | 6.32 | 0.75 | 9.45 | 18.54 |
| ff, 1.89 V, -40 °C | CI | 2.99 | 10.12 | | 9.94 with the pump | 23.08 |
| ff, 1.89 V, -40 °C | this bench, load 10 to 14 | 2.45 | 8.17 | 0.92 | 11.67 | 23.26 |
| ff, 1.89 V, 125 °C | CI, hot and fast settling run only | 6.18 in all | | | | 6.18 |
| ff, 1.89 V, 125 °C | this bench, load 10 to 14 | 6.13 in all | | | | 6.13 |

The settling run needs 3.5 µs and about 140 time points a reference cycle, most of them at the edges of the reference, the PFD and the pump, at about 20 ms each. A largest step of 500 ps instead of 200 ps removes most of the points between the edges (215 a cycle fell to 140) and costs a sixth less side by side. The settling run's figures do not move with it: at tt the static phase error is 39.88 ps against 40.03 ps and the settling time is the same to 1 ns. Single edges in the first 2 µs sit up to 58 ps off the 200 ps run, which is 1 % of the step. A 1 ns step gave 150 ps of difference in the first 23 edges for no further saving, and 100 ps agreed with 200 ps within 2 ps. The 160 burst edges before the first reference edge take about 3600 time points, half a CPU-minute; 5 ps burst edges took off a sixth of them, and a digital burst source took off nearly all but made Icarus report time reversals, so neither is used.

The transistor run costs about 1.5 CPU-minutes for each 50 ns of the whole IP at a 25 ps largest step (50 steps a ring cycle). The look run is 30 ns instead of 45 ns and the reference starts one period earlier, so 280 ns are simulated instead of 315 ns, a tenth less side by side. A 40 ps step saves a fifth, but the ring then runs 0.5 % fast against the 25 ps band run that the settling run's V_ctrl comes from, and the edge offsets drift 110 ps a cycle, so it is not used.

The band search measures the band that the band step predicts instead of walking one code at a time, which takes ff from five band runs to two and ss from three to two.

The bench therefore still needs about 18 CPU-minutes a corner with the model comparison, against the 13 it was given. It keeps the settling run starting as the IP does and reading its static phase error after 3.5 µs, and the transistor run holding ten reference cycles at 50 steps a ring cycle. Merging the look run into the transistor run with `stop when` and `resume` in ngspice would save about a further minute a corner, but punvo.spice.run reads ngspice's "pause requested" line as a failure.

## Results

All figures are from the schematic, at the cells of commit 1016206, in development runs of the loop bench. The tt figures were the same in both tt runs.

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | settling run, band 16, pump code 0 (9.77 µA measured) | locked; released at 0.110 µs with the feedback 5.85 ns early; settled within 50 ps by 2.16 µs; static phase error 39.9 ps |
| tt, 1.8 V, 27 °C | model on the same step | largest difference 112 ps, 1.92 % of the step; static phase error -5.3 ps |
| tt, 1.8 V, 27 °C | transistor run from 1.6159 V | 16 ring cycles in each of ten feedback cycles; comparators clear; charge slope -8.18 µA against 9.76 µA; ring slope 36.4 ps/mV against 37.8 ps/mV expected; balance offset 10.5 ps; 2.83 mW; locked |
| ss, 1.71 V, 125 °C | settling run, band 22 (override), pump code 1 (11.16 µA measured) | locked; feedback 5.92 ns early at release; settled within 50 ps by 1.84 µs; static phase error 74.3 ps |
| ss, 1.71 V, 125 °C | model on the same step | 2.04 % of the step; static phase error 7.4 ps |
| ss, 1.71 V, 125 °C | transistor run from 1.5317 V | 16 ring cycles in each of ten feedback cycles; comparators clear; charge slope -9.49 µA; ring slope 27.5 ps/mV against 29.5 ps/mV expected; balance offset 32.3 ps; 2.37 mW; locked |
| ff, 1.89 V, -40 °C | settling run, band 12 (override), pump code 1 (17.46 µA measured) | locked; feedback 5.87 ns early at release; settled within 50 ps by 1.60 µs; static phase error 33.8 ps |
| ff, 1.89 V, -40 °C | model on the same step | 1.87 % of the step; static phase error 3.2 ps |
| ff, 1.89 V, -40 °C | transistor run from 1.6879 V | 16 ring cycles in each of ten feedback cycles; comparators clear; charge slope -15.21 µA; ring slope 28.6 ps/mV against 30.9 ps/mV expected; balance offset 19.3 ps; 3.54 mW; locked |
| ff, 1.89 V, 125 °C | hot and fast settling run, band 16, pump code 0, lock point 1.6386 V (V_L rising trip 1.6336 V) | locked; static phase error 146.2 ps |
| tt, 1.8 V, 27 °C | transistor run with the ring's wells tied to vmid in a copy of the top (cells of 00:44 UTC, earlier design) | counts and pump slope right (-13.3 µA against 13.9 µA), ring slope -0.12 ps/mV against 28 ps/mV, offsets drifting 139 ps a cycle; not locked |

The model settles to within a few picoseconds of zero, while the settling run keeps 40 to 75 ps of static phase error from the transistor PFD and pump, so most of the difference lies in the tail. doc/lock_tt.png shows both curves at tt.

## Whole transistor loop runs

`make loop-full CORNER=tt` runs the whole IP on transistors for 3 µs from V_mid with the reference 2 ns early. The recorded run below is from the design before the tail DAC was split out of the ring.

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | band 17, V_ctrl preset from a PFD-off run, reference early by 0.1 of a cycle, 3 µs at a 20 ps largest step | locked; 711 ps of initial phase error settled within 50 ps by 1.39 µs; static phase error 24 ps; 2.82 mW; 4098 s of CPU |

The ss and ff whole runs have not been made.
