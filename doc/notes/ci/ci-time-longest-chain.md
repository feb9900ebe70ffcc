# CI time set by the loop's fast transistor run

First attempt on CI time, continued and superseded by `ci-time-priority-filler.md`. The per-run
niceness described here was removed there.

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
the high gain of the fast corner, which is the interpolator's nature. That is the likely cause,
not a proven one: no single receiver was taken out of a deck. No circuit change was made for the
simulator's sake.

Solver settings on a 24 ns selector deck at fast and the loop deck at tt:

| setting | effect |
|---|---|
| abstol 1e-10, vntol 1e-5 | 6 % fewer iterations, 7 % less analysis time |
| method gear | more time points and more CPU |
| itl4 40 | no change (no time point runs out of iterations) |
| trtol 20 | half the time points and 33 % less analysis time, but output edges moved by 19 to 37 ps |

None was taken.

## What was done

- The selector corner's two walks run side by side (note
  `../selector/selector-walks-side-by-side.md`).
- The loop bench runs the model bench's block runs four at a time instead of two, and the model
  bench does the same, so that the fault that reruns it at three corners ends sooner.
- Every ngspice run starts five steps of niceness lower than its bench, except the loop bench's
  chain (block runs, ring and front-end runs, transistor run), so the scheduler gives the chain a
  core of its own while the other runs share the rest. Niceness changes no figure.

## Outcome: CI took longer

`.ci/run` on a clean clone of commit d2070c0 (HOME an empty folder) took 4073 s of `make check`
(67.9 minutes): 3872 s for the rows and 182 s for the faults, with 377.8 CPU minutes over the 21
bench runs, against 3090 s and 307.6 CPU minutes in the run before. What a process listing taken
once a minute and the benches' CPU figures show:

- Sign-off does not start the runs in the order of the configuration's benches. The first eight
  were the loop at tt and slow, the ring at every corner and the model runs; the loop at fast,
  the selector corners and the mismatch samples came later, and the last three samples started
  about 28 minutes in.
- Every run took more CPU than on a quieter machine: the loop's transistor run 1051 s at tt
  (801 s in a `signoff sim` run the same hour) and 2730 s at fast (2059 s before), the selector
  walks about 14 CPU minutes a sample (about 12 before). With the walks side by side, the block
  runs four at a time and the settling runs beside the transistor runs, up to about twenty
  processes shared the eight cores.
- The fast transistor run kept its higher priority but had about 80 % of a core over its 54
  minutes of wall time, and it ended last, about 60 minutes after sign-off started.
- The loop benches at tt and slow held their sign-off slots until their settling runs, started at
  the lower priority, were done, which kept samples waiting for a slot.

So these changes did not bring CI under 45 minutes; they made it longer. The next attempts are to
run fewer processes at once (the settling run at the chain's priority, the walks and block runs
two at a time again), to cut the CPU of the mismatch samples and the selector corners, which
together take more than half of the total, and to shorten the loop's fast transistor run.

The attempts after these are in note `ci-time-priority-filler.md`.
