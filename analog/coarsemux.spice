* coarsemux: 16:2 phase select with its Gray synchronisers and one-hot select registers
.subckt coarsemux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 lead lag
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss

* last-rank clock: the leading output delayed by two replica ring stages
* The select registers must switch while every phase in use is low. Two ring stages put the
* clock edge about 2T/16 after the leading phase falls at any corner and band.
xclkfirst lead leadbar vdd vss coarsemux_inv1
xclksecond leadbar leadbuf vdd vss coarsemux_inv1
xlagload lag lagload vdd vss coarsemux_inv1
xdelayfirst leadbuf leadbar delayp1 delayn1 vbp vbn vdd vss delaycell
xdelaysecond delayp1 delayn1 delayp2 delayn2 vbp vbn vdd vss delaycell
xbankp1 delayp1 band0 band1 band2 vdd vss bandbank
xbankn1 delayn1 band0 band1 band2 vdd vss bandbank
xbankp2 delayp2 band0 band1 band2 vdd vss bandbank
xbankn2 delayn2 band0 band1 band2 vdd vss bandbank
xclkrecv delayn2 clkbar vdd vss coarsemux_inv1
xclkdummy delayp2 dummy2 vdd vss coarsemux_inv1
xclkdrive clkbar clk vdd vss coarsemux_clkdrive


* reset drive
xrstbar rst_n rst vdd vss coarsemux_inv2
xrstbuf rst rstn vdd vss coarsemux_inv2

* synchronisers, two flops a Gray bit, reset to code 0
xsyncfirst0 g0 clk rst rstn meta0 vdd vss coarsemux_flop0
xsyncsecond0 meta0 clk rst rstn gray0 vdd vss coarsemux_flop0
xsyncfirst1 g1 clk rst rstn meta1 vdd vss coarsemux_flop0
xsyncsecond1 meta1 clk rst rstn gray1 vdd vss coarsemux_flop0
xsyncfirst2 g2 clk rst rstn meta2 vdd vss coarsemux_flop0
xsyncsecond2 meta2 clk rst rstn gray2 vdd vss coarsemux_flop0
xsyncfirst3 g3 clk rst rstn meta3 vdd vss coarsemux_flop0
xsyncsecond3 meta3 clk rst rstn gray3 vdd vss coarsemux_flop0
xsyncfirst4 g4 clk rst rstn meta4 vdd vss coarsemux_flop0
xsyncsecond4 meta4 clk rst rstn gray4 vdd vss coarsemux_flop0
xsyncfirst5 g5 clk rst rstn meta5 vdd vss coarsemux_flop0
xsyncsecond5 meta5 clk rst rstn gray5 vdd vss coarsemux_flop0
xsyncfirst6 g6 clk rst rstn meta6 vdd vss coarsemux_flop0
xsyncsecond6 meta6 clk rst rstn gray6 vdd vss coarsemux_flop0

* Gray literals
xgraybar0 gray0 graybar0 vdd vss coarsemux_inv1
xgraybar1 gray1 graybar1 vdd vss coarsemux_inv1
xgraybar2 gray2 graybar2 vdd vss coarsemux_inv1
xgraybar3 gray3 graybar3 vdd vss coarsemux_inv1
xgraybar4 gray4 graybar4 vdd vss coarsemux_inv1
xgraybar5 gray5 graybar5 vdd vss coarsemux_inv1
xgraybar6 gray6 graybar6 vdd vss coarsemux_inv1

* interval parity (binary bit 3) folded into the fine Gray bit
xparitylow gray3 gray4 parlow vdd vss coarsemux_xor
xparityhigh gray5 gray6 parhigh vdd vss coarsemux_xor
xparity parlow parhigh parity vdd vss coarsemux_xor
xfinetop gray2 parity fgray2 vdd vss coarsemux_xor
xfinetopbar fgray2 fgraybar2 vdd vss coarsemux_inv1

