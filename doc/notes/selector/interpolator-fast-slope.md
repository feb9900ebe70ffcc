# Interpolator steps shrank along the string at a fast slope

Superseded by the string between strong pre-buffers (design review row R11). The string now has
three-stage pre-buffers, C2 carries copies of the tap receivers, and R1 to R8 come from a fit to
simulated taps (analog/interpolator_gen.py).

The first string was sized for a tap slope of 6 V/ns (about 300 ps rail to rail), with C_load taken as the receiver's charge (7.5 fF) plus 1 fF of wire. On a stand-in phase source the leading end crossed mid-rail before the lagging pre-buffer had started, so the taps saw a resistive divider instead of parallel ramps. The steps fell from 26 ps at tap 0 to 13 ps at tap 7, the lagging end sat 35 ps beyond tap 0 of the next interval, and the 7 to 8 boundary step was negative. We slowed the slope to 2.6 V/ns with drivers of half the size, which keeps both pre-buffers driving while every tap crosses. C_load is now 12 fF, fitted from the tap steps, because the receiver's Miller charge at the slower slope and the substrate capacitance of the string units are not in the charge figure. The steps on the stand-in are now 15 to 17 ps with the lagging end 3 ps late. The slower slope costs timing spread from the receivers' threshold mismatch.
