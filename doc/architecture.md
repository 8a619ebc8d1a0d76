# Punvo architecture as built

This note records where the first transistor cut departs from the reviewed plan. Everything not named here follows the plan: the control-voltage window and its polarity, the block list, the loop filter and the budgets.

## Bias group

The bias group is five files, so that each can be sized and tested alone. The tail DAC is one instance at the top level that feeds both the ring and the replica, so the two always carry the same coded current and see the same load segment gates.

| file | content |
|---|---|
| cells/punvo_bias.sp | NMOS beta multiplier with start-up and pd; its degeneration is 7.2 kOhm of n-diffusion in series with 3 kOhm of isolated p-well, whose temperature coefficients cancel the mobility's |
| cells/punvo_nbias_filter.sp | nbias low-pass filter (10 MOhm) with its start-up helper, booster and bypass |
| cells/punvo_tail_dac.sp | unary tail DAC on the filtered nbias, driven by the logic's thermometer legs, the PMOS mirror and tail diode (tailbias), the ring's tail and vload filters, and the three load segment lines (load_1 to load_3) |
| cells/punvo_vtoi.sp | pump reference (10.0 µA at tt, 27 °C) as the sum of a supply share, 5/12 of VDD across ten filter resistor units, and a share that rises with absolute temperature from a weak-inversion NMOS beta multiplier on six filter units |
| cells/punvo_replica.sp | half-stage copy of the ring stage on tailbias and the load segment gates; an OTA sets vload so the replica swing equals 5/18 of VDD (0.5 V at 1.8 V); replica load well at vmid |

The reference holds within a few percent over temperature at each corner, so the ring frequency at a fixed code is nearly flat and the 32 codes only have to cover the process and supply spread. The current below is the reference diode's copy in an operating point (development runs, schematic).

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.8 V | 9.36 µA | 9.91 µA | 9.78 µA |
| ss, 1.71 V | 7.86 µA | 8.27 µA | 8.05 µA |
| ff, 1.89 V | 11.35 µA | 12.15 µA | 12.27 µA |

### nbias filter

The DAC gates sit behind 10 MOhm of res_xhigh_po and 5 pF of MIM, which with the DAC gates (about 9 pF of them since the fine DAC units grew to w = 4, l = 16) put the pole near 1.1 kHz. We chose a lower corner than 15 kHz because the resistor's own noise shows up as a plateau up to the loop zero that scales as 1/(R·C²). The noise bench at ss, 125 °C reads the bias line at 13.9 ps, of which the filter resistor gives 0.6 ps; the rest comes from the DAC devices after the filter and the tails (development run of this cut, schematic). At 125 °C a nanoampere into the filtered node moves it 10 mV, so every switch on it has nbias on its far side once it is open.

While bias_fast is high after pd falls, the filter is charged in three steps:

- A helper copies nbias at ten times the reference current into a diode of the same size on the filtered node. Copy and diode have equal cascodes on nbias and equal source switches.
- Two ramps, each charged by an eighth of the reference current, trip when they pass nbias, so their timing follows the helper's own charging time and not a logic threshold. The first trip stops the helper, parks its output on nbias some 30 ns later so that its turn-off charge lands on nbias alone, and starts a booster. The second, at 1.25 times the first, closes an lvt bypass for the rest of BIAS.
- The booster is ten copies of the beta multiplier's core, each with the leakage of the reference's pd switches and start-up kick, and it shares nbias until some tens of nanoseconds after bias_fast falls at the end of the first BIAS. The reference then pulls the filter capacitor eleven times as hard and still settles at its own voltage. Only the copies' gates and output are switched, because a switch in a supply or drain moved the operating point by up to 4 mV.

A latch that pd clears and the first fall of bias_fast sets keeps the helper and the booster to the first BIAS, so the later bias_fast pulses (PRESET, and 16 cycles after each band change) close only the bypass. The latch is held on a 2 pF capacitor, so that any operating point with pd low has the booster off. The helper and the booster are held off in pd.

We needed the booster because the unary DAC hangs about 2.3 times the gate capacitance of the binary one on the filtered node. A helper alone ended -1.5 to +3.8 mV from nbias over the corners, and once the bypass closed the reference took about 0.9 µs to remove that through some 32 pF. The earlier switch-over, an RC ramp into an inverter whose trip followed vdd - |Vth,p|, tripped 0.3 µs early at ss, 1.71 V, -40 °C and left the ring current 11 % low.

