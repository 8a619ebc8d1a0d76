Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding below was worked through the plan with a concrete case, and the plan was changed before design work began. The table gives each case, its fix and the bench or run that now covers it. A second review of the plan added the cases R2-1 to R2-4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - DR-1
     - With a fixed load gate bias the tail DAC cannot set the band. Sized for code 31 the loads sit in triode at code 0 with about 56 mV of swing, and sized for code 0 the high codes starve the tail.
     - blocker
     - A half-stage load replica (punvo_replica) sets vload for a fixed 0.4 V swing at the coded tail current, with its own well at V_mid.
     - vco bench, every code at V_H, V_mid and V_L at every corner and both temperature ends; prints the least stage swing
     - yes
   * - DR-2
     - With a beta-multiplier pump current, Icp·R moves 1.38× at ss and 0.76× at ff, and the half-period sampling delay pushes the bandwidth spread to 3.5:1 against a 3:1 window.
     - blocker
     - The pump current comes from a V-to-I converter across a res_high_po matched to the filter resistor (punvo_vtoi), so Icp·R is a resistor ratio times VDD. A 3-bit pump code per band comes from a table in the logic.
     - pump bench prints the coded currents at every corner; model bench rows bandwidth_low, bandwidth_high and phase_margin over every band that holds a lock point, with the generated pump table
     - yes
   * - DR-3
     - A 420 MHz to 1.25 GHz span at tt misses 840 MHz at ss and 570 MHz at ff, and a linear DAC steps 6.25% at code 0.
     - serious
     - Span of at least 3.4:1 at tt in near-geometric steps of about 4%, with each band tuning at least 1.5 steps at 1.71 V.
     - vco bench rows band_span_low, band_span_high, band_overlap and band_count at every corner, -40 and 125 °C
     - yes
   * - DR-4
     - V_ctrl has no floor during band search. At ss and 125 °C it runs to about 0.53 V of forward bias, where the wells carry the whole pump current.
     - serious
     - comp_lo blocks UP and comp_hi blocks DN inside punvo_pfd, so V_ctrl stays within about 20 mV of the window. Lock is held off while a comparator is set (logic).
     - well bench at ff, 1.89 V, 125 °C, 20 mV past the measured lower trip; the pfd gating run; logic bench case calibration_failure (model)
     - yes
   * - DR-5
     - 30 µm of junction edge cannot hold loads sized for the ring current, giving 110 to 280 nA at ff, 1.89 V, 125 °C.
     - serious
     - The lower window edge is set from the load diffusion edge that is actually drawn. Finer band steps keep the tuning.
     - well bench; on the extracted VCO once it is drawn
     - partly
   * - DR-6
     - A lost reference leaves lock asserted while clk_out drifts, and on return comp_hi steps the band the wrong way.
     - serious
     - Watchdog on fb_clk clears lock and sets loss_of_lock; the sequencer re-enters RELEASE with the band kept.
     - logic bench cases reference_held_low and reference_held_high (model): watchdog fires, loss_of_lock set, relock in the same band
     - yes
   * - DR-7
     - The lock flag checks frequency only, so a loop slipping one cycle in 100 stays locked.
     - serious
     - Count difference accumulated across windows; lock falls at 2, on any restart, on cal_fail and while the PFD is off.
     - logic bench cases feedback_1pct_slow and slip_after_lock (model): lock never set, and lock falls with loss_of_lock after a slip
     - yes
   * - DR-8
     - NMOS-input stages with pfet_01v8 mirror loads take at most 1.2 to 1.3 V of input common mode, below the 1.45 to 1.66 V window.
     - serious
     - pfet_01v8_lvt mirror loads in the comparators, the pump's replica amplifier and the d2s.
     - common-mode sweep runs of each at ss, 1.71 V, -40 and 125 °C (recorded below); the mismatch rows need the mismatch bench
     - yes
   * - DR-9
     - The transistor loop's run time is 10 to 33 minutes a corner at tt and more at ss.
     - serious
     - A timed 1 µs pilot at ss before the loop bench enters CI; split runs where a corner would pass 30 minutes.
     - pilot recorded in doc/loop_runtime.md; CI prints its wall time
     - yes
   * - DR-10
     - A half-cycle preset phase error moves V_ctrl about 82 mV, past a window edge, so the band machine steps within 0.1 µs of release.
     - minor
     - Entering TRACK loads the band machine's 128-cycle wait.
     - behavioural loop excursion runs (recorded below); model assertion that a band step comes only after the 128-cycle wait, at every corner
     - yes
   * - R2-1
     - With freeze set, a pd pulse or an N change reloads the table band and freeze then stops the band machine, so a ring tens of percent off never relocks.
     - serious
     - PRESET always loads the band and calibration runs until lock after every restart. Freeze applies only from then on (doc/logic.md).
     - logic bench cases n_12_to_16_freeze and pd_freeze_band_10_off (model): relock from ten codes off
     - yes
   * - R2-2
     - The static phase error row never sees the worst well current. At ff, 1.89 V and 125 °C a well drawing about 65 nA adds about 93 ps at 14 µA.
     - serious
     - Judge static phase error also at ff, 1.89 V, 125 °C with the lock point inside V_L and the coded Icp; the behavioural oscillator draws the measured well current.
     - loop bench row static_phase_error_hot_fast at ff, 1.89 V, 125 °C (146 ps in a development run)
     - yes
   * - R2-3
     - With pd raised and ref_clk gated at the same time, nothing can clear lock, so it reads 1 through the whole sleep.
     - serious
     - Lock clears asynchronously while pd is high and stays clear until the sequencer restarts and the detector counts again, without setting loss_of_lock (doc/logic.md).
     - logic bench case pd_reference_stopped (model): lock clear 1 ns after pd, lock and loss_of_lock stay low
     - yes
   * - R2-4
     - The Gray feedback count is captured on the ref_clk edge that the locked fb edge sits on, so readings are old or new at random and lock can take far longer than 100 µs.
     - serious
     - Capture on the falling ref_clk edge and accumulate signed differences; add jitter to the model's lock test (doc/logic.md).
     - logic bench cases jitter_at_capture_edge and jitter_at_locked_edge (model, fixed-seed ±1.5 ns jitter): lock within 100 µs and held 200 µs
     - yes

