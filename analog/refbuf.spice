* kauri-phase reference receiver, delay matched to the divider clock-to-output
.subckt refbuf pad out vdd vss

* input stage, threshold near half supply
* P/N ratio puts the trip point near VDD/2
XMP1 mid pad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P/N ratio puts the trip point near VDD/2
XMN1 mid pad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, sized with the input stage for the divider delay
* drives the PFD and the logic clock
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the PFD and the logic clock
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates, out runs to the PFD and the logic
Cwire_mid mid vss 1f
Cwire_out out vss 20f
.ends refbuf
