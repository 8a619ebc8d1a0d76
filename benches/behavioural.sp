* BEHAVIOURAL STAND-INS FOR LOOP BENCHES
* Bench use only, never inside the IP. Ports match the transistor blocks. Logic inputs
* switch at VDD/2 over about 20 mV, and RC nodes set the delays and edge rates.

* PHASE FREQUENCY DETECTOR
.subckt punvo_pfd_behavioural ref fb comp_lo comp_hi en up upb dn dnb vdd vss
+ reset_delay=150p set_width=80p latch_tau=10p edge=50p
.func high(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/20m))}
.func either(a, b) {a + b - a*b}

* input edge pulses
bref_level ref_level vss v = v(vdd,vss)*high(v(ref,vss))
rref_delay ref_level ref_delayed 1k
cref_delay ref_delayed vss {set_width/0.693/1k}
bfb_level fb_level vss v = v(vdd,vss)*high(v(fb,vss))
rfb_delay fb_level fb_delayed 1k
cfb_delay fb_delayed vss {set_width/0.693/1k}

* flops, reset dominant
* Held low through the operating point so that no flop starts metastable.
bup_next up_next vss v = time > 0 ? v(vdd,vss)*(1 - high(v(reset_delayed,vss)))
+ *either(high(v(ref_level,vss))*(1 - high(v(ref_delayed,vss))), high(v(up_state,vss))) : 0
rup_state up_next up_state 1k
cup_state up_state vss {latch_tau/1k}
bdn_next dn_next vss v = time > 0 ? v(vdd,vss)*(1 - high(v(reset_delayed,vss)))
+ *either(high(v(fb_level,vss))*(1 - high(v(fb_delayed,vss))), high(v(dn_state,vss))) : 0
rdn_state dn_next dn_state 1k
cdn_state dn_state vss {latch_tau/1k}

* reset through delay
breset reset_start vss v = v(vdd,vss)*high(v(up_state,vss))*high(v(dn_state,vss))
rreset reset_start reset_delayed 1k
creset reset_delayed vss {reset_delay/0.693/1k}

* output gating
bup_gate up_gate vss v = v(vdd,vss)*high(v(up_state,vss))*high(v(en,vss))*(1 - high(v(comp_lo,vss)))
bdn_gate dn_gate vss v = v(vdd,vss)*high(v(dn_state,vss))*high(v(en,vss))*(1 - high(v(comp_hi,vss)))

* output drivers
rup_edge up_gate up_slow 1k
cup_edge up_slow vss {edge/2.2/1k}
bup up vss v = v(up_slow,vss)
bupb upb vss v = v(vdd,up_slow)
rdn_edge dn_gate dn_slow 1k
cdn_edge dn_slow vss {edge/2.2/1k}
bdn dn vss v = v(dn_slow,vss)
bdnb dnb vss v = v(vdd,dn_slow)
.ends punvo_pfd_behavioural

* CHARGE PUMP
* Icp = i_base + code*i_step, or i_force when that is above zero. UP sinks from vctrl and
* DN sources into it, each fading over the last headroom volts to its rail. upb and dnb
* are unused inputs. A resistor stands in for the diode load on iref_pump.
.subckt punvo_pump_behavioural up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref_pump vdd vss
+ i_base=10u i_step={30u/7} i_force=0 headroom=50m g_preset=1m i_preset=200u
.func high(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/20m))}

* pump current in uA
bcurrent current vss v = 1e6*(i_force > 0 ? i_force
+ : i_base + i_step*(high(v(icp0,vss)) + 2*high(v(icp1,vss)) + 4*high(v(icp2,vss)))))

* source and sink
bsink vctrl vss i = 1u*v(current,vss)*high(v(up,vss))*tanh(max(v(vctrl,vss), 0)/headroom)
bsource vdd vctrl i = 1u*v(current,vss)*high(v(dn,vss))*tanh(max(v(vdd,vctrl), 0)/headroom)