A third review, of the plan as changed by the first transistor cut (doc/architecture.md and doc/logic.md), worked its cases by hand from those documents and the specification and ran no simulator. Its findings are R3-1 to R3-12.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R3-1
     - At ff and 125 °C the ring's Kv/f falls to about 0.22 per volt, so a band tunes 2.3 to 2.5% across the window against steps of 4.4 to 5.9%. Most adjacent pairs leave gaps of 1.8 to 3.6%, where the band machine toggles between two codes and never locks.
     - blocker
     - Raise Kv/f at the hot fast corner to 0.70 per volt or more (lower load overdrive there) or shrink the corner spread (R3-3). Add a flag for repeated up and down reversals in the logic.
     - vco bench rows at ff, 125 °C (Kv/f 0.84 to 1.45 per volt and 136% least overlap in development runs); logic bench case band_gap_toggling (model) sets the reversal flag, BAND[5]
     - yes
   * - R3-2
     - The segment boundaries step backwards: tail units go 24 to 23.8 at code 7 to 8 and 48 to 47.6 at 23 to 24. Locked at code 7 with V_ctrl at V_L, a step to code 8 lowers the frequency and the loop slips about one cycle.
     - serious
     - A base of 19 units instead of 17 makes every step positive (2.3 to 5.3%) and the span 3.83:1.
     - vco bench: the frequency at V_mid rises with every code at all six conditions with the new tail DAC; band-step bench
     - yes
   * - R3-3
     - The bias current (0.73 to 1.53 of typical) and the swing set as a ratio of VDD combine to a corner spread of 2.32:1, against the plan's 2.08:1, so code 0 at ff, 125 °C and 1.71 V sits above 570 MHz unless code 0 is at 354 MHz or less at tt.
     - serious
     - Place code 0 at 354 MHz or less and code 31 at 1.21 GHz or more at tt, or take the replica's swing from the bias current across res_high_po so that the frequency follows 1/RC.
     - vco bench band_span rows at every corner and both temperature ends; the crossings (doc/crossings.md) find a backward step between codes 23 and 24 at ff, -40 °C, 1.89 V with the passives high
     - partly
   * - R3-4
     - The well rule does not say whether 0.2835 V is the 100 nA point at V_L or 20 mV past it, and the loads' drains are forward biased while the outputs are high. Unused segments keep both diffusions in the well, so the effective edge is 57 µm or more.
     - serious
     - Count every segment and the drain edges at their measured duty, and judge the row at the deepest forward bias.
     - well bench at codes 0 and 31 with the ring running (60.8 nA at code 0); the extracted VCO is not run yet
     - partly
   * - R3-5
     - The wells sit on vctrl, which carries the Icp·R ripple, and the comparators see it through 15 ns. During a search with continuous UP pulses at ff, 1.89 V the instantaneous forward bias peaks 41 to 47 mV past V_L, not 20 mV.
     - serious
     - Shorten the comparator filter to about 3 ns, or judge the well row at the deepest forward bias that the model logs.
     - model cold start logging the deepest V_fb, not built
     - no
   * - R3-6
     - With Kv/f 0.22 at ff and 125 °C, pump code 2 gives 0.45 MHz of bandwidth and 45°, and even code 7 gives only 0.8 MHz.
     - blocker
     - The same fix as R3-1; otherwise a wider pump range and a pump table indexed by corner.
     - model bench rows bandwidth_low and phase_margin at every corner (1.077 MHz and 61.3° at worst in development runs)
     - yes
   * - R3-7
     - Meeting coverage at ss and -40 °C puts code 31 at 1.95 to 2.25 GHz at ff, 125 °C, 1.71 V, above the divider's 1.8 GHz target. An override or failed calibration can reach it.
     - minor
     - Bench the dividers to 2.3 GHz at ff, 125 °C, 1.71 V. The divide-by-2 was run to 4.5 GHz at ff and -40 °C and to 3.5 GHz at ss.
     - divider runs at ff, 125 °C, 1.71 V to 2.8 GHz, every count right (doc/crossings.md)
     - yes
   * - R3-8
     - The lock accumulator has no start point. A cold start ten codes off accumulates hundreds of counts before the band is right, so lock either falls at once or never sets.
     - serious
     - The accumulator survives an accumulated difference of one and clears when it reaches two, so a reading on either side of a count change telescopes (doc/logic.md).
     - logic bench cold starts and the ten-codes-off cases (model): lock without a fall
     - yes
   * - R3-9
     - Nothing holds the logic while pd is high. With ref_clk running and the ladder off, comp_lo reads 1, so the band machine steps to code 31 and sets cal_fail, which no rule clears.
     - serious
     - Hold the sequencer in BIAS while pd is high, idle the band machine, and clear cal_fail at every restart (doc/logic.md).
     - logic bench case pd_held_100us (model): sequencer in BIAS, band machine idle, cal_fail clear
     - yes
   * - R3-10
     - A 5 ns pd pulse between ref_clk edges is missed three times in four, and lock then stays clear with no restart.
     - minor
     - pd sets a restart request asynchronously, released on ref_clk (doc/logic.md).
     - logic bench case pd_pulse_5ns (model): pulses at four phases each restart
     - yes
   * - R3-11
     - With override set, PRESET's table band and the override band disagree after a pd pulse or an N change.
     - minor
     - Override wins in PRESET and before the first lock (doc/logic.md).
     - logic bench case override (model): band follows the override through PRESET, an N change and pd
     - yes
   * - R3-12
     - A swing set as 5/18 of VDD makes the frequency move 1% for an 18 mV supply step, 43% of the window at ff and 125 °C.
     - minor
     - The same fix as R3-3.
     - VCO supply-step run, not built
     - no

Recorded runs
-------------

DR-8, common-mode sweeps at ss and 1.71 V (schematic, development runs outside CI). The requirement is V_H + 0.1 V, which is 1.677 V at 1.71 V.

.. list-table::
   :header-rows: 1

   * - stage
     - run
     - highest working input common mode, -40 °C
     - highest working input common mode, 125 °C
   * - window comparators (both)
     - DC sweep of ±30 mV about each common mode from 1.30 to 2.00 V; switches once, rail to rail, offset under 5 mV
     - 1.80 V
     - 1.95 V
   * - pump replica amplifier
     - unity gain, input swept from 1.3 V to VDD; output within 5 mV (after the offset fix of its output device)
     - 1.670 V, short of 1.677 V
     - 1.665 V, short of 1.677 V
   * - d2s
     - ±0.15 V sine a side at 1 GHz through 1 kΩ; output toggles rail to rail
     - 1.75 V (highest point tried)
     - 1.70 V (highest point tried)

The replica amplifier followed to 1.690 and 1.685 V with a 120 µm output device. Cutting that device to 64 µm removed a 2 mV offset of the dump node, which had been worth about 33 ps of static phase error, and cost 20 mV of common-mode range. In lock V_ctrl stays below V_H plus about 25 mV (1.60 V at ss), where the amplifier's error is under 1 mV, but the plan's 0.1 V margin is not met and the item stands in signoff/pending.

