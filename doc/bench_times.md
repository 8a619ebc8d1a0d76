# Bench times

CPU minutes of each bench run in the clean-clone CI run of commit dbcb064 (`.ci/run` with `signoff run signoff/punvo.toml` whole, 8 cores, schematic), as each bench prints them: its own process and every simulation it started, the kit's model load included. The logic bench runs its own tools and prints no CPU figure, so its 1.2 minutes (two thirds of them the Verilator build) come from a development run. A [[fault]] reruns its row at every corner, so its bench's time is spent again. No bench timed out.

| bench | tt | ss | ff | other runs | sum |
|---|---|---|---|---|---|
| vco (at -40 and 125 °C each) | 2.88 + 2.89 | 3.23 + 2.60 | 3.05 + 2.99 | | 17.6 |
| well (ff, 125 °C) | | | | 0.71 | 0.7 |
| pump | 1.14 | 1.06 | 1.50 | | 3.7 |
| pd | 0.33 | 0.24 | 0.25 | | 0.8 |
| startup | 0.55 | 0.49 | 1.46 | | 2.5 |
| mismatch (20 samples at tt) | 0.1 to 0.3 a sample | | | | 4.5 |
| bandstep (tt at -40 and 125 °C, ss and ff at their own) | 2.17 + 2.04 | 1.83 | 2.21 | | 8.3 |
| loop | 21.08 | 21.30 | 26.30 | 6.30 (ff, 125 °C) | 75.0 |
| model | 10.53 | 10.34 | 9.87 | | 30.7 |
| noise (ss) | | 11.06 | | | 11.1 |
| logic (no corner, development run) | | | | 1.2 | 1.2 |
| benches | | | | | 156.1 |
| fault pump_reference_double (model bench, three corners) | | | | about 31 | 31 |
| fault d2s_tail_always_on (pd bench, three corners) | | | | about 0.8 | 0.8 |
| fault logic_band_wrap (logic bench) | | | | about 1.2 | 1.2 |
| whole run | | | | | about 189 |

The whole run is above the 150 CPU-minutes we aim at and below 200. The loop bench is the largest cost: its settling run takes 11 to 14 minutes a corner, because the PFD and pump edges hold the time step near 140 points a reference cycle and the static phase error is still creeping at 3 µs, and its ten cycles of the whole IP on transistors take about 8. The model comparison in it costs under a minute. The model bench grew by about 3 minutes a corner, because it now measures the pump at three temperatures, and its fault reruns it at all three corners. On a 2-core machine the benches and faults take about 95 minutes, inside CI's 120. The CPU figures move with the machine's load by 10 to 20%.

After that run the ring's load segments changed to steps of a quarter, still four load devices a side, and the band-step bench went from one boundary (15 to 16) to two at -40 °C (15 to 16 and 23 to 24) and one at 125 °C. In development runs on the final cells, on a machine loaded with about eight runs, the vco bench took 3.1 to 3.9 CPU-minutes a condition, the band-step bench about 2.5 minutes a boundary and condition (7.4 to 8.9 minutes for three boundaries), and the model bench 12.4 minutes at tt. A version with six segments and seven load devices a side took 38.6 CPU-minutes in the vco bench of a CI run that was stopped, against 17.6, and was dropped for it. The table above is not yet remade on the final cells.