The startup bench releases pd with bias_fast high and reads nbias and the ring's supply current over the last 20 ns of BIAS (1.28 µs after pd falls), against a second run with pd low throughout. In both runs the VCO bench's start-up kick holds the ring until 60 ns before the window, so that the ring runs in both and a ring or reference that never starts fails the bench. The ring filters of the tail DAC are bypassed all through BIAS, so their capacitors settle in this window too. Band 16, schematic, development runs on the final cells:

| corner | temp | larger error | CPU |
|---|---|---|---|
| tt, 1.8 V | 27 °C | 0.025 % | 1.0 min |
| ss, 1.71 V | -40 °C | 0.005 % | 1.2 min |
| ss, 1.71 V | 125 °C | 0.27 % | 0.9 min |
| ff, 1.89 V | -40 °C | 0.020 % | 3.3 min |
| ff, 1.89 V | 125 °C | 0.20 % | 0.8 min |

The cell makes the vco bench some 70 to 80 % slower to simulate than the earlier one (codes 6 to 9 at tt, development runs side by side), most of it from the cell's devices other than the copies. Four copies held the row (0.36 % or less) and saved about 7 % of that time, but with them the loop bench's band deck at ff fell back to a transient operating point in two of three bands, so the booster keeps ten. The largest residue is at ss, 125 °C, where nbias ends 0.46 mV above its final value. The 20 ns average of the ring current moves by about 0.2 % between runs with nearly the same end values, which is the bench's floor. After BIAS, the bypass's own charge leaves the filtered node about 0.3 mV off as it opens, and that recovers through the 10 MOhm. The booster adds about 1 µA of leakage in pd at ff, 1.89 V, 125 °C (7.83 µA in all, development run).

## VCO tail DAC and load segments

The tail DAC is one array of 145 identical units (nfet_01v8 w = 2 l = 16, one finger each, about 0.9 µA at tt) on nbias_filtered. The base of 48 units carries code 0, at the current of the earlier binary DAC, and leg j carries the units that code j adds: 2 for legs 1 to 11, 3 for 12 to 20, 4 for 21 to 27 and 5 for 28 to 31. Each code is therefore 1.029 to 1.043 times the one below, and the range is 3.02. The logic drives the legs with a registered thermometer code (doc/logic.md), so a one-code step changes exactly one leg. A selected leg sinks the PMOS mirror diode (pfet_01v8 w = 240 l = 4), and an idle one runs into vdd through its dump pfet. Every leg keeps its current and its gate charge, so a step moves one leg's current at one node in one direction, and the supply current of the array does not change with the code. The mirror copies 1:1 into the tail diode (four units of w = 5.25, l = 6). At code 31, ss, 1.71 V, -40 °C the units keep 0.19 V above saturation (operating point). All 145 units always run, which adds about 0.15 mW at tt against the binary DAC.

The earlier DAC was binary: fine units into the mirror, times 16/9 in the PMOS mirror for band4 and times 4/3 at the tail diode for band3. At a carry those three changes acted at three nodes through switches whose thresholds move some 0.4 V over temperature, so the order flipped between cold and hot and the ring dipped to 76 to 81 % of the slower static frequency (design review R6-1).

Each load is one row of six pfet_01v8 fingers at L = 0.15 µm with shared strips: the base (two 1.4 µm fingers, gate vload) and three segments, on from codes 8, 16 and 24, of one 0.7 µm finger, one 0.9 µm finger and two 0.55 µm fingers. The width over the quarters is 2.8, 3.5, 4.4 and 5.5 µm, so each segment adds about a quarter, while the current grows 1.33, 1.78 and 2.37 times. The loads' current density therefore rises by up to 1.5 times from the bottom quarter to the top one, and Kv/f of the top bands is lower at hot than it would be with the width following the current.

