# Loop bench stopped at the fast corner in its first frequency reading

Superseded by `loop-frequency-readings.md`. Each of the two readings now times ten replica
periods, in transients of 36.1 and 27.1 ns (benches/loop.py).

The loop bench corrects the ring-only vctrl with two frequency readings on the whole transistor
deck. Each reading was a 20 ns transient that timed five periods of the replica output from its
first rise after 8 ns. At the fast corner (band 7) the whole deck ran at 489.5 MHz at the
ring-only vctrl, its first rise after 8 ns came at 9.87 ns, and the sixth rise fell just after
20 ns. The measure failed and the bench stopped with no figures. Each reading is now a 24 ns
transient that times four periods, which holds a start down to about 310 MHz. The fast corner then
read 489.5 MHz and 504.3 MHz, and the loop locked (locked 1, static phase error 61 ps, spur
-35.7 dBc).
