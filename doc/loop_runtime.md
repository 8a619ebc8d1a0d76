# Loop bench and its run time

The whole transistor loop costs about 26 CPU-minutes for each microsecond of simulated time and needs 2 to 4 µs to settle from a preset phase error, so the loop bench stands in for it with the two runs that the specification allows. Both are built from plain decks in benches/ that punvo/benches/loop.py fills with the corner's models, cells and values.

## Settling run

The settling run closes the loop through the transistor bias, V-to-I, window, PFD, pump and filter of netlist/punvo_top.sp, with their wire loads, around a behavioural oscillator and dividers (benches/behavioural.sp). The script derives that netlist from the top by keeping those six blocks, so it follows the top as it changes.

The real RTL (rtl/punvo_logic.f) drives band, pump code, n_sel, preset, pfd_en and bias_fast through ngspice's d_cosim and Icarus. tb/cosim/punvo_logic_cosim.sv puts the logic behind one input and one output vector, and every output reaches the analog blocks through a kit buf_2. The bench pulses an extra clock input 160 times before the first reference edge, so the sequencer passes BIAS and most of PRESET within 5 ns and releases the PFD on the sixth reference edge. The product RTL has no switch for this. Where the corner's lock band is not the table's preset band, the wrapper writes BAND and override_en on those pulses.

The oscillator is fitted at the corner from a short run of the lock band and its two neighbours (benches/loop_bands.sp, on the top without PFD, pump, filter, V-to-I and counter). The search starts at the table's preset band and moves three codes at a time until a band holds 800 MHz inside the window. The lock band's law passes through 800 MHz at its lock point with the measured local gain. The wells' current is read through a sense source on the ring's own V_ctrl pin, because the window's 15 ns input filter draws about 1 µA for several nanoseconds after each V_ctrl step. It follows a diode law through the currents at V_mid and 20 mV past V_L, with the kit's emission coefficient unless both currents rise more slowly than a junction allows.

V_ctrl starts at V_mid, as PRESET leaves it, and the feedback edge is placed 0.3 of a reference period before the first compared reference edge for the frequency at V_mid. The run lasts 3.5 µs. It is locked when the last 20 edge offsets stay within 20 ps of their mean and neither comparator is set over them.

Note that the RTL raises pfd_en just after a rising reference edge, so the PFD misses that edge. A feedback edge that lags the reference at release is then read as a lead of the rest of the period, and the loop first pulls the wrong way. We start with the feedback early for that reason.

## Transistor run

The whole IP starts on transistors at the settling run's V_ctrl, with the lock band and its table pump code. A 45 ns run with the PFD in reset finds a feedback edge, and a true 20 ns reference is then placed 300 ps early on the next one. After ten reference cycles the bench judges:

- every feedback cycle holds 16 ring cycles
- neither comparator is set once the PFD is enabled
- the filter charge per cycle falls with the feedback delay at 0.5 to 2 times the pump current measured at this corner (benches/loop_pump.sp), read from the filter voltages with this corner's capacitors
- the feedback period grows with the mean V_ctrl of its cycle at 0.5 to 2 times N·Kv/f² from the fitted gain, so a ring that ignores V_ctrl fails

`locked` is 1 only when the settling run locked and all four hold. `static_phase_error_ps` is the larger of the settling run's mean offset and the transistor run's balance offset, where the charge per cycle crosses zero.

At ff, 1.89 V and 125 °C the bench runs only the settling run, started in lock for 2 µs with the lock point 5 mV above the lower comparator's rising trip and the table's pump code, and prints `static_phase_error_hot_fast_ps`. The burst runs at 4 ps there, so PRESET holds for 0.4 ns and barely moves V_ctrl. A lock point inside the 10 mV hysteresis does not work as a start, because the operating point can leave comp_lo set, which blocks UP while the wells pull V_ctrl up (7.9 ns of lag after 2 µs in a development run).

## CPU time

CPU minutes of each part, from `python3 -m punvo.characterise loop --corner CORNER` on this machine with seven other engineers' runs beside it (load near 10 on 8 cores).

| corner | window and bands | settling run | pump, filter and transistor run | whole bench | design |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 0.89 | 10.34 | 9.90 | 21.2 | cells of 01:00 UTC, table band 16, pump code 0 |
| tt, 1.8 V, 27 °C | 1.05 | 9.94 | 9.68 | 20.7 | cells of 00:19 UTC, table band 12, pump code 1 |
| ff, 1.89 V, 125 °C (hot and fast part only) | 7.1 with the settling run | | none | 7.1 | cells of 01:11 UTC, band 16, pump code 0 |

The transistor run costs about 2 CPU-minutes for each 50 ns of the whole IP at a 25 ps largest step (50 steps a ring cycle), so its ten cycles and the 45 ns look take nine minutes. The settling run is held near 160 time points a reference cycle by the edges of the reference, the PFD and the pump, whatever its largest step; 200 ps instead of 50 ps saved a third. The bench therefore needs about 20 CPU-minutes a corner, against the 15 it was given.

## Results

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | settling run, cells of 01:00 UTC, band 16, pump code 0 (9.77 µA measured) | locked; settled within 50 ps 2.14 µs after release; static phase error 40.0 ps |
| tt, 1.8 V, 27 °C | transistor run from 1.6160 V, cells of 01:00 UTC | 16 ring cycles in each of ten feedback cycles; comparators clear; charge slope -8.15 µA against 9.77 µA; ring slope 33.3 ps/mV against 37.8 ps/mV expected; balance offset 9.3 ps; 2.83 mW; locked |
| tt, 1.8 V, 27 °C | settling run, cells of 00:19 UTC, band 12, pump code 1 (13.9 µA measured) | locked; released at 0.11 µs with the feedback 5.88 ns early; settled within 50 ps by 1.68 µs; static phase error 56.4 ps |
| tt, 1.8 V, 27 °C | transistor run from 1.6096 V, cells of 00:19 UTC | 16 ring cycles in each of ten feedback cycles; comparators clear; charge slope -12.06 µA against 13.94 µA; ring slope 24.7 ps/mV against 28.0 ps/mV expected; balance offset 21.0 ps; 2.80 mW; locked |
| ff, 1.89 V, 125 °C | hot and fast settling run, band 16, pump code 0, lock point 1.6386 V (V_L rising trip 1.6336 V), wells 59 nA at 20 mV past V_L | locked; static phase error 146.3 ps |
| tt, 1.8 V, 27 °C | transistor run with the ring's wells tied to vmid in a copy of the top (cells of 00:44 UTC) | counts and pump slope right (-13.3 µA against 13.9 µA), ring slope -0.12 ps/mV against 28 ps/mV, offsets drifting 139 ps a cycle; not locked |

## Whole transistor loop runs

`make loop-full CORNER=tt` runs the whole IP on transistors for 3 µs from V_mid with the reference 2 ns early. The recorded run below is from the design before the tail DAC was split out of the ring.

| corner | run | result |
|---|---|---|
| tt, 1.8 V, 27 °C | band 17, V_ctrl preset from a PFD-off run, reference early by 0.1 of a cycle, 3 µs at a 20 ps largest step | locked; 711 ps of initial phase error settled within 50 ps by 1.39 µs; static phase error 24 ps; 2.82 mW; 4098 s of CPU |

The ss and ff whole runs have not been made.
