# Design failures

Each entry says what failed, why, and what was changed. All were met in schematic runs.

## VCO, replica and d2s

- With wide loads and a weak latch the loads ran near saturation, the swing collapsed to 0.03 V and the ring stopped at 0.25 V of forward bias. The latch is now equal to the input pair, and the load width is switched with the coarse band bits.
- pfet_01v8_lvt loads gave Kv/f of only 0.14 per volt, because their forward-biased body moves the threshold less. The loads are pfet_01v8.
- nfet_01v8 w = 7 l = 0.5 nf = 7 stopped ngspice (negative Pclm in a model bin), and multi-finger devices did not scale their current with finger count. The DAC is built from identical single-finger units.
- The first replica amplifier (two stages, 1 pF Miller capacitor) was slew-limited. At start-up vload fell from 0.42 to 0.09 V and the ring stopped. It is now a symmetrical OTA driving a capacitor on vload.
- A DAC of about 250 devices made each code take 108 s at 2 ps steps. The DAC moved into the shared reference path and the bench sizes its steps from the measured period.
- Codes 7 to 8 and 15 to 16 left gaps (steps of 10 to 12%, overlap -18%). The load segments are now switched in a geometric sequence across the quarters and the fine DAC base was reduced.
- Forcing ring node voltages at ff and -40 °C made the operating point fail ("Dynamic gmin stepping failed"). The VCO bench starts the ring with a 200 µA, 200 ps current kick instead.
- The replica loop oscillated at ff and -40 °C (vload ±30 mV, ring frequency ±15%). The vload capacitor went from 1 to 3.5 pF and the mirror length from 1 to 0.5 µm.
- The well current was 110 nA with L = 0.35 µm loads, 90 nA with L = 0.15 µm at half the width, and it rose again to 98 to 100.4 nA when the loads were widened for overlap. Each load is now one row of 1.4 µm fingers on shared strips with vdd on the inner strips only, and the well bench reads 60.8 nA.
- With the beta multiplier on res_high_po the bands spread and flattened at hot, and band coverage failed at 125 °C at every corner. The degeneration is now n-diffusion in series with isolated p-well.
- A bypass switch alone hung 10 to 20 pF of filter capacitance on the beta multiplier, so the ring was 10% (tt) to 29% (ss, -40 °C) low when BIAS ended. A helper copy of nbias now charges the filter first, and the bypass then finishes the job.
- A helper copy alone ended 1 to 3 mV off (2 to 4% of ring current), because its drains sat at unequal voltages. The bypass switch closes before the helper stops.
- An off PMOS switch on the 10 MΩ filter node leaked nanoamperes at ff and 125 °C and lifted the node 256 mV, three times the ring current. Every switch on that node now has nbias on its far side.
- The operating point left the 10 MΩ node at 0.27 V at ss and -40 °C, with three codes dead. The benches hold bias_fast high for the operating point.
- An nfet_01v8 with w = 0.42 and l = 20 gave NaN at ss and 125 °C and the operating point failed. It is now l = 8.
- Segment switches and DAC legs switched in under a nanosecond while vload and nbias took tens of nanoseconds to recover, so band steps overshot by 21 to 70% and the ring missed cycles. The switches now sit in the drains and every gate ramps over about 0.1 µs, which has not cured it (60% at tt, -40 °C). The band-step rows are listed in signoff/pending.
- The d2s tails had their gates on vdd and no pd input, 742 µA in pd at ff. The tails now gate on pd and the second stage is held high.
- The first d2s duty moved from 52 to 78% across the input common mode, a second version died at a 1.8 V common mode, and at ss and -40 °C the input pair went into triode at 1.65 V. A longer input pair, wide lvt diode loads and a weaker first inverter fixed it.
- Ring pair and latch at l = 0.45 µm lost their swing at code 31 at ss and 125 °C (0.035 V) and the ring stopped, and at w = 5 µm the band table moved so far that no band from 15 to 28 held 800 MHz there. Both stay at w = 3.5, l = 0.3.
- Longer mirror devices cut flicker noise but not the thermal noise of the tail DAC, whose gm/I is fixed by the reference. Filters of about 0.25 µs on the tail gates and on vload brought the bias line from 13.9 to 4.9 ps, but they held the tail current and vload far from final when BIAS ended (46 against 281 µA of ring current at ss, 125 °C, and the ring did not start), because the replica amplifier slews 23 pF with 20 µA. Both filters were taken out again, and the longer tails (l = 6), the longer BAND4 mirror and the larger fine DAC stay.
- With the kit's mismatch, one replica finger per segment sets vload for six ring rows, and the frequency at V_mid fell across a segment boundary in 2 of 20 samples at tt (-1.06 % at code 16, -0.68 % at code 8, mismatch bench, development runs). Not mended, and listed in signoff/pending under segment_overlap_mismatch.
- Mismatch makes the ring's duty cycle unequal, so a frequency read from half periods was biased by up to about 1 %. The mismatch bench reads whole cycles of the same sense on all three stages.
- With the vload filter resistor in two halves, the vco bench read codes 8 and up as dead at tt: from an all-zero start the operating point settled with the replica's vload at -0.82 V and the segment line at -0.74 V, and the solver parked the halves' middle node far off the rails (development runs). Which cell was in the deck moved it: with the earlier nbias filter cell the same deck found vload at 0.78 V. The filter resistor is now one body. A guess of 0.8 V on vload and ring_vload, tried alongside, made the operating point itself fail at tt, -40 °C, code 13 (gmin and source stepping failed, and the vco bench of a CI run hung there on a transient operating point for over 35 minutes), so the benches carry no guess.