* preset amplifier
bpreset vctrl vss i = high(v(preset,vss))*i_preset*tanh(v(vctrl,vmid)*g_preset/i_preset)

* reference input load
riref vdd iref_pump 60k
.ends punvo_pump_behavioural

* OSCILLATOR AND DIVIDERS
* f = f_mid + kv*(V_fb - vfb_mid) per band, with V_fb = vdd - vctrl. The phase in oscillator
* cycles is f_base*time + phase0 + the integral of (f - f_base), so that the integrator holds
* only the deviation and keeps its precision over long runs; set f_base near N*f_ref.
* fb rises where the phase crosses a multiple of N = 2*(6, 7, 8 by nsel). The well current
* i_sat*(exp(V_fb/(n_well*Vt)) - 1) flows from vdd into vctrl through the forward-biased
* load source junctions.
.subckt punvo_oscillator_behavioural vctrl band0 band1 band2 band3 band4 nsel0 nsel1 fb vdd vss
+ f0=400.0e6 f1=418.3e6 f2=437.4e6 f3=457.4e6 f4=478.3e6 f5=500.2e6 f6=523.1e6 f7=547.0e6
+ f8=572.0e6 f9=598.2e6 f10=625.6e6 f11=654.2e6 f12=684.1e6 f13=715.4e6 f14=748.1e6 f15=782.3e6
+ f16=818.1e6 f17=855.5e6 f18=894.6e6 f19=935.5e6 f20=978.3e6 f21=1023.1e6 f22=1069.9e6 f23=1118.8e6
+ f24=1170.0e6 f25=1223.5e6 f26=1279.4e6 f27=1337.9e6 f28=1399.1e6 f29=1463.1e6 f30=1530.0e6 f31=1600.0e6
+ k0=400.0e6 k1=418.3e6 k2=437.4e6 k3=457.4e6 k4=478.3e6 k5=500.2e6 k6=523.1e6 k7=547.0e6
+ k8=572.0e6 k9=598.2e6 k10=625.6e6 k11=654.2e6 k12=684.1e6 k13=715.4e6 k14=748.1e6 k15=782.3e6
+ k16=818.1e6 k17=855.5e6 k18=894.6e6 k19=935.5e6 k20=978.3e6 k21=1023.1e6 k22=1069.9e6 k23=1118.8e6
+ k24=1170.0e6 k25=1223.5e6 k26=1279.4e6 k27=1337.9e6 k28=1399.1e6 k29=1463.1e6 k30=1530.0e6 k31=1600.0e6
+ vfb_mid=0.195 i_sat=1e-12 n_well=1.363 f_base=800e6 phase0=0 edge=50p
.func high(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/20m))}

* band and ratio
bcode code vss v = high(v(band0,vss)) + 2*high(v(band1,vss)) + 4*high(v(band2,vss))
+ + 8*high(v(band3,vss)) + 16*high(v(band4,vss))
bratio ratio vss v = 2*min(6 + high(v(nsel0,vss)) + 2*high(v(nsel1,vss)), 8)

* band table in MHz and MHz/V
bf_mid f_mid vss v = 1e-6*pwl(v(code,vss),
+ 0,{f0}, 1,{f1}, 2,{f2}, 3,{f3}, 4,{f4}, 5,{f5}, 6,{f6}, 7,{f7},
+ 8,{f8}, 9,{f9}, 10,{f10}, 11,{f11}, 12,{f12}, 13,{f13}, 14,{f14}, 15,{f15},
+ 16,{f16}, 17,{f17}, 18,{f18}, 19,{f19}, 20,{f20}, 21,{f21}, 22,{f22}, 23,{f23},
+ 24,{f24}, 25,{f25}, 26,{f26}, 27,{f27}, 28,{f28}, 29,{f29}, 30,{f30}, 31,{f31})
bkv kv vss v = 1e-6*pwl(v(code,vss),
+ 0,{k0}, 1,{k1}, 2,{k2}, 3,{k3}, 4,{k4}, 5,{k5}, 6,{k6}, 7,{k7},
+ 8,{k8}, 9,{k9}, 10,{k10}, 11,{k11}, 12,{k12}, 13,{k13}, 14,{k14}, 15,{k15},
+ 16,{k16}, 17,{k17}, 18,{k18}, 19,{k19}, 20,{k20}, 21,{k21}, 22,{k22}, 23,{k23},
+ 24,{k24}, 25,{k25}, 26,{k26}, 27,{k27}, 28,{k28}, 29,{k29}, 30,{k30}, 31,{k31})

