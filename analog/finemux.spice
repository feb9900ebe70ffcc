* finemux: 8:1 tap select, eight identical receiver, sharpener and tri-state paths onto one bus
.subckt finemux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 out vdd vss

* tap receivers, the sampling threshold of each step
xreceive0 tap0 tapbar0 vdd vss finemux_receiver
xreceive1 tap1 tapbar1 vdd vss finemux_receiver
xreceive2 tap2 tapbar2 vdd vss finemux_receiver
xreceive3 tap3 tapbar3 vdd vss finemux_receiver
xreceive4 tap4 tapbar4 vdd vss finemux_receiver
xreceive5 tap5 tapbar5 vdd vss finemux_receiver
xreceive6 tap6 tapbar6 vdd vss finemux_receiver
xreceive7 tap7 tapbar7 vdd vss finemux_receiver

* sharpeners
xsharpen0 tapbar0 sharp0 vdd vss finemux_sharpen
xsharpen1 tapbar1 sharp1 vdd vss finemux_sharpen
xsharpen2 tapbar2 sharp2 vdd vss finemux_sharpen
xsharpen3 tapbar3 sharp3 vdd vss finemux_sharpen
xsharpen4 tapbar4 sharp4 vdd vss finemux_sharpen
xsharpen5 tapbar5 sharp5 vdd vss finemux_sharpen
xsharpen6 tapbar6 sharp6 vdd vss finemux_sharpen
xsharpen7 tapbar7 sharp7 vdd vss finemux_sharpen

* enable complements
xselbar0 fsel0 fselbar0 vdd vss finemux_inv
xselbar1 fsel1 fselbar1 vdd vss finemux_inv
xselbar2 fsel2 fselbar2 vdd vss finemux_inv
xselbar3 fsel3 fselbar3 vdd vss finemux_inv
xselbar4 fsel4 fselbar4 vdd vss finemux_inv
xselbar5 fsel5 fselbar5 vdd vss finemux_inv
xselbar6 fsel6 fselbar6 vdd vss finemux_inv
xselbar7 fsel7 fselbar7 vdd vss finemux_inv

* tap select
* The bus drives the output buffer directly. With the sharpener in each path, leaving out the
* old bus driver keeps clk_out rising on the tap's rise.
xpick0 sharp0 fsel0 fselbar0 out vdd vss finemux_tristate
xpick1 sharp1 fsel1 fselbar1 out vdd vss finemux_tristate
xpick2 sharp2 fsel2 fselbar2 out vdd vss finemux_tristate
xpick3 sharp3 fsel3 fselbar3 out vdd vss finemux_tristate
xpick4 sharp4 fsel4 fselbar4 out vdd vss finemux_tristate
xpick5 sharp5 fsel5 fselbar5 out vdd vss finemux_tristate
xpick6 sharp6 fsel6 fselbar6 out vdd vss finemux_tristate
xpick7 sharp7 fsel7 fselbar7 out vdd vss finemux_tristate

* wire estimates
Cwire_out out vss 9f
.ends finemux

* gates

* Every receiver sees the same load whichever tap is selected, so the taps' loads do not move with the code.
.subckt finemux_receiver in out vdd vss
* 6/0.25: twice n, threshold near mid-rail
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3/0.25: 2.5 times the first receiver's area, about 1 ps of delay sigma at a 5.7 V/ns tap slope
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* The receiver's output still follows the slow tap, and a tri-state on it turns on over tens of
* picoseconds, so its threshold offset shows up in time. The sharpener hands the tri-state an edge
* of about 20 ps.
.subckt finemux_sharpen in out vdd vss
* 3/0.15: the gate load that the receiver had before, so the taps' loads stay as fitted
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.5/0.15: as above
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwire_out out vss 1f
.ends

.subckt finemux_inv in out vdd vss
* 1/0.15: static enable, no speed needed
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: static enable, no speed needed
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt finemux_tristate in en enbar out vdd vss
* 1.5/0.15: data next to the rail so idle taps stay off the bus; this half only gives clk_out's
* fall, so it is kept small to keep the bus light
Xpin top in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/0.15: series enable, same size as the data device
Xpen out enbar top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 4/0.15: series enable, same size as the data device
Xnen out en bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: gives clk_out's rise; wide and short, so on the sharp edge its threshold and current
* errors cost little time
Xnin bot in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
