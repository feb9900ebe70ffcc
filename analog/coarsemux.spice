* coarsemux: 16:2 phase select with its Gray synchronisers, select ranks and select clocks
.subckt coarsemux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 lead lag
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss

* Select clocks: the coarse clock from the phase one interval ahead of the leading phase, on a
* fast pick of its own, the fine clock from the lagging output. Lead carries a copy of the fine
* clock input, so both mux outputs see the same load.
xclockpick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ member0 member1 member2 member3 group0 group1 group2 group3 clockbar vdd vss coarsemux_clockpick
xclock clockbar lag vbp vbn band0 band1 band2 clkc clkf vdd vss selectclock
xleadload lead leadload vdd vss coarsemux_inv1

* reset drive
xrstbar rst_n rst vdd vss coarsemux_inv2
xrstbuf rst rstn vdd vss coarsemux_inv2

* Both synchroniser flops run on the fine clock, the later of the two, so the second flop is
* the staging register that both ranks read in the next output cycle. They are cleared with the
* ranks, so a reset shorter than two clocks, or released next to a clock edge, still stages code
* 0. Left at their power-up state they staged a two-hot code in the closed loop at tt, and the
* select clocks stopped for good.
xsyncfirst0 g0 clkf rst rstn meta0 vdd vss coarsemux_flop0
xsyncsecond0 meta0 clkf rst rstn gray0 vdd vss coarsemux_flop0
xsyncfirst1 g1 clkf rst rstn meta1 vdd vss coarsemux_flop0
xsyncsecond1 meta1 clkf rst rstn gray1 vdd vss coarsemux_flop0
xsyncfirst2 g2 clkf rst rstn meta2 vdd vss coarsemux_flop0
xsyncsecond2 meta2 clkf rst rstn gray2 vdd vss coarsemux_flop0
xsyncfirst3 g3 clkf rst rstn meta3 vdd vss coarsemux_flop0
xsyncsecond3 meta3 clkf rst rstn gray3 vdd vss coarsemux_flop0
xsyncfirst4 g4 clkf rst rstn meta4 vdd vss coarsemux_flop0
xsyncsecond4 meta4 clkf rst rstn gray4 vdd vss coarsemux_flop0
xsyncfirst5 g5 clkf rst rstn meta5 vdd vss coarsemux_flop0
xsyncsecond5 meta5 clkf rst rstn gray5 vdd vss coarsemux_flop0
xsyncfirst6 g6 clkf rst rstn meta6 vdd vss coarsemux_flop0
xsyncsecond6 meta6 clkf rst rstn gray6 vdd vss coarsemux_flop0

* binary bit 2 of the code, the top bit of the tap's own Gray code
xgray2bar gray2 gray2bar vdd vss coarsemux_inv1
xparitylow gray3 gray3bar gray4 gray4bar parlow parlowbar vdd vss coarsemux_xor
xparityhigh gray5 gray5bar gray6 gray6bar parhigh parhighbar vdd vss coarsemux_xor
xparity parlow parlowbar parhigh parhighbar parity paritybar vdd vss coarsemux_xor
xfinetop gray2 gray2bar parity paritybar fgray2 fgray2bar vdd vss coarsemux_xor