## Pump, filter and V-to-I

- The steering switches were first drawn as pfet_01v8_lvt at L = 0.15 µm, which has no model ("could not find a valid modelname"). The lvt PMOS starts at L = 0.35 µm. The switches are now pfet_01v8 with make-before-break gate drive.
- nfet_01v8 at some total widths with nf > 1 (w = 5.5 to 7 µm at L = 2, w = 6 l = 1 nf = 3, w = 4 l = 1 nf = 2) stopped ngspice with a fatal BSIM4 parameter error that depends on temperature. Total width also moves the model bin, so code legs were not proportional (bit 0 gave 3.1 µA instead of 4.3 µA). The NMOS legs now use w = 5 l = 4 unit fingers, proportional within 0.3%, and every geometry in the pump was run at tt, ss and ff at -40, 27 and 125 °C.
- The first pump mismatched by 6 to 7%. The PMOS source runs with 0.13 to 0.25 V across it while its diode sits near 1 V. A replica branch held at vctrl and a trim amplifier on the sink mirror bring it to 1.4% or less.
- The trim amplifier saturated with a 1.4 µA tail and left 1.6 to 2% at ss. The tail is now 4.3 µA with times-three output copies.
- The replica amplifier stopped following at 1.63 to 1.645 V at ss, short of the 1.677 V that DR-8 asks for. Its output PMOS lacked drive with 50 mV across it, and was widened from 40 to 120 µm.
- The loop locked at tt with 140 ps of static phase error, 226 ps at ss on a short bench. The pump's DN switch works in triode, so any difference between the dump node and vctrl was dumped onto vctrl at each DN pulse (0.93 fC a cycle too much at tt). Three things opened the gap: a 2 mV offset of the replica amplifier from an oversized output device, no capacitance on the dump node, and DN steering 70 to 100 ps after UP. The output device went from 120 to 64 µm, the dump node got 1.8 pF, and dummy gate loads match the steering delays. The settling run at tt now reads 49 ps and the short bench 73 ps at ss. The smaller output device cut the amplifier's highest common mode from 1.685 to 1.665 V at ss, short of the plan's V_H + 0.1 V.
- A comment after a device written with `*` is read by ngspice as part of the instance line. Device comments now use `$`.
- The start-up sense device of the pump reference's new PTAT core, copied from the ring's bias (nfet_01v8 w = 1 l = 0.5), could not pull the start node down against the pull-up while the core's gate sat in weak inversion. The kick stayed on and the core ran at about 40 µA instead of 7 µA. It is now nfet_01v8_lvt w = 4 l = 0.5.
- With the PTAT share the pump currents at ss and 125 °C rose 18%, and the old replica amplifier followed only to 1.671 V. Widening its loads and output gained about 1.5 mV a step for 0.15 mV more offset each time, and its ramp lagged a DC sweep by about 10 mV. A long first stage (L = 4) gave the range with a 96 µm output device (1.688 V at ss, 125 °C, against 1.682 V).
- At ss, 1.71 V, -40 °C the V-to-I follower had 7 mV of drain margin and its tail sat 17 mV in triode. The tail and its diode are now w = 6 and the output diode w = 16, with the copy trimmed from 3.4:8 to 3.15:8 because the wider diode sits at a lower drain voltage (81 and 29 mV of margin, operating points).

