# Pump bias had not settled in the loop runs

Superseded by `loop-pump-start-tail.md`. The bench now starts refbuf, the PFD, the pump and the
preset together from one DC run of the front end with the pump off.

The first transistor loop run started from `uic` with only the ring's nodes set. The pump's bias
lines carry MOS decoupling to the supply, so when the supply node rose from 0 V at the start they
were kicked above the rail (vbp reached 2.3 V) and then took about 150 ns to settle through the
10 uA reference. The up and down currents differed by tens of percent for the whole ten-cycle run,
which left about -16 fC on the filter at zero phase error, and the phase swung by 1.6 ns. On silicon
the bias settles during the 20 us of calibration. The loop bench now starts the supply node at VDD
and the pump's nodes at their operating point, read from a DC run of the pump at the same code and
vctrl, in both the settling run and the transistor run.
