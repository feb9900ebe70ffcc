* replicabias: ring starving bias from vctrl
.subckt replicabias vctrl vbp vbn vdd vss

* vctrl to current
* Native devices with source resistors follow vctrl with a nearly constant slope over the whole
* window. Their drains go to a folded mirror, which leaves them room up to 0.7 VDD.
* 0.7/0.9 native: about 0.3 V from gate to source at the window's bottom
Xconvert fold vctrl cs vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.69x30, 43 squares: sets the slope, about 280 MHz/V near 500 MHz
Xconvres cs vss vss sky130_fd_pr__res_high_po w=0.69 l=30
* floor from the mid-supply reference: keeps the ring running with vctrl at 0 (start-up path) and
* sets the bottom of a band; same native device as the converter, so both drift alike
Xfloor fold vref fs vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.69x27, 39 squares: the floor is about 60 % of the current at the window's bottom
Xfloorres fs vss vss sky130_fd_pr__res_high_po w=0.69 l=27

* curvature
* The ring's frequency grows slower than its current near the top of a band, so two square-law
* devices add current that grows faster than vctrl.
* 0.42/4 on vctrl: starts near 0.35 VDD
Xboost fold vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2/0.5 on the converter's source: starts near 0.55 VDD
Xlate fold cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folded mirror, 1:4 into the foot diode
* 11/0.35 lvt: low threshold, so fold sits high enough for the converter's drain; short, so the
* node's pole stays near 1 GHz
Xfold foldin fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6
Xfoldout0 foldmid fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6
Xfoldout1 foldmid fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6
Xfoldout2 foldmid fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6
Xfoldout3 foldmid fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.6 ps=22.6
* 8/0.5 and 32/0.5 cascodes: keep the output drains near the input's. Without them the ratio fell
* by 11 % over the window. The input cascode runs short of room at 125 C, where the ratio still
* rises by 5 % (slow) to 20 % (fast) against -40 C.
Xfoldcasin fold casbias foldin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xfoldcasout vbn casbias foldmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6

* cascode bias
* 0.42/0.7 lvt diode: denser than the cascodes, so it sits about a saturation voltage further from the supply
Xcasdiode casbias casbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.35x80: about 74 kohm, 10 uA
Xcasres casbias vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* foot reference
* 8/0.3: a quarter of a ring foot
Xfootdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6

* replica half-cell with both of its devices on
* 8/0.3 and 4/0.3: an eighth of the ring head and foot
Xreplicahead rtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xreplicafoot rbot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12/0.15 and 6/0.15: one main inverter of a ring half, held on
Xreplicap rmid vss rtop vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xreplican rmid vdd rbot vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 0.35/26 pair: about 24 kohm to each rail, 12 kohm to mid-supply seen from rmid. It lowers the gain
* at rmid so the loop has one dominant pole at vbp, and carries no net current once rmid sits at vref.
Xdampupper vdd rmid vss sky130_fd_pr__res_high_po w=0.35 l=26
Xdamplower rmid vss vss sky130_fd_pr__res_high_po w=0.35 l=26

* mid-supply reference
* 0.35/60 each: about 55 kohm, 16 uA through the divider
Xrefupper vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=60
Xreflower vref vss vss sky130_fd_pr__res_high_po w=0.35 l=60
* 10x10 MIM, about 200 fF: keeps supply ripple off the reference
Xrefcap vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* amplifier bias
* 0.35/24: about 22 kohm, 50 uA into the bias diode
Xbiasres vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=24
* 2/1 and 12/1: long for matching, tail six times the bias current
Xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* amplifier, drives the ring heads so the replica sits at mid-supply
* A high rmid asks for less head current, so the output rises with rmid. The 300 uA tail sets the
* loop's bandwidth on the heads' gates (about 1.7 pF with the select clocks).
* 12/0.5: input pair, long for offset
Xpairplus mirror rmid tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xpairminus vbp vref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* 12/0.5: mirror load
Xloaddiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xloadout vbp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6

* wire estimates
Cwire_vbp vbp vss 20f
Cwire_vbn vbn vss 20f
.ends replicabias
