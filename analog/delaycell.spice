* delaycell: starved cross-coupled differential ring stage
.subckt delaycell inp inn outp outn vbp vbn vdd vss

* head and foot, shared by both halves
* 64/0.3: wide so the stage is only lightly starved at the top of the window, twice minimum length for flicker noise
Xhead top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.6 as=18.6 pd=129 ps=129
* 32/0.3: half the head width for equal current, twice minimum length for flicker noise
Xfoot bot vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.6 ps=64.6

* main inverters
* 8/0.15 and 4/0.15: minimum length for speed, p twice n for balanced edges
Xmainpn outn inp top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xmainnn outn inp bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmainpp outp inn top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xmainnp outp inn bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* 3/0.15 and 1.5/0.15: about a third of the main inverter, holds the halves opposite
Xlatchpn outn outp top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatchnn outn outp bot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlatchpp outp outn top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatchnp outp outn bot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch breakers
* 2.5/0.15 stacks: pull a node low only while both halves are high, which breaks the state with
* both nodes of every stage equal. 2 um was too weak at the slow corner.
Xbreakpa outp outn breakp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbreakpb breakp outp bot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbreakna outn outp breakn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbreaknb breakn outn bot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimates
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends delaycell
