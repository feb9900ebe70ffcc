* kauri-phase top levels: the clock core and the whole loop

* Ring, live selector and the code-0 replica that clocks the divider
.subckt clockcore vctrl band0 band1 band2 g0 g1 g2 g3 g4 g5 g6 rst_n clk_out clk_replica ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss
xring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vbp vbn vdd vss ring
xlive ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 clk_out vdd vss selector
xreplica ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vbp vbn band0 band1 band2 clk_replica vdd vss selector_replica
.ends clockcore

* Analog part of the IP; calibration and code lines come from the logic
.subckt pll ref_in rst_n pump_en preset_en tap_lo tap_mid tap_hi sel0 sel1 band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 g0 g1 g2 g3 g4 g5 g6 clk_out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vctrl vc1 fb vdd vss
xrefbuf ref_in refclk vdd vss refbuf
xpfd refclk fb pump_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd vss chargepump
xfilter vctrl vc1 vss loopfilter
xpreset preset_en tap_lo tap_mid tap_hi vctrl vc1 vdd vss preset
xcore vctrl band0 band1 band2 g0 g1 g2 g3 g4 g5 g6 rst_n clk_out clk_replica ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss clockcore
xdivider clk_replica sel0 sel1 fb vdd vss divider
.ends pll