* member and group decode of the staged code, ahead of the coarse rank
xgray3bar gray3 gray3bar vdd vss coarsemux_inv1
xgray4bar gray4 gray4bar vdd vss coarsemux_inv1
xgray5bar gray5 gray5bar vdd vss coarsemux_inv1
xgray6bar gray6 gray6bar vdd vss coarsemux_inv1
xdecmember0 gray4bar gray3bar memberhotbar0 vdd vss coarsemux_nand2
xdecmemberbuf0 memberhotbar0 memberhot0 vdd vss coarsemux_inv1
xdecmember1 gray4bar gray3 memberhotbar1 vdd vss coarsemux_nand2
xdecmemberbuf1 memberhotbar1 memberhot1 vdd vss coarsemux_inv1
xdecmember2 gray4 gray3 memberhotbar2 vdd vss coarsemux_nand2
xdecmemberbuf2 memberhotbar2 memberhot2 vdd vss coarsemux_inv1
xdecmember3 gray4 gray3bar memberhotbar3 vdd vss coarsemux_nand2
xdecmemberbuf3 memberhotbar3 memberhot3 vdd vss coarsemux_inv1
xdecgroup0 gray6bar gray5bar grouphotbar0 vdd vss coarsemux_nand2
xdecgroupbuf0 grouphotbar0 grouphot0 vdd vss coarsemux_inv1
xdecgroup1 gray6bar gray5 grouphotbar1 vdd vss coarsemux_nand2
xdecgroupbuf1 grouphotbar1 grouphot1 vdd vss coarsemux_inv1
xdecgroup2 gray6 gray5 grouphotbar2 vdd vss coarsemux_nand2
xdecgroupbuf2 grouphotbar2 grouphot2 vdd vss coarsemux_inv1
xdecgroup3 gray6 gray5bar grouphotbar3 vdd vss coarsemux_nand2
xdecgroupbuf3 grouphotbar3 grouphot3 vdd vss coarsemux_inv1

* Coarse rank: two flops a member or group line, one for each polarity, so that both enables of
* a tri-state move one flop delay after the coarse clock. A line's true flop is set on reset for
* member 0 and group 0 and cleared for the others, and its complement flop the other way, so
* code 0 comes out of reset.
xmemberreg0 memberhot0 clkc rst rstn member0 vdd vss coarsemux_flopsel1
xmemberreg1 memberhot1 clkc rst rstn member1 vdd vss coarsemux_flopsel
xmemberreg2 memberhot2 clkc rst rstn member2 vdd vss coarsemux_flopsel
xmemberreg3 memberhot3 clkc rst rstn member3 vdd vss coarsemux_flopsel
xmemberbarreg0 memberhotbar0 clkc rst rstn memberbar0 vdd vss coarsemux_flopsel
xmemberbarreg1 memberhotbar1 clkc rst rstn memberbar1 vdd vss coarsemux_flopsel1
xmemberbarreg2 memberhotbar2 clkc rst rstn memberbar2 vdd vss coarsemux_flopsel1
xmemberbarreg3 memberhotbar3 clkc rst rstn memberbar3 vdd vss coarsemux_flopsel1
xgroupreg0 grouphot0 clkc rst rstn group0 vdd vss coarsemux_flopsel1
xgroupreg1 grouphot1 clkc rst rstn group1 vdd vss coarsemux_flopsel
xgroupreg2 grouphot2 clkc rst rstn group2 vdd vss coarsemux_flopsel
xgroupreg3 grouphot3 clkc rst rstn group3 vdd vss coarsemux_flopsel
xgroupbarreg0 grouphotbar0 clkc rst rstn groupbar0 vdd vss coarsemux_flopsel
xgroupbarreg1 grouphotbar1 clkc rst rstn groupbar1 vdd vss coarsemux_flopsel1
xgroupbarreg2 grouphotbar2 clkc rst rstn groupbar2 vdd vss coarsemux_flopsel1
xgroupbarreg3 grouphotbar3 clkc rst rstn groupbar3 vdd vss coarsemux_flopsel1

* Fine rank: the tap in Gray, decoded behind the rank. One flop changes a step, so the
* decode moves from one tap line to the next without passing any other.
xfinereg2 fgray2 clkf rst rstn fg2 vdd vss coarsemux_flop0
xfinereg1 gray1 clkf rst rstn fg1 vdd vss coarsemux_flop0
xfinereg0 gray0 clkf rst rstn fg0 vdd vss coarsemux_flop0
xfg0bar fg0 fg0bar vdd vss coarsemux_inv1
xfg1bar fg1 fg1bar vdd vss coarsemux_inv1
xfg2bar fg2 fg2bar vdd vss coarsemux_inv1