## Window and bias

- nfet_01v8 w = 4 l = 1 nf = 2 stopped ngspice with a fatal "Dsub negative" model error. The device was redrawn with nf = 1.
- The bias mirror on pfet_01v8 needed 1.26 V of gate drive at tt, too little headroom. It is now pfet_01v8_lvt.
- The first comparator loads (lvt, w = 2 l = 1) dropped 0.87 V at ss and -40 °C and put the input pair in triode (4.6 mV offset at 1.65 V, 16 mV at 1.70 V). Wider loads at low current density drop about 0.7 V.
- l = 0.5 loads gave a 3.7 mV systematic offset at ff and 125 °C from channel-length modulation in the second stage. l = 1 loads and exact unit-finger ratios between tail and sink removed it.
- The comparators responded in 150 to 190 ns because of a large second-stage gate and a 45 ns input filter. A smaller gain device, a quarter-tail sink and a 15 ns filter bring it to 40 to 80 ns.
- The comparators chattered. The hysteresis switches kicked the ladder taps by ±15 mV, which is fixed with capacitance on the taps and minimum switches. The 50 MHz ripple also carried the second stage across the logic threshold before the hysteresis acted, which is fixed with a Schmitt trigger.
- comp_hi gave a 4 ns pulse when pd was released. Both comparator stages are now held in the released state during pd.
- Each window comparator leaked about 121 µA in pd, because the preset device on the first stage's output pulled current through the lvt loads and the input pair. A supply switch on the loads and an equal-drop switch on the second stage removed it.
- Comparator offsets reached ±15 mV at 3 sigma over 20 samples. Four times the input pair and load area brings them within ±8 mV, at twice the delay (130 and 204 ns with 20 mV of overdrive at ss and -40 °C).
- The nbias filter's switch-over from helper to bypass was an RC ramp into an inverter whose trip follows vdd - |Vth,p|. At ss, 1.71 V, -40 °C it tripped 0.3 µs early and the start-up row read 11.38 %. Two ramps charged by an eighth of the reference current and tripped at nbias now time it.
- With the unary DAC's 2.3 times larger gate load on the filtered node, the first trip fired before the helper had finished at ff, 125 °C (5.09 %), and a change of the control logic to hvt had moved that corner from 0.02 % to a fail. A helper alone also ended -1.5 to +3.8 mV off nbias, which the reference took about 0.9 µs to remove through 32 pF. Ten copies of the beta multiplier's core now share nbias from the first trip to the end of the first BIAS. The new cell made the vco bench some 70 to 80 % slower to simulate than the earlier one (codes 6 to 9 at tt, development runs side by side), most of it from the cell's other devices. Four copies saved about 7 % of that and held the start-up row, but in a CI run the loop bench's band deck at ff then fell back to a transient operating point in two of three bands, which the run wrapper fails, so the booster keeps ten copies.
- Merging the booster's ten copies into one wide device each (w = 20, nf = 10 for ten w = 2) put the start-up row at 2.07 to 3.37 % at ss and ff, both temperatures, while tt stayed at 0.05 %. The kit's corner threshold shift depends on each instance's total width, so a wide copy no longer matches the reference's w = 2 core away from tt. The copies stay ten instances of the core's own sizes (development runs, not committed).
- Cascode gates of the helper on its own output gave it a zero-current state, and the ring drew nothing at ss, -40 °C. The cascode gates are on nbias.
- With pd and bias_fast high the helper was on, its mirror leaked into the filtered node at ff, 125 °C and the DAC drew 1066 µA in pd. pd now holds the helper off.
- A helper copy at l = 4, w = 80 kicked nbias with its gate charge when it stopped (3.3 % at ss, -40 °C). It stays at l = 2.
- The parked helper's lvt copy leaked through the park switch and lifted nbias 1.5 mV at ff, 125 °C. Its source is now pulled low while it is off, behind an hvt supply switch.
- A supply switch on the booster moved nbias 4.5 mV at ff, 125 °C and a drain switch 3.2 mV. Only the booster's gates and output are switched.
- With the booster on in the operating point at ss, -40 °C, gmin and source stepping failed and ngspice fell back to a transient operating point, and the bench still passed. A latch held on a capacitor keeps the booster off in any operating point with pd low, and the run wrapper now fails a transient operating point.