DR-10, release excursion in the behavioural loop at tt (punvo/loop_behavioural.py, window comparators not gating): from ±0.3 cycle V_ctrl stays inside the window (±47 mV), and from ±0.6 and ±0.9 cycle it leaves the window for 0.13 to 0.19 µs after release. The 128-cycle wait (2.56 µs) outlasts it. In the loop bench's settling run at tt, with the comparators gating the PFD, a 0.3 cycle start drives V_ctrl above V_H for a short time and the loop slips once before locking at 3 µs (doc/lock_tt.png), because the comparators see the Icp·R ripple of the pump pulses on vctrl.

DR-9, the pilot: doc/loop_runtime.md.

DR-4, PFD gating (development run of punvo_pfd at tt, ss and ff, ref and fb through 1 kΩ with 200 ps edges): with comp_lo high, up stays below 1 mV while dn still pulses; with comp_hi high, dn stays below 1 mV; with en low both stay at 0 V.

DR-5, drawn edge: the ring's loads have 16.9 µm of forward-biased p+ edge on the vdd side, always at V_fb, and 56.2 µm on the output side, forward biased while an output is high (the kit formulas for the drawn finger counts). With the whole 73 µm counted, the plan's rule allows V_L up to 0.245 V of forward bias at 1.89 V, and the ladder gives 0.268 V (1.6223 V trip at ff). The well bench reads 98 nA at ff, 1.89 V and 125 °C, just inside 100 nA. Either the output-side edge must shrink in the drawn VCO or V_L must move up by about 20 mV, which costs tuning range at the hot fast corner (see R3 findings).

Review of the first loop
------------------------

The first closed loop on transistors was reviewed once more, on its netlists and in development runs of its benches. Its findings are R4-1 to R4-17. The fixes were then built and run as the table says. Every figure named here is from the schematic unless the row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R4-1
     - Band coverage fails at 125 °C at every corner (least overlap -2.7% tt, 6.1% ss, -17.8% ff). The beta multiplier's current rises about 2× from ss -40 °C to ff 125 °C, which both spreads the bands and flattens them at hot.
     - blocker
     - The beta multiplier's degeneration is n-diffusion in series with isolated p-well, so its current moves only 7.86 to 12.27 µA over the six conditions. The load width follows the tail code, and a new tail DAC (cells/punvo_tail_dac.sp, 24 base units, band3 4/3, band4 16/9) spans 3.06:1.
     - vco bench rows band_span_low, band_span_high, band_overlap and band_count at tt, ss and ff at -40 and 125 °C; development runs give least overlap 103% (ss 125 °C) to 377% and spans 372 to 1549 MHz
     - yes
   * - R4-2
     - A band step across a segment boundary overshoots (code 15 to 16 at V_L, tt, +36% for about 10 ns), a step 23 to 24 at tt 125 °C stops the ring for 17 ns, and a pump code step drops the source current from 18 to 0.9 µA for 300 ns.
     - serious
     - Pump: code legs switched at their drains, least current 0.77 of static at every corner. Ring: DAC switches in the drains, idle fine legs steered into a dump diode, segments of about a quarter of the width with a transmission gate onto vload for each line, and each switch gate ramped through its own resistors so that the fine legs turn off before the band3 unit leaves. Every segment boundary stays within 1.34% at all four conditions with no stop (development runs, 160 ns a step). The dips that remain are CR-1.
     - band-step bench rows bandstep_excursion, bandstep_excursion_corners, bandstep_ring_stops and bandstep_ring_stops_corners on 15 to 16, and 23 to 24 at -40 °C; make bandstep-segments for every segment boundary (development runs); pump bench row pump_code_step
     - yes
   * - R4-3
     - Flicker noise of the bias reaches the ring tails unfiltered, 73 to 314 ps from the bias alone.
     - blocker
     - nbias is filtered by 10 MΩ of res_xhigh_po and about 14 pF (pole near 1.1 kHz) before the DAC, and the tails, the tail diode, the BAND4 mirror and the fine DAC units are longer. The noise bench reads the bias line at 13.9 ps and vload at 13.0 ps, but the ring's own pair, latch and loads give 39.7 ps, so the estimate is 44.2 ps against 15 ps (development run). Three attempts are recorded in signoff/pending.
     - noise bench at ss, 125 °C (failing, listed in signoff/pending)
     - partly
   * - R4-4
     - pd leaves 760 µA flowing at tt. The d2s tails have no pd input and each window comparator leaks about 121 µA into its preset device.
     - serious
     - d2s gets a pd input (punvo_d2s_pd) and the comparators a supply switch on their loads and second stage.
     - pd bench row pd_supply_current at every corner (0.95 to 1.32 µA in development runs); fault d2s_tail_always_on
     - yes
   * - R4-5
     - The settling run enables the PFD at time zero and its flops leave the DC solution with DN set, so the loop slips once before it locks.
     - serious
     - The settling run is driven by the real RTL through d_cosim and the PFD is held in reset until RELEASE. The bench's own wrapper clocks the sequencer 160 times before the first reference edge; the RTL has no switch for it.
     - loop bench settling run at every corner
     - yes
   * - R4-6
     - The locked figure cannot fail for a ring that ignores V_ctrl, and the charge slope is judged against the tt pump current at every corner.
     - serious
     - The transistor run uses the true 20 ns reference from the settling run's V_ctrl, judges the comparators and the ring's own slope, and judges the charge slope against the pump current and capacitors measured at that corner in the same run.
     - tests/test_loop.py; development run with the ring's wells tied to vmid gives locked = 0
     - yes
   * - R4-7
     - Seven mutations of the bench code each left every unit test passing.
     - serious
     - Tests of the lock decision, the deck builders and every printed figure.
     - tests/test_loop.py and the bench test files; each of the 15 mutations listed in doc/loop_runtime.md fails a test
     - yes
   * - R4-8
     - The VCO deck silently swaps in an ideal 10 µA bias when the netlist lacks punvo_bias.
     - minor
     - The stand-in is gone and every subcircuit a deck instantiates is checked against the netlist; a missing block raises an error.
     - tests/test_vco.py
     - yes
   * - R4-9
     - CI took 47.5 minutes on 8 cores (about 240 CPU-minutes) and the pump bench timed out at every corner.
     - serious
     - The pump bench sweeps two pumps with the code as an outer sweep (about 1 CPU-minute), the VCO table runs 10 cycles a code, and the loop bench measures only the lock band and its neighbours. The model's stopped ring waits on its inputs alone, which took the drift case from about 175 to 25 s of CPU, and each bench's time limit is at least three times its CPU minutes. The CI run of commit 4440995 took about 182 CPU-minutes and 2615 s on 8 cores.
     - CI bench time table (doc/bench_times.md)
     - yes
   * - R4-10
     - Two pending reasons did not say what the run showed, and the well ideality, a kit constant, was printed as a figure.
     - minor
     - The VCO bench names the ring's supply current, and the loop bench no longer prints the ideality.
     - signoff/pending as of the final CI run
     - yes
   * - R4-11
     - `make loop` failed on a fresh clone because the header was included by a relative path from inside the run folder.
     - serious
     - Development run folders are absolute.
     - tests/test_spice.py builds a development corner in a relative folder and runs a deck there
     - yes
   * - R4-12
     - Development runs started ngspice without signoff's start-up settings, so the tt VCO table read 0.9% slow and a PFD-off deck at ff ran 64 minutes instead of 3.4.
     - serious
     - Development runs write the same start-up file (ngbehavior=hsa, numdgt=10) and point ngspice at it.
     - tests/test_spice.py checks that a development run reads the start-up file
     - yes
   * - R4-13
     - The benches asked for would come to 160 to 230 CPU-minutes at today's rates.
     - serious
     - The settling run starts near RELEASE, the band-step bench runs one boundary a run, and each bench measures only what its figures need.
     - CI bench time table (doc/bench_times.md)
     - yes
   * - R4-14
     - A limit on the bias noise at one frequency does not bound the jitter, because the loop passes the VCO's noise almost flat between its zero and crossover.
     - serious
     - The bias line is integrated through the closed loop in the noise budget, and the filter pole sits near 1.1 kHz instead of 15 kHz. The line is 13.9 ps, over its 5 ps. Filters of about 0.25 µs on the tail gates and vload brought it to 4.9 ps but left the ring stopped at the end of BIAS, and were removed.
     - noise bench line jitter_bias_ps (over its share, with the jitter row in signoff/pending)
     - partly
   * - R4-15
     - A filtered nbias with an 11 µs time constant has not settled when BIAS ends, so cold start fails.
     - serious
     - While bias_fast is high a helper copies nbias onto the filtered node and a bypass switch then ties them, so nbias and the ring current are within 0.93% of final when BIAS ends at every corner (development runs). The bench holds the ring's start-up kick until 60 ns before the window, so that its ff -40 °C run takes about 1 CPU-minute.
     - startup bench row startup_settle at every corner
     - yes
   * - R4-16
     - The drift row could pass with no in-lock band step measured, and a step judged against its final frequency can pass 14.5% over target.
     - serious
     - The model's drift ramp starts near a window edge, counts its in-lock band steps (own row drift_band_steps, one or more), and judges every step against the target. The band-step bench judges transistor steps against the target and the larger static frequency.
     - model bench rows drift_step_error and drift_band_steps; band-step bench
     - yes
   * - R4-17
     - The logic runs on ref_clk through pd, about 80 µA at 50 MHz.
     - serious
     - The kit clock gate sky130_fd_sc_hd__dlclkp_1 stops the logic's clock in pd everywhere but the register block.
     - rtl/punvo_logic.sv; the logic's pd current from the flow's power report is not measured yet
     - partly

