# Bench times

CPU minutes of each bench in the clean-clone CI run of commit 26b3a24 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic), as each bench prints them. The benches' part of the run took 659 s of wall time and the faults 340 s, 1122 s for the whole CI run with its unit tests. The cells, benches and model are those of commit 0ae9656 below.

| bench | runs | sum | limit a run |
|---|---|---|---|
| vco (six conditions) | 1.87 to 2.76 | 13.9 | 40 |
| well (ff, 125 °C) | 0.46 | 0.5 | 60 |
| pump | 0.41 to 0.53 | 1.4 | 15 |
| pd (four conditions) | 0.08 to 0.13 | 0.4 | 10 |
| startup (five conditions) | 0.29 to 0.99 | 2.2 | 15 |
| mismatch (20 samples at tt) | 0.30 to 0.43 a sample | 6.8 | 40 |
| bandstep (six conditions, eight steps) | 0.79 to 1.96 | 7.7 | 30 |
| loop | tt 6.41, ss 6.92, ff 8.34, ff 125 °C 2.00 | 23.7 | 120 |
| model | tt 5.74, ss 5.16, ff 5.17 | 16.1 | 60 |
| noise (ss) | 5.28 | 5.3 | 60 |
| logic (no corner, prints no CPU figure) | not measured | | 10 |
| benches, logic left out | | 77.9 | |
| fault d2s_tail_always_on (pd bench, three corners) | 0.08 to 0.12 | 0.3 | |
| fault logic_band_wrap (logic bench) | not measured | | |
| fault pump_reference_double (model bench, tt) | 5.64 | 5.6 | |
| whole run, logic left out | | 83.8 | |

The loop bench took 6.41 CPU-minutes at tt, against 21.78 in the run of commit 0ae9656, and the whole run, logic left out, 83.8 against 285.6, so the machine of this run was about 3.4 times as fast per CPU-minute. By the yardstick of a machine where the loop bench takes about 7 CPU-minutes at tt, the whole run is about 92 CPU-minutes with the two logic runs at their earlier 1.2 each scaled down, against the 60 we aim at. Every bench's limit is at least three times its largest run here.

## Run of commit 0ae9656

CPU minutes of each bench in the clean-clone CI run of commit 0ae9656 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic), as each bench prints them. The benches' part of the run took 2655 s of wall time and the faults 1078 s, 3976 s for the whole CI run with its unit tests.

| bench | runs | sum | limit a run |
|---|---|---|---|
| vco (six conditions) | 6.95 to 10.49 | 52.2 | 40 |
| well (ff, 125 °C) | 1.52 | 1.5 | 60 |
| pump | 1.38 to 1.64 | 4.4 | 15 |
| pd (four conditions) | 0.24 to 0.43 | 1.2 | 10 |
| startup (five conditions) | 1.02 to 3.66 | 8.1 | 15 |
| mismatch (20 samples at tt) | 0.95 to 1.14 a sample | 20.7 | 40 |
| bandstep (six conditions, eight steps) | 2.96 to 6.83 | 26.8 | 30 |
| loop | tt 21.78, ss 23.05, ff 28.42, ff 125 °C 6.70 | 79.9 | 120 |
| model | tt 19.33, ss 17.22, ff 17.02 | 53.6 | 60 |
| noise (ss) | 18.60 | 18.6 | 60 |
| logic (no corner, prints no CPU figure) | about 1.2 | 1.2 | 10 |
| benches | | 268.2 | |
| fault d2s_tail_always_on (pd bench, three corners) | 0.25 to 0.41 | 0.9 | |
| fault logic_band_wrap (logic bench) | about 1.2 | 1.2 | |
| fault pump_reference_double (model bench, tt) | 17.73 | 17.7 | |
| whole run | | 288.0 | |

The machine ran slower per CPU-minute in this run than in the run of commit 5631411 below. The loop bench's settling run, whose deck and cells did not change, took 8.73, 8.74 and 10.03 CPU-minutes at tt, ss and ff against 6.31, 5.86 and 7.09, so about 1.4 times as long, and the unchanged pump bench took 1.37 times as long. Scaled by 1.4, the whole run is about 206 CPU-minutes of the earlier run's machine, against about 237 there.

What changed since that run:

- The transistor run of the loop bench solves its first 30 ns and its operating point once (about 7.5 against 9.1 CPU-minutes at tt, scaled).
- The band-step runs take a 40 ps largest step (about a third less, figures within 0.02 percentage points).
- The mismatch ring deck seeds each code from one operating point of its own circuit (a quarter less).
- The pump fault reruns the model bench at tt only, on a typical-corner copy of the bandwidth row.
- The model bench now fits its band-step law from a transistor run of its own, about 2 CPU-minutes a corner.
- The startup deck now carries the window, which gives vmid from its ladder, and ff, -40 °C took 3.66 against 1.79 CPU-minutes.
- Every deck's operating points are checked against the rails, from what ngspice prints and writes, with no second simulation.

The run is still above 150 CPU-minutes and, scaled, just above 200. The vco bench and every bench that carries the tail DAC spend about 45 % of a VCO code's transient in the nbias filter cell's 150 devices (development profile at tt), and the model bench measures the ring at three temperatures. Each bench's limit is at least three times its largest run here: the limits of the model, noise and startup benches were raised to 60, 60 and 15 minutes after this run for that reason.

## Run of commit 5631411

CPU minutes of each bench in the clean-clone CI run of commit 5631411 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic), on the unary tail DAC, as each bench prints them. The benches' part of the run took 1672 s of wall time.

