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
xsharpen0 tapbar0 tapbuf0 sharpbar0 vdd vss finemux_sharpen
xsharpen1 tapbar1 tapbuf1 sharpbar1 vdd vss finemux_sharpen
xsharpen2 tapbar2 tapbuf2 sharpbar2 vdd vss finemux_sharpen
xsharpen3 tapbar3 tapbuf3 sharpbar3 vdd vss finemux_sharpen
xsharpen4 tapbar4 tapbuf4 sharpbar4 vdd vss finemux_sharpen
xsharpen5 tapbar5 tapbuf5 sharpbar5 vdd vss finemux_sharpen
xsharpen6 tapbar6 tapbuf6 sharpbar6 vdd vss finemux_sharpen
xsharpen7 tapbar7 tapbuf7 sharpbar7 vdd vss finemux_sharpen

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
xpick0 sharpbar0 fsel0 fselbar0 bus vdd vss finemux_tristate
xpick1 sharpbar1 fsel1 fselbar1 bus vdd vss finemux_tristate
xpick2 sharpbar2 fsel2 fselbar2 bus vdd vss finemux_tristate
xpick3 sharpbar3 fsel3 fselbar3 bus vdd vss finemux_tristate
xpick4 sharpbar4 fsel4 fselbar4 bus vdd vss finemux_tristate
xpick5 sharpbar5 fsel5 fselbar5 bus vdd vss finemux_tristate
xpick6 sharpbar6 fsel6 fselbar6 bus vdd vss finemux_tristate
xpick7 sharpbar7 fsel7 fselbar7 bus vdd vss finemux_tristate

* output
xdrive bus out vdd vss finemux_drive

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
* picoseconds, so its threshold offset shows up in time. Two inverters hand the tri-state an edge
* of about 20 ps and keep the path's polarity, so an idle bus still rests low at power-up.
.subckt finemux_sharpen in mid out vdd vss
* 3/0.15 and 1.5/0.15: the gate load that the receiver had before, so the taps' loads stay as fitted
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 4/0.15 and 2/0.15: taper of about 1.3 into the tri-state's data pair
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt finemux_inv in out vdd vss
* 1/0.15: static enable, no speed needed
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: static enable, no speed needed
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt finemux_tristate in en enbar out vdd vss
* 6/0.15: gives the bus its rise, the timed edge; wide and short, so on the sharp edge its
* threshold and current errors cost little time
Xpin top in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: series enable, same size as the data device
Xpen out enbar top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2/0.15: series enable, same size as the data device
Xnen out en bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: data next to the rail so idle taps stay off the bus; the bus's fall is not timed
Xnin bot in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt finemux_drive in out vdd vss
* 4/0.15: twice n for balanced edges
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.15: drives the output buffer's first stage
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