Review of the changed bias plan
-------------------------------

The bias and VCO plan changed for R4-1 and R4-3, and a reviewer who had only the specification and the changed plan worked cases through it: by hand, in Python, and in about four CPU-minutes of single-device and small-circuit ngspice runs on the kit. No ring, pump or closed loop was simulated in that review. Its findings are BR-1 to BR-9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - BR-1
     - Once the ring is flat over temperature, a pump table indexed by band cannot absorb the change of the loads' bulk sensitivity with temperature and supply. With the table's ±20%, the loop bandwidth sits on 1.00 MHz at ss 125 °C and 3.0 MHz at ff -40 °C, and 0.89 MHz at the ff 125 °C crossing.
     - blocker
     - The pump reference is the sum of a supply share and a share from a weak-inversion beta multiplier that rises with absolute temperature, so Icp·R rises 1.35 to 1.38 times from -40 to 125 °C. The model measures the pump at -40 °C, the corner's temperature and 125 °C and follows it over the die temperature. This change had its own review (PR-1 to PR-3).
     - model bench rows bandwidth_low, bandwidth_high and phase_margin at every corner; the model bench at the ff 125 °C 1.71 V crossing (development run, 1.11 to 1.92 MHz)
     - yes
   * - BR-2
     - No mix of res_high_po and res_xhigh_po gives the +1400 ppm/K a flat beta multiplier needs, and an n-well resistor's ±27% sheet tolerance widens the six-run spread to 2.26×.
     - serious
     - n-diffusion in series with isolated p-well; the six-condition spread is 7.86 to 12.27 µA, and the DAC range was set from the six VCO runs.
     - vco bench at six conditions
     - yes
   * - BR-3
     - The nbias filter resistor's own thermal noise is missing from the budget (8.5 ps with 10 pF at 15 kHz).
     - serious
     - A 1.8 kHz pole with about 9 pF. The kit's res_xhigh_po body is noiseless in .noise, so the noise bench adds its thermal noise back and prints it (2.0 ps of the bias line).
     - noise bench line jitter_bias_filter_ps
     - yes
   * - BR-4
     - The plan's well bound leaves out the 20 mV past the trip at which the row is judged, and switched-off segments still sit in the well.
     - serious
     - Load fingers share strips, with vdd on inner strips only: 10.4 µm of edge at vdd and 30.7 µm at the outputs over six loads. The well bench reads 60.8 nA.
     - well bench row well_current at ff, 1.89 V, 125 °C
     - yes
   * - BR-5
     - BIAS is too short for the beta multiplier with the filter capacitor bypassed onto its node (1.30 µs with 10 pF at ss -40 °C).
     - serious
     - The filter is charged by a helper copy of nbias and only then bypassed, so the reference starts unloaded. BIAS stays 64 cycles.
     - startup bench row startup_settle at every corner
     - yes
   * - BR-6
     - A DAC unit switched by its gate disturbs the filtered nbias for 10 µs, four times the band machine's wait.
     - serious
     - Every DAC switch sits in a drain.
     - band-step bench
     - yes
   * - BR-7
     - A pd pulse that the gated clock never samples turns the bias off, and the filter recovers only through its own time constant.
     - serious
     - pd resets the logic's core asynchronously, so every pd pulse restarts the sequencer at BIAS, and bias_fast is high while pd is high and through BIAS.
     - logic bench case pd_pulse_5ns (model)
     - yes
   * - BR-8
     - The schematic span leaves little room for the drawn ring's slowdown.
     - serious
     - The slowest top band is 1162 MHz (ss 125 °C), so 840 MHz holds after layout while the drawn ring keeps 72% of the schematic frequency.
     - vco bench; the drawn ring's own configuration is not built yet
     - partly
   * - BR-9
     - The loop filter's 7.5 kΩ gives 3.9 ps at Kv/f 1.6 per volt, over its 3 ps line.
     - minor
     - The noise bench reads the resistor's line at 3.7 ps in the 800 MHz lock band at ss 125 °C, inside the 15 ps total; the line is kept at 4 ps.
     - noise bench line jitter_resistor_ps
     - yes