The earlier loads added half again of the width at codes 8 and 24 (2.8, 4.2, 5.6 and 8.4 µm), at a current step of one fine unit. What such a width step does to the ring depends on the corner. With the passives high at ff, -40 °C, 1.89 V it adds load capacitance at low current density, and code 24 ran below code 23 at V_mid. With the passives low at ss, 125 °C, 1.71 V the ring is slew-limited and the step added some 7 %, leaving 22 % of overlap between codes 7 and 8 (make crossings, schematic). Steps of a quarter keep every step rising and the overlap inside the limit at both ends (make crossings' VCO block, development runs of this cut):

| condition | rise of the frequency at V_mid across the three segment boundaries | least overlap of adjacent codes |
|---|---|---|
| ff, 1.89 V, -40 °C, passives high | 2.8 to 3.4 % | 490 % |
| ss, 1.71 V, 125 °C, passives low | 6.8 to 7.1 % | 40.5 % (15 to 16) |

We also tried six segments, one every four codes, with the quarters' widths of the earlier loads (2.8 to 8.4 µm in steps of 1.14 to 1.25). They met both crossings with more room (98 % least overlap at ss, 125 °C, passives low), but the ring's seven load devices a side took about 1.5 times the simulation time of four, which put the benches of a whole sign-off run far past their CPU budget.

The output sits on both end strips and vdd only on inner strips, so each row has three vdd strips, and its forward-biased edge that is not a gate edge is 1.9 µm at vdd and 5.3 µm at the output (from the netlist's strip perimeters). The well bench reads 65.8 nA from V_ctrl into the wells at ff, 1.89 V, 125 °C, 20 mV past the measured lower trip, with vmid from the window's ladder, against 60.9 nA for the earlier loads (schematic; CI run of commit dbcb064 for the earlier loads, development run of commit 1439df8 for these).

The tails are one nfet_01v8 w = 28 l = 6 (four fingers) per stage on tailbias, 1.33 times the tail diode at code 0. The long tails and the larger DAC units cut the bias line of the jitter estimate from 30.8 to 13.9 ps at ss, 125 °C, with the higher pump current at hot also in that figure.

The replica sits on tailbias and vload, and the ring on two copies filtered near 5 kHz:

| node | filter | bypass while bias_fast is high |
|---|---|---|
| ring_tailbias | 2 MΩ res_xhigh_po, 17 pF of nfet gate to vss | lvt transmission gate |
| ring_vload | 8 MΩ res_xhigh_po in one body, 5 pF of pfet_01v8_lvt gate to vdd | transmission gate, w = 4 |

We put the poles far below the loop zero because each filter resistor's noise integrates to kT/C on its capacitor, and between the loop zero and the bandwidth the loop suppresses it only by f/BW. Poles at 150 and 250 kHz left the bias line at 8.3 ps and the vload line at 16.7 ps. The logic holds bias_fast high in pd, in BIAS and PRESET, and for 16 reference cycles after every change of the legs, with the legs and bias_fast changing on the same edge. For those cycles the ring shares the replica's nodes and the nbias filter is bypassed too, and when bias_fast falls each filter holds the settled value. Leakage holds ring_vload up to 0.5 mV below vload at ss, 125 °C (operating point), so after a step the ring can drift by up to about 0.4 % over some 30 µs while the filter settles.

Segment k is enabled by leg 8k. While bias_fast is high a new line falls through 70 kΩ of res_high_po from vload, the amplifier's own node, onto about 0.55 pF, which takes about 40 ns. After the step two switches in series tie it to ring_vload, and their middle node is parked on vload while they are open, because a line at vdd leaked through one open switch into the 8 MΩ node and moved ring_vload by 0.28 V at ff, 125 °C. A line that turns off rises on a 1 µA pfet pull-up, so the segment fades no faster than the replica can follow. The replica amplifier runs at 40 µA, because at 20 µA vload lagged a new segment line, and a 2 pF capacitor filters its reference divider.

The band-step bench drives the legs and bias_fast through kit buffers as the logic does, reading FAST_CYCLES from the RTL, steps up at V_L and down at V_H, and judges the ring from the step to 60 ns after bias_fast falls. The excursion beyond the larger static frequency as a share of 800 MHz, the least frequency as a share of the slower static, and the distance from static at the end of the window (schematic, development runs of `make bandstep-segments` and the band-step bench on the cells one commit before the final, which only joined the vload filter resistor's two halves; no step stopped the ring):

| condition | step | excursion | least | end |
|---|---|---|---|---|
| ss, 1.71 V, -40 °C | 7 to 8, 8 to 7 | 0.33, 0.09 % | 98.1, 98.5 % | 0.33, 0.09 % |
| | 15 to 16, 16 to 15 | 0.29, 0.20 % | 98.4, 98.1 % | 0.29, 0.12 % |
| | 23 to 24, 24 to 23 | 0.29, 0.36 % | 98.6, 98.4 % | 0.18, 0.16 % |
| | 11 to 12, 12 to 11 | 0.00, 0.41 % | 99.3, 99.7 % | 0.03, 0.11 % |
| ff, 1.89 V, 125 °C | 7 to 8, 8 to 7 | 0.11, 0.25 % | 99.0, 96.8 % | 0.01, 0.12 % |
| | 15 to 16, 16 to 15 | 0.00, 0.48 % | 99.1, 97.1 % | 0.01, 0.12 % |
| | 23 to 24, 24 to 23 | 0.01, 0.87 % | 99.0, 97.2 % | 0.01, 0.12 % |
| | 11 to 12, 12 to 11 | 0.00, 0.02 % | 99.9, 100.1 % | 0.07, 0.14 % |
| tt, 1.8 V, -40 °C | 24 to 23 | 0.44 % | 98.7 % | 0.12 % |
| tt, 1.8 V, 125 °C | 7 to 8 | 0.29 % | 98.8 % | 0.28 % |
| ss, 1.71 V, 125 °C | 16 to 15 | 0.24 % | 97.8 % | 0.17 % |
| ff, 1.89 V, -40 °C | 23 to 24 | 0.93 % | 98.3 % | 0.02 % |

CI takes both directions of 15 to 16 at ss, -40 °C and ff, 125 °C and one step at each of the other four conditions. `make bandstep-segments` takes 7/8, 15/16, 23/24 and 11/12 both ways at one condition, about 25 CPU-minutes each, and was run at the two conditions above. The nbias filter is bypassed through the fast cycles, so the slow offset of the binary DAC, where the filtered nbias moved with the fine legs' state and recovered through its 10 MOhm, is gone.

### Band coverage

The vco bench on the unary DAC (schematic, development runs) gives the following. The span is the unbroken span inside the measured comparator window and the overlap is the least over the 31 adjacent pairs. The cells column names the commit whose cells ran; the later commits changed only the vload filter resistor's body, the segment hold switches and the start-up booster, none of which acts in this bench's steady state.

| corner | temp | span | least overlap | cells | CPU |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 400 to 1270 MHz | 408 % | fe5f0cc | 7.3 min |
| tt, 1.8 V | 125 °C | 365 to 1072 MHz | 190 % | 017009e | 6.2 min |
| ss, 1.71 V | -40 °C | 383 to 1183 MHz | 362 % | 017009e | 10.7 min |
| ss, 1.71 V | 125 °C | 334 to 976 MHz | 197 % | 017009e | 7.3 min |
| ff, 1.89 V | -40 °C | 428 to 1366 MHz | 432 % | f9bbfb7 | 9.7 min |
| ff, 1.89 V | 125 °C | 412 to 1190 MHz | 164 % | fe5f0cc | 5.1 min |

Every code oscillates at both window edges at all six. The CPU figures come from a machine loaded with six to eight runs, and they are about twice the binary DAC's, because the deck now carries the unit array, the filters, the start-up booster and the window. Kv/f at V_mid runs from 1.25 to 1.97 per volt at tt, 27 °C, and it falls from -40 to 125 °C in a band, which the pump reference's PTAT share follows.

### Mismatch at the segment boundaries

One replica finger per segment sets vload for the six ring rows, so random mismatch moves the step at a segment boundary. The mismatch bench therefore also runs the ring with its tail DAC, replica and bias at codes 7 and 8, 15 and 16, and 23 and 24, all in one ngspice session so that every code sees one draw of the kit's mismatch, with V_ctrl at the sample's own comparator trips and vmid. The overlap is the vco bench's, and the row segment_overlap_mismatch asks for 25 % in every one of 20 samples. Without mismatch each step at V_mid is 4.4 to 4.9 %. With it the steps spread by about 2 % (one standard deviation), and in 2 of 20 samples the frequency at V_mid falls across a boundary. Where the step rises the overlap stays at 91 % or more, so the band coverage holds, but on such a die the calibration meets a band table that is not monotonic at that boundary, and the row stands in signoff/pending. Schematic, development runs at tt, 27 °C, 1.8 V, signoff's seeds 1 to 20, on the unary DAC:

| boundary | step without mismatch | mean step | standard deviation | least step |
|---|---|---|---|---|
| 7 to 8 | 4.40 % | 4.32 % | 2.32 % | -0.68 % |
| 15 to 16 | 4.52 % | 4.11 % | 2.41 % | -1.06 % |
| 23 to 24 | 4.88 % | 5.13 % | 1.73 % | 2.28 % |

### Wire loads

The ring's wire loads come from a floorplan sketch: three stages on one 15 µm pitch, with the DAC beside them.

| node | route | load |
|---|---|---|
| stage1_p, stage1_n, stage2_p, stage2_n | 20 µm to the next stage | 2 fF |
| outp, outn | 50 µm back to stage 1 and out to the d2s | 5 fF |
| vload, tailbias, load_1 to load_3 | 50 µm spine along the stages | 5 fF |
| tailbias, load_1 to load_3 (top level) | 100 µm to the replica | 10 fF |

## Window and comparators

The comparators watch vctrl through a 15 ns res_high_po filter and a Schmitt trigger, with 10 mV of hysteresis set by switching each reference between two ladder taps. The ladder is switched off in pd, so comp_lo reads 1 for about 0.2 µs after pd falls, inside the sequencer's BIAS phase.

## Pump

The pump has a replica branch held at vctrl and a trim amplifier that matches the sink to the source at the actual vctrl. Its 3-bit code gives the reference current times 1 + 0.429·code, and the table in the logic picks the code for each band.

### Pump reference

The ring is flat over temperature at a fixed code, but the loads' bulk sensitivity is not: Kv/f of the lock bands falls by 1.2 to 1.5 times from -40 to 125 °C (model bench, schematic VCO runs of the last CI run). A pump current that is a fraction of VDD over res_high_po gives a temperature-flat Icp·R, so a table by band left the bandwidth at 1.08 MHz at ff 125 °C and 2.49 MHz at ss -40 °C, with the ff 125 °C, 1.71 V crossing lower still. The pump reference iref_pump is therefore the sum of two shares, both in punvo_vtoi:

- The supply share is the old converter, 5/12 of VDD across ten 7.5 kOhm filter units, copied at 0.43 into the NMOS output diode (4.6 µA at tt, 27 °C). Its Icp·R follows VDD and is flat over temperature.
- The PTAT share comes from an NMOS beta multiplier in weak inversion (w = 10 l = 2 units, K = 8, pfet_01v8_lvt mirror) that puts n·VT·ln 8 (78 mV at tt, 27 °C) across six filter units. Three copies of its diode sink 5.5 µA at tt, 27 °C from iref_pump, beside the supply share's output device. Its Icp·R is n·VT·ln 8 times a resistor ratio, so it rises with absolute temperature and does not depend on VDD or the resistor corner.

A weak pull-up, a sense device (nfet_01v8_lvt, because the core's gate sits low in weak inversion) and a kick device start the core, as in the ring's bias. In pd the core's mirror is pulled to vdd and its gate and start node to vss. The new branch draws about 5 µA from VDD (3.6 µA in the core, 1.4 µA in the pull-up), and its output current is part of the pump's reference branch.

The share of the PTAT part was set from the measured fall of Kv/f, so that Icp·R rises 1.35 to 1.38 times from -40 to 125 °C (about 0.19 % per K). Icp·R at code 0 relative to tt, 27 °C, from operating points of the V-to-I cell into the pump's reference diode (development runs, schematic):

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.8 V | 0.88 | 1.00 | 1.19 |
| ss, 1.71 V | 0.83 | 0.95 | 1.14 |
| ff, 1.89 V | 0.93 | 1.05 | 1.25 |
| ff, 1.71 V | | | 1.19 |

At ss, 1.71 V, -40 °C the V-to-I converter's follower has 81 mV of drain margin and its tail 29 mV (operating point, passives high). The tail and its diode are w = 6 and the output diode w = 16, and the copy is 3.15:8 rather than 3.4:8, because the wider diode sits at a lower drain voltage. With that trim the pump current at code 0 is 9.87 µA at tt and 7.80 µA at ss, -40 °C (pump bench, development runs).

The supply share halves the pump's supply sensitivity: Icp·R moves by 5 to 6 % for a 10 % change of VDD, against 10 % before. The pump table is still generated at tt, 27 °C (`python3 -m punvo.tables`), where the pump's code 0 gave 9.79 µA when the table was made (9.87 µA after the V-to-I headroom change below, and the table made again on the final cells is the same). With the unary tail DAC the regenerated table presets bands 10, 15 and 20 for N = 12, 14 and 16, because each code now carries a little less current than the binary DAC gave it, and Kv/f at V_mid runs from 1.25 to 1.97 per volt. Every band takes code 0 or 1, code 1 where the loads run at a higher current density and a lower Kv/f in each quarter. The model measures the pump at each of its three temperatures (-40 °C, the corner's own and 125 °C) and interpolates the pump current over temperature, so the bandwidth rows and the drift run see the pump follow the die.

The model bench with the pump measured at each lock point's temperature gives the bandwidth rows below (model, development runs on these cells; the ring, filter and window are fitted from schematic runs at the corner, and the last CI run gave 1.08 to 2.49 MHz with the pump held at the corner's own temperature):

| corner | temp | closed-loop -3 dB bandwidth | least phase margin | CPU |
|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 1.46 to 2.27 MHz | 64.3° (all three) | 9.3 min |
| tt, 1.8 V | 27 °C | 1.47 to 2.13 MHz | | |
| tt, 1.8 V | 125 °C | 1.35 to 2.08 MHz | | |
| ss, 1.71 V | -40 °C | 1.67 to 2.42 MHz | 61.4° (both) | 8.3 min |
| ss, 1.71 V | 125 °C | 1.45 to 2.60 MHz | | |
| ff, 1.89 V | -40 °C | 1.29 to 1.93 MHz | 62.0° (both) | 7.3 min |
| ff, 1.89 V | 125 °C | 1.15 to 1.55 MHz | | |
| ff, 1.71 V | -40 °C | 1.27 to 1.92 MHz | 62.8° (both) | 7.9 min |
| ff, 1.71 V | 125 °C | 1.11 to 1.51 MHz | | |

The drift runs at these four conditions gave no slip and no lock drop. Within one temperature the spread comes mostly from the table's code step (1.43 between codes 0 and 1). Note that the model fits the filter at the corner's own temperature only, so at the far end of the ramp it uses the resistor of the other end. The real res_high_po is about 18 % higher at 125 °C than at -40 °C, so the model reads the hot end of the ff corner low and the cold end of the ss corner high.

### Replica amplifier

The replica amplifier holds the dump node at vctrl, so its output device must work with about 30 mV across it at V_H + 0.1 V and 1.71 V, while its offset inside the window stays small, because a dump error lands on vctrl at every DN pulse. Its first stage is long for gain (nfet_01v8 input pair w = 16 l = 4, pfet_01v8_lvt loads w = 64 l = 4), and the output device is pfet_01v8_lvt w = 96 l = 0.5. A wider output device follows higher but moves the offset up, by about 0.05 mV for each millivolt of range.

The highest V_ctrl that the idle pump's dump node follows within 5 mV on the pump bench's ramp, against V_H + 0.1 V, with the offset at the bottom of the window (development runs, schematic; the ss 125 °C row is the pump bench itself, the others are its ramp deck run alone):

| corner | temp | followed to | V_H + 0.1 V | offset |
|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 1.784 V | 1.765 V | 0.43 mV |
| ss, 1.71 V | -40 °C | 1.689 V | 1.682 V | 0.31 mV |
| ss, 1.71 V | 125 °C | 1.688 V | 1.682 V | 0.50 mV |
| ff, 1.89 V | -40 °C | above 1.878 V | 1.848 V | 0.42 mV |
| ff, 1.89 V | 125 °C | 1.866 V | 1.848 V | |
| ff, 1.71 V | 125 °C | 1.686 V | 1.682 V | |

## Logic

The logic follows the plan with the rules of doc/logic.md: PRESET always loads the band and calibration runs until lock before freeze applies, lock clears asynchronously while pd is high, and the Gray feedback count is captured on the falling edge of ref_clk with signed differences accumulated.

## Model band step

At a band change the model's ring leaves the old band's law gradually and dips below the new one, as the band-step bench shows with V_ctrl held:

f(t) = f_new(V) + (f_old(V) - f_new(V)) exp(-t/settle) - dip f_new(V) (t/dip_time) exp(1 - t/dip_time)

Here f_old and f_new are the two bands' static laws at the present V_ctrl and t runs from the step. The old law fades with settle, and a dip (a share of the new law) peaks dip_time after the step. A band loaded in pd starts no step, and a parameter set without a fitted law stops the model at its first band change.

The model bench fits the law at its own corner and temperature from a run of its own (benches/model_bandstep.sp). It drives the legs and bias_fast through kit buffers as the band-step bench does, reads FAST_CYCLES from the RTL and steps 15 to 16 at V_L and 16 to 15 at V_H, each for 120 ns at a 40 ps largest step, with a 10 ns static run at the code the step ends on. Each frequency is placed at the middle of the period it is read over. The up fit serves every step up and the down fit every step down, at every temperature of the drift ramp, and a fit that misses its run by more than 1 % rms fails the bench. Each drift visit must lie in the codes measured at every temperature, or the bench fails.

| condition | step | settle | dip | misfit | run |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 15 to 16 at V_L | 95.2 ns | 2.56 % at 36.6 ns | 0.29 % | model bench, development |
| | 16 to 15 at V_H | 159.3 ns | 4.25 % at 22.0 ns | 0.17 % | |
| ss, 1.71 V, 125 °C | 15 to 16 at V_L | 97.6 ns | 2.76 % at 37.9 ns | 0.05 % | model bench, development |
| | 16 to 15 at V_H | 26.0 ns | 3.15 % at 27.8 ns | 0.16 % | |
| ff, 1.89 V, -40 °C | 15 to 16 at V_L | 15.8 ns | 4.57 % at 25.5 ns | 0.49 % | model bench, development |
| | 16 to 15 at V_H | 598.3 ns | 4.47 % at 11.6 ns | 0.42 % | |

The same law fitted to the band-step bench's waveforms of the CI run of commit 5631411 shows how far it moves with the boundary and the temperature. The dips run from 1.5 % (ss, -40 °C, 15 to 16) to 6.5 % (tt, 125 °C, 7 to 8) and 5.7 % (ff, 125 °C, 15 to 16). The model takes the corner's 15 to 16 fit for every step, so at the far ends of the ramp and at the other segment boundaries it can understate the dip by up to about 4 % of the frequency (6.5 % at tt, 125 °C, 7 to 8, against the 2.6 % of the tt up fit). An up step's fit trades a slow settle against a small dip, and both read as the new frequency arriving late, so its parameters do not compare across conditions.

With the fitted law the drift run (-40 to 125 °C and back at 20 °C/ms) gave no slip and no lock drop, and the largest error from target in the 128 cycles after an in-lock band step fell from 6.32 to 4.31 % at tt (4 steps), 2.37 to 2.26 % at ss (1 step) and 5.05 to 4.17 % at ff (3 steps), against the static step of the CI run of commit 5631411 (model bench, development runs). The static step put the whole band ratio on the ring at once. Now the new frequency arrives over some tens of nanoseconds while the loop already pulls V_ctrl, so the steps up err less and the steps down add their dip.

## Loop bench

The whole transistor loop runs at about 26 minutes of CPU for each microsecond at ss, so the loop bench uses the two split runs of the specification (doc/loop_runtime.md). The settling run is driven by the RTL through d_cosim and keeps the transistor PFD, pump, filter, window and bias around a behavioural oscillator and dividers fitted at the same corner, including the wells' measured current. The transistor run starts the whole IP at the settling run's V_ctrl with the true reference and runs ten reference cycles after a 30 ns look run. The model is started from the settling run's state at release, with parameters from what the bench has measured at that corner, and the two phase-error responses are compared edge by edge.
