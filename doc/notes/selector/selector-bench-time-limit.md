# Selector bench stopped at the sign-off time limit

Superseded by `selector-walks-side-by-side.md`. The three-run sweep described here was replaced
by two walks side by side on the whole live selector, and the eight mismatch samples now run.

The selector bench's limit in the configuration was 30 minutes. With the ring, the loop and the
selector's corner and sample runs sharing eight cores, one sweep took about 50 minutes of wall time,
so `signoff` stopped every selector run and the rows had no figures. The limit was raised to 100
minutes, but CI then ended after about 102 minutes with a failure, which fits a selector run
stopped at that limit on a slower or busier machine.

The sweep is now split into three transients that run side by side. Two walk the code up, from 0
to 64 and from 64 through the wrap, with the live selector alone (the replica's mux and string stay
as phase load), so every step is still read inside one run. The third walks down from the wrap and
carries the whole replica. All three start with every select line low and are reset, and the
second holds code 64 on its inputs, so it loads that code after the reset. Each run is about 330 ns
long, against 850 ns for the single sweep. At tt a split into two runs took 37 minutes of wall time
and 61 CPU minutes with a loop run beside it, against about 50 minutes of wall time for the single
sweep, so the third run was added to bring the wall time down further. With three runs the tt
corner took 22 minutes of wall time and 59 CPU minutes, again with a loop run beside it. The eight mismatch samples
still stop at once with an error, because eight more sweeps of about an hour of CPU each do not fit
the time that CI has.