## PFD, dividers and output buffer

- The first reset delay line (four stages at L = 0.5 µm) gave 625 ps at tt and up and down pulses of about 960 ps. It was cut to two stages, 297 ps at tt and 221 ps at ff, still above 150 ps.
- With 1.26 µm output PMOS, up and upb crossed at 0.74 V at ff with 20 ps of skew. They are now 1.47 µm, crossing within 0.1 V of mid-rail.
- The divide-by-2 and counter failed to find a DC operating point at ff because the TSPC stored node floats while clk is low. A weak keeper on that node fixed it, for 13 µW more at 800 MHz.
- The first output buffer gave 190 ps rising edges. It is now a NOR and two inverters with a PMOS to NMOS ratio of 3, and it inverts.
- In pd at ff, 1.89 V, 125 °C the whole top drew 14.6 µA, because an off pfet_01v8 at L = 0.15 µm leaks about 175 nA per µm there. The PMOS of the counter, the PFD and the output buffer are now pfet_01v8_hvt, 1.37 times as wide for the same drive at tt (7.25 µA). The running ref_clk also clocked the PFD's up flop in pd (0.93 µA at tt), so ref is gated with pd ahead of it, with an equal gate on fb to keep the paths matched.

## Measurements and benches

- The window bench loads the comparator outputs with a kit inverter, but the vco, well and pump benches did not list that cell, so their first sign-off run stopped with "unknown subckt". Every bench that measures the window now lists sky130_fd_sc_hd__inv_1.
- A time point written twice made the VCO bench read a running ring as stopped, and made the settling analysis stop. Both now drop repeated time points (measure.unique_times).
- The pump ripple was measured after subtracting a straight-line fit, which takes part of the sine over few periods (39% low over one period). The drift and the sine are now fitted together.

