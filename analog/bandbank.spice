* bandbank: binary switched capacitors on one ring node
.subckt bandbank node band0 band1 band2 vdd vss

* bit 0
* 2.2x2.2 MIM, about 10 fF: unit band step, sized so that band 7 holds 400 MHz at the fast corner from -40 C to 125 C
Xcap0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* 1/0.15: about 1 kohm, well under a stage delay with the unit cap
Xswitch0 bottom0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
* 3.11x3.11 MIM: twice the unit
Xcap1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
* 2/0.15: twice the unit switch, same time constant
Xswitch1 bottom1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
* 4.4x4.4 MIM: four times the unit
Xcap2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
* 4/0.15: four times the unit switch
Xswitch2 bottom2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bandbank