* interval decode, one line a ring interval, ahead of the last rank
xdecint0 graybar6 graybar5 graybar4 graybar3 intbar0 vdd vss coarsemux_nand4
xdecintbuf0 intbar0 int0 vdd vss coarsemux_inv1
xdecint1 graybar6 graybar5 graybar4 gray3 intbar1 vdd vss coarsemux_nand4
xdecintbuf1 intbar1 int1 vdd vss coarsemux_inv1
xdecint2 graybar6 graybar5 gray4 gray3 intbar2 vdd vss coarsemux_nand4
xdecintbuf2 intbar2 int2 vdd vss coarsemux_inv1
xdecint3 graybar6 graybar5 gray4 graybar3 intbar3 vdd vss coarsemux_nand4
xdecintbuf3 intbar3 int3 vdd vss coarsemux_inv1
xdecint4 graybar6 gray5 gray4 graybar3 intbar4 vdd vss coarsemux_nand4
xdecintbuf4 intbar4 int4 vdd vss coarsemux_inv1
xdecint5 graybar6 gray5 gray4 gray3 intbar5 vdd vss coarsemux_nand4
xdecintbuf5 intbar5 int5 vdd vss coarsemux_inv1
xdecint6 graybar6 gray5 graybar4 gray3 intbar6 vdd vss coarsemux_nand4
xdecintbuf6 intbar6 int6 vdd vss coarsemux_inv1
xdecint7 graybar6 gray5 graybar4 graybar3 intbar7 vdd vss coarsemux_nand4
xdecintbuf7 intbar7 int7 vdd vss coarsemux_inv1
xdecint8 gray6 gray5 graybar4 graybar3 intbar8 vdd vss coarsemux_nand4
xdecintbuf8 intbar8 int8 vdd vss coarsemux_inv1
xdecint9 gray6 gray5 graybar4 gray3 intbar9 vdd vss coarsemux_nand4
xdecintbuf9 intbar9 int9 vdd vss coarsemux_inv1
xdecint10 gray6 gray5 gray4 gray3 intbar10 vdd vss coarsemux_nand4
xdecintbuf10 intbar10 int10 vdd vss coarsemux_inv1
xdecint11 gray6 gray5 gray4 graybar3 intbar11 vdd vss coarsemux_nand4
xdecintbuf11 intbar11 int11 vdd vss coarsemux_inv1
xdecint12 gray6 graybar5 gray4 graybar3 intbar12 vdd vss coarsemux_nand4
xdecintbuf12 intbar12 int12 vdd vss coarsemux_inv1
xdecint13 gray6 graybar5 gray4 gray3 intbar13 vdd vss coarsemux_nand4
xdecintbuf13 intbar13 int13 vdd vss coarsemux_inv1
xdecint14 gray6 graybar5 graybar4 gray3 intbar14 vdd vss coarsemux_nand4
xdecintbuf14 intbar14 int14 vdd vss coarsemux_inv1
xdecint15 gray6 graybar5 graybar4 graybar3 intbar15 vdd vss coarsemux_nand4
xdecintbuf15 intbar15 int15 vdd vss coarsemux_inv1

* fine decode
xdectap0 fgraybar2 graybar1 graybar0 finebar0 vdd vss coarsemux_nand3
xdectapbuf0 finebar0 fine0 vdd vss coarsemux_inv1
xdectap1 fgraybar2 graybar1 gray0 finebar1 vdd vss coarsemux_nand3
xdectapbuf1 finebar1 fine1 vdd vss coarsemux_inv1
xdectap2 fgraybar2 gray1 gray0 finebar2 vdd vss coarsemux_nand3
xdectapbuf2 finebar2 fine2 vdd vss coarsemux_inv1
xdectap3 fgraybar2 gray1 graybar0 finebar3 vdd vss coarsemux_nand3
xdectapbuf3 finebar3 fine3 vdd vss coarsemux_inv1
xdectap4 fgray2 gray1 graybar0 finebar4 vdd vss coarsemux_nand3
xdectapbuf4 finebar4 fine4 vdd vss coarsemux_inv1
xdectap5 fgray2 gray1 gray0 finebar5 vdd vss coarsemux_nand3
xdectapbuf5 finebar5 fine5 vdd vss coarsemux_inv1
xdectap6 fgray2 graybar1 gray0 finebar6 vdd vss coarsemux_nand3
xdectapbuf6 finebar6 fine6 vdd vss coarsemux_inv1
xdectap7 fgray2 graybar1 graybar0 finebar7 vdd vss coarsemux_nand3
xdectapbuf7 finebar7 fine7 vdd vss coarsemux_inv1