* tap lines
xdectap0 fg2bar fg1bar fg0bar finebar0 vdd vss coarsemux_nand3
xdectapbuf0 finebar0 fsel0 vdd vss coarsemux_inv2
xdectap1 fg2bar fg1bar fg0 finebar1 vdd vss coarsemux_nand3
xdectapbuf1 finebar1 fsel1 vdd vss coarsemux_inv2
xdectap2 fg2bar fg1 fg0 finebar2 vdd vss coarsemux_nand3
xdectapbuf2 finebar2 fsel2 vdd vss coarsemux_inv2
xdectap3 fg2bar fg1 fg0bar finebar3 vdd vss coarsemux_nand3
xdectapbuf3 finebar3 fsel3 vdd vss coarsemux_inv2
xdectap4 fg2 fg1 fg0bar finebar4 vdd vss coarsemux_nand3
xdectapbuf4 finebar4 fsel4 vdd vss coarsemux_inv2
xdectap5 fg2 fg1 fg0 finebar5 vdd vss coarsemux_nand3
xdectapbuf5 finebar5 fsel5 vdd vss coarsemux_inv2
xdectap6 fg2 fg1bar fg0 finebar6 vdd vss coarsemux_nand3
xdectapbuf6 finebar6 fsel6 vdd vss coarsemux_inv2
xdectap7 fg2 fg1bar fg0bar finebar7 vdd vss coarsemux_nand3
xdectapbuf7 finebar7 fsel7 vdd vss coarsemux_inv2

xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 member0 member1 member2 member3 memberbar0 memberbar1 memberbar2 memberbar3
+ group0 group1 group2 group3 groupbar0 groupbar1 groupbar2 groupbar3 lead lag vdd vss coarsemux_pick

* wire estimates
Cwire_clkc clkc vss 10f
Cwire_clkf clkf vss 25f
Cwire_member0 member0 vss 12f
Cwire_memberbar0 memberbar0 vss 12f
Cwire_member1 member1 vss 12f
Cwire_memberbar1 memberbar1 vss 12f
Cwire_member2 member2 vss 12f
Cwire_memberbar2 memberbar2 vss 12f
Cwire_member3 member3 vss 12f
Cwire_memberbar3 memberbar3 vss 12f
Cwire_group0 group0 vss 6f
Cwire_groupbar0 groupbar0 vss 6f
Cwire_group1 group1 vss 6f
Cwire_groupbar1 groupbar1 vss 6f
Cwire_group2 group2 vss 6f
Cwire_groupbar2 groupbar2 vss 6f
Cwire_group3 group3 vss 6f
Cwire_groupbar3 groupbar3 vss 6f
Cwire_fsel0 fsel0 vss 8f
Cwire_fsel1 fsel1 vss 8f
Cwire_fsel2 fsel2 vss 8f
Cwire_fsel3 fsel3 vss 8f
Cwire_fsel4 fsel4 vss 8f
Cwire_fsel5 fsel5 vss 8f
Cwire_fsel6 fsel6 vss 8f
Cwire_fsel7 fsel7 vss 8f
.ends coarsemux

