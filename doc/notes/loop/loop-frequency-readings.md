# Starting the transistor run in lock

The transistor run must start with the ring at 500 MHz and the reference edge on the feedback edge,
so that its first cycles can be read as cycles in lock. The ring-only runs give a first vctrl, but
the whole deck runs about 2.3 % slower there at tt (the selectors' loads and the supply through
1 ohm), so the run corrects vctrl itself before the loop closes. It holds vctrl and C1 from the
bench, reads the replica's frequency at the ring-only vctrl and again at a vctrl one Kvco step
further, and takes the secant to the target. It then holds that vctrl for 4 ns, predicts the next
feedback edge from the last replica edges, places the reference edge list so that refclk meets it,
releases vctrl and enables the pump. All of this happens in one ngspice run, with `stop`, `alter`
and `resume`, because the whole deck costs about 200 s of subcircuit expansion each time it is
loaded.

The first version read three replica periods at each point and missed the target by 0.5 %, enough
to pull the phase by 100 ps a cycle. The divider's switching reaches the ring through the supply and
moves each ring period by a few ps in a pattern that repeats every ten periods, so a three-period
reading is off by up to 0.3 %. The reading at the second point, which the secant leans on, now
covers ten periods and starts 4 ns after vctrl moves, since the ring takes about two periods to
follow a step of vctrl. At tt the run now starts 0.05 % fast and the first phase error is -12 ps.

A second fault of that version released vctrl in the same pause that set the secant's vctrl, so the
loop started from the previous point. The secant's vctrl is now held for 4 ns before the release.

Both readings now cover ten replica periods. The first starts 12 ns into the run, once the
selectors' bias loads have settled, and the second 4 ns after vctrl moves (benches/loop.py).
