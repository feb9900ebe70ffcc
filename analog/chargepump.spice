* kauri-phase charge pump, switches on the source side of cascoded mirrors
.subckt chargepump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd vss

* reference current from res_high_po, cascode tap three segments above vbn
* 9 kohm segment, same unit as the loop filter resistor
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB8 rb7 vcn vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB9 vcn rc1 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB10 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment
XRB11 rc2 vbn vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* reference cascode, 4 units
XMNRC vbn vcn nrd vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.29 as=0.435 pd=3.16 ps=4.74
* dn reference unit, 4 in parallel (mult and m)
XMNREF nrd vbn nrs2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
* replica of the dn switch
XMNRS2 nrs2 vdd nrs1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* replica of the code switch
XMNRS1 nrs1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26

* up reference, fed by 4 dn units
* feed unit, 3 % narrow for its larger drain voltage, 4 in parallel (mult and m)
XMNFEED vcp vbn nfs2 vss sky130_fd_pr__nfet_01v8 w=0.485 l=1 ad=0.1406 as=0.1406 pd=1.55 ps=1.55 mult=4 m=4
* switch replica
XMNFS2 nfs2 vdd nfs1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* switch replica
XMNFS1 nfs1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* segment, sets vcp three segments below vbp
XRP1 vbp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment, sets vcp three segments below vbp
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* segment, sets vcp three segments below vbp
XRP3 rp2 vcp vss sky130_fd_pr__res_high_po w=0.35 l=8.07
* reference cascode, 4 units
XMPRC vbp vcp prd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=0.58 as=0.87 pd=5.16 ps=7.74
* up reference unit, 4 in parallel (mult and m)
XMPREF prd vbp prs2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* replica of the up switch
XMPRS2 prs2 vss prs1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.522 pd=3.56 ps=5.34
* replica of the code switch
XMPRS1 prs1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.522 pd=3.56 ps=5.34

* bias decoupling
* MOS decap 1.7 pF, holds vbn while the legs switch
XMCBN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=2.9 as=5.8 pd=20.58 ps=41.16
* MOS decap 1.7 pF, holds vbp while the legs switch
XMCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=2.9 as=5.8 pd=20.58 ps=41.16
* MOS decap, cascode gate
XMCCN vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=1.45 as=2.9 pd=10.58 ps=21.16
* MOS decap, cascode gate
XMCCP vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* code inverters
* static, minimum
XMPI0 icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI0 icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum
XMPI1 icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI1 icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum
XMPI2 icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI2 icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum
XMPI3 icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI3 icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum
XMPI4 icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI4 icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum
XMPI5 icpb5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
XMNI5 icpb5 icp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg 0, 1 units
* code switch, 1 units
XMPC0 pc0 icpb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* up switch, 1 units
XMPU0 ps0 upb pc0 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* up source unit
XMPS0_0 pd0 vbp ps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up cascode, 1 units
XMPK0 vctrl vcp pd0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dn cascode, 1 units
XMNK0 vctrl vcn nd0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dn source unit
XMNS0_0 nd0 vbn ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dn switch, 1 units
XMND0 ns0 dn nc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code switch, 1 units
XMNC0 nc0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg 1, 2 units
* code switch, 2 units
XMPC1 pc1 icpb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.78 ps=3.56
* up switch, 2 units
XMPU1 ps1 upb pc1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.78 ps=3.56
* up source unit, 2 in parallel (mult and m)
XMPS1 pd1 vbp ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* up cascode, 2 units
XMPK1 vctrl vcp pd1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.29 as=0.58 pd=2.58 ps=5.16
* dn cascode, 2 units
XMNK1 vctrl vcn nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.29 pd=1.58 ps=3.16
* dn source unit, 2 in parallel (mult and m)
XMNS1 nd1 vbn ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
* dn switch, 2 units
XMND1 ns1 dn nc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* code switch, 2 units
XMNC1 nc1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