- ngspice writes 9 digits of time by default in wrdata, so time stamps repeated near 8 µs and the edge measurement rejected the data. Decks set `option numdgt=12`.
- ngspice sometimes writes a breakpoint twice. The window bench drops repeated time points before measuring.
- `wrdata ... -i(x)` merged the minus sign with the neighbouring vector. Supply currents are written through `let` first.
- A test signal that ended exactly on a whole cycle gave an extra crossing from rounding. The test now ends mid-cycle.
- In the first CI run of the pd bench, signoff read clk_out's 0.013 mV in power-down as a figure that lacks its unit prefix and failed the row. clk_out really rests within microvolts of ground, so the bench lists the figure in as_printed.
- The startup bench's final values came from an operating point of a balanced ring, so a ring that never started still passed. Both of its runs must now show swing at the ring and a toggling d2s. At ff and -40 °C the free ring started by itself as the tail current arrived and ran through all of BIAS (over 8 CPU-minutes), so the bench holds the VCO bench's kick until 60 ns before BIAS ends.
- With the d2s tail fault applied, the pd run at ss and 125 °C printed its figure (158 µA), but the first trial solutions of its operating point drove the nbias filter's res_xhigh_po body expression out of range, and the wrapper read those errors as a failed run, so the fault was not seen as caught. An expression error that a later gmin or source stepping completes past is now treated like a failed stepping that a later one completes.
- signoff read a pd supply current of 6 nA, printed as 0.0062 µA, as a figure that lacks its unit prefix. The pd bench lists it in as_printed.
- KLU in place of ngspice's default sparse solver made the whole-IP transistor deck 30 to 40% faster at tt, but that run settled on another operating point (the first compared edge offset 2.6 ns against 0.27 ns, the ring about 1% fast), and the settling deck stopped at 5 ps on a time step too small at a bias diode. The decks keep the default solver (development runs).
- The noise bench read the tail voltage of its tail-step run at the end of the window, which understated df/dV by about a third behind a slow node. It now averages over the same window as the frequency.
- After the band bits became a thermometer code, the benches named the code node `code`, and after each transient ngspice read the control loop's `code` vector as that node's waveform. The loop bench's band deck wrote a file with 1154 columns and never ended. The node is now band_code.
- ngspice's fallback to a transient operating point prints no error, and the wrapper dropped a failed stepping whenever any later stepping completed, including one of the next analysis. A line that names a transient operating point now fails the run.
- When the well bench took vmid from a window instance, the window's input hung on the same V_ctrl source, and its current read as well current (78.2 nA at ff, 1.89 V, 125 °C against about 65 nA, development run). The window now reads its own copy of V_ctrl.
- The mismatch bench's ring deck at seed 3 on the binary DAC converged with a segment line's res_xhigh_po body at -2345 V, which left the ring stopped. Every code's operating point must now lie within 0.1 V of the rails.

- Every code of the vco and mismatch decks solved its operating point from nothing, and each fell back to gmin stepping (427 to 1860 Newton iterations a code at tt, development runs). The bistable bias core and the code-dependent DAC nodes cause it, not the nbias filter. The mismatch ring deck now takes .nodeset lines from one operating point of its own circuit at code 15, leaving out the nodes the bench drives, the leg drains and the segment lines, and its codes need 22 to 23 iterations. The same hints in the vco deck saved only 5 to 6 % and moved band frequencies by up to 0.22 %, because the operating point converges only to reltol on vload and ring_vload holds that value through the run, so the vco deck keeps its own solve.
- KLU in the ring decks stopped a mismatch sample on a time step too small at the bias degeneration resistor, and ngspice's device bypass moved ring frequencies 0.3 to 0.5 %. Neither is used.

## Loop

- In the first CI run the loop bench at ff stopped on "Dynamic gmin stepping failed", although true gmin stepping then found the operating point and the run completed. The ngspice wrapper treated any "failed" as fatal. It now ignores a failed stepping that a later stepping completes. Re-run alone at ff, the loop locked with 51 ps of static phase error.
- The pump bench's DC sweep of sixteen pumps over 181 points ran past 30 minutes of CPU at every corner in CI, so the stretch spur row was not measured. The replica amplifier's loop forced gmin stepping at every DC point, and one operating point of the sixteen pumps took 28 s. The bench now sweeps two pumps with the code as an outer sweep over five points, about 1 CPU-minute a corner.
- Pump code legs switched at their gates took gate charge from iref_pump at every code change, and the source current briefly reversed. The legs are now switched at their drains, and the least current during a code step is 0.77 of its static value or more.
- The settling run read 0.8 µA from V_ctrl at tt, which gave 1.3 ns of static phase error. The window's 15 ns input filter was charging after each V_ctrl step. The wells are now read through a sense source on the ring's own V_ctrl pin.
- Internal delays in the d_cosim wrapper made the Icarus shim report "time reversal" when ngspice rejected a step. The early clock burst for the sequencer now comes from a SPICE pulse source.
- stop, alter and resume in the transistor deck printed "doAnalyses: Too many iterations", so a 45 ns look run and a main run from a second operating point replaced them. The deck now pauses at 30 ns with `stop when`, places the reference and resumes, because two tt runs gave the same edge offsets within 0.1 ps. The run wrapper accepts that message only right after the deck's own stop condition.
- The band netlist derived from the top level left PFD and counter wire loads floating, so the operating point was singular. Loads on nets that no kept block touches are dropped.
- At the hot fast crossing a lock point inside the comparator hysteresis left comp_lo set at the operating point, so UP was blocked and the lag ran away (6.1 ns and 7.9 ns of static phase error). The lock point is now 5 mV above the rising trip.
- The RTL raised pfd_en about 170 ps after a rising reference edge. Once the PFD's reference input was gated with pd, that edge reached the flop after the release at ss, 125 °C, so the PFD caught it, read a 13.8 ns lag, drove V_ctrl below V_L and the settling run slipped a cycle (the model comparison read 193%). pfd_en now follows the sequencer on the falling reference edge, half a period from the edges the PFD compares.

