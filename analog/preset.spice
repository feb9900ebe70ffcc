* kauri-phase calibration preset, gated res_high_po ladder switched onto vctrl and vc1
.subckt preset en tap_lo tap_mid tap_hi vctrl vc1 vdd vss

* ladder enable
* static, minimum
XMPENI enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNENI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 110 ohm, 1 % of the ladder
XMPTOP lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* about 110 ohm, matches the top switch
XMNBOT lb en vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ladder, ten equal units in 3-2-2-3 so the taps sit at 0.3, 0.5 and 0.7 of the supply
* The ladder is kept low-ohmic (about 12 kohm, 150 uA while en is high) so that C1 settles
* to 1 % in under 0.9 us at every corner. It draws nothing in lock.
* unit, wide so that heads and width spread match
XRL0 l1 lb vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL1 l2 l1 vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL2 lo l2 vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL3 l4 lo vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL4 mid l4 vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL5 l6 mid vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL6 hi l6 vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL7 l8 hi vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL8 l9 l8 vss sky130_fd_pr__res_high_po w=2.85 l=9.3
* unit
XRL9 lt l9 vss sky130_fd_pr__res_high_po w=2.85 l=9.3

* lo tap select
* minimum NAND
XMPS1lo gplo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPS2lo gplo tap_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS1lo gplo en gmlo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS2lo gmlo tap_lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMPGlo gnlo gplo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNGlo gnlo gplo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate under 1 kohm at mid-rail, slow corner
XMNPlovctrl vctrl gnlo lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPlovctrl vctrl gplo lo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pass gate under 1 kohm at mid-rail, slow corner
XMNPlovc1 vc1 gnlo lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPlovc1 vc1 gplo lo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mid tap select
* minimum NAND
XMPS1mid gpmid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPS2mid gpmid tap_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS1mid gpmid en gmmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS2mid gmmid tap_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMPGmid gnmid gpmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNGmid gnmid gpmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate under 1 kohm at mid-rail, slow corner
XMNPmidvctrl vctrl gnmid mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPmidvctrl vctrl gpmid mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pass gate under 1 kohm at mid-rail, slow corner
XMNPmidvc1 vc1 gnmid mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPmidvc1 vc1 gpmid mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hi tap select
* minimum NAND
XMPS1hi gphi en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPS2hi gphi tap_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS1hi gphi en gmhi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
XMNS2hi gmhi tap_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMPGhi gnhi gphi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNGhi gnhi gphi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate under 1 kohm at mid-rail, slow corner
XMNPhivctrl vctrl gnhi hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPhivctrl vctrl gphi hi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pass gate under 1 kohm at mid-rail, slow corner
XMNPhivc1 vc1 gnhi hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate under 1 kohm at mid-rail, slow corner
XMPPhivc1 vc1 gphi hi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
Cwire_vctrl vctrl vss 5f
Cwire_vc1 vc1 vss 5f
.ends preset