* Leading and lagging muxes, two levels of four. Slot k of the leading mux takes phase k and
* slot k of the lagging mux phase k+1. Within a group the member order runs back and forth
* (0 1 2 3, then 3 2 1 0), so every code step changes either the member or the group, never both.
.subckt coarsemux_pick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ member0 member1 member2 member3 memberbar0 memberbar1 memberbar2 memberbar3
+ group0 group1 group2 group3 groupbar0 groupbar1 groupbar2 groupbar3 lead lag vdd vss
* leading phase, first level onto one local bus a group
xleadpick0 ph0 member0 memberbar0 leadlocal0 vdd vss coarsemux_tristate
xleadpick1 ph1 member1 memberbar1 leadlocal0 vdd vss coarsemux_tristate
xleadpick2 ph2 member2 memberbar2 leadlocal0 vdd vss coarsemux_tristate
xleadpick3 ph3 member3 memberbar3 leadlocal0 vdd vss coarsemux_tristate
xleadpick4 ph4 member3 memberbar3 leadlocal1 vdd vss coarsemux_tristate
xleadpick5 ph5 member2 memberbar2 leadlocal1 vdd vss coarsemux_tristate
xleadpick6 ph6 member1 memberbar1 leadlocal1 vdd vss coarsemux_tristate
xleadpick7 ph7 member0 memberbar0 leadlocal1 vdd vss coarsemux_tristate
xleadpick8 ph8 member0 memberbar0 leadlocal2 vdd vss coarsemux_tristate
xleadpick9 ph9 member1 memberbar1 leadlocal2 vdd vss coarsemux_tristate
xleadpick10 ph10 member2 memberbar2 leadlocal2 vdd vss coarsemux_tristate
xleadpick11 ph11 member3 memberbar3 leadlocal2 vdd vss coarsemux_tristate
xleadpick12 ph12 member3 memberbar3 leadlocal3 vdd vss coarsemux_tristate
xleadpick13 ph13 member2 memberbar2 leadlocal3 vdd vss coarsemux_tristate
xleadpick14 ph14 member1 memberbar1 leadlocal3 vdd vss coarsemux_tristate
xleadpick15 ph15 member0 memberbar0 leadlocal3 vdd vss coarsemux_tristate
* leading phase, second level
xleadgroup0 leadlocal0 group0 groupbar0 leadbus vdd vss coarsemux_tristate2
xleadgroup1 leadlocal1 group1 groupbar1 leadbus vdd vss coarsemux_tristate2
xleadgroup2 leadlocal2 group2 groupbar2 leadbus vdd vss coarsemux_tristate2
xleadgroup3 leadlocal3 group3 groupbar3 leadbus vdd vss coarsemux_tristate2
xleaddrive leadbus lead vdd vss coarsemux_busdrive
* laging phase, first level onto one local bus a group
xlagpick0 ph1 member0 memberbar0 laglocal0 vdd vss coarsemux_tristate
xlagpick1 ph2 member1 memberbar1 laglocal0 vdd vss coarsemux_tristate
xlagpick2 ph3 member2 memberbar2 laglocal0 vdd vss coarsemux_tristate
xlagpick3 ph4 member3 memberbar3 laglocal0 vdd vss coarsemux_tristate
xlagpick4 ph5 member3 memberbar3 laglocal1 vdd vss coarsemux_tristate
xlagpick5 ph6 member2 memberbar2 laglocal1 vdd vss coarsemux_tristate
xlagpick6 ph7 member1 memberbar1 laglocal1 vdd vss coarsemux_tristate
xlagpick7 ph8 member0 memberbar0 laglocal1 vdd vss coarsemux_tristate
xlagpick8 ph9 member0 memberbar0 laglocal2 vdd vss coarsemux_tristate
xlagpick9 ph10 member1 memberbar1 laglocal2 vdd vss coarsemux_tristate
xlagpick10 ph11 member2 memberbar2 laglocal2 vdd vss coarsemux_tristate
xlagpick11 ph12 member3 memberbar3 laglocal2 vdd vss coarsemux_tristate
xlagpick12 ph13 member3 memberbar3 laglocal3 vdd vss coarsemux_tristate
xlagpick13 ph14 member2 memberbar2 laglocal3 vdd vss coarsemux_tristate
xlagpick14 ph15 member1 memberbar1 laglocal3 vdd vss coarsemux_tristate
xlagpick15 ph0 member0 memberbar0 laglocal3 vdd vss coarsemux_tristate
* laging phase, second level
xlaggroup0 laglocal0 group0 groupbar0 lagbus vdd vss coarsemux_tristate2
xlaggroup1 laglocal1 group1 groupbar1 lagbus vdd vss coarsemux_tristate2
xlaggroup2 laglocal2 group2 groupbar2 lagbus vdd vss coarsemux_tristate2
xlaggroup3 laglocal3 group3 groupbar3 lagbus vdd vss coarsemux_tristate2
xlagdrive lagbus lag vdd vss coarsemux_busdrive

