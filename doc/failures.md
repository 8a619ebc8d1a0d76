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

## Pump, filter and V-to-I

- The steering switches were first drawn as pfet_01v8_lvt at L = 0.15 µm, which has no model ("could not find a valid modelname"). The lvt PMOS starts at L = 0.35 µm. The switches are now pfet_01v8 with make-before-break gate drive.
- nfet_01v8 at some total widths with nf > 1 (w = 5.5 to 7 µm at L = 2, w = 6 l = 1 nf = 3, w = 4 l = 1 nf = 2) stopped ngspice with a fatal BSIM4 parameter error that depends on temperature. Total width also moves the model bin, so code legs were not proportional (bit 0 gave 3.1 µA instead of 4.3 µA). The NMOS legs now use w = 5 l = 4 unit fingers, proportional within 0.3%, and every geometry in the pump was run at tt, ss and ff at -40, 27 and 125 °C.
- The first pump mismatched by 6 to 7%. The PMOS source runs with 0.13 to 0.25 V across it while its diode sits near 1 V. A replica branch held at vctrl and a trim amplifier on the sink mirror bring it to 1.4% or less.
- The trim amplifier saturated with a 1.4 µA tail and left 1.6 to 2% at ss. The tail is now 4.3 µA with times-three output copies.
- The replica amplifier stopped following at 1.63 to 1.645 V at ss, short of the 1.677 V that DR-8 asks for. Its output PMOS lacked drive with 50 mV across it, and was widened from 40 to 120 µm.
- The loop locked at tt with 140 ps of static phase error, 226 ps at ss on a short bench. The pump's DN switch works in triode, so any difference between the dump node and vctrl was dumped onto vctrl at each DN pulse (0.93 fC a cycle too much at tt). Three things opened the gap: a 2 mV offset of the replica amplifier from an oversized output device, no capacitance on the dump node, and DN steering 70 to 100 ps after UP. The output device went from 120 to 64 µm, the dump node got 1.8 pF, and dummy gate loads match the steering delays. The settling run at tt now reads 49 ps and the short bench 73 ps at ss. The smaller output device cut the amplifier's highest common mode from 1.685 to 1.665 V at ss, short of the plan's V_H + 0.1 V.
- A comment after a device written with `*` is read by ngspice as part of the instance line. Device comments now use `$`.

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

## PFD, dividers and output buffer

- The first reset delay line (four stages at L = 0.5 µm) gave 625 ps at tt and up and down pulses of about 960 ps. It was cut to two stages, 297 ps at tt and 221 ps at ff, still above 150 ps.
- With 1.26 µm output PMOS, up and upb crossed at 0.74 V at ff with 20 ps of skew. They are now 1.47 µm, crossing within 0.1 V of mid-rail.
- The divide-by-2 and counter failed to find a DC operating point at ff because the TSPC stored node floats while clk is low. A weak keeper on that node fixed it, for 13 µW more at 800 MHz.
- The first output buffer gave 190 ps rising edges. It is now a NOR and two inverters with a PMOS to NMOS ratio of 3, and it inverts.

## Measurements and benches

- The window bench loads the comparator outputs with a kit inverter, but the vco, well and pump benches did not list that cell, so their first sign-off run stopped with "unknown subckt". Every bench that measures the window now lists sky130_fd_sc_hd__inv_1.
- A time point written twice made the VCO bench read a running ring as stopped, and made the settling analysis stop. Both now drop repeated time points (measure.unique_times).
- The pump ripple was measured after subtracting a straight-line fit, which takes part of the sine over few periods (39% low over one period). The drift and the sine are now fitted together.

- ngspice writes 9 digits of time by default in wrdata, so time stamps repeated near 8 µs and the edge measurement rejected the data. Decks set `option numdgt=12`.
- ngspice sometimes writes a breakpoint twice. The window bench drops repeated time points before measuring.
- `wrdata ... -i(x)` merged the minus sign with the neighbouring vector. Supply currents are written through `let` first.
- A test signal that ended exactly on a whole cycle gave an extra crossing from rounding. The test now ends mid-cycle.
- In the first CI run of the pd bench, signoff read clk_out's 0.013 mV in power-down as a figure that lacks its unit prefix and failed the row. clk_out really rests within microvolts of ground, so the bench lists the figure in as_printed.

## Loop

