# Closed loop too slow for one settled transistor run

The whole loop deck holds about 2,200 devices after the replica was trimmed. ngspice spends a few
minutes expanding it, and then about 7 s of CPU per simulated ns at the typical corner, because the
ring, both selector paths and the select registers switch every cycle. A 1.5 us run that settles a
1 ns error and holds it would take about three hours a corner. The loop bench therefore uses the two
runs that the specification allows. The settling run has a behavioural oscillator and divider
(a phase integrator fitted at the corner, from the ring's measured Kvco and the frequency of the
whole transistor deck at the starting vctrl) around the transistor refbuf, PFD, pump, filter and
preset, and it starts from a 1 ns error. The transistor run is the whole deck for ten reference
cycles, started in lock from a vctrl found on that deck, with a 100 ps error, and it shows the count
of ten output edges a reference cycle and a correction of the right sign. Each figure of the loop
bench names its run.

The fast corner is about twice as slow again: its transistor run took about 18 s of CPU per
simulated ns with the default sparse solver, so the whole loop bench needed well over an hour
there alone, which does not fit CI beside the other benches. With `.options klu` the same deck ran
a 6 ns test transient in 61 s against 128 s with the sparse solver (fast corner, both runs side by
side), so the transistor run now uses KLU at every corner.

Two points have changed since. The settling run's oscillator no longer uses the whole deck's
frequency: it runs at 500 MHz at the ring-only vctrl of the model bench's tuning table, with that
table's counted half-window slope as its Kvco (since commit c653754). The transistor run holds four
reference cycles in lock and then five after the reference edges move 200 ps later
(`loop-frequency-readings.md`). The 7 s a simulated ns above was read before KLU and before the
pump's one device a leg.
