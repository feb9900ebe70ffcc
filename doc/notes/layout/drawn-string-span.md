# The drawn string tilted its steps until it was refitted on its own extraction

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
