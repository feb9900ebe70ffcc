* phasebuf: ring node to CMOS phase
.subckt phasebuf in out vdd vss

* 1/0.15 and 2/0.15: small first stage to keep the ring node lightly loaded
Xinpn mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinnn mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 3/0.15 and 6/0.15: drives both selectors, the pin and its wire (about 60 fF)
Xoutp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xoutn out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
Cwire_mid mid vss 1f
Cwire_out out vss 3f
.ends phasebuf
