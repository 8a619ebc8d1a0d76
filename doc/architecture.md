# Punvo architecture as built

This note records where the first transistor cut departs from the reviewed plan. Everything not named here follows the plan: the control-voltage window and its polarity, the block list, the loop filter and the budgets.

## Bias group

The plan's bias block is three files, so that each can be sized and tested alone.

| file | content |
|---|---|
| cells/punvo_bias.sp | NMOS beta multiplier on res_high_po with start-up and pd; nbias is the gate of a diode nfet_01v8 w=2 l=1 at about 10 µA at tt (7.3 µA at ss and -40 °C, 15.6 µA at ff and 125 °C) |
| cells/punvo_vtoi.sp | 5/12 of VDD across ten filter resistor units in series, mirrored to the pump reference (10 µA at tt) |
| cells/punvo_replica.sp | half-stage copy of the ring stage with the same coded tail and load segments; an OTA sets vload so the replica swing equals 5/18 of VDD (0.5 V at 1.8 V); replica load well at vmid |

## VCO tail DAC and load segments

The tail DAC is segmented rather than binary, to keep the steps near-geometric.

- band2:band0 add 1, 2 and 4 units to 17 base units in the shared reference (steps of 5.9% of the base).
- band3 multiplies the reference by 1.4 through a PMOS mirror.
- band4 doubles the ring's tail current by switching in a second set of tail devices.
- The loads of each stage are a base device plus three segments (w 0.5, 1.05 and 2.0 µm) whose gates are switched to vload by band3 and band4, so the load overdrive stays roughly constant across the four quarters of the code range.

The loads are pfet_01v8 at L = 0.15 µm in a well at vctrl. pfet_01v8_lvt loads gave Kv/f of only 0.14 per volt.

## Window and comparators

The comparators watch vctrl through a 15 ns res_high_po filter and a Schmitt trigger, with 10 mV of hysteresis set by switching each reference between two ladder taps. The ladder is switched off in pd, so comp_lo reads 1 for about 0.2 µs after pd falls, inside the sequencer's BIAS phase.

## Pump

The pump has a replica branch held at vctrl and a trim amplifier that matches the sink to the source at the actual vctrl. Its 3-bit code gives 10 + 4.29·code µA at tt, and the loop uses code 2 (18.1 µA at tt, 14.5 µA at ss, 22.7 µA at ff), because Icp follows VDD over the resistor.

## Logic

The logic follows the plan with the rules of doc/logic.md: PRESET always loads the band and calibration runs until lock before freeze applies, lock clears asynchronously while pd is high, and the Gray feedback count is captured on the falling edge of ref_clk with signed differences accumulated.

## Loop bench

The whole transistor loop runs at about 26 minutes of CPU for each microsecond at ss, so the loop bench uses the two split runs of the specification (doc/loop_runtime.md). The settling run keeps the transistor PFD, pump, filter, window and bias around a behavioural oscillator and dividers fitted at the same corner, including the wells' measured current. The transistor run starts the whole IP in lock, corrects V_ctrl by the measured gain until the PFD-off feedback period is the reference period, and moves the reference early and late for ten cycles.