* frequency in MHz
bfrequency frequency vss v = max(v(f_mid,vss) + v(kv,vss)*(v(vdd,vctrl) - vfb_mid), 1)

* phase deviation in cycles, released at time zero
bphase vss phase i = time > 0 ? 1n*(1e6*v(frequency,vss) - f_base) : 0
cphase phase vss 1n
rphase phase vss 1e15

* divided output
bfb_drive fb_drive vss v = 0.5*v(vdd,vss)*(1 + tanh(2.2*v(ratio,vss)/(6.2832*f_base*edge)
+ *sin(6.2832*(f_base*time + phase0 + v(phase,vss))/v(ratio,vss))))
rfb fb_drive fb 100
cfb fb vss 50f

* well current
bwell vdd vctrl i = i_sat*(exp(min(v(vdd,vctrl)/(n_well*8.617e-5*(temper + 273.15)), 40)) - 1)
.ends punvo_oscillator_behavioural

* OSCILLATOR AND DIVIDERS, FITTED TO THREE BANDS
* The same law as above with the measured lock band and its two neighbours: band
* {band - 1}, {band} and {band + 1} at V_mid (f_below, f_lock, f_above, Hz) and their gains
* (k_below, k_lock, k_above, Hz per volt of forward bias). A code outside the three holds the
* nearest fitted band.
.subckt punvo_oscillator_fitted vctrl band0 band1 band2 band3 band4 nsel0 nsel1 fb vdd vss
+ band=16 f_below=780e6 f_lock=800e6 f_above=820e6 k_below=800e6 k_lock=800e6 k_above=800e6
+ vfb_mid=0.195 i_sat=1e-12 n_well=1.363 f_base=800e6 phase0=0 edge=50p
.func high(x) {0.5*(1 + tanh((x - 0.5*v(vdd,vss))/20m))}

* band and ratio
bcode code vss v = high(v(band0,vss)) + 2*high(v(band1,vss)) + 4*high(v(band2,vss))
+ + 8*high(v(band3,vss)) + 16*high(v(band4,vss))
bratio ratio vss v = 2*min(6 + high(v(nsel0,vss)) + 2*high(v(nsel1,vss)), 8)

* band fit in MHz and MHz/V
bstep step vss v = max(min(v(code,vss) - band, 1), -1)
bf_mid f_mid vss v = 1e-6*(f_lock + (v(step,vss) < 0 ? f_lock - f_below : f_above - f_lock)*v(step,vss))
bkv kv vss v = 1e-6*(k_lock + (v(step,vss) < 0 ? k_lock - k_below : k_above - k_lock)*v(step,vss))

* frequency in MHz
bfrequency frequency vss v = max(v(f_mid,vss) + v(kv,vss)*(v(vdd,vctrl) - vfb_mid), 1)

* phase deviation in cycles, released at time zero
bphase vss phase i = time > 0 ? 1n*(1e6*v(frequency,vss) - f_base) : 0
cphase phase vss 1n
rphase phase vss 1e15

* divided output
bfb_drive fb_drive vss v = 0.5*v(vdd,vss)*(1 + tanh(2.2*v(ratio,vss)/(6.2832*f_base*edge)
+ *sin(6.2832*(f_base*time + phase0 + v(phase,vss))/v(ratio,vss))))
rfb fb_drive fb 100
cfb fb vss 50f

* well current
bwell vdd vctrl i = i_sat*(exp(min(v(vdd,vctrl)/(n_well*8.617e-5*(temper + 273.15)), 40)) - 1)
.ends punvo_oscillator_fitted
