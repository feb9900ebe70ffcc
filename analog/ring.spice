* ring: replica-biased eight-stage differential ring with band banks and phase buffers
.subckt ring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vbp vbn vdd vss

* bias
xbias vctrl vbp vbn vdd vss replicabias

* stages (node k is outp of stage k, node k+8 its outn)
* Stage 0 takes stage 7 crossed, which closes the ring with one inversion.
xstage0 node15 node7 node0 node8 vbp vbn vdd vss delaycell
xstage1 node0 node8 node1 node9 vbp vbn vdd vss delaycell
xstage2 node1 node9 node2 node10 vbp vbn vdd vss delaycell
xstage3 node2 node10 node3 node11 vbp vbn vdd vss delaycell
xstage4 node3 node11 node4 node12 vbp vbn vdd vss delaycell
xstage5 node4 node12 node5 node13 vbp vbn vdd vss delaycell
xstage6 node5 node13 node6 node14 vbp vbn vdd vss delaycell
xstage7 node6 node14 node7 node15 vbp vbn vdd vss delaycell

* band banks
xbank0 node0 band0 band1 band2 vdd vss bandbank
xbank1 node1 band0 band1 band2 vdd vss bandbank
xbank2 node2 band0 band1 band2 vdd vss bandbank
xbank3 node3 band0 band1 band2 vdd vss bandbank
xbank4 node4 band0 band1 band2 vdd vss bandbank
xbank5 node5 band0 band1 band2 vdd vss bandbank
xbank6 node6 band0 band1 band2 vdd vss bandbank
xbank7 node7 band0 band1 band2 vdd vss bandbank
xbank8 node8 band0 band1 band2 vdd vss bandbank
xbank9 node9 band0 band1 band2 vdd vss bandbank
xbank10 node10 band0 band1 band2 vdd vss bandbank
xbank11 node11 band0 band1 band2 vdd vss bandbank
xbank12 node12 band0 band1 band2 vdd vss bandbank
xbank13 node13 band0 band1 band2 vdd vss bandbank
xbank14 node14 band0 band1 band2 vdd vss bandbank
xbank15 node15 band0 band1 band2 vdd vss bandbank

* phase buffers
xbuf0 node0 ph0 vdd vss phasebuf
xbuf1 node1 ph1 vdd vss phasebuf
xbuf2 node2 ph2 vdd vss phasebuf
xbuf3 node3 ph3 vdd vss phasebuf
xbuf4 node4 ph4 vdd vss phasebuf
xbuf5 node5 ph5 vdd vss phasebuf
xbuf6 node6 ph6 vdd vss phasebuf
xbuf7 node7 ph7 vdd vss phasebuf
xbuf8 node8 ph8 vdd vss phasebuf
xbuf9 node9 ph9 vdd vss phasebuf
xbuf10 node10 ph10 vdd vss phasebuf
xbuf11 node11 ph11 vdd vss phasebuf
xbuf12 node12 ph12 vdd vss phasebuf
xbuf13 node13 ph13 vdd vss phasebuf
xbuf14 node14 ph14 vdd vss phasebuf
xbuf15 node15 ph15 vdd vss phasebuf

* wire estimates
Cwire_vbp vbp vss 30f
Cwire_vbn vbn vss 30f
.ends ring
