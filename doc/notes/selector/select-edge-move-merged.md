# Select edge move on the merged selector

Superseded by `interpolator-span.md`: the refitted string meets `step_max` and `select_edge_move` at slow.

The merged selector holds both the select timing of the note `select-window-timing.md` (coarse
rank clocked from phase k-1, true and complement flops) and the sharpened fine path of the note
`selector-step-min-attempt-3.md`. On the merged tree the 500 MHz selector bench misses
`select_edge_move` and `step_max` at slow by 0.34 ps, while fast meets them.

## Cause

Each tap now reaches its tri-state through a receiver and a two-inverter sharpener, so the
tri-state data follow the tap later than before. The fine rank's clock is still taken one replica
stage after the lagging output falls, so it did not move with the data. The worst step at slow is
the same kind as in the attempt-3 note, a down step from 8k+1 to 8k at the string's first step.

## Attempt 1: sharpener copy in the fine clock path

The fine clock passed a copy of the sharpener (same devices and wires), loaded by an inverter
of the tri-state data pair's sizes (p 6/0.15, n 2/0.15), before the clock driver. The copy starts
from the replica stage's other output (f1n), so the extra load stage restored the clock's
polarity and the f1p receiver drives a dummy output, as f1n's did before. The string was not
refitted.

## Runs

Schematic, 500 MHz, `signoff sim signoff/pll.toml selector --corner C --samples 0`, on this
machine with two runs side by side. CPU is the bench's own `cpu_s`.

| commit, corner | steps (ps) | monotonic codes | edge move (ps) | shortest pulse (ps) | reset start | selector power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0e21250 (merged), slow | 8.66 to 23.74 | 128 | 23.74 | 951 | 1 | 7.21 | 797 |
| 0e21250 (merged), fast | 8.08 to 22.49 | 128 | 22.49 | 938 | 1 | 8.37 | 1159 |
| fcb6512 (attempt 1), slow | 8.56 to 24.01 | 128 | 24.01 | 951 | 1 | 7.27 | 760 |
| fcb6512 (attempt 1), fast | 8.15 to 22.04 | 128 | 22.04 | 938 | 1 | 8.44 | 1108 |

## Outcome

The sharpener copy in the fine clock made slow worse by 0.27 ps (24.01 against 23.74 ps), so the
fine clock's place was not what set the worst step, and the change was reverted. At fast it
lowered the worst step by 0.45 ps. Neither lowering `FIRST_STEP_EXTRA_PS` with a
refit nor the tt samples were run, so `select_edge_move` and `step_max` still miss at slow by
0.34 ps on the merged tree, and the window bench was not run on it.