- The whole transistor loop runs at about 25 minutes of CPU for each microsecond of simulated time at tt, and it needs 4 to 8 µs to settle from a preset phase error, because the filter zero (212 kHz) lies far below the 1.2 MHz crossover. The loop bench therefore uses the two split runs, and the whole run is a make target (doc/loop_runtime.md).
- The first fit of the wells' diode law from two measured currents failed because the current fell with forward bias at tt. At 27 °C the forward junction current is below the other leakage of the wells. The settling run now uses the kit's emission coefficient and scales the law so that it never falls below either measured current.
- A digital burst source in the settling run made Icarus report time reversal when ngspice rejected an analog step after the logic had moved on. The analog burst source stays.
- The band search at ff walked one code at a time through five band runs, because code 15 held 800 MHz at its window edge. It now jumps to the band that the measured band step predicts.
- A fresh band run at tt converged with a node inside the segment 3 load resistor at -2343 V and load_3 at -1.43 V, and that row became part of the fitted oscillator. Every deck's operating points are now checked against the rails, and a band code that fails or leaves the rails runs again from a neighbour's operating point. At ff, code 20 failed every stepping alone and converged from code 19's.
- The whole IP at ff and V_mid (1.6853 V) failed every stepping from nothing with bias_fast high or low, so `make loop-full CORNER=ff` ran on ngspice's transient fallback with the ring still. The transistor deck now holds bias_fast low and starts from the lock band's operating point as .nodeset lines, and converges by true gmin stepping.
- With bias_fast high for the operating point and falling at once, the band runs read 0.1 to 0.4 % fast at tt and ff, -40 °C and 1.0 to 1.4 % fast at 125 °C against the held tail and vload lines of lock, and the hot and fast lock band moved from 20 to 19. The band runs hold bias_fast low like the transistor run.
- A hint from across a segment boundary (code 15 started from code 16) stalled the solver for more than seven CPU-minutes. Such a hint is the last resort.
- The rails check first failed the settling and noise benches on nodes that carry numbers (the behavioural oscillator's phase, the noise readout's frequency). A deck now names such nodes in a comment line, `* numbers, not voltages: NODE ...`.
- The transistor deck's feedback edge count, a mean times a length, missed 2 by a rounding error at ss, so no reference was placed. It is rounded.
- ngspice's control shell read `>` and `<` in `let` and `if` as redirection. The decks use `gt` and `lt`.
- A 40 ps step in the transistor run ran the ring 0.5% fast against the 25 ps band run, and a relative tolerance of 2e-3 in the settling run moved its trajectory by 3.9 ns. Neither is used.

## Logic

- The watchdog fired with the reference running, because a reference bit that toggled every cycle aliased when sampled on fb_clk near half or a quarter of the reference rate. The watchdog now watches bit 3 of a reference counter.
- After 20 µs without a reference the band stepped the wrong way on return, because V_ctrl had run to V_H before the watchdog fired. The watchdog now raises preset at once, and HOLD presets V_ctrl for 100 cycles before RELEASE.
- Yosys with read_slang would not build loss_of_lock as one flop with both an asynchronous reset and an asynchronous set. It is now a sticky flag ORed with the armed watchdog flag.
- The leg monitor of the logic bench first counted pd pulses that fall between two samples as errors, because pd clears the band and the legs at once. A sample with band and legs both clear is now taken as a fresh start.
- Once the model followed a fitted band-step law, the logic bench stopped at its first case, because its typical parameter set had no law and the model stops at a band change without one. No unit test runs the logic bench, so only a development run of the bench showed it. The typical set now carries the law that the model bench fitted at tt, 27 °C, and a unit test checks that it does.

