* kauri-phase phase-frequency detector, two TSPC stages with a delayed AND reset
.subckt pfd ref fb en up upb dn dnb vdd vss

* up flop, arm node armu is cleared by rst and re-armed while ref is low
* minimum, precharge only
XMPA1u armpu rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, precharge only
XMPA2u armu ref armpu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clears the arm node inside the reset pulse
XMNAu armu rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets the output node
XMPBu bu armu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast set on the clock edge
XMNB1u bu ref bmu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast set on the clock edge
XMNB2u bmu armu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up state for the reset gate
* P/N ratio trimmed so that upb falls and rises with dn
XMPXu xu bu vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* P/N ratio trimmed so that upb falls and rises with dn
XMNXu xu bu vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22

* up and upb, one inverter behind an inverter or a pass gate so both edges line up
* always-on pass gate, delay of the small inverter
XMPTu yu vss bu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on pass gate, delay of the small inverter
XMNTu yu vdd bu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the switch gates of the pump, about 60 fF
XMPOu up yu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives the switch gates of the pump, about 60 fF
XMNOu up yu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the other output
XMPOBu upb xu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as the other output
XMNOBu upb xu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* dn flop, arm node armd is cleared by rst and re-armed while fb is low
* minimum, precharge only
XMPA1d armpd rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, precharge only
XMPA2d armd fb armpd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clears the arm node inside the reset pulse
XMNAd armd rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets the output node
XMPBd bd armd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast set on the clock edge
XMNB1d bd fb bmd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast set on the clock edge
XMNB2d bmd armd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dn state for the reset gate
* P/N ratio trimmed so that upb falls and rises with dn
XMPXd xd bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* P/N ratio trimmed so that upb falls and rises with dn
XMNXd xd bd vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22

* dn and dnb, one inverter behind an inverter or a pass gate so both edges line up
* always-on pass gate, delay of the small inverter
XMPTd yd vss bd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on pass gate, delay of the small inverter
XMNTd yd vdd bd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the switch gates of the pump, about 60 fF
XMPOd dn yd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives the switch gates of the pump, about 60 fF
XMNOd dn yd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the other output
XMPOBd dnb xd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as the other output
XMNOBd dnb xd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset gate, rst = (up and dn) or not en
* minimum NAND
XMPG1 g xu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPG2 g xd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
XMNG1 g xu gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
XMNG2 gm xd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPE1 r0 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum NAND
XMPE2 r0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
XMNE1 r0 g em vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
XMNE2 em en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset delay, long channels set the pulse so both pump switches are fully on
* slow stage
XMPD1 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slow stage
XMND1 r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives both arm nodes
XMPD2 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives both arm nodes
XMND2 rst r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates, pump inputs about 100 um away
Cwire_up up vss 8f
Cwire_upb upb vss 8f
Cwire_dn dn vss 8f
Cwire_dnb dnb vss 8f
.ends pfd
