# Selector corner walks as two runs side by side

A selector corner walked up through every code and the wrap, held, and walked back down, in one
transient of about 530 ns. At the fast corner that run took 35.1 CPU minutes in CI, the second
longest single run of the whole sign-off after the loop's fast transistor run, so the corner alone
held a core for most of the CI's wall time.

Both walks start from code 0 after the reset, so neither needs the other: the up walk goes 0 to
128 (the wrap included) and the down walk 0 to -128, that is 127, 126 and so on back to 0, with
its Gray changes placed against the selected leading phase in the same unwrapped frame. The bench
now runs them as two transients side by side, each from the same tuned ring state, with its own
power-up and reset. The steps come from the up walk, as before; the edge move, the shortest pulse
and the reset start are taken over both runs (worst of the two). The CPU time stays about the same,
and the corner's wall time about halves.

`signoff sim signoff/pll.toml selector --corner tt --samples 0` with the split (schematic, with
profiling runs beside it on the machine) gave 128 monotonic codes, steps 9.96 to 18.66 ps, edge
move 19.06 ps, shortest pulse 904.8 ps and reset start 1, against 9.87 to 18.57 ps, 19.1 ps, 905 ps
and 1 from the single walk in CI. Each walk took 847 s of CPU, and the corner 1746 s with tuning.

In the CI run of commit d2070c0 the corners took 28.5, 26.1 and 48.0 CPU minutes at tt, slow and
fast, on a machine fuller than in the run before (note `../ci/ci-time-longest-chain.md`), and the
fast corner's walks, started at the lower priority, ran until about 37 minutes into sign-off.
