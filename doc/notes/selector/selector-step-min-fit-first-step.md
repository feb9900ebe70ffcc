# Step min repair, attempt 5: the fit aims the first step longer

Attempt 4 (R1 at five units, note `selector-step-min-r1-full-runs.md`) lifted the step into 8k+1
at tt and fast but moved tap 7 too, so the step across the interval boundary fell to 7.35 ps at
slow. This attempt keeps tap 7 in place. The generator's fit at tt now aims the first step of an
interval 4 ps longer than 15.625 ps, the next six 0.67 ps shorter each, and the boundary step at
15.625 ps (`step_targets` and `FIRST_STEP_EXTRA_PS` in `analog/interpolator_gen.py`). Two fit
iterations from the old factors and one check gave steps of 19.61, 14.94 to 14.96 and 15.62 ps at
held codes, with R1 84.4 ohm and R2 to R7 about 4.5 % lower than before (R8 343.5 ohm, C2
unchanged). The replica path's string takes the same resistors.

`signoff sim signoff/pll.toml selector --corner tt,slow,fast` (schematic), with the eight mismatch
samples at tt (the samples that this command also starts at slow and fast were stopped):

| run | steps (ps) | edge move (ps) | shortest pulse (ps) |
|---|---|---|---|
| tt | 13.07 to 19.27 | 22.21 | 905 |
| slow | 9.06 to 21.26 | 23.01 | 919 |
| fast | 10.50 to 21.86 | 21.86 | 884 |

128 monotonic codes at every corner and on every sample. Against attempt 4 the smallest step at
slow is back above the limit (9.06 against 7.35 ps) and fast and tt stay well inside. The edge move
at slow rises to 23.01 ps, 0.4 ps inside the 23.4 ps bound, since the longer first step adds to
the late first edge after a coarse step at the slow corner's wider steps. This is the smallest
margin of any selector row and is kept in view for the layout, where the tap wires will move the
steps again.

On the samples the steps run from 3.25 ps (sample 4) to 22.90 ps (sample 5); the figures of each
sample are in the README. The largest step stays inside the limit on every sample, and the
smallest misses it on samples 2 and 4, whose one early tap is not touched by this repair (note
`selector-mismatch-step-sigma.md`).

The circuit keeps this attempt.