## Model

- In Verilator, `$realtime * 1e6` evaluated to 0 while `$realtime / 1e-6` worked. Times are divided.
- The window model missed pd's release at time 0, so comp_lo stayed high and blocked UP. Its outputs now follow the sampled decision once it has held for the delay.
- A one-cycle slip threshold missed a one-edge planted slip, and a half-cycle threshold counted a half-cycle error twice every cycle. The threshold is 0.75 of a cycle against the ideal reference grid, and the planted slip is 50 missing edges.
- The well current fitted at -40 °C (mostly leakage) and scaled up by the diode law gave tens of microamperes at hot, which overwhelmed the pump at ff. It is fitted at 125 °C.
- Verilator rejected an argument named `table`, a SystemVerilog keyword.
- The first model run with the pump measured at three temperatures stopped, because the lock points asked for the pump current without a temperature. The temperature keys are now added after the lock points.
- The drift case took about 175 s of CPU at tt and pushed the model bench past its 20-minute limit on a busy machine. The phase-step instance of the analog model sits in pd through the drift case, and its stopped ring waited on a 1 s timer beside its inputs. Each refresh of its filter, every 100 ns, disabled that timer, and Verilator keeps a disabled timer among the process's children until it expires, so every later disable fork walked all of them. A stopped ring now waits on its inputs alone. The drift case takes about 25 s and prints the same figures, and so do the cold starts (development runs at tt).

- A frequency read from zero crossings is the mean over the period that ends at the crossing. Placed at the crossing, it made the band-step fit's settle 17 % short on a known step, so each reading is placed at the middle of its period.
- A delay and one exponential missed the down steps' overshoot (0.4 to 1 % rms), and a five-parameter law fitted large terms that cancelled. The law the model uses (the old band fading, plus a dip) fits the band-step bench's CI waveforms within 0.05 to 0.65 % rms.

## Noise budget

- The kit's res_xhigh_po body is a voltage-dependent expression that ngspice's .noise treats as noiseless, so the nbias filter resistor's own noise was missing. The bias deck adds its thermal noise back as a Norton current sized from an operating point.
- The first impulse-sensitivity run took 13 CPU-minutes. 32 kicks five cycles apart and saving only the needed nodes bring the whole budget to about 6.
- .noise names device vectors `onoise.m.` in one start-up mode and `onoise_m.` in another. The parser reads both.
- With the final loads the 800 MHz lock point at ss, 125 °C is band 22, whose pump code gives 1.62 MHz of loop bandwidth instead of 1.72 MHz, and the estimate is 47.1 ps against 45.8 ps for the earlier loads, with the vload and bias lines up (19.9 and 15.4 ps) and the ring's own line down (39.7 ps). The loads in six segments gave 51.4 ps at 1.48 MHz (development runs). The jitter row stays in signoff/pending.

## Band-step bench

