# Punvo

Punvo is an integer-N charge-pump PLL for a system on chip, designed on SKY130 for 1.8 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference by 12, 14 or 16 to give 600, 700 or 800 MHz. Its three-stage differential ring is tuned through the n-wells of its PMOS loads (bulk-driven), a 5-bit tail DAC selects one of 32 bands, and two window comparators on the control voltage let the logic step the band while the die heats and cools.

This is a schematic design. Every analog block is a hand-written ngspice subcircuit of kit devices in cells/, joined by netlist/punvo_top.sp. The logic is synthesisable SystemVerilog in rtl/, and the real-number model that wraps it is in model/. The drawn VCO, the logic's OpenROAD flow and the integration package are not built yet (signoff/pending lists them).

```
 ref_clk ─┬─► pfd ─up/dn─► pump ─► vctrl ─┬─► vco (ring) ─► d2s ─┬─► outbuf ─► clk_out
          │    ▲  gated by comp_lo/comp_hi │ filter  ▲ wells = vctrl │
          │    └── fb_clk ◄─ counter /6,7,8 ◄─ div2 ◄───────────────┘
          │                                └─► window (ladder, two comparators) ─► comp_hi, comp_lo
          └─► logic: sequencer, band machine, pump table, lock detector, watchdog, registers
              bias: beta multiplier ─► nbias filter ─► tail DAC (leg[31:1]) ─► ring and load replica (vload)
                    V-to-I (pump reference)
```

## Blocks

| block | file | content |
|---|---|---|
| bias | cells/punvo_bias.sp | NMOS beta multiplier with start-up, its degeneration n-diffusion in series with isolated p-well so that its current is nearly flat over temperature |
| nbias filter | cells/punvo_nbias_filter.sp | 10 MΩ low-pass of nbias for the DAC, with a start-up helper, a booster of ten reference copies and a bypass, timed by ramps charged from the reference |
| tail DAC | cells/punvo_tail_dac.sp | unary DAC of 145 identical units, one leg a code driven by the logic's thermometer code, into a PMOS mirror and the tail diode; low-pass filters near 5 kHz on the ring's tail bias and vload, bypassed on bias_fast; three load segment lines; shared by the ring and the replica |
| V-to-I | cells/punvo_vtoi.sp | pump reference: a fraction of VDD across res_high_po matched to the filter resistor, plus a share from a weak-inversion beta multiplier that rises with absolute temperature |
| load replica | cells/punvo_replica.sp | half-stage replica on the coded tail; sets vload for a fixed load swing |
| window | cells/punvo_window.sp | res_high_po ladder (V_H, V_mid, V_L as ratios of VDD) and two comparators with 10 mV hysteresis |
| pfd | cells/punvo_pfd.sp | two kit flops with a delayed NAND reset; UP gated by comp_lo, DN by comp_hi; both inputs gated in pd |
| pump | cells/punvo_pump.sp | current-steering pump, 3-bit code with legs switched at their drains, replica amplifier on the dump node, preset to V_mid |
| filter | cells/punvo_filter.sp | 7.5 kΩ res_high_po, 100 pF and 3.3 pF cap_mim_m3_1, returned to VDD |
| vco | cells/punvo_vco.sp | three differential stages with bulk-driven PMOS loads in a well at vctrl, NMOS latch |
| d2s | cells/punvo_d2s.sp | differential to full-swing converter with pd |
| div2 | cells/punvo_div2.sp | TSPC divide-by-2 |
| counter | cells/punvo_counter.sp | /6, /7, /8 counter of transmission-gate flops |
| outbuf | cells/punvo_outbuf.sp | inverter chain into a kit clkbuf_16 and 50 fF |
| logic | 0 lint warnings, 756 cells in Yosys, 0 unknown outputs after reset, 20 cases and 0 failures around the model | sequencer, band machine with freeze and override, thermometer legs for the tail DAC, pump table, lock detector, watchdog, registers; doc/logic.md |
| model | model/punvo.sv | real-number pump, filter with the wells' current, VCO, dividers, PFD, comparators and bias around the real logic |

## Results

Every figure below is from the schematic or from the model, as the source column says, and comes from the clean-clone CI run of commit 0ae9656 (`.ci/run`, `signoff run signoff/punvo.toml` whole, 8 cores) where the run column says CI, unless the row names a development run. No block is drawn yet.