* last rank: leading, lagging and fine lines, code 0 on reset
xleadreg0 int0 clk rst rstn leadsel0 vdd vss coarsemux_flop1
xleadreg1 int1 clk rst rstn leadsel1 vdd vss coarsemux_flop0
xleadreg2 int2 clk rst rstn leadsel2 vdd vss coarsemux_flop0
xleadreg3 int3 clk rst rstn leadsel3 vdd vss coarsemux_flop0
xleadreg4 int4 clk rst rstn leadsel4 vdd vss coarsemux_flop0
xleadreg5 int5 clk rst rstn leadsel5 vdd vss coarsemux_flop0
xleadreg6 int6 clk rst rstn leadsel6 vdd vss coarsemux_flop0
xleadreg7 int7 clk rst rstn leadsel7 vdd vss coarsemux_flop0
xleadreg8 int8 clk rst rstn leadsel8 vdd vss coarsemux_flop0
xleadreg9 int9 clk rst rstn leadsel9 vdd vss coarsemux_flop0
xleadreg10 int10 clk rst rstn leadsel10 vdd vss coarsemux_flop0
xleadreg11 int11 clk rst rstn leadsel11 vdd vss coarsemux_flop0
xleadreg12 int12 clk rst rstn leadsel12 vdd vss coarsemux_flop0
xleadreg13 int13 clk rst rstn leadsel13 vdd vss coarsemux_flop0
xleadreg14 int14 clk rst rstn leadsel14 vdd vss coarsemux_flop0
xleadreg15 int15 clk rst rstn leadsel15 vdd vss coarsemux_flop0
xlagreg0 int15 clk rst rstn lagsel0 vdd vss coarsemux_flop0
xlagreg1 int0 clk rst rstn lagsel1 vdd vss coarsemux_flop1
xlagreg2 int1 clk rst rstn lagsel2 vdd vss coarsemux_flop0
xlagreg3 int2 clk rst rstn lagsel3 vdd vss coarsemux_flop0
xlagreg4 int3 clk rst rstn lagsel4 vdd vss coarsemux_flop0
xlagreg5 int4 clk rst rstn lagsel5 vdd vss coarsemux_flop0
xlagreg6 int5 clk rst rstn lagsel6 vdd vss coarsemux_flop0
xlagreg7 int6 clk rst rstn lagsel7 vdd vss coarsemux_flop0
xlagreg8 int7 clk rst rstn lagsel8 vdd vss coarsemux_flop0
xlagreg9 int8 clk rst rstn lagsel9 vdd vss coarsemux_flop0
xlagreg10 int9 clk rst rstn lagsel10 vdd vss coarsemux_flop0
xlagreg11 int10 clk rst rstn lagsel11 vdd vss coarsemux_flop0
xlagreg12 int11 clk rst rstn lagsel12 vdd vss coarsemux_flop0
xlagreg13 int12 clk rst rstn lagsel13 vdd vss coarsemux_flop0
xlagreg14 int13 clk rst rstn lagsel14 vdd vss coarsemux_flop0
xlagreg15 int14 clk rst rstn lagsel15 vdd vss coarsemux_flop0
xfinereg0 fine0 clk rst rstn fsel0 vdd vss coarsemux_flop1
xfinereg1 fine1 clk rst rstn fsel1 vdd vss coarsemux_flop0
xfinereg2 fine2 clk rst rstn fsel2 vdd vss coarsemux_flop0
xfinereg3 fine3 clk rst rstn fsel3 vdd vss coarsemux_flop0
xfinereg4 fine4 clk rst rstn fsel4 vdd vss coarsemux_flop0
xfinereg5 fine5 clk rst rstn fsel5 vdd vss coarsemux_flop0
xfinereg6 fine6 clk rst rstn fsel6 vdd vss coarsemux_flop0
xfinereg7 fine7 clk rst rstn fsel7 vdd vss coarsemux_flop0

