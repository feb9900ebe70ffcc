# The drawn string tilted its steps until it was refitted on its own extraction

Superseded by `interpolator-alike-ends.md`: the ends are now drawn alike at 400 fF, C2 has no
surplus, and the string is refitted on that layout.

The first extraction of the drawn interpolator and fine mux (commit b3b552b, `signoff run
signoff/interp.toml`) missed `drawn_fine_steps` at slow. The steps of one interval fell along the
string, from 20.6 ps into tap 1 to 9.0 ps into tap 7 at tt and from 23.2 to 4.7 ps at slow
(errors of 6.6, 11.0 and 3.1 ps at tt, slow and fast). On the schematic the same bench read 1.7,
3.9 and 3.1 ps.

## Cause

The taps carry about 8 fF of wiring each in the layout (metal2 tap wire, the tap bar over two
slots and the fine mux's input wire), against the 1 fF estimate that the fit had seen, and tap 0
and the lagging end carry 57 and 76 fF. The extra load on the middle taps delays them against the
ends, so the early steps grow and the late ones shrink. A fit deck that carried the extracted
wiring as lumped capacitors reproduced the tilt (21.3 ps into tap 1, 10.4 ps into tap 7 at tt),
and the fit on it converged. That string, drawn and extracted, read even steps into taps 1 to 7
but a boundary step of 24.4 ps at tt: the span from tap 0 to tap 7 came out 9 ps short. The
lagging end ran 21 ps ahead of the next interval's tap 0, against 13 ps on the schematic, because
parts of the layout that the lumped wiring left out (fingered pre-buffer stages with shared
diffusion and their wiring) move the two ends differently.

## Fix

`analog/interpolator_gen.py --fit --extracted INTERPOLATOR FINEMUX` now fits on the extracted
netlists themselves. Each candidate string is written into the extracted interpolator by setting
the lengths of its drawn units and the size of C2's MIM, so the fit sees the layout's wiring, and
the extracted fine mux replaces the schematic one in the fit deck. A C2 sweep on that deck at tt
gave a boundary step of 16.3 ps with C2 at 864 fF (18.61 um MIM), so C2 is now 114 fF above C1.
The fit then converged in two iterations (steps 17.63, 15.29 to 15.30 and 15.63 ps at tt). The
string's lengths are rounded to the kit's 5 nm grid, as Magic draws them, and the layout script's
lengths and unit counts are held to the schematic by a test, since LVS only compares sizes. The
longest strip (R8, 1.915 um) pushed the ring's top side into poly.9, so the ring now moves up by
twice the longest strip's excess over 1.433 um.

On the refitted layout (commit 3be0e09, `signoff run signoff/interp.toml`, extracted) the row
reads 1.97, 4.51 and 2.51 ps at tt, slow and fast, with zero DRC errors and an LVS match, and the
interpolator's area is 2418 um2.

The fit at tt used the header of a `signoff sim` tt run folder and the extracted netlists of
`signoff extract signoff/interp.toml interpolator finemux` (runs under /work/runs/i14/fit, not
kept).

## Rows that the drawn cells moved

The CI run of commit e75db6e ran every bench of `signoff/pll.toml` on the extracted interpolator
and fine mux. Against the schematic cells of the CI run of commit b838461:

| row | schematic (b838461) | extracted (e75db6e) |
|---|---|---|
| steps at tt, slow, fast (ps) | 9.21-19.67, 8.62-22.54, 8.40-22.28 | 11.55-19.99, 8.52-22.10, 9.80-21.65 |
| window, 600 MHz slow: pulse, boundary steps | 43.0 %, 0.73-1.42 | 39.3 %, 0.01-0.94 |
| window, 400 MHz fast: pulse, boundary steps | 46.6 %, 0.65-1.02 | 46.8 %, 0.83-1.12 |
| loop power at tt (mW) | 17.43 | 18.27 |
| live selector power at tt (mW) | 8.11 | 8.77 |
| static phase error at tt, slow, fast (ps) | 2.3, 6.3, 6.5 | 52.9, 66.8, 52.8 |

The 600 MHz slow window misses because C2 at 864 fF delays the lagging end by a fixed time, so
the span that fits the interval at 500 MHz and tt covers about a whole interval at 600 MHz and
slow. The power rises with the drawn wiring and the larger C2. The static phase error grows
because the replica path's string is not drawn: it keeps 1 fF wire estimates, while the live
string's tap 0 carries 57 fF, so code 0 on clk_out now comes about 50 ps after the replica's
edge. The three misses stand in `signoff/pending`; no repair was tried on them yet. A repair has
to restore the span's share of the interval with a smaller C2 (for example by matching the two
ends' drawn wiring), and the replica string needs the live string's wiring to track it again.

## The replica string's own file

With a layout key, signoff hands the benches the extracted `interpolator` alone, so the replica
path's string (`interpolator_replica`, not drawn) moved to a generated file of its own. The first
loop run after the move (`signoff sim signoff/pll.toml loop --corner tt`, commit 4db90ec) stopped in the model's replica-path deck with "unknown subckt interpolator_replica", since
that deck included the selector's level file but not the new one. The replica-path deck and the
loop bench's decks now include it (`blocks.REPLICA_STRING`), and the rerun (commit 8722d3b) locked at
tt with 17.32 mW on the schematic cells.

That file is gone since. The replica path carries the drawn interpolator itself, which brings
the static phase error back to about 1 ps at tt (note `../loop/replica-drawn-string.md`).