* wire estimates
Cwire_leadlocal0 leadlocal0 vss 3f
Cwire_leadlocal1 leadlocal1 vss 3f
Cwire_leadlocal2 leadlocal2 vss 3f
Cwire_leadlocal3 leadlocal3 vss 3f
Cwire_leadbus leadbus vss 4f
Cwire_lead lead vss 5f
Cwire_laglocal0 laglocal0 vss 3f
Cwire_laglocal1 laglocal1 vss 3f
Cwire_laglocal2 laglocal2 vss 3f
Cwire_laglocal3 laglocal3 vss 3f
Cwire_lagbus lagbus vss 4f
Cwire_lag lag vss 5f
.ends coarsemux_pick

* Select clocks: replica ring stages, biased and banded as the ring, so both clocks keep their
* place in the ring interval at every corner and frequency. The coarse clock rises two stages
* after the clock phase (one interval ahead of the leading phase) falls, the fine clock one stage
* after the lagging output falls, which follows the string's own fall.
.subckt selectclock clockbar lag vbp vbn band0 band1 band2 clkc clkf vdd vss

* complementary drive of the first stage of each chain
xcpbuf clockbar cpbuf vdd vss selectclock_split
xlagbar lag lagbar vdd vss coarsemux_inv1
xlagbuf lagbar lagbuf vdd vss coarsemux_inv2

* Bias copy of the replica stages. Their head and foot gates kick the bias lines at the select
* clocks' own times, which move one interval with each coarse step, and on the ring's own lines
* those kicks shifted the ring's phases by up to 8 ps and its period by up to 10 ps at a coarse
* change. A series resistor and a local capacitor keep the kicks here.
* 20 kohm: 61 squares at 325 ohm, a 30 ns pole with the 1.5 pF below, fifteen periods
Xbiasrp vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=21
* 20 kohm: as the vbp filter
Xbiasrn vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=21
* 20/5: about 0.85 pF of gate to the supply, with the stages' own 0.6 pF
Xbiascp vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/5: about 0.85 pF of gate to ground
Xbiascn vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica stages, each node loaded as a ring node (next stage, band bank, phase buffer input)
xstage1 clockbar cpbuf c1p c1n vbpf vbnf vdd vss delaycell
xstage2 c1p c1n c2p c2n vbpf vbnf vdd vss delaycell
xstage3 lagbuf lagbar f1p f1n vbpf vbnf vdd vss delaycell
xbankc1p c1p band0 band1 band2 vdd vss bandbank
xbankc1n c1n band0 band1 band2 vdd vss bandbank
xbankc2p c2p band0 band1 band2 vdd vss bandbank
xbankc2n c2n band0 band1 band2 vdd vss bandbank
xbankf1p f1p band0 band1 band2 vdd vss bandbank
xbankf1n f1n band0 band1 band2 vdd vss bandbank
xrecvc1p c1p dummyc1p vdd vss selectclock_recv
xrecvc1n c1n dummyc1n vdd vss selectclock_recv
xrecvc2p c2p clkcbar vdd vss selectclock_recvwide
xrecvc2n c2n dummyc2 vdd vss selectclock_recvwide
xrecvf1p f1p clkfbar vdd vss selectclock_recv
xrecvf1n f1n dummyf1 vdd vss selectclock_recv

* clock drivers
xdrivec clkcbar clkc vdd vss selectclock_drive
xdrivef clkfbar clkf vdd vss selectclock_drive