* enable complements
xleadselbar0 leadsel0 leadselbar0 vdd vss coarsemux_inv1
xleadselbar1 leadsel1 leadselbar1 vdd vss coarsemux_inv1
xleadselbar2 leadsel2 leadselbar2 vdd vss coarsemux_inv1
xleadselbar3 leadsel3 leadselbar3 vdd vss coarsemux_inv1
xleadselbar4 leadsel4 leadselbar4 vdd vss coarsemux_inv1
xleadselbar5 leadsel5 leadselbar5 vdd vss coarsemux_inv1
xleadselbar6 leadsel6 leadselbar6 vdd vss coarsemux_inv1
xleadselbar7 leadsel7 leadselbar7 vdd vss coarsemux_inv1
xleadselbar8 leadsel8 leadselbar8 vdd vss coarsemux_inv1
xleadselbar9 leadsel9 leadselbar9 vdd vss coarsemux_inv1
xleadselbar10 leadsel10 leadselbar10 vdd vss coarsemux_inv1
xleadselbar11 leadsel11 leadselbar11 vdd vss coarsemux_inv1
xleadselbar12 leadsel12 leadselbar12 vdd vss coarsemux_inv1
xleadselbar13 leadsel13 leadselbar13 vdd vss coarsemux_inv1
xleadselbar14 leadsel14 leadselbar14 vdd vss coarsemux_inv1
xleadselbar15 leadsel15 leadselbar15 vdd vss coarsemux_inv1
xlagselbar0 lagsel0 lagselbar0 vdd vss coarsemux_inv1
xlagselbar1 lagsel1 lagselbar1 vdd vss coarsemux_inv1
xlagselbar2 lagsel2 lagselbar2 vdd vss coarsemux_inv1
xlagselbar3 lagsel3 lagselbar3 vdd vss coarsemux_inv1
xlagselbar4 lagsel4 lagselbar4 vdd vss coarsemux_inv1
xlagselbar5 lagsel5 lagselbar5 vdd vss coarsemux_inv1
xlagselbar6 lagsel6 lagselbar6 vdd vss coarsemux_inv1
xlagselbar7 lagsel7 lagselbar7 vdd vss coarsemux_inv1
xlagselbar8 lagsel8 lagselbar8 vdd vss coarsemux_inv1
xlagselbar9 lagsel9 lagselbar9 vdd vss coarsemux_inv1
xlagselbar10 lagsel10 lagselbar10 vdd vss coarsemux_inv1
xlagselbar11 lagsel11 lagselbar11 vdd vss coarsemux_inv1
xlagselbar12 lagsel12 lagselbar12 vdd vss coarsemux_inv1
xlagselbar13 lagsel13 lagselbar13 vdd vss coarsemux_inv1
xlagselbar14 lagsel14 lagselbar14 vdd vss coarsemux_inv1
xlagselbar15 lagsel15 lagselbar15 vdd vss coarsemux_inv1

* phase muxes
xleadpick0 ph0 leadsel0 leadselbar0 leadbus vdd vss coarsemux_tristate
xleadpick1 ph1 leadsel1 leadselbar1 leadbus vdd vss coarsemux_tristate
xleadpick2 ph2 leadsel2 leadselbar2 leadbus vdd vss coarsemux_tristate
xleadpick3 ph3 leadsel3 leadselbar3 leadbus vdd vss coarsemux_tristate
xleadpick4 ph4 leadsel4 leadselbar4 leadbus vdd vss coarsemux_tristate
xleadpick5 ph5 leadsel5 leadselbar5 leadbus vdd vss coarsemux_tristate
xleadpick6 ph6 leadsel6 leadselbar6 leadbus vdd vss coarsemux_tristate
xleadpick7 ph7 leadsel7 leadselbar7 leadbus vdd vss coarsemux_tristate
xleadpick8 ph8 leadsel8 leadselbar8 leadbus vdd vss coarsemux_tristate
xleadpick9 ph9 leadsel9 leadselbar9 leadbus vdd vss coarsemux_tristate
xleadpick10 ph10 leadsel10 leadselbar10 leadbus vdd vss coarsemux_tristate
xleadpick11 ph11 leadsel11 leadselbar11 leadbus vdd vss coarsemux_tristate
xleadpick12 ph12 leadsel12 leadselbar12 leadbus vdd vss coarsemux_tristate
xleadpick13 ph13 leadsel13 leadselbar13 leadbus vdd vss coarsemux_tristate
xleadpick14 ph14 leadsel14 leadselbar14 leadbus vdd vss coarsemux_tristate
xleadpick15 ph15 leadsel15 leadselbar15 leadbus vdd vss coarsemux_tristate
xlagpick0 ph0 lagsel0 lagselbar0 lagbus vdd vss coarsemux_tristate
xlagpick1 ph1 lagsel1 lagselbar1 lagbus vdd vss coarsemux_tristate
xlagpick2 ph2 lagsel2 lagselbar2 lagbus vdd vss coarsemux_tristate
xlagpick3 ph3 lagsel3 lagselbar3 lagbus vdd vss coarsemux_tristate
xlagpick4 ph4 lagsel4 lagselbar4 lagbus vdd vss coarsemux_tristate
xlagpick5 ph5 lagsel5 lagselbar5 lagbus vdd vss coarsemux_tristate
xlagpick6 ph6 lagsel6 lagselbar6 lagbus vdd vss coarsemux_tristate
xlagpick7 ph7 lagsel7 lagselbar7 lagbus vdd vss coarsemux_tristate
xlagpick8 ph8 lagsel8 lagselbar8 lagbus vdd vss coarsemux_tristate
xlagpick9 ph9 lagsel9 lagselbar9 lagbus vdd vss coarsemux_tristate
xlagpick10 ph10 lagsel10 lagselbar10 lagbus vdd vss coarsemux_tristate
xlagpick11 ph11 lagsel11 lagselbar11 lagbus vdd vss coarsemux_tristate
xlagpick12 ph12 lagsel12 lagselbar12 lagbus vdd vss coarsemux_tristate
xlagpick13 ph13 lagsel13 lagselbar13 lagbus vdd vss coarsemux_tristate
xlagpick14 ph14 lagsel14 lagselbar14 lagbus vdd vss coarsemux_tristate
xlagpick15 ph15 lagsel15 lagselbar15 lagbus vdd vss coarsemux_tristate
xleaddrive leadbus lead vdd vss coarsemux_inv2
xlagdrive lagbus lag vdd vss coarsemux_inv2

