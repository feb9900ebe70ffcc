* selector: phase select and interpolation for clk_out, and its code-0 replica for the divider

.subckt selector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 out vdd vss
xcoarse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 lead lag fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss coarsemux
xstring lead lag tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss interpolator
xfine tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fineout vdd vss finemux
xout fineout out vdd vss outbuf
.ends selector

* Code 0 wired in, so the replica tracks clk_out at code 0 through the same mux paths, the drawn
* string and the fine mux, and a scaled output buffer. The string is the drawn interpolator itself,
* so tap 0 carries the live wiring. Its output drives the divider and a quarter-scale copy of the
* clk_out load. vbp, vbn and the band lines are kept for the live selector's pin order.
.subckt selector_replica ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vbp vbn band0 band1 band2 out vdd vss
xcoarse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 lead lag fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss coarsemux_fixed
xstring lead lag tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss interpolator
xfine tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fineout vdd vss finemux
xout fineout out vdd vss outbuf_replica
* quarter of the clk_out load
* With the divider's 12.5 fF clock input and the buffer's 1.25 fF wire, this load stands for a
* quarter of 200 fF and the live 5 fF wire. It is made of gates rather than a MIM, since the MIM
* is 16 % high at slow and 14 % low at fast while the user's load is fixed.
* 3/1: the pair holds about 33.5 fF over the swing, sized for equal delays at tt
Xloadn vss out vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/1: p half, so the load holds over the whole swing
Xloadp vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends selector_replica