Review of the changed pump reference
------------------------------------

The pump reference gained a share that rises with absolute temperature for BR-1, and a reviewer who had only the specification and the changed plan worked cases through it by hand, in Python and in about two CPU-minutes of single-device ngspice runs of its own rebuild of the new core. No cell, bench or model of the project was run in that review. Its findings are PR-1 to PR-3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - PR-1
     - The bias line of the jitter budget (30.8 ps at ss 125 °C) is far over its 3 to 6 ps share, and the higher hot bandwidth from the new reference (crossover 1.20 to 1.43 MHz) can at best bring the total to about 26 ps, 21.5 ps with the loop at its 3 MHz edge.
     - blocker
     - The bias line was cut where it starts, with longer tails, tail diode and mirror and larger DAC units behind the filter (30.8 to 13.9 ps, development run). The estimate is 44.2 ps, now set by the ring's own pair, latch and loads (39.7 ps), and stays in signoff/pending after three recorded attempts.
     - noise bench row jitter at ss
     - partly
   * - PR-2
     - A start-up pull-up that stays on in pd would draw about 1.4 µA (2 µA at ff, -40 °C) through the pd pull-down, in both the new core and the ring's bias.
     - minor
     - None needed in the cells: both pull-ups have their gates on pd, so they are off in power-down.
     - pd bench row pd_supply_current at every corner
     - yes
   * - PR-3
     - At ff, 1.71 V, 125 °C with res_high_po at its low corner the replica amplifier's new output device may follow only to 1.6817 V, under V_H + 0.1 V, and its random offset adds about 3.4 mV at 3 sigma.
     - minor
     - No row fails, because the loop never drives V_ctrl above V_H + 20 mV. The pump bench's own row pump_amplifier_range judges the margin at each corner; the crossing with the passives at their opposite corner is not run.
     - pump bench row pump_amplifier_range; the ramp deck at ff 125 °C 1.71 V (development run, 1.686 V)
     - partly

Review of the six-segment loads
-------------------------------