| bench | runs | sum | limit a run |
|---|---|---|---|
| vco (six conditions) | 5.5 to 8.0 each | 40.8 | 40 |
| well (ff, 125 °C) | 1.47 | 1.5 | 60 |
| pump | 1.0 to 1.2 | 3.2 | 15 |
| pd (four conditions) | 0.15 to 0.29 | 0.8 | 10 |
| startup (five conditions) | 0.48 to 1.79 | 4.0 | 10 |
| mismatch (20 samples at tt) | 0.7 to 1.0 a sample | 17.2 | 40 |
| bandstep (six conditions, eight steps) | 3.3 to 6.5 | 27.2 | 30 |
| loop | tt 17.8, ss 17.3, ff 21.8, ff 125 °C 4.4 | 61.3 | 120 |
| model | 10.4 to 12.0 | 33.4 | 40 |
| noise (ss) | 12.6 | 12.6 | 45 |
| logic (no corner) | about 1.2 | 1.2 | 10 |
| benches | | about 203 | |

With the model fault's rerun of the model bench (about 33) the whole run is near 237 CPU-minutes, over the 150 we aim at and the 200 cap. The nbias filter cell with its start-up booster makes every bench that carries it some 70 to 80 % slower to simulate, and the vco bench now also carries the window. A 2-core machine would need close to 120 minutes for this run. Bringing it back under the cap is the next piece of work.

## Earlier run

CPU minutes of each bench run in the clean-clone CI run of commit 4440995 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic, no other work on the machine), as each bench prints them: its own process and every simulation it started, the kit's model load included. The logic bench runs its own tools and prints no CPU figure, so its 1.2 minutes (two thirds of them the Verilator build) come from a development run. A [[fault]] reruns its row at every corner, so its bench's time is spent again. No bench timed out. The whole CI run took 2615 s of wall time: 111 s of unit tests, 1747 s for the benches and 750 s for the faults, which signoff runs after the benches.

| bench | tt | ss | ff | other runs | sum | limit a run |
|---|---|---|---|---|---|---|
| vco (at -40 and 125 °C each) | 3.31 + 2.97 | 3.68 + 2.93 | 3.33 + 3.17 | | 19.4 | 25 |
| well (ff, 125 °C) | | | | 0.94 | 0.9 | 60 |
| pump | 1.28 | 1.14 | 1.50 | | 3.9 | 15 |
| pd | 0.25 | 0.27 | 0.34 | | 0.9 | 10 |
| startup | 0.51 | 0.45 | 1.65 | | 2.6 | 10 |
| mismatch (20 samples at tt) | 0.19 to 0.29 a sample | | | | 4.4 | 10 |
| bandstep (tt at -40 and 125 °C, ss and ff at their own) | 5.91 + 2.54 | 2.34 | 6.19 | | 17.0 | 40 |
| loop | 22.18 | 21.23 | 26.00 | 6.54 (ff, 125 °C) | 76.0 | 100 |
| model | 8.66 | 7.76 | 7.53 | | 24.0 | 40 |
| noise (ss) | | 9.96 | | | 10.0 | 45 |
| logic (no corner, development run) | | | | 1.2 | 1.2 | 10 |
| benches | | | | | 160.3 | |
| fault pump_reference_double (model bench, three corners) | 7.23 | 6.40 | 6.05 | | 19.7 | |
| fault d2s_tail_always_on (pd bench, three corners) | 0.15 | 0.18 | 0.20 | | 0.5 | |
| fault logic_band_wrap (logic bench) | | | | about 1.2 | 1.2 | |
| whole run | | | | | about 182 | |

CI ran once more on commit 1a6fe98, which changes only docs, plots and a pending reason, in the same set-up: 2398 s of wall time and every figure the same as above. Its benches and faults printed 168.4 CPU-minutes (loop 67.8, vco 24.4, model 23.0 and its fault 17.8, bandstep 13.0, noise 9.6, the rest 12.8), about 171 with the logic bench. The longest run of each bench there was at most 22.5 minutes for the loop and 8.6 for the model.

Every limit is at least three times the run's CPU minutes, because a bench on a shared machine can take twice its CPU minutes of wall time. The limit of the loop bench covers its ff run, the longest.

The whole run is above the 150 CPU-minutes we aim at and below 200. The loop bench is the largest cost. Its settling run takes 8.5 to 10.5 minutes a corner, because the PFD and pump edges hold the time step near 150 points a reference cycle for 3.5 µs. Its ten cycles of the whole IP on transistors take 9 to 11.5 minutes with the run that finds the first feedback edge, and its window and band runs 1 to 3.3. The model bench is counted twice, once for its fault. In a development run at tt beside one other bench, before the mend below, the ring at three temperatures took 3.3 of its 8.7 minutes and the Verilator build 1.1.

The model bench took 10 to 15 minutes a corner in earlier CI runs. Its drift case alone took about 3 minutes, because disabled timers piled up in the stopped ring of its phase-step instance (doc/failures.md, Model). With that mended the drift case takes about 25 s and the bench 6 to 9 minutes a corner, fault reruns included. The model bench and its fault went from 73.5 CPU-minutes in the CI run of commit 6bbb849 to 43.7 here, and the whole run from about 239 to about 182. The loop, vco, band-step and noise benches read 11 to 23% lower than in that run with no change to them, so part of the drop in the whole run is the machine's load rather than the mend.

CPU figures move with the machine's load. With all eight cores busy they read 20 to 40% above a quieter machine (the loop bench at tt took 16.1 minutes beside one other bench in a development run, and 22.2 in this CI run). On a 2-core machine the benches and faults take about 90 minutes at this run's figures, inside CI's 120.

Tried and dropped: KLU as the linear solver. It made the whole-IP deck 30 to 40% faster at tt, but the run started from another operating point (the first compared edge offset 2.6 ns against 0.27 ns, the ring about 1% fast), and the settling deck stopped at 5 ps on a time step too small at a bias diode (development runs).
