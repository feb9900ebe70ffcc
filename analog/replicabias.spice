* replicabias: ring starving bias from vctrl
.subckt replicabias vctrl vbp vbn vdd vss

* vctrl to current, mirrored into the ring heads by vbp
* 10/1: long for flicker noise, sized with the floor for the tuning range of a band
Xconvert vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 10/2 from the mid-supply reference: always on, keeps the ring running with vctrl at 0 (start-up
* path) and sets the bottom of a band. Its gate sits near the zero-temperature-coefficient point, so
* the bottom of a band moves little from -40 C to 125 C.
Xfloor vbp vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 16/0.3: a quarter of a ring head, so the reference current stays small
Xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.6 ps=32.6

* replica half-cell with both of its devices on
* 8/0.3 and 4/0.3: an eighth of the ring head and foot
Xreplicahead rtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xreplicafoot rbot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/0.15 and 4/0.15: one main inverter of a ring half, held on
Xreplicap rmid vss rtop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xreplican rmid vdd rbot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.35/13 pair: about 12 kohm to each rail, 6 kohm to mid-supply seen from rmid. It lowers the gain at
* rmid so the loop has one dominant pole at vbn, and carries no net current once rmid sits at vref.
Xdampupper vdd rmid vss sky130_fd_pr__res_high_po w=0.35 l=13
Xdamplower rmid vss vss sky130_fd_pr__res_high_po w=0.35 l=13

* mid-supply reference
* 0.35/60 each: about 55 kohm, 16 uA through the divider
Xrefupper vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=60
Xreflower vref vss vss sky130_fd_pr__res_high_po w=0.35 l=60
* 10x10 MIM, about 200 fF: keeps supply ripple off the reference
Xrefcap vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up path: lifts vbn if the amplifier sits with rmid near the supply, outside its input range
* 0.5/1: off in normal operation, where rmid stays below vbn plus a threshold
Xstart vdd rmid vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier bias
* 0.35/24: about 22 kohm, 50 uA into the bias diode
Xbiasres vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=24
* 2/1 and 4/1: long for matching, tail twice the bias current
Xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, drives the ring feet so the replica sits at mid-supply
* 4/0.5: input pair, long for offset
Xpairplus mirror rmid tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpairminus vbn vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5: mirror load
Xloaddiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadout vbn mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cwire_vbp vbp vss 20f
Cwire_vbn vbn vss 20f
.ends replicabias
