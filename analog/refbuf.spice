* kauri-phase reference receiver, then a copy of the divider's output flop with its load
.subckt refbuf pad out vdd vss

* receiver, copied exactly at the divider's clock input
* weak pull-up, the falling pad edge is not timed
XMP1 mid pad vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low trip point, so a 200 ps pad edge and the replica's fast edge see about the same delay
XMN1 mid pad vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives the clock of two TSPC flops, as in the divider
XMP2 clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the clock of two TSPC flops, as in the divider
XMN2 clk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage of the divider's retime flop and its fb driver, same sizes and load
* With its data held high a flop would give one rising edge and no more, so the stage's y input
* comes from clk delayed by about 2 ns instead. out rises on clk through the same stack as fb
* and falls about 2 ns later. A high pulse on the pad shorter than that delay leaves out high, so
* the next edge is lost, which can happen once at power-up.
XMP4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clocked device, same place in the stack as in the divider
XMN4 qn clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* high while clk rises, as the precharged node is in the divider
XMN5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the divider's fb driver
XMPO out qn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* the divider's fb driver
XMNO out qn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* falling-edge delay, about 2 ns at typical
* 36 kohm, four filter-resistor units
XRD clk dly vss sky130_fd_pr__res_high_po w=0.35 l=32.3
* about 80 fF
XCD dly vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* slow input, minimum size keeps the crossing current small
XMPY y dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slow input, minimum size keeps the crossing current small
XMNY y dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock gates of the divider's two flops that the copy leaves out, so clk carries the same load
* as the divider's internal clock
XMDP1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMDN1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* wire estimates, as the divider's clock and fb nets
Cwire_mid mid vss 1f
Cwire_clk clk vss 3f
Cwire_out out vss 15f
.ends refbuf
