# Bench times

CPU minutes of each bench run in the clean-clone CI run of `signoff run signoff/punvo.toml` (8 cores, schematic), as each bench prints them (its own process and every simulation it started, the kit's model load included). The logic bench runs its own tools and prints no CPU figure. Its 1.2 minutes, two thirds of them the Verilator build, come from a development run. A [[fault]] reruns its row at every corner, so its bench's time is spent again.

| bench | tt | ss | ff | other runs | sum |
|---|---|---|---|---|---|
| vco (at -40 and 125 °C each) | 2.70 + 2.51 | 3.10 + 2.49 | 2.71 + 2.47 | | 16.0 |
| well (ff, 125 °C) | | | | 0.68 | 0.7 |
| pump | 1.01 | 0.83 | 1.28 | | 3.1 |
| pd | 0.18 | 0.19 | 0.34 | | 0.7 |
| mismatch (20 samples at tt) | 0.14 to 0.25 a sample | | | | 3.6 |
| bandstep (tt at -40 and 125 °C, ss and ff at their own) | 2.16 + 1.91 | 1.99 | 2.29 | | 8.4 |
| loop | 18.89 | 19.42 | 23.27 | 5.99 (ff, 125 °C) | 67.6 |
| model | 6.48 | 6.46 | 6.29 | | 19.2 |
| noise (ss) | | 6.50 | | | 6.5 |
| logic (no corner) | | | | 1.2 | 1.2 |
| benches | | | | | 126.9 |
| fault pump_reference_double (model bench, three corners) | | | | about 19 | 19 |
| fault d2s_tail_always_on (pd bench, three corners) | | | | about 0.7 | 0.7 |
| fault logic_band_wrap (logic bench) | | | | about 1.2 | 1.2 |
| whole run | | | | | about 148 |

The loop bench is the largest cost: its settling run takes about 10 minutes a corner, because the reference and feedback edges hold the time step near 160 points a reference cycle, and its ten cycles of the whole IP on transistors take about 9. The whole CI run, unit tests included, took 2457 s of wall time on this 8-core machine. On a 2-core machine the benches alone take about 75 minutes, inside CI's 120.
