* outbuf: tapered output chain for clk_out, and its scaled replica for the divider clock
.subckt outbuf in out vdd vss
xfirst in mid1 vdd vss outbuf_first
xsecond mid1 mid2 vdd vss outbuf_second
xthird mid2 out vdd vss outbuf_third

* wire estimates
Cwire_mid1 mid1 vss 1f
Cwire_mid2 mid2 vss 2f
Cwire_out out vss 5f
.ends outbuf

* The replica keeps the full first stage so the fine mux sees the same load. Its later stages are a
* quarter of the live ones, and three more quarter second stages hang on mid1 as dummies, so every
* node sees gates at a quarter of the live load.
.subckt outbuf_replica in out vdd vss
xfirst in mid1 vdd vss outbuf_first
xsecond mid1 mid2 vdd vss outbuf_second_quarter
xthird mid2 out vdd vss outbuf_third_quarter

* gate dummies for the missing three quarters of the second stage
* Their outputs are left open. A 13 fF MIM in their place left the replica up to 11.5 ps early
* over the corners, since it takes less charge than the gates and follows the kit's cap corner.
xdummy1 mid1 dummy1 vdd vss outbuf_second_quarter
xdummy2 mid1 dummy2 vdd vss outbuf_second_quarter
xdummy3 mid1 dummy3 vdd vss outbuf_second_quarter

* wire estimates
Cwire_mid1 mid1 vss 1f
Cwire_mid2 mid2 vss 0.5f
Cwire_out out vss 1.25f
.ends outbuf_replica

* stages

.subckt outbuf_first in out vdd vss
* 3/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.5/0.15: taper step about 3.5 from the fine mux
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt outbuf_second in out vdd vss
* 10/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5/0.15: taper step about 3.3
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

.subckt outbuf_third in out vdd vss
* 32/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 16/0.15: 200 fF in about 40 ps, taper step 3.3
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

.subckt outbuf_second_quarter in out vdd vss
* 2.5/0.15: quarter of the second stage
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 1.25/0.15: quarter of the second stage
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends

.subckt outbuf_third_quarter in out vdd vss
* 8/0.15: quarter of the third stage
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/0.15: quarter of the third stage, into a quarter of the clk_out load
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