* wire estimates
Cwire_c1p c1p vss 3f
Cwire_c1n c1n vss 3f
Cwire_c2p c2p vss 3f
Cwire_c2n c2n vss 3f
Cwire_f1p f1p vss 3f
Cwire_f1n f1n vss 3f
.ends selectclock

* Clock pick: phase k-1, inverted, while interval k is selected, from slot lines decoded from the
* rank's lines. Phase k-1 feeds neither mux at that code, so the pick's gate, whose output swings,
* adds no load to the phases that make the output edge. Its delay sets where the coarse clock
* falls in the interval, so the edge that times the clock passes one series pair (the slot's
* pull-up) and a single device in each later gate. A new slot turns on a flop delay before the old
* one turns off, and both picked phases are low while they move, so the pick does not glitch.
.subckt coarsemux_clockpick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ member0 member1 member2 member3 group0 group1 group2 group3 out vdd vss
* slot lines
xslotdec0 member0 group0 slotbar0 vdd vss coarsemux_nand2
xslotdec1 member1 group0 slotbar1 vdd vss coarsemux_nand2
xslotdec2 member2 group0 slotbar2 vdd vss coarsemux_nand2
xslotdec3 member3 group0 slotbar3 vdd vss coarsemux_nand2
xslotdec4 member3 group1 slotbar4 vdd vss coarsemux_nand2
xslotdec5 member2 group1 slotbar5 vdd vss coarsemux_nand2
xslotdec6 member1 group1 slotbar6 vdd vss coarsemux_nand2
xslotdec7 member0 group1 slotbar7 vdd vss coarsemux_nand2
xslotdec8 member0 group2 slotbar8 vdd vss coarsemux_nand2
xslotdec9 member1 group2 slotbar9 vdd vss coarsemux_nand2
xslotdec10 member2 group2 slotbar10 vdd vss coarsemux_nand2
xslotdec11 member3 group2 slotbar11 vdd vss coarsemux_nand2
xslotdec12 member3 group3 slotbar12 vdd vss coarsemux_nand2
xslotdec13 member2 group3 slotbar13 vdd vss coarsemux_nand2
xslotdec14 member1 group3 slotbar14 vdd vss coarsemux_nand2
xslotdec15 member0 group3 slotbar15 vdd vss coarsemux_nand2

* selected phase, inverted
xslot0 ph15 slotbar0 picked0 vdd vss coarsemux_nor2pick
xslot1 ph0 slotbar1 picked1 vdd vss coarsemux_nor2pick
xslot2 ph1 slotbar2 picked2 vdd vss coarsemux_nor2pick
xslot3 ph2 slotbar3 picked3 vdd vss coarsemux_nor2pick
xslot4 ph3 slotbar4 picked4 vdd vss coarsemux_nor2pick
xslot5 ph4 slotbar5 picked5 vdd vss coarsemux_nor2pick
xslot6 ph5 slotbar6 picked6 vdd vss coarsemux_nor2pick
xslot7 ph6 slotbar7 picked7 vdd vss coarsemux_nor2pick
xslot8 ph7 slotbar8 picked8 vdd vss coarsemux_nor2pick
xslot9 ph8 slotbar9 picked9 vdd vss coarsemux_nor2pick
xslot10 ph9 slotbar10 picked10 vdd vss coarsemux_nor2pick
xslot11 ph10 slotbar11 picked11 vdd vss coarsemux_nor2pick
xslot12 ph11 slotbar12 picked12 vdd vss coarsemux_nor2pick
xslot13 ph12 slotbar13 picked13 vdd vss coarsemux_nor2pick
xslot14 ph13 slotbar14 picked14 vdd vss coarsemux_nor2pick
xslot15 ph14 slotbar15 picked15 vdd vss coarsemux_nor2pick

