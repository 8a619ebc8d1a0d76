.subckt punvo_pfd ref fb comp_lo comp_hi en pd up upb dn dnb vdd vss
* CLOCK GATES
* pd stops ref_clk ahead of the up flop, whose clock pin drew some 0.9 uA from a running reference in
* power-down. fb passes an equal gate, so that both edges reach the flops with the same delay.
xm_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xm_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ref_nand_p1 ref_gate_b ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ nand with pd_b
xm_ref_nand_p2 ref_gate_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xm_ref_nand_n1 ref_gate_b ref ref_gate_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ switching input next to the output
xm_ref_nand_n2 ref_gate_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm_ref_inv_p ref_gated ref_gate_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ flop clock pin
xm_ref_inv_n ref_gated ref_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ flop clock pin
xm_fb_nand_p1 fb_gate_b fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ nand with pd_b
xm_fb_nand_p2 fb_gate_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xm_fb_nand_n1 fb_gate_b fb fb_gate_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ switching input next to the output
xm_fb_nand_n2 fb_gate_mid pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm_fb_inv_p fb_gated fb_gate_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ flop clock pin
xm_fb_inv_n fb_gated fb_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ flop clock pin

* PHASE FLOPS
xup_flop ref_gated vdd reset_b vss vss vdd vdd up_state sky130_fd_sc_hd__dfrtp_1
xdn_flop fb_gated vdd reset_b vss vss vdd vdd dn_state sky130_fd_sc_hd__dfrtp_1

* RESET NAND
* PMOS at L = 0.15 um are hvt, 1.37 times the svt width for the same drive at tt, because an off svt
* PMOS of that length leaks about 175 nA per um at ff, 1.89 V, 125 C.
xm_both_p1 both_b up_state vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ small, drives delay line only
xm_both_p2 both_b dn_state vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ small
xm_both_n1 both_b up_state both_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
xm_both_n2 both_mid dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small

* RESET DELAY
xm_delay1_p delay1 both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets 150 ps or more at ff
xm_delay1_n delay1 both_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
xm_delay2_p both_late_b delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
xm_delay2_n both_late_b delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* RESET GATE
* en low holds both flops in reset
xm_gate_p1 reset both_late_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ small
xm_gate_p2 reset en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ small
xm_gate_n1 reset both_late_b reset_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pull-down
xm_gate_n2 reset_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pull-down
xm_reset_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.37 l=0.15 nf=1 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ drives two flop resets
xm_reset_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives two flop resets

* COMPARATOR INVERTERS
xm_lo_p comp_lo_b comp_lo vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ static input
xm_lo_n comp_lo_b comp_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm_hi_p comp_hi_b comp_hi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ static input
xm_hi_n comp_hi_b comp_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input

* UP GATING
xm_up_gate_p1 up_gate_b up_state vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_up_gate_p2 up_gate_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_up_gate_p3 up_gate_b comp_lo_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_up_gate_n1 up_gate_b up_state up_gate_m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack
xm_up_gate_n2 up_gate_m1 en up_gate_m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack
xm_up_gate_n3 up_gate_m2 comp_lo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack

* UP DIFFERENTIAL DRIVER
* pass gate matches one inverter delay
xm_up_pass_n up_gate_b vdd up_true vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always on
xm_up_pass_p up_gate_b vss up_true vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ always on
xm_up_inv_p up_comp up_gate_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ matches pass gate
xm_up_inv_n up_comp up_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches pass gate
xm_up_out_p up up_true vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6 $ 10 fF switch gate, crossing near mid-rail
xm_up_out_n up up_true vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 10 fF switch gate
xm_up_outb_p upb up_comp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6 $ 10 fF switch gate, crossing near mid-rail
xm_up_outb_n upb up_comp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 10 fF switch gate
* weak cross-coupled pair aligns the crossing
xm_up_keep_p1 up upb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ weak
xm_up_keep_n1 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xm_up_keep_p2 upb up vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ weak
xm_up_keep_n2 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* DN GATING
xm_dn_gate_p1 dn_gate_b dn_state vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_dn_gate_p2 dn_gate_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_dn_gate_p3 dn_gate_b comp_hi_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ three-input nand
xm_dn_gate_n1 dn_gate_b dn_state dn_gate_m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack
xm_dn_gate_n2 dn_gate_m1 en dn_gate_m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack
xm_dn_gate_n3 dn_gate_m2 comp_hi_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triple stack

* DN DIFFERENTIAL DRIVER
* pass gate matches one inverter delay
xm_dn_pass_n dn_gate_b vdd dn_true vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always on
xm_dn_pass_p dn_gate_b vss dn_true vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ always on
xm_dn_inv_p dn_comp dn_gate_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 nf=1 ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ matches pass gate
xm_dn_inv_n dn_comp dn_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches pass gate
xm_dn_out_p dn dn_true vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6 $ 10 fF switch gate, crossing near mid-rail
xm_dn_out_n dn dn_true vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 10 fF switch gate
xm_dn_outb_p dnb dn_comp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.01 l=0.15 nf=1 ad=0.5829 as=0.5829 pd=4.6 ps=4.6 $ 10 fF switch gate, crossing near mid-rail
xm_dn_outb_n dnb dn_comp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 10 fF switch gate
* weak cross-coupled pair aligns the crossing
xm_dn_keep_p1 dn dnb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ weak
xm_dn_keep_n1 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xm_dn_keep_p2 dnb dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ weak
xm_dn_keep_n2 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

.ends punvo_pfd