- A stopped ring resting near zero gave crossings 40 ps apart, read as 25 GHz. Crossings count only after ±50 mV on the new side.
- The ring settles 4 to 7% of 800 MHz away from the frequency its code gives when started there, for 130 ns or more after a step. The static frequency after a step is therefore read from a run started at the destination code.
- Segment a's two pass gates followed the band3 and band4 ramps and were both low for about 60 ns in the band4 step, so segments a and b came back in 5 ns with vload still set for two fingers (1457 MHz and a missed cycle at tt, -40 °C). The segments are now decoded from the buffered bits, and each segment gate moves through a resistor onto a capacitor.
- Fine legs stopped at their drains took channel charge from the filtered nbias (±7.5 mV), and a step ended 6% off its static frequency. Idle legs now steer into a dump diode.
- A tail current stepped faster than the vload loop first moves the ring the other way (+14% when band4 was released in 2 ns). Each switch gate now ramps through its own rise and fall resistors, and changes that lower the current lead by about 10 ns.
- The band4 switch window moves about 0.4 V from -40 to 125 °C, so a lead that suits one end overshoots at the other (band3 led by 1.1% at 125 °C when band4 led by 10 ns at -40 °C), and a 20 ns lag dropped the ring to 63% of its static frequency. The resistors are a compromise.
- A res_xhigh_po between an off switch and a segment node stopped the 125 °C operating point, and a 5 µm one put a segment node at -234 V, because the kit's body expression turns negative past about 77 V. The resistors sit on the supply or vload side of their switches and are at least 40 µm long.
- 80 fF segment gate capacitors behind 350 kΩ let the ring's edges ride on the load gates (codes 24 to 31 up to 1.0% fast at tt, 27 °C). They are now 1.1 pF behind 34 kΩ.
- The segment a and c boundaries overshot (7 to 8 and 23 to 24 at tt, -40 °C: up to 15% of 800 MHz), for two reasons. Each segment line was joined to vload by an NMOS alone, which barely conducts with the line near vdd, so a segment took some 200 ns to come on. And the band3 diode unit left before the fine legs were off, because the fine switches turn off only near 0.5 V on their ramps, so the tail current rose about 3 % above its final value. Each segment line now has a transmission gate, the fine legs' turn-off ramps are twice as fast, and the band3 unit's is 1.5 times slower. Making the segment lines four times faster instead gave 14.7 %.
- A band step still dips the ring to 76.6 to 84.6 % of the slower static frequency for some tens of nanoseconds on the final loads (design reviews CR-1 and SR-2), because the changes that lower the current lead. A low-pass between the tail diode and the tails (28 kΩ or 56 kΩ of res_xhigh_po onto 1.8 pF of MIM and the tail gates, bypassed on bias_fast) was tried at tt, -40 °C on 15 to 16 and 23 to 24, on the six-segment loads: the least frequency rose to 95.2 % at V_L and 98.2 % at V_H with no excursion, but the ring was still 2.5 to 4.4 % below its static frequency 160 ns after a step up, past the end of the bench's window (development runs, not adopted). It needs a longer window and its own review before it goes in; bandstep_dip stays in signoff/pending.
- A row of twelve 0.7 µm load fingers, tried for six small segments, drew 96.5 nA into the wells at ff, 1.89 V, 125 °C against 60.9 nA for the six 1.4 µm fingers, because the forward-biased edge grows with the number of vdd strips rather than with the width. A row of eight fingers in six segments drew 82.6 nA.
- Six segments with seven load devices a side made the ring about 1.5 times slower to simulate than four devices a side (a code of the vco bench took 19 s against 12 s of CPU), and the vco bench of an aborted CI run took 38.6 CPU-minutes against 17.6, which would have put a whole sign-off run near 260 CPU-minutes. The loads are back to four devices a side, in three segments of about a quarter each.
- In pd the six-segment loads read 9.95 µA at the ff, 125 °C, 1.89 V crossing against 8.94 µA before, because each segment line leaked from vdd through its off switch and transmission gate into vload, which pd holds low. Both switches are now 0.5 µm long (8.67 µA on the final loads, development runs).
- The first netlist of the six-segment decode named two devices xsegment4_inv_p, and ngspice stopped with "device already exists". The decoder's inverter was renamed.

## Crossings

- With the passives high at ff, -40 °C, 1.89 V, code 24 ran below code 23 at V_mid, and with the passives low at ss, 125 °C, 1.71 V the overlap of codes 7 and 8 was 22 %. Each came from a segment that added half again the load width at a one-unit current step, which costs load capacitance at low current density and speeds a slew-limited ring at high density. Each segment now adds about a quarter of the width (2.8, 3.5, 4.4 and 5.5 µm over the quarters).