* wire estimates
Cwire_lead lead vss 5f
Cwire_lag lag vss 5f
Cwire_lagload lagload vss 1f
Cwire_leadbus leadbus vss 10f
Cwire_lagbus lagbus vss 10f
Cwire_clk clk vss 30f
Cwire_fsel0 fsel0 vss 8f
Cwire_fsel1 fsel1 vss 8f
Cwire_fsel2 fsel2 vss 8f
Cwire_fsel3 fsel3 vss 8f
Cwire_fsel4 fsel4 vss 8f
Cwire_fsel5 fsel5 vss 8f
Cwire_fsel6 fsel6 vss 8f
Cwire_fsel7 fsel7 vss 8f
.ends coarsemux

* gates

.subckt coarsemux_inv1 in out vdd vss
* 2/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: small logic inverter, fanout of a few gates
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt coarsemux_inv2 in out vdd vss
* 4/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: drives a mux output or a reset spine
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt coarsemux_clkdrive in out vdd vss
* 16/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 8/0.15: 54 flops and the spine, about 300 fF, in a 40 ps edge
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt coarsemux_nand3 a b c out vdd vss
* 1/0.15: one pull-up of three
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of three
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of three
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.5/0.15: three in series
Xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: three in series
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: three in series
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt coarsemux_nand4 a b c d out vdd vss
* 1/0.15: one pull-up of four
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of four
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of four
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of four
Xpd out d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15: four in series
Xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: four in series
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: four in series
Xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: four in series
Xnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt coarsemux_xor a b out vdd vss
* four NAND2 of one size
xboth a b both vdd vss coarsemux_nand2
xleft a both left vdd vss coarsemux_nand2
xright b both right vdd vss coarsemux_nand2
xjoin left right out vdd vss coarsemux_nand2
.ends

