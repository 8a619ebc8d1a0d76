# Corner crossings

The sign-off corners pair slow transistors with a low supply and high temperature, fast transistors with a high supply and low temperature, and passives that follow the transistors. The specification's ranges also allow the combinations in between, so we ran each block's shortest bench once at the crossings below, outside CI, with `make crossings` (punvo/crossings.py).

| crossing | transistors | temperature | supply | res and cap |
|---|---|---|---|---|
| ss_cold | ss | -40 °C | 1.71 V | high |
| ff_hot_1v71 | ff | 125 °C | 1.71 V | low |
| ff_hot_1v89 | ff | 125 °C | 1.89 V | low |
| ss_rc_low | ss | 125 °C | 1.71 V | low |
| ff_rc_high | ff | -40 °C | 1.89 V | high |

Each crossing is a development corner from `spice.development()` with the same ngspice start-up settings as signoff. The window run comes first, and its measured trip points set V_L, V_mid and V_H for the pump and VCO runs of the same crossing.

## Blocks and pass rules

| block | bench | it works when |
|---|---|---|
| bias | benches/bias_op.sp: punvo_bias released from pd through 1 kΩ, read 3 µs later through one copy of the reference diode | the copy carries 5 µA or more (half the typical reference) |
| window | the window bench's trip point run (punvo/blocks.py) | four single, ordered trips, each within 10 mV of its ladder ratio of VDD |
| pump | the DC part of the pump bench: every code steered up and down into a swept V_ctrl | up and down agree within 10% at V_H, V_mid and V_L for every code |
| vco | the VCO bench's band table at V_H, V_mid and V_L | 32 bands oscillate, the span covers 570 to 840 MHz and adjacent bands overlap by 25% of a step |

The dividers are run separately at the top band's frequency at ff, 125 °C and 1.71 V (below).

## Results

All figures are from the schematic. The bias, window and pump columns come from the pass made on 21 December 2026 between 10:21 and 10:35 UTC, one `python3 -m punvo.crossings --crossing NAME` run for each crossing, whose cells of those blocks have not changed since. The VCO column comes from a second pass at 11:47 to 11:55 UTC, `python3 -m punvo.crossings --crossing NAME --block vco`, on the final loads (cells/punvo_vco.sp and cells/punvo_tail_dac.sp of 11:36 UTC). The pump column is code 2.

| crossing | bias reference | window V_L, V_H (largest offset) | pump code 2 up, down at V_mid (worst mismatch, any code) | VCO span, least overlap, bands | result | VCO CPU s |
|---|---|---|---|---|---|---|
| ss_cold | 7.87 µA | 1.468, 1.582 V (0.48 mV) | 14.13, 14.18 µA (0.66%) | 453 to 1335 MHz, 194%, 32 | works | 282 |
| ff_hot_1v71 | 11.70 µA | 1.468, 1.582 V (0.85 mV) | 22.68, 22.71 µA (4.58%) | 463 to 1282 MHz, 94.1%, 32 | works | 212 |
| ff_hot_1v89 | 12.27 µA | 1.623, 1.749 V (0.87 mV) | 24.21, 24.27 µA (2.79%) | 452 to 1295 MHz, 135%, 32 | works | 225 |
| ss_rc_low | 12.81 µA | 1.468, 1.582 V (0.93 mV) | 22.48, 22.45 µA (6.38%) | 519 to 1304 MHz, 40.5%, 32 | works | 176 |
| ff_rc_high | 7.74 µA | 1.622, 1.749 V (0.45 mV) | 15.45, 15.52 µA (0.87%) | 357 to 1223 MHz, 490%, 32 | works | 286 |

Every block works at every crossing. The least overlap at ss_rc_low is between codes 15 and 16, and every step at ff_rc_high rises by 2.5 % or more.

## Mended failures

The pass of 05:44 to 05:53 UTC, on the loads of three segments (a row of six 1.4 µm fingers, segments on from codes 8, 16 and 24), failed the VCO at two crossings:

- ff_rc_high: at V_mid code 24 ran below code 23, so the overlap figure read -100% (span 345 to 1186 MHz, 32 bands).
- ss_rc_low: the least overlap was 22.1%, between codes 7 and 8 (span 501 to 1379 MHz, 32 bands).

Both came from a segment that added half again the load width at a one-unit current step. Each segment now adds about a quarter of the width (doc/architecture.md, VCO tail DAC and load segments), and the two crossings read 490% and 40.5% above. Loads in six segments of 1.14 to 1.25 times, tried on the way, read 548% and 98.0% in a pass at 10:21 to 10:35 UTC, and were dropped for their simulation time.

## Earlier runs

A trial pass at ss_cold on the netlists of 23:33 UTC (tail DAC) found 29 of 32 bands oscillating, and one at 00:37 UTC on the tail DAC of 00:10 UTC could not find the VCO deck's operating point ("Transient op failed, timestep too small"). Both designs were replaced before the pass above. In the first trial the pump bench's DC sweep at 2.5 mV steps was stopped unfinished after 10.7 CPU-minutes at ss and -40 °C. The pump bench now sweeps V_ctrl in ladder steps, and its pump run here takes 8 to 33 s.

## Dividers at the top band's frequency

The d2s, the divide-by-2 and the counter were run at ff, 125 °C and 1.71 V, driven by a 0.4 V differential sine like the ring's output (development runs, schematic, 44 to 70 s of CPU each). The counts were right in every run: 2.0 GHz at N = 16, 2.4 GHz at N = 12, 14 and 16, and 2.8 GHz at N = 16, with a divide-by-2 ratio of 2.000. After the counter and output buffer moved to hvt PMOS they were run again from scratch decks that are not kept, driven by a 0.3 V differential sine through 1 kΩ: at ff, 125 °C, 1.71 V the counts were right at 1346 MHz for N = 12, 14 and 16 and at 2.0 GHz for N = 16, and at ss, -40 °C, 1.71 V at 1.5 GHz for N = 12 and 16. On the final loads the top band reaches 1295 MHz at ff, 125 °C, 1.89 V and 1282 MHz at 1.71 V, inside that.

## Power-down at the hot fast crossing

The pd bench at ff, 125 °C and 1.89 V read 14.6 µA in power-down before the counter, PFD and output buffer moved to hvt PMOS and the PFD's reference input was gated in pd. It read 8.94 µA on the cells of the 10:21 pass, and reads 8.67 µA on the final loads, against the 10 µA row (development runs). Loads in six segments read 9.95 µA there until the switches of their segment lines were lengthened to 0.5 µm, because in pd each line leaked from vdd through both of its switches into vload. What is left is subthreshold leakage spread over the analog blocks (window, tail DAC, d2s, replica, V-to-I and pump, each 0.7 to 1.5 µA in a run on the cells before the tails were lengthened) and the divide-by-2.
