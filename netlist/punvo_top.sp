.subckt punvo_top ref_clk pd bias_fast
+ leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd vss

* BIAS
xbias pd nbias vdd vss punvo_bias
xvtoi pd iref_pump vdd vss punvo_vtoi
xnbias_filter pd bias_fast nbias nbias_filtered vdd vss punvo_nbias_filter
xdac leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16
+ leg17 leg18 leg19 leg20 leg21 leg22 leg23 leg24 leg25 leg26 leg27 leg28 leg29 leg30 leg31
+ bias_fast nbias_filtered vload ring_vload tailbias ring_tailbias load_1 load_2 load_3 vdd vss punvo_tail_dac
xreplica pd tailbias load_1 load_2 load_3 nbias vmid vload vdd vss punvo_replica

* CONTROL VOLTAGE
xwindow vctrl pd nbias vmid comp_hi comp_lo vdd vss punvo_window
xpfd ref_clk fb_clk comp_lo comp_hi pfd_en pd up upb dn dnb vdd vss punvo_pfd
xpump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref_pump vdd vss punvo_pump
xfilter vctrl vdd punvo_filter

* OSCILLATOR
xvco vctrl ring_tailbias load_1 load_2 load_3 ring_vload ring_p ring_n vdd vss punvo_vco
xd2s ring_p ring_n pd clock vdd vss punvo_d2s_pd

* FEEDBACK AND OUTPUT
xdiv2 clock half vdd vss punvo_div2
xcounter half nsel0 nsel1 fb_clk vdd vss punvo_counter
xoutbuf clock pd clk_out vdd vss punvo_outbuf

* WIRE LOADS
cwire_vctrl vctrl vss 30f     $ 300 um from pump and filter to the ring wells and the window
cwire_nbias nbias vss 20f     $ 200 um to the ring, replica and window
cwire_vmid vmid vss 15f       $ 150 um to the pump and the replica
cwire_vload vload vss 5f      $ 50 um replica to the ring filters
cwire_ring_vload ring_vload vss 5f $ 50 um ring filters to the ring
cwire_tailbias tailbias vss 10f $ 100 um tail DAC to replica
cwire_ring_tailbias ring_tailbias vss 5f $ 50 um ring filters to the ring
cwire_load_1 load_1 vss 10f   $ 100 um tail DAC to replica, each of three
cwire_load_2 load_2 vss 10f
cwire_load_3 load_3 vss 10f
cwire_clock clock vss 8f      $ 80 um d2s to divider and output buffer
cwire_half half vss 5f        $ 50 um
cwire_fb fb_clk vss 15f       $ 150 um counter back to the pfd
cwire_up up vss 3f            $ 30 um pfd to pump, each of four
cwire_upb upb vss 3f
cwire_dn dn vss 3f
cwire_dnb dnb vss 3f
cwire_iref iref_pump vss 10f  $ 100 um
.ends punvo_top
