# Punvo architecture as built

This note records where the first transistor cut departs from the reviewed plan. Everything not named here follows the plan: the control-voltage window and its polarity, the block list, the loop filter and the budgets.

## Bias group

The bias group is four files, so that each can be sized and tested alone. The tail DAC is one instance at the top level that feeds both the ring and the replica, so the two always carry the same coded current and see the same load segment gates.

| file | content |
|---|---|
| cells/punvo_bias.sp | NMOS beta multiplier with start-up and pd; its degeneration is 7.2 kOhm of n-diffusion in series with 3 kOhm of isolated p-well, whose temperature coefficients cancel the mobility's |
| cells/punvo_tail_dac.sp | nbias low-pass filter with its start-up path, the 5-bit tail DAC, the tail diode (tailbias) and the three load segment gates (load_1 to load_3) |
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

While bias_fast is high the filter is charged in two steps after pd falls:

- For about 0.8 µs a helper copies nbias into the filtered node through a diode of the same size on that node (about 35 µA), while the reference starts with only its own capacitance.
- Then the helper stops and a bypass switch ties the filtered node to nbias for the rest of BIAS, so the node ends on nbias itself.

A plain bypass switch hung the filter capacitor on the reference and left the ring current 10 % low at the end of BIAS at tt and 29 % low at ss, -40 °C. A helper alone ended 1 to 3 mV off, because its copy and diode drains sit at different voltages, and that is 2 to 4 % of ring current. The switch-over is timed by a 2.6 MOhm and 0.5 pF ramp that starts when pd falls, and an inverter that trips near 1.05 V on it. When the helper is off, its output node is parked on nbias some 30 ns later, so that the switch on the filtered node holds no voltage and leaks nothing, and the helper's last current does not land on nbias.

The startup bench releases pd with bias_fast high and reads nbias and the ring's supply current over the last 20 ns of BIAS (1.28 µs after pd falls), against a second run with pd low throughout. In both runs the VCO bench's start-up kick holds the ring until 60 ns before the window, so that the ring runs in both and a ring or reference that never starts fails the bench. Band 16, schematic:

| corner | temp | nbias | ring supply current | run |
|---|---|---|---|---|
| tt, 1.8 V | 27 °C | 0.04 % | 0.59 % | development, this cut |
| ss, 1.71 V | 125 °C | 0.19 % | 0.93 % | development, this cut |
| ff, 1.89 V | -40 °C | 0.00 % | 0.11 % | development, this cut |
| ss, 1.71 V | -40 °C | 0.07 % | 0.71 % | development, before the tails were lengthened |
| ff, 1.89 V | 125 °C | 0.13 % | 0.63 % | development, before the tails were lengthened |

The timing margin is small at ss, 125 °C. When the start-up switches from the helper to the bypass near 1.0 µs, nbias dips some 3 mV, and it is still about 1.4 mV low when BIAS ends. Filters of about 0.25 µs on the tail gates and on vload, tried for noise, left the ring stopped at the end of BIAS and were removed (doc/failures.md).

## VCO tail DAC and load segments

The DAC is segmented into quarters, each a geometric step of the one below, with a linear fine DAC inside each quarter:

