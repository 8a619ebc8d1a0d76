.subckt punvo_filter_bank top vdd
xc0 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 30 x 30 um, kit maximum; bottom plate (c1, metal3) on vdd
xc1 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 top vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends punvo_filter_bank

.subckt punvo_filter vctrl vdd
* ZERO RESISTOR
* resistor sits over an n-well at vdd, so its body terminal is vdd
xr1 vctrl zero vdd sky130_fd_pr__res_high_po w=1.41 l=31.31  $ 7.5 kOhm, unit matched to the V-to-I resistor

* INTEGRATING CAPACITOR
* The metal3 bottom plate faces the substrate, so it goes to vdd and its
* parasitic to the substrate never loads the control nodes.
xc1_0 zero vdd punvo_filter_bank  $ 5 x 20 pF
xc1_1 zero vdd punvo_filter_bank
xc1_2 zero vdd punvo_filter_bank
xc1_3 zero vdd punvo_filter_bank
xc1_4 zero vdd punvo_filter_bank

* RIPPLE CAPACITOR
xc2a vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=27.2  $ 3.3 pF in two plates
xc2b vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=27.2

* WIRE
cwire vctrl vdd 20f  $ 200 um to the pump and the VCO wells
.ends punvo_filter