To mend two VCO crossings and the segment boundaries' band steps, the loads first went from three segments to six, one every four codes, with a transmission gate onto vload for each line and new resistors in the band-bit ramps. A reviewer who had only the specification and the changed plan (doc/architecture.md and the ring, replica, tail DAC and top netlists) worked cases through it by hand, in Python and in 25 single-threaded ngspice runs of its own decks: the tail DAC and replica with frozen ring load rows (load conductance standing in for frequency), single devices, and a well deck. No ring, pump or closed loop was simulated in that review. Its findings are CR-1 to CR-7. The six segments were then dropped for their simulation time, and the final loads keep three segments of about a quarter each, with the transmission gates and ramp resistors of this plan (next section). The fix column says where each finding stands on the final loads.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - CR-1
     - In-lock band steps dip the output far below target (the six-segment plan's own table gives 76.6 to 84.2% of the slower static frequency), so the output leaves 12% of target during a step and the phase lost per step is 0.38 to 0.99 reference cycles in the reviewer's open-loop estimate. The model's static band step does not see it.
     - blocker
     - Not mended. On the final loads the least is 76.6 to 84.6% (make bandstep-segments, development runs). A low-pass between the tail diode and the tails, bypassed on bias_fast, raised it to 95.2% on the six-segment loads but left the ring several percent from static at the end of the bench's window, and was not adopted (doc/failures.md). The measured step transient is not in the model.
     - band-step bench prints least_pct; listed in signoff/pending as bandstep_dip
     - no
   * - CR-2
     - At 125 °C the band4 mirror turns on before the band3 unit joins in the step 15 to 16, and the tail current overshoots the larger static value by 6.8 to 7.2% in the reviewer's tail DAC and replica decks.
     - serious
     - None in the cells. The ring frequency, which the row judges, follows vload and reads 0.91% at tt, 125 °C and 0.11% at ss, 125 °C on the whole ring (development runs). The ff, 125 °C step and the passives at both ends are not run.
     - band-step bench rows bandstep_excursion_corners at tt 125 °C and ss
     - partly
   * - CR-3
     - The 82.6 nA of well current of the six-segment loads holds only for one shared row of mixed 0.7 and 1.4 µm fingers with seven gate nets, which the kit's Magic device generator does not draw in one call (seven generator devices give 275 nA), and the shared row reaches 100 nA 8.9 mV below the bench point.
     - serious
     - The final loads have four devices a side with three vdd strips and draw 65.8 nA (development run). How the row is drawn, its perimeters and the well bench point are left to the drawn VCO and its extraction.
     - well bench row well_current (schematic); listed in signoff/pending as vco_layout
     - partly
   * - CR-4
     - At every step up across a segment boundary the transmission gate puts the line's charge onto vload before any DAC leg moves: vload rises 10 to 21 mV and the ring dips 3 to 9% within 12 ns.
     - serious
     - Not mended. It adds to the dip of CR-1 and is covered by its fix.
     - band-step bench prints least_pct; listed in signoff/pending as bandstep_dip
     - no
   * - CR-5
     - One replica finger per segment sets vload for the six ring rows, so random mismatch spreads the static step at a segment boundary by about 1.5 to 2.7% (estimate), and a step at V_mid can fall on some dies at ff. Band coverage holds, because the overlap is above 98%.
     - minor
     - Not mended. No mismatch run covers the ring and replica.
     - listed in signoff/pending as vco_mismatch
     - no
   * - CR-6
     - The six 70 kΩ line resistors (three on the final loads) add an estimated 1.3 to 8.3 ps of jitter at ss, 125 °C, and the noise bench does not include them.
     - minor
     - Not mended. The jitter row is already in signoff/pending.
     - noise bench (not in its sources yet)
     - no
   * - CR-7
     - The architecture note disagreed with the netlists: line capacitor, segment names, wire-load names, a boundary named as a segment boundary that changes no segment, and the output edge (2.9 against 7.1 µm).
     - minor
     - The note follows the final netlists: 0.55 pF lines, three decoded segments, load_1 to load_3, the three boundaries named, and the strip edges from the netlist (1.9 µm at vdd and 5.3 µm at the output).
     - doc/architecture.md
     - yes

Review of the final load segments
---------------------------------

The final loads keep three segments, at codes 8, 16 and 24, each adding about a quarter of the width (2.8, 3.5, 4.4 and 5.5 µm), with the transmission gates and ramp resistors of the six-segment plan. A second reviewer who had only the specification and this plan (doc/architecture.md and the ring, replica, tail DAC and top netlists) worked cases through it by hand, in Python and in 11 single-threaded ngspice runs of its own decks of the tail DAC and replica, with one ring tail's current over the replica's swing standing in for the ring frequency. No ring, pump or closed loop was simulated in that review, and the reviewer assumed V_mid at VDD - 0.29 V. Its findings are SR-1 to SR-4. It found no fault in the segment lines' noise (the replica shares the lines and its vload loop cancels them below 3 MHz by over 30 times) or in the decode's glitches (9 to 12 mV on load_1 with band4 0.3 ns late), and it did not check the static steps at V_mid, the replica-to-ring mismatch, pd by simulation, or the overlap row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - SR-1
     - In the step 15 to 16 at 125 °C the band4 switch conducts about 15 ns after the step and the band3 unit is fully back only after 60 to 100 ns, so the tail current peaks 4.2 to 6.2% above its final value at ss and at ff, 1.71 V, and the proxy stays more than 2% above the faster static for 31 to 53 ns.
     - serious
     - None in the cells. The bench reads the peak over the whole window after the step, not its end, and on the whole ring, whose frequency follows vload, the step peaks 0.25% (ss, 125 °C) and 0.90% (tt, 125 °C) above the larger static frequency (development runs). The ff, 125 °C step at 1.71 V with the passives low is not run.
     - band-step bench row bandstep_excursion_corners on 15 to 16 at tt 125 °C and ss
     - partly
   * - SR-2
     - Every carry step dips (proxy 76.9% for 38 ns at tt, -40 °C, 15 to 16), so the feedback edge falls up to about 15 ns behind within 60 ns, the output leaves 12% of target, and a slip or a lock drop is at risk. The model's static band step does not include the dip.
     - blocker
     - Not mended; the same fault as CR-1. The whole ring reads 76.6 to 84.6% of the slower static frequency (development runs).
     - band-step bench prints least_pct; listed in signoff/pending as bandstep_dip
     - no
   * - SR-3
     - The well current of the new loads was missing from the plan (a placeholder), and the new rows draw about 7% more than the earlier ones at every forward bias.
     - minor
     - The well bench reads 65.8 nA at ff, 1.89 V, 125 °C on the final loads (development run), against 60.9 nA for the earlier loads, and the plan gives it.
     - well bench row well_current
     - yes
   * - SR-4
     - The filtered nbias rises 0.24 to 0.48 mV at codes 8, 16 and 24 because the fine drains move between the mirror and dump voltages, and it recovers only through its 10 MOhm filter over about 145 µs, so the bench compares a step with a static the ring has not reached.
     - minor
     - Not mended. It explains the slow offset of 0.5 to 1.3% at the end of a step up, which the bench counts in its excursion.
     - band-step bench row bandstep_excursion; listed in signoff/pending as nbias_fine_shift
     - no

Review of the second cut: the circuits
--------------------------------------

A review of the second cut, on a clean-clone CI run and on development runs with signoff's start-up file, found the faults below in the circuits (its findings on the benches, the model and CI are recorded with their own fixes). R6-1 and R6-2 were shown in development runs of the band-step and startup benches at conditions that CI did not run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R6-1
     - Band switching with multiplicative segments is not sound. At a carry the fine legs leave while band3 (4/3 at the tail diode) or band4 (16/9 at the PMOS mirror) acts at another node, through switch thresholds that move about 0.4 V over temperature, so the order flips between cold and hot. The ring dipped to 76.3 % of the slower static frequency at ss, 1.71 V, -40 °C (16 to 15, 12.9 ns of lag at the PFD for N = 16) and overshot by 3.09 % of 800 MHz at ff, 1.89 V, 125 °C (15 to 16).
     - serious
     - A unary tail DAC: 145 identical units in one array, a base of 48 and one leg a code (2 to 5 units), each leg steered into the one PMOS mirror diode or, when idle, into vdd, so every step moves one leg at one node in one direction. The logic sends a registered thermometer code (leg1 to leg31) and holds bias_fast for 16 cycles after any change of it, so the ring shares tailbias and vload with the replica through a step. Each new segment line settles into vload through 70 kΩ within those cycles and is then held on ring_vload.
     - band-step bench rows bandstep_least, bandstep_excursion and bandstep_ring_stops at -40 and 125 °C on every corner, with both directions of 15 to 16 at ss, -40 °C and ff, 125 °C; make bandstep-segments for every segment boundary and a step inside a segment
     - yes
   * - R6-2
     - Start-up missed its row elevenfold at ss, 1.71 V, -40 °C (11.38 %), because the helper-to-bypass switch-over was an RC ramp into an inverter whose trip follows vdd - \|Vth,p\|, so it tripped 0.3 µs early with the filtered node 38 mV short.
     - serious
     - Two ramps charged by an eighth of the reference current and tripped at nbias time the switch-over, and ten copies of the beta multiplier's core share nbias from the first trip to the end of the first BIAS, so the reference pulls the filter eleven times as hard and settles at its own voltage (doc/architecture.md, nbias filter).
     - startup rows startup_settle (tt, ss 125 °C, ff -40 °C), startup_settle_cold_slow (ss, -40 °C) and startup_settle_hot_fast (ff, 125 °C)
     - yes
   * - R6-5
     - The noise bench's frequency readout left out the load segment lines, so the vload line read 19.9 ps instead of 28.4 and the bias line 15.4 instead of 23.6, and the loop was built from the nominal filter values while the resistor's noise came from the corner.
     - serious
     - The noise bench reads each of the ring's load gates (vload and each segment line) with its own sensitivity and builds the loop from the corner's filter values. Each ring filter resistor and each enabled segment line's 70 kΩ resistor is a line of its own. At ss, 1.71 V, 125 °C the total is 38.4 ps: ring 38.0, loop resistor 3.6, vload filter resistor 3.2, vload 2.4, pump 1.3, tailbias filter resistor 0.6 and bias 0.45 ps, with the segment resistors below 0.001 ps because their switches are open in lock (noise bench, development run of commit 2be1275).
     - noise bench, jitter row (pending); unit tests in which a segment or filter line moves the total and a line of no source fails
     - yes
   * - R6-6
     - The ring's own line of the jitter estimate (39.7 ps at ss, 125 °C) was confirmed by an independent estimate within 0.4 dB for flicker and 3 dB for white noise. The free-running ring is at -79.9 dBc/Hz at 1 MHz, a figure of merit near 138 dB, because only about 12 % of the tail current slews the output (8.8 fC a node against 32 fC), and one pair or latch device moves the ring 0.67 MHz per mV. Inside the present stage, with the load width capped at 1.52 times by the well current and with filters on vload and tailbias, the formulas give about 22 ps.
     - blocker
     - Not mended here. The ring stage is redesigned for noise after the integration package. The layout script of the drawn VCO keeps every device size of the ring and the DAC as a parameter at its top, so the redesign can be drawn without rewriting it. This change brings only the bias and vload lines down.
     - noise bench, jitter row (pending)
     - no
   * - R6-9
     - Minor repairs. The vco and well decks drove vmid from an ideal source in place of the window's ladder. The fine DAC units were w = 48, 4, 8 and 16 at nf = 1 (1.82 µA a unit, not the 1.25 µA of the comment). At ss, 1.71 V, -40 °C the V-to-I follower had 7 mV of margin with its tail 17 mV in triode, and the fine DAC had 41 to 52 mV. The replica's reference divider (about 38 kΩ) had no capacitor. pd at ff, 1.89 V, 125 °C (8.67 µA) was in no CI row.
     - minor
     - The vco and well decks take vmid from a window instance, as the top level does (about a third more CPU in the vco bench for the same frequencies to 0.01 MHz, development run at tt). The DAC units are identical fingers of w = 2, l = 16. The V-to-I tail and its diode are w = 6 and the output diode w = 16, for 81 and 29 mV of margin. The PMOS mirror of the unary DAC (w = 240, l = 4) leaves the units 0.19 V above saturation at code 31 at ss, 1.71 V, -40 °C. The replica's divider has a capacitor. pd runs at ff at both temperature ends.
     - vco and well benches; pump bench rows pump_code_step and pump_amplifier_range at ss; pd rows pd_supply_current and pd_supply_current_hot_fast
     - yes

Review of the second cut: the benches, the model and CI
-------------------------------------------------------

The same review checked the benches, the model and CI. It ran a clean-clone CI of commit 7eafaaf, two more clean-clone CI runs on loaded machines, 25 mutations each applied to a copy of the tree, a ring tied off V_ctrl, the noise bench again with a sensitivity deck of its own, and the README's commands on a fresh clone. The tied ring never printed locked = 1 (one run stopped on the missing vctrl pin, one on no band holding 800 MHz), and 18 of the 25 mutations failed a test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R6-3
     - drift_step_error passed on the model's static band step (2.7 % at tt, 3.2 % at ss) while the transistor steps of that cut left 12 % of target for tens of nanoseconds, and the open item stood under a project key, so the specification's row read as met.
     - serious
     - The model's ring follows a band-step law (the old band's law fading with a time constant, and a dip peaking some nanoseconds after the step) that the model bench fits at its corner from its own transistor steps 15 to 16 at V_L and 16 to 15 at V_H. drift_step_error then reads 4.31 / 2.26 / 4.17 % at tt / ss / ff against 6.32 / 2.37 / 5.05 % on the static step (model bench, development runs). The fit is made at the corner's own temperature and one boundary only, and the band-step bench's CI waveforms show dips up to 6.5 % elsewhere (doc/architecture.md, model band step), so this stands in part.
     - model bench rows drift_step_error and drift_band_steps at every corner; unit tests of the law's fit on a known step, of a known dip that raises the drift error, of a band change without a fitted law, and of a drift visit outside the measured codes
     - partly
   * - R6-4
     - static_phase_error_hot_fast passed when its run did not lock: with the bench's own test double, hot_fast_locked = 0 printed 35 ps, inside 200.
     - serious
     - A row hot_fast_locked (at least 1, ff, 1.89 V, 125 °C) on the figure that the same run prints.
     - row hot_fast_locked; a unit test in which the hot and fast run does not lock and prints hot_fast_locked = 0
     - yes
   * - R6-7
     - Seven of 25 mutations left every unit test passing: `.temp 27` after the corner in the shared deck builder, in the development header and in the VCO deck filler (ngspice takes the later line), the printed band overlap doubled and halved, an ideal 0.75 V bias in the well deck, and the model's phase step started from the settled V_ctrl instead of the release state.
     - serious
     - Deck tests build every header and deck at -40 and 125 °C, expand what they include, and check that the last .temp is the corner's (a deck with none fails). The vco bench's printed overlap is checked against three hand-worked 32-band tables, with the worst pair first and last and a falling step. A deck test fails any source on a node that a bias cell drives in the top level. A model test fails a phase step that starts from the settled V_ctrl. Each mutation was applied to a worktree copy and failed its test there.
     - unit tests of the decks, the vco bench and the model
     - yes
   * - R6-8
     - CI was one slow machine away from failing: on a machine loaded about twice over the loop bench passed its 60 minutes at tt and the model bench its 20 minutes at every corner, and a time limit of 1.3 times a bench's CPU minutes failed on the first busy machine. The benches summed to about 234 CPU-minutes before the faults.
     - serious
     - Every bench's time limit is at least three times the CPU minutes of its largest run (loop 120, model 60, noise 60, vco 40, bandstep 30, startup 15). The transistor run simulates its first 30 ns and its operating point once, the band-step runs take a 40 ps largest step (figures within 0.02 percentage points of 20 ps), the mismatch ring deck seeds each code from one operating point of its own circuit, and the pump fault is judged on a typical-corner copy of the bandwidth row, so it reruns the model bench at one corner. The model bench now also fits the band step (R6-3), and the vco bench and every DAC bench carry the nbias filter cell, whose 150 devices cost about 45 % of a vco code's transient. In the CI run of commit 0ae9656 the benches and faults took 288 CPU-minutes (3976 s of wall time on 8 cores) on a machine about 1.4 times slower per CPU-minute than that of commit 5631411, by the unchanged settling run, so about 206 against 237 there: still above 150 and, scaled, just above 200.
     - doc/bench_times.md from the final CI run
     - partly
   * - R6-10
     - The loop bench accepted a non-physical operating point: the band deck for code 17 at tt converged with a node inside xload_3_off at -2343 V and load_3 at -1.43 V, and that row became the fitted oscillator's upper neighbour.
     - serious
     - The run wrapper checks every operating point of every deck of every bench (the initial solution of each tran, and each op and dc point) and fails a node more than 0.3 V beyond a rail, naming it, subcircuit nodes included. An ac or noise analysis gets an op of its own circuit first. Nodes that carry numbers are named in the deck. Band runs hold bias_fast low as in lock, one code a run, and a code that fails or leaves the rails runs again from a neighbour's operating point in its own load segment.
     - unit tests of the run wrapper (a planted off-rails deck through tran, op and dc, the recorded -2343 V log, missing and garbled solutions) and of the loop bench's retry order; every bench of the CI run
     - yes
   * - R6-11
     - `make loop-full CORNER=ff` failed on a fresh clone: the operating point at V_mid did not converge, and ngspice's fallback dropped the .ic values and left the ring still.
     - serious
     - The transistor, loop-full and pilot deck holds bias_fast low and starts from the lock band's operating point as .nodeset lines, with V_ctrl, the filter's zero and the ring's kick from .ic. At ff and V_mid it converges by true gmin stepping, which fails from nothing with bias_fast high or low. A transient operating point fails the run.
     - loop bench transistor runs at tt, ss and ff in CI; make loop-full at ss locked (on the decks before this change) and at ff found its operating point, but that run ended without a figure (doc/loop_runtime.md)
     - partly

