kauri-phase behavioural closed loop
* Every block behavioural: phase-integrator oscillator and divider, XSPICE PFD, switched-current pump.
* Starts with vctrl preset to the lock voltage and the feedback 1 ns late.
.include behavioural.spice
.param vdd=1.8 fref=50meg tref=20n

vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
rref refsrc ref 50
vone hi 0 {vdd}
vzero lo 0 0

xpfd ref fb hi up upb dn dnb vdd 0 pfd_b
* code 40: 101000
xcp up upb dn dnb lo lo lo hi lo hi vctrl vdd 0 chargepump_b
xlf vctrl vc1 0 loopfilter_b
xosc vctrl out fb vdd 0 osc_b

.ic v(vctrl)=0.9 v(vc1)=0.9 v(xosc.phase)=-5.525
.options method=trap
.control
set num_threads=1
tran 10p 1.5u 0 10p uic
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(out)
.endc
.end
