# Bench times

CPU minutes of each bench run in the clean-clone CI run of commit 98c3038 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic), as each bench prints them: its own process and every simulation it started, the kit's model load included. The logic bench runs its own tools and prints no CPU figure, so its 1.2 minutes (two thirds of them the Verilator build) come from a development run. A [[fault]] reruns its row at every corner, so its bench's time is spent again. No bench timed out.

| bench | tt | ss | ff | other runs | sum |
|---|---|---|---|---|---|
| vco (at -40 and 125 °C each) | 2.85 + 2.86 | 3.27 + 2.76 | 2.99 + 2.74 | | 17.5 |
| well (ff, 125 °C) | | | | 0.69 | 0.7 |
| pump | 1.49 | 1.18 | 1.47 | | 4.1 |
| pd | 0.20 | 0.21 | 0.38 | | 0.8 |
| mismatch (20 samples at tt) | 0.13 to 0.28 a sample | | | | 3.9 |
| bandstep (tt at -40 and 125 °C, ss and ff at their own) | 2.17 + 2.03 | 1.95 | 2.23 | | 8.4 |
| loop | 19.93 | 19.92 | 23.08 | 6.18 (ff, 125 °C) | 69.1 |
| model | 7.56 | 7.46 | 7.12 | | 22.1 |
| noise (ss) | | 7.73 | | | 7.7 |
| logic (no corner, development run) | | | | 1.2 | 1.2 |
| benches | | | | | 135.5 |
| fault pump_reference_double (model bench, three corners) | | | | about 22 | 22 |
| fault d2s_tail_always_on (pd bench, three corners) | | | | about 0.8 | 0.8 |
| fault logic_band_wrap (logic bench) | | | | about 1.2 | 1.2 |
| whole run | | | | | about 160 |

The loop bench is the largest cost: its settling run takes about 10 minutes a corner, because the reference and feedback edges hold the time step near 160 points a reference cycle, and its ten cycles of the whole IP on transistors take about 9. The whole CI run, unit tests included, took 2559 s of wall time on this 8-core machine. On a 2-core machine the benches alone take about 80 minutes, inside CI's 120. An earlier whole run of commit 389e190 gave the same figures in 2457 s with 127 CPU-minutes of benches, which shows how much the CPU figures move with the machine's load.
