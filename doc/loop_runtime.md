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

The whole IP starts on transistors at the settling run's V_ctrl, with the lock band and its table pump code. The run pauses at 30 ns with the PFD in reset (at 50 ns if it holds fewer than two feedback edges), places a true 20 ns reference 300 ps early on the feedback edge that follows the last one it saw, releases the PFD 5 ns before it and resumes. The deck does this itself with ngspice's `stop when` and `resume`, so the first 30 ns are simulated once. Note that ngspice sometimes reports the pause as too many iterations without convergence. The resumed run is sound (two tt runs gave the same edge offsets within 0.1 ps), and punvo.spice.run accepts that report only right after the deck's own stop condition. After ten reference cycles the bench judges:

- every feedback cycle holds 16 ring cycles
- neither comparator is set once the PFD is enabled
- the filter charge per cycle falls with the feedback delay at 0.5 to 2 times the pump current measured at this corner (benches/loop_pump.sp), read from the filter voltages with this corner's capacitors
- the feedback period grows with the mean V_ctrl of its cycle at 0.5 to 2 times N·Kv/f² from the fitted gain, so a ring that ignores V_ctrl fails

`locked` is 1 only when the settling run locked and all four hold. `static_phase_error_ps` is the larger of the settling run's mean offset and the transistor run's balance offset, where the charge per cycle crosses zero.

At ff, 1.89 V and 125 °C the bench runs only the settling run, started in lock for 2 µs with the lock point 5 mV above the lower comparator's rising trip and the table's pump code, and prints `static_phase_error_hot_fast_ps` and `hot_fast_locked`. The static phase error counts only when that run holds lock by the settling run's own rule. The burst runs at 4 ps there, so PRESET holds for 0.4 ns and barely moves V_ctrl. A lock point inside the 10 mV hysteresis does not work as a start, because the operating point can leave comp_lo set, which blocks UP while the wells pull V_ctrl up (7.9 ns of lag after 2 µs in a development run).

## Operating points

