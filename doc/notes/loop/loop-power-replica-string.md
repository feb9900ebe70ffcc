# Replica path's string without its lagging end

Superseded by `replica-drawn-string.md`: once the string was drawn this replica string no
longer tracked it, and the replica path now carries the drawn interpolator itself.

The loop read 18.15 mW at tt after the selector's repairs, over the specification's 18 mW (note
`loop-power-after-selector-repairs.md`). The replica path that clocks the divider carried a whole
copy of the live string: both pre-buffers, C1, C2 with its eight receiver copies, and the string.
Its fine mux holds tap 0, whose edge is the leading end's and never waits for the lagging end, so
the lagging end's pre-buffer and C2 (about 0.85 pF charged every cycle) were spent on nothing but
the load that the string puts on tap 0 while the lagging end is still low.

The repair is a replica string of its own, `interpolator_replica`, written by
`analog/interpolator_gen.py` beside the live one. It keeps the leading pre-buffer, C1 and the eight
resistors, so tap 0 and the fine mux's eight receivers see the live loads, and the first stage of
the lagging pre-buffer as the load on the coarse mux's lag output. In place of the lagging end's
drive it has a 100 fF MIM capacitor on the far end: through the whole string (1178 ohm then, 1132
ohm since the refit of note `../selector/selector-step-min-fit-first-step.md`) it charges in about
T/16, as the live lagging end stays low for the first T/16 of a tap-0 edge, so tap 0 feeds the
string much as in the live path.

Scratch decks at tt (ring in band 2 at 0.9455 V, the replica path on a supply of its own, the
divider on its output, 40 ps steps, 30 ns, read over six ring periods), not committed:

| replica string | replica supply power (mW) | ph0 to clk_replica (ps) |
|---|---|---|
| whole live string (before) | 4.49 | 974.0 |
| far end left with its 1 fF wire estimate | 2.81 | 963.5 |
| far end with 100 fF (the repair) | 2.96 | 970.1 |
| far end with 200 fF | 3.07 | 967.6 |

The delays are read at 40 ps steps and move by a few ps from run to run of this deck, so they
only show that the replica's delay moves by less than the 20 ps that the plan's static phase error
budget gives the live selector against its replica. The repair takes about 1.5 mW off the loop at
tt. The loop bench's power and static phase error with the repair are in the CI run that the
README's table names.
