# Boundary steps at 600 MHz and slow, and steps that depend on the walk's direction

The span part is superseded by `interpolator-span.md`, whose string spans about 0.87 of an interval at 600 MHz and slow. The reading of the walk-direction error still holds.

The select window bench (`signoff sim signoff/pll.toml window --corner slow --samples 0`, commit
245fd51, schematic) meets the shortest pulse (46.5 % of the period) and the edge move
(0.64 steps) at 600 MHz and slow, but the boundary steps read -0.17 to 0.64 steps (-2.2 to
8.4 ps against a 13.0 ps step), under the 0.5 step row. The select timing is not the main cause: the
lines move 0.55 interval before the 7T/16 bound (note select-window-timing.md), and the steps are
short at every boundary, not only where member 0 or group 0 switches. It moves them by a few
picoseconds, though: with the lines 0.5 interval earlier (the pick on the leading phase, one
stage) the up crossings read +1.8 to +2.4 ps instead of -2.2 to +0.3 ps.

## String span

At 600 MHz and slow the string's taps rise over about 0.96 of an interval from tap 0 to tap 7
(probe run on commit cf4162c: tap 0 at 14.63 and tap 7 at 15.59 intervals after the fall of
phase 0), where 7/8 is wanted. That leaves about 0.04 interval, or 4 ps, for the step across a
boundary. At 400 MHz and fast the span is about 0.81 interval and the boundary steps read 1.18 to
1.45 steps, inside the row but near its top. The span is set by the interpolator and its fit, not
by the coarse mux.

## Direction

The same boundary reads differently from the two walks at 600 MHz and slow: -2.2 to 0.3 ps when
crossed upward and 0 to 8.4 ps when crossed downward. The jumps inside an interval show the same
thing: tap 0 to tap 7 reads 100.7 to 105.8 ps in the up walk and tap 7 to tap 0 reads 95.7 to
104.5 ps in the down walk. So the first edge after a change of the tap carries an error of a few
picoseconds that depends on the change. The 500 MHz selector bench shows it on every fine step at
slow once both walks are read (commit 245fd51): the down walk less the up walk averages +2.0,
+2.7, -0.3, -1.0, +1.6, -1.5, -1.4 and -1.9 ps for the steps into taps 1 to 7 and 0. Its largest
step, 23.49 ps into code 121 from the down walk (20.72 ps from the up walk), misses the
specification's 23.4 ps. Before the steps were read from both walks, the down walk was judged
only by its largest edge move, which read 23.0 ps at slow.

The likely cause is the fine rank, which at slow moves 237 ps (600 MHz) before tap 0 rises, so a
newly selected path still settles when its tap rises. It was not probed further in this pass.
Moving the fine rank earlier, into the middle of its window, is the next step; it shares its
clock path's design with the coarse rank (a flat path, one stage after the lagging output).
