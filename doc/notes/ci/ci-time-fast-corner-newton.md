# Why the selector and loop decks cost more at the fast corner

The loop bench's transistor run at fast sets CI's longest chain (note `ci-time-longest-chain.md`),
and the selector's fast corner costs about 1.7 times its tt corner. Both decks hold the live
selector. This note records where the extra cost comes from, and that no single block holds it.

## Runs

Each run is 20 ns of the selector bench's up walk deck from the CI run of commit d2070c0 (ring,
live selector, the replica path's phase load), started from the same ring state, schematic, KLU,
20 ps step limit, one ngspice thread, read with ngspice's `rusage all`. None is committed. These
scratch runs were started without the start-up file that signoff gives its runs, so ngspice ran
without the `hsa` compatibility mode; the counts compare runs made the same way.

| deck | Newton iterations | time points | iterations a point |
|---|---|---|---|
| fast corner (ff, 1.89 V, -40 C) | 8988 | 1299 | 6.9 |
| ff, 1.89 V, 27 C | 5528 | 1164 | 4.7 |
| tt, 1.8 V, 27 C | 5087 | 1126 | 4.5 |
| tt, 1.8 V, -40 C | 5381 | 1131 | 4.8 |

So neither the cold nor the ff models alone raise the count; the two together do. Blocks taken out
of the fast deck (a deck made for this only, never a circuit change):

| taken out | Newton iterations | analysis s |
|---|---|---|
| nothing | 8988 | 74 |
| the whole live selector | 4499 | 6 |
| fine mux and output buffer | 9272 | 70 |
| string, fine mux and output buffer | 8538 | 72 |
| and the coarse mux's phase pick as well | 7092 | 45 |
| the select clock generator | 8667 | 63 |
| the replica path's phase load | 9069 | 62 |
| the 14 synchroniser flops, each a 100 ohm wire | 8756 | 58 |
| the 11 select-rank flops, each a 100 ohm wire | 9847 | 64 |

The ring with its loads alone needs 4.3 iterations a point and about 6 s; the live selector holds
more than nine tenths of the deck's cost at fast, and its extra iterations spread over the coarse
mux's logic and phase pick, with no block whose removal brings the count near the ff, 27 C figure.
There is no circuit fault to mend here.

Solver settings on the same fast deck: gmin 1e-10 (8871 iterations), abstol 1e-10 (8817), vntol
1e-5 (8885), xmu 0.4 (9759), chgtol 1e-15 (9725, with 2309 time points), no rshunt (8644) and
rshunt 1e8 (8656). bypass=1 saved 10 % of the analysis time at tt, but moved the ring's edges by
up to 63 ps over 40 ns against the run without it. None was taken.

## Outcome

The cost at fast stays. The changes made for CI time go to the scheduling instead (note
`ci-time-priority-filler.md`).