- In the first CI run the loop bench at ff stopped on "Dynamic gmin stepping failed", although true gmin stepping then found the operating point and the run completed. The ngspice wrapper treated any "failed" as fatal. It now ignores a failed stepping that a later stepping completes. Re-run alone at ff, the loop locked with 51 ps of static phase error.
- The pump bench's DC sweep of sixteen pumps over 181 points ran past 30 minutes of CPU at every corner in CI, so the stretch spur row was not measured. The replica amplifier's loop forced gmin stepping at every DC point, and one operating point of the sixteen pumps took 28 s. The bench now sweeps two pumps with the code as an outer sweep over five points, about 1 CPU-minute a corner.
- Pump code legs switched at their gates took gate charge from iref_pump at every code change, and the source current briefly reversed. The legs are now switched at their drains, and the least current during a code step is 0.77 of its static value or more.
- The settling run read 0.8 µA from V_ctrl at tt, which gave 1.3 ns of static phase error. The window's 15 ns input filter was charging after each V_ctrl step. The wells are now read through a sense source on the ring's own V_ctrl pin.
- Internal delays in the d_cosim wrapper made the Icarus shim report "time reversal" when ngspice rejected a step. The early clock burst for the sequencer now comes from a SPICE pulse source.
- stop, alter and resume in the transistor deck printed "doAnalyses: Too many iterations". A 45 ns look run followed by the main run replaced them.
- The band netlist derived from the top level left PFD and counter wire loads floating, so the operating point was singular. Loads on nets that no kept block touches are dropped.
- At the hot fast crossing a lock point inside the comparator hysteresis left comp_lo set at the operating point, so UP was blocked and the lag ran away (6.1 ns and 7.9 ns of static phase error). The lock point is now 5 mV above the rising trip.
- The RTL raises pfd_en just after a rising reference edge, so the PFD misses that edge and reads a feedback edge that lags as a lead. The settling run starts with the feedback 0.3 of a cycle early. Releasing pfd_en on the falling reference edge would remove this, and is not done yet.

- The whole transistor loop runs at about 25 minutes of CPU for each microsecond of simulated time at tt, and it needs 4 to 8 µs to settle from a preset phase error, because the filter zero (212 kHz) lies far below the 1.2 MHz crossover. The loop bench therefore uses the two split runs, and the whole run is a make target (doc/loop_runtime.md).
- The first fit of the wells' diode law from two measured currents failed because the current fell with forward bias at tt. At 27 °C the forward junction current is below the other leakage of the wells. The settling run now uses the kit's emission coefficient and scales the law so that it never falls below either measured current.

## Logic

- The watchdog fired with the reference running, because a reference bit that toggled every cycle aliased when sampled on fb_clk near half or a quarter of the reference rate. The watchdog now watches bit 3 of a reference counter.
- After 20 µs without a reference the band stepped the wrong way on return, because V_ctrl had run to V_H before the watchdog fired. The watchdog now raises preset at once, and HOLD presets V_ctrl for 100 cycles before RELEASE.
- Yosys with read_slang would not build loss_of_lock as one flop with both an asynchronous reset and an asynchronous set. It is now a sticky flag ORed with the armed watchdog flag.

## Model

- In Verilator, `$realtime * 1e6` evaluated to 0 while `$realtime / 1e-6` worked. Times are divided.
- The window model missed pd's release at time 0, so comp_lo stayed high and blocked UP. Its outputs now follow the sampled decision once it has held for the delay.
- A one-cycle slip threshold missed a one-edge planted slip, and a half-cycle threshold counted a half-cycle error twice every cycle. The threshold is 0.75 of a cycle against the ideal reference grid, and the planted slip is 50 missing edges.
- The well current fitted at -40 °C (mostly leakage) and scaled up by the diode law gave tens of microamperes at hot, which overwhelmed the pump at ff. It is fitted at 125 °C.

## Noise budget

- The kit's res_xhigh_po body is a voltage-dependent expression that ngspice's .noise treats as noiseless, so the nbias filter resistor's own noise was missing. The bias deck adds its thermal noise back as a Norton current sized from an operating point.
- The first impulse-sensitivity run took 13 CPU-minutes. 32 kicks five cycles apart and saving only the needed nodes bring the whole budget to about 6.
- .noise names device vectors `onoise.m.` in one start-up mode and `onoise_m.` in another. The parser reads both.

## Band-step bench

- A stopped ring resting near zero gave crossings 40 ps apart, read as 25 GHz. Crossings count only after ±50 mV on the new side.
- The ring settles 4 to 7% of 800 MHz away from the frequency its code gives when started there, for 130 ns or more after a step. The static frequency after a step is therefore read from a run started at the destination code.
