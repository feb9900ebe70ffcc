* kauri-phase loop filter, passive second order
.subckt loopfilter vctrl vc1 vss

* R, 9.0 kohm, the same res_high_po unit as the pump reference segments
XR1 vctrl vc1 vss sky130_fd_pr__res_high_po w=0.35 l=8.07

* C1, 20 units of 30 x 30 um, 36.4 pF
XC1_0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, drawn short of 0.7 pF by the vctrl parasitics of the pump, preset and wiring
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wire estimates
Cwire_vctrl vctrl vss 10f
Cwire_vc1 vc1 vss 10f
.ends loopfilter
