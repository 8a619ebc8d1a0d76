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
| window | the window bench's trip point run (punvo/benches/window.py) | four single, ordered trips, each within 10 mV of its ladder ratio of VDD |
| pump | the DC part of the pump bench: every code steered up and down into a swept V_ctrl | up and down agree within 10% at V_H, V_mid and V_L for every code |
| vco | the VCO bench's band table at V_H, V_mid and V_L | 32 bands oscillate, the span covers 570 to 840 MHz and adjacent bands overlap by 25% of a step |

The dividers are run separately at the top band's frequency at ff, 125 °C and 1.71 V (below).

## Results

All figures are from the schematic. The runs were made on 21 December 2026 between 00:46 and 01:00 UTC in one pass of `python3 -m punvo.crossings`, which is what `make crossings` runs. The ring netlists in the tree at the start of each crossing were cells/punvo_vco.sp of 00:43 UTC and cells/punvo_tail_dac.sp of 00:43 UTC, except ff_rc_high, which ran with cells/punvo_tail_dac.sp of 00:55 UTC.

| crossing | bias reference | window V_L, V_H (largest offset) | pump code 2 up, down at V_mid (worst mismatch, any code) | VCO span, least overlap, bands | result | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | 7.87 µA | 1.468, 1.582 V (0.48 mV) | 15.02, 15.07 µA (0.67%) | 448 to 1442 MHz, 199%, 32 | works | 208 |
| ff_hot_1v71 | 11.70 µA | 1.468, 1.582 V (0.85 mV) | 19.25, 19.30 µA (3.11%) | 454 to 1346 MHz, 87.8%, 32 | works | 136 |
| ff_hot_1v89 | 12.27 µA | 1.623, 1.749 V (0.87 mV) | 21.63, 21.70 µA (2.07%) | 446 to 1339 MHz, 136%, 32 | works | 138 |
| ss_rc_low | 12.81 µA | 1.468, 1.582 V (0.93 mV) | 19.14, 19.14 µA (4.42%) | 509 to 1475 MHz, 29.4%, 32 | works | 129 |
| ff_rc_high | 7.74 µA | 1.622, 1.749 V (0.45 mV) | 17.09, 17.17 µA (0.83%) | 358 to 1211 MHz, -100%, 32 | VCO fails | 199 |

The whole pass took 805 s of CPU (13.4 minutes), most of it in the VCO band tables.

## Failures

- ff_rc_high, VCO: at V_mid code 24 runs at 847.2 MHz, below code 23 at 849.9 MHz, so the band step 23 to 24 goes backwards there and the overlap figure reads -100% (the specification's band overlap asks for 25%). Every code oscillates and the span still covers 570 to 840 MHz. Its pending row is crossing_vco_ff_rc_high.

## Earlier runs

A trial pass at ss_cold on the netlists of 23:33 UTC (tail DAC) found 29 of 32 bands oscillating, and one at 00:37 UTC on the tail DAC of 00:10 UTC could not find the VCO deck's operating point ("Transient op failed, timestep too small"). Both designs were replaced before the pass above. In the first trial the pump bench's DC sweep at 2.5 mV steps was stopped unfinished after 10.7 CPU-minutes at ss and -40 °C. The pump bench now sweeps V_ctrl in ladder steps, and its pump run here takes 8 to 33 s.

## Dividers at the top band's frequency

The d2s, the divide-by-2 and the counter were run at ff, 125 °C and 1.71 V, driven by a 0.4 V differential sine like the ring's output (development runs, schematic, 44 to 70 s of CPU each). The counts were right in every run: 2.0 GHz at N = 16, 2.4 GHz at N = 12, 14 and 16, and 2.8 GHz at N = 16, with a divide-by-2 ratio of 2.000. The top band reaches 1339 MHz at ff, 125 °C, 1.89 V and 1346 MHz at 1.71 V, well inside that.

## Power-down at the hot fast crossing

The pd bench at ff, 125 °C and 1.89 V reads 14.6 µA in power-down, against the 10 µA row that holds at the three sign-off corners (0.95 to 1.32 µA). It is subthreshold leakage spread over many blocks: counter 4.0 µA, PFD 2.1, window 1.5, outbuf 1.5, tail DAC 1.4, d2s 1.0, replica 0.9, V-to-I 0.9, pump 0.7 and divide-by-2 0.5. It is listed in signoff/pending as crossing_pd_ff_hot.