.subckt coarsemux_nand2 a b out vdd vss
* 1/0.15: one pull-up of two
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-up of two
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: two in series
Xna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: two in series
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt coarsemux_tristate in en enbar out vdd vss
* 4/0.15: twice n, data next to the rail so idle phases stay off the bus
Xpin top in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: series enable, same size as the data device
Xpen out enbar top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: series enable, same size as the data device
Xnen out en bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: drives the shared bus (16 drains) in about 60 ps
Xnin bot in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* TSPC flop, q follows d at the rising clock, asynchronous reset to 0
.subckt coarsemux_flop0 d clk rst rstn q vdd vss
* stage 1, transparent while clk is low
* 1/0.15: series pair, minimum practical
Xpd p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, minimum practical
Xpclk1 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: single pull-down
Xnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged while clk is low
* 1/0.15: precharge in half a period
Xpclk2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, fast evaluate
Xnx y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, fast evaluate
Xnclk2 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, forced high by reset so q starts at 0
* 1/0.15: pull-up of the output stage
Xpy s3 y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.5/0.15: three in series with the reset cut
Xnclk3 s3 clk n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: three in series with the reset cut
Xny n3 y n4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: opens the pull-down during reset
Xncut n4 rstn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.5/0.15: reset pull-up, no fight since the pull-down is cut
Xpreset s3 rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* static output
* 2/0.15: drives the enable inverter and one enable gate
Xpq q s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: drives the enable inverter and one enable gate
Xnq q s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* TSPC flop, asynchronous reset to 1
.subckt coarsemux_flop1 d clk rst rstn q vdd vss
* stage 1, transparent while clk is low
* 1/0.15: series pair, minimum practical
Xpd p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, minimum practical
Xpclk1 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: single pull-down
Xnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged while clk is low
* 1/0.15: precharge in half a period
Xpclk2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, fast evaluate
Xnx y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, fast evaluate
Xnclk2 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, forced low by reset so q starts at 1
* 1.5/0.15: in series with the reset cut
Xpy s3 y p4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: opens the pull-up during reset
Xpcut p4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1/0.15: series pair of the output stage
Xnclk3 s3 clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair of the output stage
Xny n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: reset pull-down, no fight since the pull-up is cut
Xnreset s3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* static output
* 2/0.15: drives the enable inverter and one enable gate
Xpq q s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: drives the enable inverter and one enable gate
Xnq q s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Coarse mux of the replica path, code 0 wired in
* The replica only clocks the divider, so it needs no select registers. Every phase still sees
* the same tri-state gates and each bus the same drains as in the live mux, which keeps the phase
* loading and the lead and lag delays equal to the live path at code 0.
.subckt coarsemux_fixed ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ lead lag fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss

* lead and lag loads of the live clock path
xclkfirst lead leadbar vdd vss coarsemux_inv1
xclksecond leadbar leadbuf vdd vss coarsemux_inv1
xlagload lag lagload vdd vss coarsemux_inv1

* phase muxes, phase 0 leading and phase 1 lagging
xleadpick0 ph0 vdd vss leadbus vdd vss coarsemux_tristate
xleadpick1 ph1 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick2 ph2 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick3 ph3 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick4 ph4 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick5 ph5 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick6 ph6 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick7 ph7 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick8 ph8 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick9 ph9 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick10 ph10 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick11 ph11 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick12 ph12 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick13 ph13 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick14 ph14 vss vdd leadbus vdd vss coarsemux_tristate
xleadpick15 ph15 vss vdd leadbus vdd vss coarsemux_tristate
xlagpick0 ph0 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick1 ph1 vdd vss lagbus vdd vss coarsemux_tristate
xlagpick2 ph2 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick3 ph3 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick4 ph4 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick5 ph5 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick6 ph6 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick7 ph7 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick8 ph8 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick9 ph9 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick10 ph10 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick11 ph11 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick12 ph12 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick13 ph13 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick14 ph14 vss vdd lagbus vdd vss coarsemux_tristate
xlagpick15 ph15 vss vdd lagbus vdd vss coarsemux_tristate
xleaddrive leadbus lead vdd vss coarsemux_inv2
xlagdrive lagbus lag vdd vss coarsemux_inv2

* tap 0 selected, tie cells on the fine lines
xfinetie0 vss fsel0 vdd vss coarsemux_inv1
xfinetie1 vdd fsel1 vdd vss coarsemux_inv1
xfinetie2 vdd fsel2 vdd vss coarsemux_inv1
xfinetie3 vdd fsel3 vdd vss coarsemux_inv1
xfinetie4 vdd fsel4 vdd vss coarsemux_inv1
xfinetie5 vdd fsel5 vdd vss coarsemux_inv1
xfinetie6 vdd fsel6 vdd vss coarsemux_inv1
xfinetie7 vdd fsel7 vdd vss coarsemux_inv1

* wire estimates
Cwire_lead lead vss 5f
Cwire_lag lag vss 5f
Cwire_lagload lagload vss 1f
Cwire_leadbus leadbus vss 10f
Cwire_lagbus lagbus vss 10f
.ends coarsemux_fixed
