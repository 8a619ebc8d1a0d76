# Punvo

Punvo is an integer-N charge-pump PLL for a system on chip, designed on SKY130 for 1.8 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference by 12, 14 or 16 to give 600, 700 or 800 MHz. Its three-stage differential ring is tuned through the n-wells of its PMOS loads (bulk-driven), a 5-bit tail DAC selects one of 32 bands, and two window comparators on the control voltage let the logic step the band while the die heats and cools.

This is a schematic design. Every analog block is a hand-written ngspice subcircuit of kit devices in cells/, joined by netlist/punvo_top.sp. The logic, the real-number model, the noise budget and the drawn VCO are not built yet (signoff/pending lists them).

```
 ref_clk ─┬─► pfd ─up/dn─► pump ─► vctrl ─┬─► vco (ring + tail DAC) ─► d2s ─┬─► outbuf ─► clk_out
          │    ▲  gated by comp_lo/comp_hi │ filter   ▲ wells = vctrl       │
          │    └── fb_clk ◄─ counter /6,7,8 ◄─ div2 ◄──────────────────────┘
          │                                └─► window (ladder, two comparators) ─► comp_hi, comp_lo
          └─► logic (not built): sequencer, band machine, pump table, lock detector, registers
              bias: beta multiplier (ring, comparators), V-to-I (pump), load replica (vload)
```

## Blocks

| block | file | content |
|---|---|---|
| bias | cells/punvo_bias.sp | NMOS beta multiplier on res_high_po with start-up; nbias for the ring, replica and comparators |
| V-to-I | cells/punvo_vtoi.sp | a fixed fraction of VDD across res_high_po matched to the filter resistor; pump reference |
| load replica | cells/punvo_replica.sp | half-stage replica with a coded tail; sets vload for a fixed load swing |
| window | cells/punvo_window.sp | res_high_po ladder (V_H, V_mid, V_L as ratios of VDD) and two comparators with 10 mV hysteresis |
| pfd | cells/punvo_pfd.sp | two kit flops with a delayed NAND reset; UP gated by comp_lo, DN by comp_hi |
| pump | cells/punvo_pump.sp | current-steering pump, 3-bit code, replica amplifier on the dump node, preset to V_mid |
| filter | cells/punvo_filter.sp | 7.5 kΩ res_high_po, 100 pF and 3.3 pF cap_mim_m3_1, returned to VDD |
| vco | cells/punvo_vco.sp | three differential stages with bulk-driven PMOS loads in a well at vctrl, NMOS latch, 5-bit tail DAC |
| d2s | cells/punvo_d2s.sp | differential to full-swing converter |
| div2 | cells/punvo_div2.sp | TSPC divide-by-2 |
| counter | cells/punvo_counter.sp | /6, /7, /8 counter of transmission-gate flops |
| outbuf | cells/punvo_outbuf.sp | inverter chain into a kit clkbuf_16 and 50 fF |

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. CI is `.ci/run`, which runs `signoff run signoff/punvo.toml`; "development" runs were made outside CI with `make BENCH CORNER=...`.

| figure | value | limit | run |
|---|---|---|---|
| band span, tt, -40 °C | 325 to 1292 MHz | 570 to 840 MHz | vco bench, CI |
| band span, tt, 125 °C | 457 to 847 MHz | 570 to 840 MHz | vco bench, CI |
| band span, tt, 27 °C | 390 to 1412 MHz | | vco bench, development |
| least band overlap, tt, -40 / 27 / 125 °C | 136% / 95.5% / -2.7% | 25% or more | vco bench, CI and development |
| bands oscillating at both window edges | 32 at every corner and temperature | 32 | vco bench, CI |
| Kv/f, tt, -40 / 27 / 125 °C | 0.93 to 1.74 / 0.61 to 1.21 / 0.31 to 0.67 per volt | | vco bench, CI and development |
| least stage swing, tt, -40 / 125 °C | 0.295 / 0.333 V | | vco bench, CI |
| well current, ff, 1.89 V, 125 °C, 20 mV past V_L | 100.4 nA | 100 nA or less | well bench, CI |
| lock at 800 MHz, tt | locked (settling run settles in 2.7 µs; transistor run counts 16 ring cycles a feedback cycle, and its filter charge falls 14.8 fC a cycle for each ns of feedback delay) | locked | loop bench, CI |
| lock at 800 MHz, ss, 1.71 V, 125 °C | locked (settles in 3.9 µs; 10.4 fC a cycle for each ns) | locked | loop bench, CI |
| lock at 800 MHz, ff, 1.89 V, -40 °C | locked (settles in 2.0 µs) | locked | loop bench, `signoff sim` at ff after the CI run |
| static phase error, tt / ss / ff | 67 / 96 / 51 ps (settling run); 57 / 90 ps at tt / ss where the transistor run's charge per cycle balances | 200 ps or less | loop bench, CI (ff: `signoff sim` after the CI run) |
| whole transistor loop, tt, 3 µs | locked from 711 ps of phase error, settled within 50 ps by 1.39 µs, 24 ps static phase error | locked | `make loop-full`, development (doc/loop_runtime.md) |
| power at 800 MHz, tt | 2.82 mW (whole IP, clk_out into a clkbuf_16 and 50 fF) | 9 mW or less | loop bench transistor run, CI |
| pump current, code 2, tt / ss / ff | 18.1 / 14.5 / 22.7 µA, up and down within 0.4% at tt | | pump bench, development |

The loop figures come from two runs, because the whole transistor loop takes about 26 minutes of CPU a microsecond (doc/loop_runtime.md). The settling run closes the loop through the transistor bias, V-to-I, window, PFD, pump and filter around a behavioural oscillator and dividers fitted to the VCO and well benches at the same corner. The transistor run starts the whole IP, every analog block as transistors, in lock for ten reference cycles with the reference moved 300 ps early and late, and checks that every feedback cycle holds 16 ring cycles and that the filter charge per cycle falls with the feedback delay at about the pump current. Locked means both. Band coverage at 125 °C, the well current and the rows of the parts not built yet are open and stand in signoff/pending.

Plots: doc/tuning_tt.png (VCO bands at tt, 27 °C) and doc/lock_tt.png (settling run at tt), both from the CI loop bench folder at tt and made by `punvo.plots`.

## Running it

The project needs ngspice, Python 3 with numpy and scipy, and the sign-off command `signoff`, which is installed on the design machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

From a fresh machine:

```
make loop      # the closed loop at the typical corner, outside signoff
make test      # unit tests of the measurements
```

Other benches run the same way at one corner (`make vco CORNER=ss TEMP=-40`). `signoff run signoff/punvo.toml` runs every bench at every corner, and `.ci/run` does that after the unit tests and prints signoff/pending. `make loop-full` runs the whole transistor loop at one corner for 3 µs, about 70 minutes of CPU at tt (doc/loop_runtime.md).
