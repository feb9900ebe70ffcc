* delaycell: starved cross-coupled differential ring stage
.subckt delaycell inp inn outp outn vbp vbn vdd vss

* head and foot, shared by both halves
* 64/0.3: wide so the stage is only lightly starved at the top of the window, twice minimum length for flicker noise
Xhead top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.6 as=18.6 pd=129 ps=129
* 32/0.3: half the head width for equal current, twice minimum length for flicker noise
Xfoot bot vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.6 ps=64.6

* main inverters
* 12/0.15 and 6/0.15: minimum length for speed, p twice n; wide against the fixed phase-buffer and bank loads
Xmainpn outn inp top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xmainnn outn inp bot vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
Xmainpp outp inn top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xmainnp outp inn bot vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled latch
* 2/0.15 p from the head: a sixth of the main p, small so it costs little speed
Xlatchpn outn outp top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatchpp outp outn top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3/0.15 n straight to ground, not through the foot. With both nodes of a stage high it sinks more
* than the head delivers, pulls both nodes into the latch's gain region and the ring leaves the
* latched state. Returned to the foot it was current-limited and the ring stayed latched.
Xlatchnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatchnp outp outn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends delaycell
