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
     - pump bench prints the coded currents at every corner; the bandwidth and phase margin rows need the linear model and the pump table
     - partly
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
     - well bench at ff, 1.89 V, 125 °C, 20 mV past the measured lower trip; the pfd gating run; the logic's calibration-failure case is not built
     - partly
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
     - logic bench with the reference held low and high for 20 µs
     - no
   * - DR-7
     - The lock flag checks frequency only, so a loop slipping one cycle in 100 stays locked.
     - serious
     - Count difference accumulated across windows; lock falls at 2, on any restart, on cal_fail and while the PFD is off.
     - model runs with the VCO held 1% off and with an N change
     - no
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
     - behavioural loop excursion runs (recorded below); the model and logic cases are not built
     - partly
   * - R2-1
     - With freeze set, a pd pulse or an N change reloads the table band and freeze then stops the band machine, so a ring tens of percent off never relocks.
     - serious
     - PRESET always loads the band and calibration runs until lock after every restart. Freeze applies only from then on (doc/logic.md).
     - logic bench cases, not built
     - no
   * - R2-2
     - The static phase error row never sees the worst well current. At ff, 1.89 V and 125 °C a well drawing about 65 nA adds about 93 ps at 14 µA.
     - serious
     - Judge static phase error also at ff, 1.89 V, 125 °C with the lock point inside V_L and the coded Icp; the behavioural oscillator draws the measured well current.
     - see the results below
     - partly
   * - R2-3
     - With pd raised and ref_clk gated at the same time, nothing can clear lock, so it reads 1 through the whole sleep.
     - serious
     - Lock clears asynchronously while pd is high and stays clear until the sequencer restarts and the detector counts again, without setting loss_of_lock (doc/logic.md).
     - logic bench case, not built
     - no
   * - R2-4
     - The Gray feedback count is captured on the ref_clk edge that the locked fb edge sits on, so readings are old or new at random and lock can take far longer than 100 µs.
     - serious
     - Capture on the falling ref_clk edge and accumulate signed differences; add jitter to the model's lock test (doc/logic.md).
     - logic bench and model case with jitter, not built
     - no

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
     - vco bench rows band_overlap, band_span_low and band_span_high at ff, 125 °C (failing, listed in signoff/pending)
     - yes
   * - R3-2
     - The segment boundaries step backwards: tail units go 24 to 23.8 at code 7 to 8 and 48 to 47.6 at 23 to 24. Locked at code 7 with V_ctrl at V_L, a step to code 8 lowers the frequency and the loop slips about one cycle.
     - serious
     - A base of 19 units instead of 17 makes every step positive (2.3 to 5.3%) and the span 3.83:1.
     - vco bench (frequency at V_mid must rise with code); model ramp across codes 7 to 8 and 23 to 24, not built
     - partly
   * - R3-3
     - The bias current (0.73 to 1.53 of typical) and the swing set as a ratio of VDD combine to a corner spread of 2.32:1, against the plan's 2.08:1, so code 0 at ff, 125 °C and 1.71 V sits above 570 MHz unless code 0 is at 354 MHz or less at tt.
     - serious
     - Place code 0 at 354 MHz or less and code 31 at 1.21 GHz or more at tt, or take the replica's swing from the bias current across res_high_po so that the frequency follows 1/RC.
     - vco bench band_span rows at ss and ff, both temperature ends; the 1.71 V and 1.89 V crossings are not run in CI
     - partly
   * - R3-4
     - The well rule does not say whether 0.2835 V is the 100 nA point at V_L or 20 mV past it, and the loads' drains are forward biased while the outputs are high. Unused segments keep both diffusions in the well, so the effective edge is 57 µm or more.
     - serious
     - Count every segment and the drain edges at their measured duty, and judge the row at the deepest forward bias.
     - well bench at codes 0 and 31 with the ring running; codes 8, 16 and 24 and the extracted VCO are not run yet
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
     - model bench rows bandwidth_low and phase_margin, not built
     - no
   * - R3-7
     - Meeting coverage at ss and -40 °C puts code 31 at 1.95 to 2.25 GHz at ff, 125 °C, 1.71 V, above the divider's 1.8 GHz target. An override or failed calibration can reach it.
     - minor
     - Bench the dividers to 2.3 GHz at ff, 125 °C, 1.71 V. The divide-by-2 was run to 4.5 GHz at ff and -40 °C and to 3.5 GHz at ss.
     - divider runs at the crossing, not run yet
     - no
   * - R3-8
     - The lock accumulator has no start point. A cold start ten codes off accumulates hundreds of counts before the band is right, so lock either falls at once or never sets.
     - serious
     - Clear the accumulator while lock is low and a window shows a difference; accumulate only from the run of clean windows that sets lock (doc/logic.md).
     - logic bench cold start from a band ten codes off, not built
     - no
   * - R3-9
     - Nothing holds the logic while pd is high. With ref_clk running and the ladder off, comp_lo reads 1, so the band machine steps to code 31 and sets cal_fail, which no rule clears.
     - serious
     - Hold the sequencer in BIAS while pd is high, idle the band machine, and clear cal_fail at every restart (doc/logic.md).
     - logic bench with pd held for 100 µs, not built
     - no
   * - R3-10
     - A 5 ns pd pulse between ref_clk edges is missed three times in four, and lock then stays clear with no restart.
     - minor
     - pd sets a restart request asynchronously, released on ref_clk (doc/logic.md).
     - logic bench with short pd pulses, not built
     - no
   * - R3-11
     - With override set, PRESET's table band and the override band disagree after a pd pulse or an N change.
     - minor
     - Override wins in PRESET and before the first lock (doc/logic.md).
     - logic bench with override, not built
     - no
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