punvo.spice.run checks the operating point of every deck of every bench against the rails. It reads the initial solution that ngspice prints for each tran, and each op and dc result, which it has the deck write to a raw file beside the log. A node more than 0.3 V below ground or above the supply fails the run and is named, internal nodes of subcircuits included. No kit device holds a DC node beyond a rail by more than leakage offsets, and a junction clamps near 0.5 V, so 0.3 V marks a solution that nothing holds there. The band code and pump code nodes carry numbers, and a deck names its other such nodes (the behavioural oscillator's) in a line `* numbers, not voltages: NODE ...`. Because ngspice keeps no record of the operating point of an ac or noise analysis, such an analysis gets an op of its own circuit before it unless the deck ran one since it last changed the circuit. A log whose solution is missing or garbled fails.

The loop decks find their operating points as follows.

| deck | bias_fast at the operating point | start |
|---|---|---|
| band run (benches/loop_bands.sp), one code a run | low, as in lock | the operating point of the nearest solved code in the same load segment, or nothing if there is none; if that fails or leaves the rails, the other of the two |
| settling run (benches/loop_settling.sp) | from the RTL, but the derived top has no nbias filter or tail DAC | from nothing |
| pump and filter (benches/loop_pump.sp) | not in the deck | from nothing |
| transistor run, loop-full and pilot (benches/loop_transistor.sp) | low, as in lock | the lock band's operating point as a .nodeset, with V_ctrl, the filter's zero and the ring's kick from .ic |

We chose these from the following runs:

- With bias_fast low a fresh band run at tt converged with a node inside the segment 3 load resistor at -2343 V and load_3 at -1.43 V, and that row became part of the fitted oscillator. Such a code now fails the rails check and runs again from a neighbour's operating point.
- The whole IP at ff and V_mid (1.6853 V) fails every stepping from nothing with bias_fast high or low, and with bias_fast high also from the band run's operating point. With bias_fast low and that operating point it converges by true gmin stepping, so the transistor deck keeps bias_fast low.
- With bias_fast high for the operating point and falling at once, as the vco bench has it, the band frequencies came out above those with bias_fast held low by 0.1 to 0.2 % at tt, 0.1 to 0.4 % at ff, -40 °C, 1.0 % at ff, 125 °C and 1.3 to 1.4 % at ss, 125 °C. The held tail and vload lines drift with leakage after bias_fast falls, and in lock they sit at the held operating point. The band run therefore holds bias_fast low like the transistor run, so that the settled V_ctrl it hands over is the transistor ring's own.
- With bias_fast high, band code 20 at ff fails every stepping on its own, while it converges at once from code 19's operating point. Code 15 started from code 16, across a segment boundary, and stalled the solver for more than seven CPU-minutes, so a hint from another segment is used only after a run from nothing has failed.

## CPU time

CPU minutes of each part, as the bench prints them. The rows before the change come from the clean-clone CI run of commit 5631411 (`signoff run` whole, 8 cores). The rows after it come from `python3 -m punvo.characterise loop --corner CORNER` at commit 19b9069, on a machine shared with three other engineers' runs. That load shows in the settling run, which did not change and took 9.17 CPU-minutes against 6.31 in CI, so a part's CPU time compares only with the settling run beside it.

| corner | run | window and bands | settling run | pump, filter and model | transistor run | whole bench |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | CI, commit 5631411 | 1.74 | 6.31 | 0.64 | 9.07 | 17.79 |
| tt, 1.8 V, 27 °C | development, commit 19b9069 | 1.90 | 9.17 | 0.89 | 11.31 | 23.32 |
| ss, 1.71 V, 125 °C | CI, commit 5631411 | 2.83 | 5.86 | 0.58 | 8.01 | 17.31 |
| ss, 1.71 V, 125 °C | development, commit e667de2 (transistor run repeated alone after an edge-count fault) | 3.53 | 7.97 | 0.89 | 8.74 | 21.13 |
| ff, 1.89 V, -40 °C | CI, commit 5631411 | 3.40 | 7.09 | 0.71 | 10.59 | 21.82 |
| ff, 1.89 V, 125 °C | CI, commit 5631411, hot and fast settling run only | 4.38 in all | | | | 4.38 |
| ff, 1.89 V, 125 °C | development, commit 19b9069, four band codes | 7.22 in all | | | | 7.22 |

Scaled by the settling run, the transistor run went from 9.07 to about 7.8 CPU-minutes at tt and from 8.01 to about 6.4 at ss, and the bench from 17.8 to about 16.1 at tt and from 17.3 to about 15.5 at ss. The loop bench is therefore still near 60 CPU-minutes over its four conditions, against the 35 we aimed at. The parts go as follows at tt:

- The transistor run now simulates 255 ns of the whole IP once, with one operating point. It used to run 30 ns with the PFD in reset and then 252 ns from a second operating point, so 282 ns and two operating points. At about 60 ms a time point and 40 time points a nanosecond, the first 30 ns cost 1.2 CPU-minutes and each operating point 0.3.
- The band runs (bias_fast high at commit 19b9069) take about 35 s a code at tt, started from nothing or from a neighbour alike, because the 28 ns transient sets their time. At ff a code started from a neighbour took 32 s against 59 s from nothing. One code a run costs a few seconds of deck loading per code.
- The settling run is unchanged. A profile of its first microsecond at tt gave 11 200 accepted and 2300 rejected time points, 3.9 Newton iterations a point and 2 ms of device evaluation an iteration. A tenfold abstol did not change the iterations. Device bypass in ngspice gave a wrong operating point (335 mA from the supply) and is not used.

The settling run needs 3.5 µs and about 140 time points a reference cycle, most of them at the edges of the reference, the PFD and the pump, at about 20 ms each. A largest step of 500 ps instead of 200 ps removes most of the points between the edges (215 a cycle fell to 140) and costs a sixth less side by side. The settling run's figures do not move with it: at tt the static phase error is 39.88 ps against 40.03 ps and the settling time is the same to 1 ns. Single edges in the first 2 µs sit up to 58 ps off the 200 ps run, which is 1 % of the step. A 1 ns step gave 150 ps of difference in the first 23 edges for no further saving, and 100 ps agreed with 200 ps within 2 ps. The 160 burst edges before the first reference edge take about 3600 time points, half a CPU-minute; 5 ps burst edges took off a sixth of them, and a digital burst source took off nearly all but made Icarus report time reversals, so neither is used.

The transistor run costs about 1.5 CPU-minutes for each 50 ns of the whole IP at a 25 ps largest step (50 steps a ring cycle). A 40 ps step saves a fifth, but the ring then runs 0.5 % fast against the 25 ps band run that the settling run's V_ctrl comes from, and the edge offsets drift 110 ps a cycle, so it is not used.

The band search measures the band that the band step predicts instead of walking one code at a time, so ff and ss measure six and seven codes and tt three.

The bench keeps the settling run starting as the IP does and reading its static phase error after 3.5 µs, and the transistor run holding ten reference cycles at 50 steps a ring cycle. Those two runs set about nine tenths of its time, and a shorter settling run would read a smaller static phase error, because the error still creeps at 3.5 µs.

## Results

All figures are from the schematic. The CI rows come from the CI run of commit 5631411, and the development rows from the runs of the CPU table.

| corner | run | locked | static phase error (settling run) | balance offset (transistor run) | model against the settling run | power |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | CI | 1 | 38.6 ps | 12.4 ps | 2.4 % | 3.08 mW |
| tt, 1.8 V, 27 °C | development | 1 | 36.0 ps | -22.9 ps | 2.56 % | 3.07 mW |
| ss, 1.71 V, 125 °C | CI | 1 | 102.9 ps | 29.3 ps | 3.9 % | 2.54 mW |
| ss, 1.71 V, 125 °C | development, commit e667de2 | 1 | 103.0 ps | 27.8 ps | 4.14 % | 2.54 mW |
| ff, 1.89 V, -40 °C | CI | 1 | 28.6 ps | -15.5 ps | 1.5 % | 3.81 mW |
| ff, 1.89 V, 125 °C, hot and fast | CI | 1 | 93.2 ps | | | |
| ff, 1.89 V, 125 °C, hot and fast | development, commit 19b9069, band 19 | 1 | 93.3 ps | | | |

In the tt development run the lock band is 20 with pump code 1 (14.06 µA up, 14.07 µA down). The settling run releases the PFD at 0.120 µs with the feedback 5.96 ns early and settles within 50 ps by 0.81 µs. The transistor run starts at 1.6123 V and holds 16 ring cycles in each of ten feedback cycles with both comparators clear. Its charge slope is -10.97 µA against 14.06 µA, and its ring slope 31.3 ps/mV against 30.4 ps/mV expected.

In the ss development run the lock band is 26 (override) with pump code 1 (13.25 µA up, 13.26 µA down). Its band frequencies equal CI's within 0.01 %, and the transistor run from 1.5234 V gives a charge slope of -11.18 µA and a ring slope of 30.7 ps/mV against 28.8 ps/mV expected.

The balance offset at tt moved from 12.4 ps to -22.9 ps at commit 19b9069, whose band run held bias_fast high for its operating point and let it fall, while the transistor run held it low. The band frequencies at tt came out 0.02 to 0.2 % above CI's, the settled V_ctrl that the transistor run starts from was 1.3 mV higher, and its feedback edges moved 0 to 15 ps a cycle instead of 20 to 40 ps. At ff, 125 °C that band run chose band 19 instead of 20. The band run now holds bias_fast low, and the ss run above agrees with CI.

The model settles to within a few picoseconds of zero, while the settling run keeps 30 to 100 ps of static phase error from the transistor PFD and pump, so most of the difference lies in the tail. doc/lock_tt.png shows both curves at tt.

## Whole transistor loop runs

`make loop-full CORNER=...` runs the whole IP on transistors for 3 µs at a 20 ps largest step from the lock band at V_mid, with the reference 2 ns early. The tt run below is from the design before the tail DAC was split out of the ring. The ss run used the decks of 03:49 UTC, in which the band and transistor decks held bias_fast high for the operating point and the transistor deck had no operating-point hints and a separate look run. The ff run uses the decks of commit 19b9069.

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | band 17, V_ctrl preset from a PFD-off run, reference early by 0.1 of a cycle | locked; 711 ps of initial phase error settled within 50 ps by 1.39 µs; static phase error 24 ps; 2.82 mW; 4098 s of CPU |
| ss, 1.71 V, 125 °C | band 26 (13.25 µA pump), V_mid 1.5253 V | locked; 1783 ps of initial phase error settled within 50 ps by 2.40 µs; static phase error -43.3 ps; 2.56 mW; comparators clear after 1 µs; 140.4 CPU-minutes |
| ff, 1.89 V, -40 °C | band 16, V_mid 1.6853 V | no figure: the run was still going after 107 CPU-minutes of the whole-IP run and then ended with its worker's shell, before ngspice wrote its log; not run again |

At ff the band run of code 20 failed every stepping on its own and ran again from code 19's operating point, and the whole IP found its operating point from the lock band's by true gmin stepping (a 0.2 ns run of the same deck). Before these changes the same run fell back to a transient operating point, which dropped the .ic values and left V_ctrl at 1.832 V and the ring still.
