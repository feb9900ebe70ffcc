# CI time set by the loop's fast transistor run

Sign-off took 2913 s of the 3090 s of `make check` in the CI run of the commit before this work,
against 307.6 CPU minutes over 21 bench runs, which would fill 8 cores in 38.5 minutes. The rest
was the tail: the loop bench at the fast corner ran its block runs (about 200 s of CPU) and then
its transistor run (38.8 CPU minutes) one after the other, while every other run shared the cores
with it.

## Why the fast corner costs more

Short profiles of the loop's transistor deck, 24 ns each from the same start (ngspice's
`rusage all`, schematic, KLU, 40 ps step limit), not committed:

| deck | time points | rejected | Newton iterations |
|---|---|---|---|
| whole deck, tt | 1257 | 341 | 6361 |
| whole deck, fast | 1765 | 453 | 17531 |
| fast, without the front end (refbuf, PFD, pump, preset) | 1784 | 456 | 18152 |
| fast, without the divider | 1765 | 457 | 17358 |
| fast, without the replica path | 1814 | 494 | 15354 |
| fast, without the live selector | 1673 | 454 | 13534 |
| fast, ring alone | 1764 | 572 | 7824 |
| tt, ring alone | 1796 | 676 | 7355 |

The ring alone costs the same at both corners. With the selectors in it, the fast deck needs
about 8 Newton iterations a time point against 4 at tt, and a replica-path deck (ring, replica
path, divider) showed the same ratio only once the fine mux and its receivers were in it (3899
iterations at tt against 9796 at fast over 20 ns). The receivers follow the taps' slow ramps with
the high gain of the fast corner, which is the interpolator's nature, so no circuit change was
made for the simulator's sake.

Solver settings on a 24 ns selector deck at fast and the loop deck at tt:

| setting | effect |
|---|---|
| abstol 1e-10, vntol 1e-5 | 6 % fewer iterations, 7 % less analysis time |
| method gear | more time points and more CPU |
| itl4 40 | no change (no time point runs out of iterations) |
| trtol 20 | half the time points and 33 % less analysis time, but output edges moved by 19 to 37 ps |

None was taken.

## What was done

- The selector corner's two walks run side by side (note `selector-walks-side-by-side.md`).
- The loop bench runs the model bench's block runs four at a time instead of two, and the model
  bench does the same, so that the fault that reruns it at three corners ends sooner.
- Every ngspice run starts five steps of niceness lower than its bench, except the loop bench's
  chain (block runs, ring and front-end runs, transistor run), so the scheduler gives the chain a
  core of its own while the other runs share the rest. Niceness changes no figure.

The effect on CI's wall time is in the CI run that the README names.