* any slot of a group, then any group
xgroup0 picked0 picked1 picked2 picked3 anybar0 vdd vss coarsemux_nor4pick
xgroup1 picked4 picked5 picked6 picked7 anybar1 vdd vss coarsemux_nor4pick
xgroup2 picked8 picked9 picked10 picked11 anybar2 vdd vss coarsemux_nor4pick
xgroup3 picked12 picked13 picked14 picked15 anybar3 vdd vss coarsemux_nor4pick
xjoin anybar0 anybar1 anybar2 anybar3 out vdd vss coarsemux_nand4pick

* wire estimates
Cwire_out out vss 5f
.ends coarsemux_clockpick

.subckt coarsemux_nor2pick a b out vdd vss
* 4/0.15: two in series, the pull-up that times the clock. The phase device sits at the output,
* so the inner node of a selected slot already rests at the supply.
Xpa out a top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: two in series
Xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/0.15: one pull-down of two
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: one pull-down of two
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt coarsemux_nand4pick a b c d out vdd vss
* 6/0.15: one pull-up of four, times the clock into a replica stage input and an inverter
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: one pull-up of four
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: one pull-up of four
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: one pull-up of four
Xpd out d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.15: four in series, on the edge that does not time the clock
Xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: four in series
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: four in series
Xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: four in series
Xnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt coarsemux_nor4pick a b c d out vdd vss
* 4/0.15: four in series, on the edge that does not time the clock, wide enough that the pick's
* output falls well inside the half period at 600 MHz
Xpa top1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: four in series
Xpb top2 b top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: four in series
Xpc top3 c top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: four in series
Xpd out d top3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: one pull-down of four, times the clock
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: one pull-down of four
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: one pull-down of four
Xnc out c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: one pull-down of four
Xnd out d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt selectclock_split in out vdd vss
* 8/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/0.15: drives one side of a replica stage input, about 35 fF, so that the two sides start close
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt selectclock_recv in out vdd vss
* 2/0.15 and 1/0.15: the ring's phase buffer input, so each replica node is loaded as a ring node
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt selectclock_recvwide in out vdd vss
* 6/0.15 and 3/0.15: three phase-buffer inputs, so it drives the clock driver at a fanout of two.
* The extra load slows the last replica stage by a share of its own delay, which follows the period.
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt selectclock_drive in out vdd vss
* 12/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 6/0.15: up to 17 flops and the spine, about 200 fF, in a 50 ps edge
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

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
* 2/0.15: drives a clock, the tap lines or a reset spine
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt coarsemux_busdrive in out vdd vss
* 6/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.15: drives a pre-buffer input and a select clock input, wide for matching
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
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