* leg 2, 4 units
* code switch, 4 units
XMPC2 pc2 icpb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.522 pd=3.56 ps=5.34
* up switch, 4 units
XMPU2 ps2 upb pc2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.522 pd=3.56 ps=5.34
* up source unit, 4 in parallel (mult and m)
XMPS2 pd2 vbp ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* up cascode, 4 units
XMPK2 vctrl vcp pd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=0.58 as=0.87 pd=5.16 ps=7.74
* dn cascode, 4 units
XMNK2 vctrl vcn nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.29 as=0.435 pd=3.16 ps=4.74
* dn source unit, 4 in parallel (mult and m)
XMNS2 nd2 vbn ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
* dn switch, 4 units
XMND2 ns2 dn nc2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* code switch, 4 units
XMNC2 nc2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.3654 pd=2.84 ps=4.26

* leg 3, 8 units
* code switch, 8 units
XMPC3 pc3 icpb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=0.696 as=0.87 pd=7.12 ps=8.9
* up switch, 8 units
XMPU3 ps3 upb pc3 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=0.696 as=0.87 pd=7.12 ps=8.9
* up source unit, 8 in parallel (mult and m)
XMPS3 pd3 vbp ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
* up cascode, 8 units
XMPK3 vctrl vcp pd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=1.16 as=1.45 pd=10.32 ps=12.9
* dn cascode, 8 units
XMNK3 vctrl vcn nd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.725 pd=6.32 ps=7.9
* dn source unit, 8 in parallel (mult and m)
XMNS3 nd3 vbn ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
* dn switch, 8 units
XMND3 ns3 dn nc3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.609 pd=5.68 ps=7.1
* code switch, 8 units
XMNC3 nc3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.609 pd=5.68 ps=7.1

* leg 4, 16 units
* code switch, 16 units
XMPC4 pc4 icpb4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=1.392 as=1.566 pd=14.24 ps=16.02
* up switch, 16 units
XMPU4 ps4 upb pc4 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=1.392 as=1.566 pd=14.24 ps=16.02
* up source unit, 16 in parallel (mult and m)
XMPS4 pd4 vbp ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
* up cascode, 16 units
XMPK4 vctrl vcp pd4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=2.32 as=2.61 pd=20.64 ps=23.22
* dn cascode, 16 units
XMNK4 vctrl vcn nd4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=1.16 as=1.305 pd=12.64 ps=14.22
* dn source unit, 16 in parallel (mult and m)
XMNS4 nd4 vbn ns4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
* dn switch, 16 units
XMND4 ns4 dn nc4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.9744 as=1.096 pd=11.36 ps=12.78
* code switch, 16 units
XMNC4 nc4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.9744 as=1.096 pd=11.36 ps=12.78

* leg 5, 32 units
* code switch, 32 units
XMPC5 pc5 icpb5 vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=2.784 as=2.958 pd=28.48 ps=30.26
* up switch, 32 units
XMPU5 ps5 upb pc5 vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=2.784 as=2.958 pd=28.48 ps=30.26
* up source unit, 32 in parallel (mult and m)
XMPS5 pd5 vbp ps5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
* up cascode, 32 units
XMPK5 vctrl vcp pd5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=4.64 as=4.93 pd=41.28 ps=43.86
* dn cascode, 32 units
XMNK5 vctrl vcn nd5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=2.32 as=2.465 pd=25.28 ps=26.86
* dn source unit, 32 in parallel (mult and m)
XMNS5 nd5 vbn ns5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
* dn switch, 32 units
XMND5 ns5 dn nc5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=1.949 as=2.071 pd=22.72 ps=24.14
* code switch, 32 units
XMNC5 nc5 icp5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=1.949 as=2.071 pd=22.72 ps=24.14

* dummy loads so that each complement sees the switch load of its partner
* same gate as all dn switches
XMDUP vss up vss vss sky130_fd_pr__nfet_01v8 w=26.46 l=0.15 ad=3.898 as=3.898 pd=45.44 ps=45.44
* same gate as all up switches
XMDDNB vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=5.568 as=5.568 pd=56.96 ps=56.96

Cwire_vctrl vctrl vss 10f
.ends chargepump