| figure | value | limit | source | run |
|---|---|---|---|---|
| band span, -40 °C (tt / ss / ff) | 400 to 1270 / 383 to 1183 / 428 to 1366 MHz | 570 to 840 MHz | schematic | vco bench, CI |
| band span, 125 °C (tt / ss / ff) | 365 to 1072 / 334 to 976 / 412 to 1190 MHz | 570 to 840 MHz | schematic | vco bench, CI |
| least band overlap, -40 °C (tt / ss / ff) | 408 / 362 / 432% | 25% or more | schematic | vco bench, CI |
| least band overlap, 125 °C (tt / ss / ff) | 190 / 197 / 164% | 25% or more | schematic | vco bench, CI |
| bands oscillating at both window edges | 32 at every corner and temperature | 32 | schematic | vco bench, CI |
| VCO at the crossings (ss -40 °C, ff 125 °C at 1.71 and 1.89 V, passives at the opposite corner) | 32 bands; ss, 125 °C, passives low: least overlap 40.5%; ff, -40 °C, passives high: every step rises, least overlap 490% | 25% or more | schematic | make crossings, development (doc/crossings.md) |
| well current, ff, 1.89 V, 125 °C, 20 mV past V_L | 65.8 nA | 100 nA or less | schematic | well bench, CI |
| lock at 800 MHz (tt / ss / ff) | locked at each: every feedback cycle holds 16 ring cycles, comparators clear, filter charge and ring edge move with the right sign and size against the pump current measured in the same run | locked | schematic | loop bench, CI |
| static phase error (tt / ss / ff) | 38.1 / 103.0 / 28.6 ps (settling run); transistor run balance 1.6 / 28.2 / -4.8 ps | 200 ps or less | schematic | loop bench, CI |
| static phase error, ff, 1.89 V, 125 °C, lock point just inside V_L | 93.3 ps, and the run holds lock | 200 ps or less; locked | schematic | loop bench, CI |
| model against the settling run, same release state (tt / ss / ff) | 3.0 / 4.1 / 1.5% of the step | 20% or less | model and schematic | loop bench, CI |
| power at 800 MHz (tt / ss / ff) | 3.07 / 2.54 / 3.81 mW (whole IP, clk_out into a clkbuf_16 and 50 fF) | 9 mW or less at tt | schematic | loop bench transistor run, CI |
| closed-loop -3 dB bandwidth over every lock band (tt / ss / ff) | 1.27 to 2.28 / 1.65 to 2.66 / 1.14 to 1.96 MHz | 1 to 3 MHz | model | model bench, CI |
| least phase margin (tt / ss / ff) | 64.3 / 61.0 / 62.0° | 55° or more | model | model bench, CI |
| drift -40 to 125 °C and back at 20 °C/ms: slips, lock drops (every corner) | 0, 0 | 0, 0 | model | model bench, CI |
| drift: in-lock band steps, largest error from target (tt / ss / ff) | 4, 4.3% / 1, 2.3% / 3, 4.2%, with the band-step law that the model bench fits at its corner from its own transistor steps | 12% or less | model | model bench, CI |
| cold start, worst over N (tt / ss / ff) | 9.7 / 22.5 / 14.9 µs | 100 µs or less | model | model bench, CI |
| jitter, 10 kHz to 25 MHz, ss, 125 °C (estimate) | 38.6 ps: ring 38.1, loop resistor 3.6, vload filter resistor 3.3, vload 2.4, pump 1.3, bias 0.7, tailbias filter resistor 0.6, nbias filter and V-to-I 0.08 each, segment line resistors below 0.001 ps; band 26, closed-loop -3 dB bandwidth 2.09 MHz | 15 ps or less (12 ps stretch) | schematic sensitivities and .noise | noise bench, CI |
| reference spur (tt / ss / ff, estimate) | -65.6 / -58.1 / -65.0 dBc | -35 dBc or less (stretch) | schematic | pump bench, CI |
| pump replica amplifier, highest V_ctrl followed within 5 mV, above V_H + 0.1 V (tt / ss / ff) | 19.2 / 5.7 / 30 mV | 0 mV or more | schematic | pump bench, CI |
| comparator offsets, mean ± 3 sigma over 20 samples, tt | lower -5.1 to +7.5 mV, upper -5.3 to +4.1 mV | ±10 mV | schematic | mismatch bench, CI |
| pump up and down mismatch, worst of 20 samples, tt | 1.9% | 10% or less | schematic | mismatch bench, CI |
| pump current at the lock band's code (tt / ss / ff) | 14.1 / 13.3 / 11.1 µA (codes 1, 1, 0) | | schematic | loop bench, CI |
| least pump current during a code step, share of static (tt / ss / ff) | 0.80 / 0.86 / 0.77 | 0.5 or more | schematic | pump bench, CI |
| analog supply current in pd, settled (tt / ss / ff) | 0.016 / 0.28 / 0.007 µA; 7.84 µA at ff, 1.89 V, 125 °C | 10 µA or less | schematic | pd bench, CI |
| band steps with the legs and bias_fast driven as the logic does, one step a condition and both ways of 15 to 16 at ss -40 °C and ff 125 °C: largest excursion beyond the static frequencies, least frequency against the slower static (tt -40 / tt 125 / ss -40 / ss 125 / ff -40 / ff 125 °C) | 0.48 / 0.31 / 0.32 / 0.24 / 0.96 / 0.48% of 800 MHz; least 98.7 / 98.8 / 98.1 / 97.8 / 98.3 / 97.1%; no stop | 2% or less; 95% or more; no stop | schematic | bandstep bench, CI |
| every segment boundary and 11 to 12, both ways (ss 1.71 V -40 °C / ff 1.89 V 125 °C) | excursion at most 0.41 / 0.87% of 800 MHz; least 98.1 / 96.8%; no stop | 2% or less; 95% or more | schematic | make bandstep-segments, development (doc/architecture.md) |
| nbias and ring current at the end of BIAS, from final (tt / ss / ff) | 0.007 / 0.31 / 0.006%; 0.048% at ss, -40 °C and 0.21% at ff, 125 °C | 1% or less | schematic | startup bench, CI |
| logic | 0 lint warnings, 756 cells in Yosys, 0 unknown outputs after reset, 20 cases and 0 failures around the model | | RTL and model | logic bench, CI |