Review of the unary tail DAC
----------------------------

The changed plan (a unary tail DAC, a thermometer code from the logic, and low-pass filters on the ring's tail bias and vload, bypassed while bias_fast is high and for 16 cycles after each band change) was reviewed by a reviewer who had no part in it and got only the specification and the plan. It rebuilt the plan's circuits from their stated sizes on the kit, without the project's netlists, in 20 single-threaded ngspice runs of its own (about 24 CPU-minutes) and in Python, so its absolute frequencies differ from the design's. Its findings are RU-1 to RU-10. It found the select-switch drop (3 to 6 mV), the charge of a leg switching on (pmirror +1.6 mV for 5 ns), the bypass switches' charge injection, the nbias bypass's pulses (76 µV of leakage drop), the units' monotonicity under mismatch (σ 0.61 % a unit, no fall in 20 000 trials) and the thermometer decode sound. It did not run the closed loop, the model, the boundary 15 to 16, down steps, the nbias helper, pd or the well current.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - RU-1
     - A segment line on 280 kΩ and 0.55 pF settles with 154 ns, so 12.5 % of its swing is left when the filters re-engage after 16 cycles, and the ring then runs 9 to 21 % of 800 MHz above its final frequency while ring_vload follows through its filter (12.8 % in a dynamic run at ss, -40 °C, 23 to 24).
     - blocker
     - The new line settles into the replica's own vload through 70 kΩ of res_high_po and 0.55 pF (about 40 ns) while bias_fast is high, and a hold switch then ties it to ring_vload, so the line is settled before the filters re-engage.
     - band-step bench rows bandstep_excursion and bandstep_least, whose window runs to 60 ns after bias_fast falls
     - yes
   * - RU-2
     - The vload line cannot reach 5 ps: the lines' own 280 kΩ alone gives 13.2 ps, and with the ring's loads behind the filter the replica no longer cancels the lines above the filter's pole.
     - serious
     - After a step the lines are held on ring_vload through switches of a few kΩ, so no line resistor is in series in lock, and the vload filter's pole is near 5 kHz (about 8 MΩ on 5 pF), whose kT/C sets the resistor's share.
     - noise bench, vload line (jitter row pending)
     - yes
   * - RU-3
     - The bias line cannot reach 5 ps: the tails' own noise alone is 6.3 ps, and no filter removes it.
     - serious
     - The tail filter's pole is near 5 kHz (about 2 MΩ on 17 pF). The tails are ring devices and stay until the ring stage is redesigned (R6-6).
     - noise bench, bias line (jitter row pending)
     - partly
   * - RU-4
     - BIAS (1.28 µs) cannot settle the bypassed filter capacitors when the nbias helper leaves only about 480 ns.
     - serious
     - The nbias filter's booster makes the reference pull the filter eleven times as hard from the first trip on, and the row reads the ring current at the end of BIAS with the ring filters' capacitors in circuit. bias_fast is also held through PRESET, so the filters start lock settled.
     - startup rows at tt, ss and ff at -40 and 125 °C
     - yes
   * - RU-5
     - Rounding the plan's geometric leg table gives steps of 1.92 to 5.26 %, against 3.23 to 4.17 % in the binary DAC, which puts the overlap row at risk.
     - serious
     - Legs of 2 units for codes 1 to 11, 3 for 12 to 20, 4 for 21 to 27 and 5 for 28 to 31, so every code is 1.029 to 1.043 times the one below.
     - vco bench rows band_overlap and band_count at -40 and 125 °C on every corner
     - yes
   * - RU-6
     - The plan's band-step bench (48 cases) would take 288 CPU-minutes, and a window that shows the settling through the filters 19 to 69 CPU-minutes a case.
     - serious
     - With the lines settled inside the 16 fast cycles nothing settles through a filter after a step, so the window ends 60 ns after bias_fast falls. CI runs one step a condition at -40 and 125 °C on every corner and both directions of 15 to 16 at ss, -40 °C and ff, 125 °C, and make bandstep-segments runs every segment boundary and a step inside a segment at a condition.
     - band-step bench time in doc/bench_times.md
     - yes
   * - RU-7
     - With a plain mirror the top code loses 1.5 to 3.8 % of its current, and at ss, 1.71 V, -40 °C the units sit 5 mV above saturation.
     - minor
     - The PMOS mirror diode and copy are w = 240, l = 4, which leaves the units 0.19 V above saturation at code 31 at ss, 1.71 V, -40 °C, without a cascode.
     - vco bench at ss, -40 °C (top of the span)
     - yes
   * - RU-8
     - Minimum-length segment pull-ups leak 22 nA at ff, 1.89 V, 125 °C into ring_vload through its filter resistor, so the ring runs 1.0 to 2.5 % slow against the replica.
     - minor
     - The pull-ups are l = 4, and the hold switches are two in series with their middle parked on vload while open, because a line at vdd leaked into the filter node.
     - vco bench at ff, 125 °C; band-step bench at ff, 125 °C
     - yes
   * - RU-9
     - A jump of several codes at PRESET or by an override settles through the filters once FAST ends.
     - minor
     - bias_fast is held through PRESET, the counter reloads on every change of the legs, and the legs and bias_fast change on the same reference edge.
     - logic bench: legs and bias_fast checked at every falling reference edge of every case
     - yes
   * - RU-10
     - Every unit always runs, so the DAC draws 75 to 88 µA more than the binary one (0.14 to 0.16 mW at tt), and the plan did not count it.
     - minor
     - Counted in the power row.
     - loop bench row power at tt
     - yes

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R7-1
     - The pd current row held only once settled, since the pd bench starts in pd, and the bandwidth rows named no definition.
     - minor
     - Row named settled with a note on entry. Bandwidths say closed-loop -3 dB.
     - pd bench, settled only
     - partly