- band2:band0 add 1, 2 and 4 units to 24 base units (1.25 µA each at the reference's current, w = 4, l = 16) of the fine NMOS DAC, which sinks the PMOS mirror diode. An unselected unit steers into a dump diode, so its gate charge stays off the filtered nbias.
- band4 adds 7/9 through the PMOS mirror (times 16/9, l = 4).
- band3 drops one of four tail diode units (times 4/3, l = 6).
- Code 8 is one fine unit above code 7, so the steps run from 1/24 to 1/31 of the current, and the whole range is (31/24)·(4/3)·(16/9) = 3.06.

Each load is one row of six pfet_01v8 fingers at L = 0.15 µm with shared strips: the base (two 1.4 µm fingers, gate vload) and three segments, on from codes 8, 16 and 24, of one 0.7 µm finger, one 0.9 µm finger and two 0.55 µm fingers. The width over the quarters is 2.8, 3.5, 4.4 and 5.5 µm, so each segment adds about a quarter, while the current grows 1.33, 1.78 and 2.37 times. The loads' current density therefore rises by up to 1.5 times from the bottom quarter to the top one, and Kv/f of the top bands is lower at hot than it would be with the width following the current.

The earlier loads added half again of the width at codes 8 and 24 (2.8, 4.2, 5.6 and 8.4 µm), at a current step of one fine unit. What such a width step does to the ring depends on the corner. With the passives high at ff, -40 °C, 1.89 V it adds load capacitance at low current density, and code 24 ran below code 23 at V_mid. With the passives low at ss, 125 °C, 1.71 V the ring is slew-limited and the step added some 7 %, leaving 22 % of overlap between codes 7 and 8 (make crossings, schematic). Steps of a quarter keep every step rising and the overlap inside the limit at both ends (make crossings' VCO block, development runs of this cut):

| condition | rise of the frequency at V_mid across the three segment boundaries | least overlap of adjacent codes |
|---|---|---|
| ff, 1.89 V, -40 °C, passives high | 2.8 to 3.4 % | 490 % |
| ss, 1.71 V, 125 °C, passives low | 6.8 to 7.1 % | 40.5 % (15 to 16) |

We also tried six segments, one every four codes, with the quarters' widths of the earlier loads (2.8 to 8.4 µm in steps of 1.14 to 1.25). They met both crossings with more room (98 % least overlap at ss, 125 °C, passives low), but the ring's seven load devices a side took about 1.5 times the simulation time of four, which put the benches of a whole sign-off run far past their CPU budget.

The output sits on both end strips and vdd only on inner strips, so each row has three vdd strips, and its forward-biased edge that is not a gate edge is 1.9 µm at vdd and 5.3 µm at the output (from the netlist's strip perimeters). The well bench reads 65.8 nA from V_ctrl into the wells at ff, 1.89 V, 125 °C, 20 mV past the measured lower trip, against 60.9 nA for the earlier loads (schematic; CI run of commit dbcb064 for the earlier loads, development run for these).

The tails are one nfet_01v8 w = 28 l = 6 (four fingers) per stage on tailbias, 1.33 times the tail diode at code 0. The long tails and the larger DAC units cut the bias line of the jitter estimate from 30.8 to 13.9 ps at ss, 125 °C, with the higher pump current at hot also in that figure.

Every DAC switch sits in a drain, never in a gate, so a band step does not disturb the filtered nbias. Each switch gate charges and discharges through its own res_xhigh_po onto a small MIM capacitor, and these resistors set the order of the changes within a step. The ring follows vload, so a change that asks the replica for a lower vload before the step is complete (more current, or a new segment's width still missing) takes the ring above its final frequency. At 7 to 8 and 23 to 24 the fine legs therefore turn off first and the band3 diode unit leaves after them, while each new segment line moves from vdd to vload through a transmission gate and 70 kΩ onto about 0.55 pF, over some 100 ns, and the replica follows it. Going back, the band3 unit returns before the fine legs do. At 15 to 16 the order is not held: the band4 mirror joins some 15 ns after the step while the band3 unit returns over 60 to 100 ns (design review SR-1), and on the whole ring the vload loop keeps the overshoot under 1 % (table below). In both directions the ring dips. Each segment enable is decoded from the band3 and band4 inputs with a kit-sized NOR, inverter and NAND, so a glitch while the bits swap lasts far less than the line's ramp.

The band-step bench steps 15 to 16 (the band4 carry) and, at -40 °C, 23 to 24 (the band3 carry at the top of the range), up at V_L and down at V_H, each with its load segment. At 125 °C the band4 carry runs alone to keep the bench within its CPU budget. `make bandstep-segments` steps all three segment boundaries (7 to 8, 15 to 16 and 23 to 24). The largest excursion beyond the larger static frequency over the 160 ns after each step, as a share of 800 MHz, and the least frequency as a share of the slower static (schematic, development runs of `make bandstep-segments` on the final cells of this cut):

| condition | 7 to 8 | 15 to 16 | 23 to 24 | least | stops | CPU |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 °C | 0.90 % | 0.94 % | 1.34 % | 76.6 % (16 to 15) | 0 | 8.7 min |
| tt, 1.8 V, 125 °C | 0.17 % | 0.90 % | 0.33 % | 82.9 % (8 to 7) | 0 | 7.4 min |
| ss, 1.71 V, 125 °C | 0.00 % | 0.25 % | 0.16 % | 84.6 % (16 to 15) | 0 | 7.7 min |
| ff, 1.89 V, -40 °C | 0.69 % | 0.59 % | 1.00 % | 79.0 % (16 to 15) | 0 | 8.9 min |

The largest excursions come from a slow offset rather than a peak. The ring ends each step up 0.5 to 1.3 % above the static frequency of a run started at its new code, because the filtered nbias moves by a fraction of a millivolt with the fine legs' state and recovers only through its 10 MOhm filter (design review SR-4).

The dips are deep. A step takes the ring to 76.6 to 84.6 % of the slower static frequency for some tens of nanoseconds, which the model's static band step does not carry into the drift row (design reviews CR-1 and SR-2, listed in signoff/pending).

### Band coverage

The vco bench (schematic, development runs on the final loads of this cut) gives the following. The span is the unbroken span inside the measured comparator window and the overlap is the least over the 31 adjacent pairs.

| corner | temp | span | least overlap | CPU |
|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 466 to 1427 MHz | 272 % | 3.4 min |
| tt, 1.8 V | 125 °C | 409 to 1177 MHz | 142 % | 3.4 min |
| ss, 1.71 V | -40 °C | 453 to 1335 MHz | 194 % | 3.9 min |
| ss, 1.71 V | 125 °C | 382 to 1084 MHz | 137 % | 3.1 min |
| ff, 1.89 V | -40 °C | 489 to 1523 MHz | 335 % | 3.5 min |
| ff, 1.89 V | 125 °C | 452 to 1295 MHz | 135 % | 3.2 min |

Every code oscillates at both window edges, and the frequency at V_mid rises with every code, at all six. The CPU figures come from a machine loaded with eight runs. Kv/f is higher than the plan's 0.8 to 1.6 per volt, because the loads run at a low current density, and it falls 1.2 to 1.5 times from -40 to 125 °C in a band, which the pump reference's PTAT share follows.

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

The supply share halves the pump's supply sensitivity: Icp·R moves by 5 to 6 % for a 10 % change of VDD, against 10 % before. The pump table is still generated at tt, 27 °C, where the pump's code 0 gives 9.79 µA as before. With the final loads the regenerated table moves the presets for N = 12 and 14 to bands 6 and 11 (16 for N = 16 as before), and every band takes code 1 or 2 (code 2 for bands 14, 15, 20 to 23 and 26 to 31, where the loads run at a higher current density and a lower Kv/f). The model measures the pump at each of its three temperatures (-40 °C, the corner's own and 125 °C) and interpolates the pump current over temperature, so the bandwidth rows and the drift run see the pump follow the die.

The model bench with the pump measured at each lock point's temperature gives the bandwidth rows below (model, development runs on these cells; the ring, filter and window are fitted from schematic runs at the corner, and the last CI run gave 1.08 to 2.49 MHz with the pump held at the corner's own temperature):

| corner | temp | bandwidth | least phase margin | CPU |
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

## Loop bench

The whole transistor loop runs at about 26 minutes of CPU for each microsecond at ss, so the loop bench uses the two split runs of the specification (doc/loop_runtime.md). The settling run is driven by the RTL through d_cosim and keeps the transistor PFD, pump, filter, window and bias around a behavioural oscillator and dividers fitted at the same corner, including the wells' measured current. The transistor run starts the whole IP at the settling run's V_ctrl with the true reference and runs ten reference cycles after a 30 ns look run. The model is started from the settling run's state at release, with parameters from what the bench has measured at that corner, and the two phase-error responses are compared edge by edge.
