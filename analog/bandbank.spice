* bandbank: binary switched capacitors on one ring node
.subckt bandbank node band0 band1 band2 vdd vss

* bit 0
* 1.8x1.8 MIM, about 7.6 fF: unit band step, about a seventh of the node's own capacitance
Xcap0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* 1/0.15: about 1 kohm, well under a stage delay with the unit cap
Xswitch0 bottom0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
* 1.8x3.75 MIM: twice the unit
Xcap1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=3.75
* 2/0.15: twice the unit switch, same time constant
Xswitch1 bottom1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
* 3.75x3.75 MIM: four times the unit
Xcap2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75
* 4/0.15: four times the unit switch
Xswitch2 bottom2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bandbank