The loop figures come from the two runs that stand in for the whole transistor loop, because that takes about 26 minutes of CPU a microsecond (doc/loop_runtime.md). The settling run is driven by the RTL through d_cosim and closes the loop through the transistor bias, V-to-I, window, PFD, pump and filter around a behavioural oscillator and dividers fitted at the same corner, the wells' measured current included. The transistor run starts the whole IP at the settling run's control voltage with the true reference and runs ten reference cycles. Locked means the settling run locks and the transistor run holds the count, keeps both comparators clear, and moves the filter charge and the ring's edge with the right sign and size.

The tail DAC, the tail diode, the replica's tail and the ring's tails have no pd switch of their own and keep running on nbias_filtered until it has decayed through its 10 MΩ filter, so after pd rises from a running state the supply current stays far above the settled pd figures until that filter has discharged.

Open, and listed in signoff/pending: the jitter estimate (four attempts recorded, the ring's own devices set it), the ring and replica mismatch at a segment boundary (the step at V_mid falls in 3 of 20 samples at tt in CI, by up to -1.84 %), the logic's flow, the drawn VCO and the integration package. The bench time table is in doc/bench_times.md.

Plots: doc/tuning_tt.png (VCO bands at tt, 27 °C, a development run of the vco bench on the cells of the CI run above), doc/lock_tt.png (settling run at tt, loop bench of the CI run above) and doc/phase_noise_ss.png (noise budget at ss, 125 °C, a development run of the noise bench of commit 2be1275 on the same cells, 38.4 ps in all), made by `make plots` (punvo/plots.py) and `make noise-plot` (punvo/noise.py) from a bench's run folder.

## Running it

The design uses the SKY130 kit of open_pdks (sky130A under $PDK_ROOT, /opt/pdk by default): its sky130_fd_pr devices in every analog cell and its sky130_fd_sc_hd cells for the logic and the buffers around it. The benches need ngspice (version 45 here, with d_cosim for the settling run), Icarus Verilog 13, Verilator 5, Yosys 0.69 with read_slang, Python 3 with the packages of requirements.txt (numpy, scipy, matplotlib, pytest), and the sign-off command `signoff`, which is installed on the design machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

From a fresh machine:

```
make test      # unit tests of the measurements, the benches, the logic and the model (about 4 minutes)
make loop      # the closed loop at the typical corner, outside signoff (16 to 22 CPU-minutes, by the load on the machine)
```

`make loop` works in build/characterise/loop/tt/ and prints each figure as `name = value`, with notes on lines that start with #. The figures that decide are these:

| figure | meaning |
|---|---|
| band, pump_code | lock band at 800 MHz and its pump code |
| settling_locked, settling_time_us, settling_static_phase_error_ps | the settling run's lock, its settling time and its mean edge offset after 3.5 µs |
| model_error_pct | the model against the settling run, as a share of the step |
| transistor_count_right, transistor_comparators_clear, transistor_pump_right, transistor_ring_right | the four checks of the whole-IP transistor run |
| transistor_balance_offset_ps | the transistor run's edge offset where the filter charge per cycle crosses zero |
| power_mw | supply power of the whole IP in the transistor run |
| static_phase_error_ps, locked | the larger of the two offsets, and 1 when the settling run locked and all four checks hold |

Other benches run the same way at one corner (`make vco CORNER=ss TEMP=-40`), with ngspice's start-up settings as signoff sets them. `make lint`, `make synth` and `make synth-map` check and count the logic, `make crossings` runs each block's shortest bench at the corner crossings (doc/crossings.md), and `make loop-full` runs the whole transistor loop at one corner for 3 µs, which takes one to three CPU-hours (doc/loop_runtime.md). `signoff run signoff/punvo.toml` runs every bench at every corner, and `.ci/run` does that after the unit tests and prints signoff/pending. doc/bench_times.md gives each bench's CPU minutes.