* XOR from both polarities of its inputs: a pass-gate pair picks b or its complement, and two
* inverters restore the level. Static decode only, so the pass gates need no speed.
.subckt coarsemux_xor a abar b bbar out outbar vdd vss
* 1/0.15 pairs: pass b while a is low, the complement of b while a is high
Xpassbn pick abar b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpassbp pick a b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpasscn pick a bbar vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpasscp pick abar bbar vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore pick outbar vdd vss coarsemux_inv1
xout outbar out vdd vss coarsemux_inv1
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
* 6/0.15: twice n, data next to the rail so idle phases stay off the bus
Xpin top in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: series enable, same size as the data device
Xpen out enbar top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.15: series enable, same size as the data device
Xnen out en bot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: wide for matching, since its delay sets part of each coarse step
Xnin bot in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt coarsemux_tristate2 in en enbar out vdd vss
* 8/0.15: twice n, data next to the rail
Xpin top in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.15: series enable, same size as the data device
Xpen out enbar top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/0.15: series enable, same size as the data device
Xnen out en bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: wide for matching, since the lead and lag paths differ in this stage at every code
Xnin bot in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* 1/0.15: clears y under reset while the clock is high, so a release before the clock has run
* leaves s3 high instead of evaluating a stale y
Xnrst y rst n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* 2/0.15: drives the literal inverter and the decode or the next flop
Xpq q s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: drives the literal inverter and the decode or the next flop
Xnq q s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* TSPC flop of the coarse rank, reset to 0: a wide output stage drives eight enable gates
.subckt coarsemux_flopsel d clk rst rstn q vdd vss
* stage 1, transparent while clk is low
* 1/0.15: series pair, minimum practical
Xpd p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, minimum practical
Xpclk1 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: single pull-down
Xnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged while clk is low
* 1.5/0.15: precharge in half a period
Xpclk2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: series pair, fast evaluate
Xnx y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: series pair, fast evaluate
Xnclk2 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1/0.15: clears y under reset while the clock is high, so a release before the clock has run
* leaves s3 high instead of evaluating a stale y
Xnrst y rst n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, forced high by reset so q starts at 0
* 4/0.15: pull-up of the output stage, wide since it times a line's turn-off
Xpy s3 y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3/0.15: three in series with the reset cut, fast into the wide output stage
Xnclk3 s3 clk n3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: three in series with the reset cut
Xny n3 y n4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.15: opens the pull-down during reset
Xncut n4 rstn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.5/0.15: reset pull-up, no fight since the pull-down is cut
Xpreset s3 rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* static output
* 6/0.15: eight enable gates, four slot decoders and the wire
Xpq q s3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.15: eight enable gates, four slot decoders and the wire
Xnq q s3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* TSPC flop of the coarse rank, set to 1
.subckt coarsemux_flopsel1 d clk rst rstn q vdd vss
* stage 1, transparent while clk is low
* 1/0.15: series pair, minimum practical
Xpd p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: series pair, minimum practical
Xpclk1 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: single pull-down
Xnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/0.15: holds x low under reset, beats the series pull-up pair
Xnxset x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2, precharged while clk is low
* 1.5/0.15: precharge in half a period
Xpclk2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: series pair, fast evaluate
Xnx y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: series pair, fast evaluate
Xnclk2 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1/0.15: holds y high under reset while the clock is high, so a release before the clock has
* run leaves s3 low instead of evaluating a stale y
Xpyset y rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, forced low by reset so q starts at 1
* 6/0.15: two in series with the reset cut, wide since it times a line's turn-off
Xpy s3 y p3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: opens the pull-up during reset
Xpcut p3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2/0.15: two in series, fast into the wide output stage
Xnclk3 s3 clk n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: two in series
Xny n3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: reset pull-down, no fight since the pull-up is cut
Xnset s3 rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static output
* 6/0.15: eight enable gates, four slot decoders and the wire
Xpq q s3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.15: eight enable gates, four slot decoders and the wire
Xnq q s3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends


* Coarse mux of the replica path, code 0 wired in
* The replica only clocks the divider, so it needs no select ranks. Its mux is the live one with
* member 0 and group 0 tied on, so every phase sees the same gates and the lead and lag paths
* the same delays as the live path at code 0.
.subckt coarsemux_fixed ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ lead lag fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vdd vss

* loads of the live select clock inputs
xleadload lead leadload vdd vss coarsemux_inv1
xlagload lag lagload vdd vss coarsemux_inv1

xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss vss vss vss vdd vdd vdd
+ vdd vss vss vss vss vdd vdd vdd lead lag vdd vss coarsemux_pick

* tap 0 selected, tie cells on the fine lines
xfinetie0 vss fsel0 vdd vss coarsemux_inv1
xfinetie1 vdd fsel1 vdd vss coarsemux_inv1
xfinetie2 vdd fsel2 vdd vss coarsemux_inv1
xfinetie3 vdd fsel3 vdd vss coarsemux_inv1
xfinetie4 vdd fsel4 vdd vss coarsemux_inv1
xfinetie5 vdd fsel5 vdd vss coarsemux_inv1
xfinetie6 vdd fsel6 vdd vss coarsemux_inv1
xfinetie7 vdd fsel7 vdd vss coarsemux_inv1
.ends coarsemux_fixed
