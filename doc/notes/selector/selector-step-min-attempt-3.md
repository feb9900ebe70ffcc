# Step min with mismatch, attempt 3: sharpened fine-mux paths

Each tap now reaches the fine-mux bus through its own receiver, a two-inverter sharpener and a
tri-state whose timed half is wide and short. The receiver still samples the slow tap, but the
tri-state turns on from an edge of about 20 ps instead of following the receiver's slow output,
so the tri-state's threshold and current errors cost little time. The bus driver and the output
polarity are as before, so an idle bus still rests low at power-up and clk_out keeps its duty.
The taps see the same receivers as before, but the new paths moved tap 7's output edge by about
1 ps, so the string was refitted with `analog/interpolator_gen.py`.

| device, each of 8 paths | before | now |
|---|---|---|
| receiver (p, n) | 6/0.25, 3/0.25 | unchanged |
| sharpener, first stage (p, n) | none | 3/0.15, 1.5/0.15 (the receiver's old load) |
| sharpener, second stage (p, n) | none | 4/0.15, 2/0.15 |
| tri-state p pair, data and enable (gives the timed bus rise) | 3/0.15 | 6/0.15 |
| tri-state n pair, data and enable | 1.5/0.15 | 2/0.15 |
| bus driver (p, n), one for all paths | 4/0.15, 2/0.15 | unchanged |

The fit converged in one iteration from the factors of the previous fit (`--fit --iterations 2`
at tt, with the tt corner's header from a signoff run folder): steps at held codes of 19.61, 14.94
to 14.99 and 15.62 ps against targets of 19.63, 14.96 and 15.63 ps, and the lagging end 0.01 ps
from tap 0 of the next interval. R1 to R8 moved by 1 % or less and C2
not at all, so tap 7 stays where attempt 5 put it.

## What was tried first

A transmission gate a tap into one shared receiver was simulated on the fit deck first. At
mid-rail both halves of the gate sit near threshold with body effect, so the shared node lagged
the tap by 88 ps at tt, and a threshold error of a few millivolts on that overdrive moved the
step by up to 8 ps on the first mismatch seed. Skewing the shared receiver's threshold to 0.6 V or
1.2 V, so that one half conducts well, left the node stalling (n half) or 100 ps late (p half).
The pass-gate mux was dropped.

A single sharpener with the n half of the tri-state timed and the bus straight into the output
buffer (commit 2dffc63) lowered the tap part of tt sample 4 from 3.07 to 1.30 ps (smallest step
6.86 ps, a scratch rerun of the sample's run folder on the string of the earlier fit), but the whole
corner run at tt (`signoff sim signoff/pll.toml selector --corner tt -j 2`) showed an idle bus
floating low at power-up, one clk_out edge before reset (`select_reset_start` 0), and a 435 ps
low time from the weak p half. The second inverter in the sharpener and the bus driver restore
the old polarity.

## Where the interval part comes from

Zero-mismatch runs as in the note `selector-mismatch-fine-tristates.md` (a copy of the kit's nfet
and pfet with the mismatch term times zero, draws kept paired, signoff's start-up file in the
run folder), on tt sample 2 with the old fine path. Each part is given less the nominal walk's
part, so the systematic 2.0 ps interval pattern of the nominal walk is not in the figures.

| run, tt sample 2 | tap part, sd (ps) | interval part, sd (ps) | rest, sd (ps) | steps (ps) |
|---|---|---|---|---|
| as in CI | 2.61 | 5.55 | 1.65 | 6.28 to 21.38 |
| delay cells without mismatch | 2.77 | 3.34 | 1.27 | 6.59 to 22.82 |
| delay-cell latch pairs only | 2.54 | 3.50 | 1.50 | 6.92 to 22.71 |
| delay-cell main inverters only | 2.63 | 5.01 | 1.55 | 6.37 to 22.42 |
| phase buffers without mismatch | 2.60 | 4.05 | 1.21 | 6.68 to 22.78 |

The delay cells carry about 4.4 ps of the 5.55 ps, almost all of it in the cross-coupled latch
(p 2/0.15 and n 3/0.15, the smallest devices on the ring nodes), and the phase buffers about
3.8 ps (their first stage has an n of 1/0.15, about 20 mV of threshold sigma in the kit's model).
Neither moves the smallest step much (6.28 to 6.59, 6.92 and 6.68 ps). A ring phase feeds both the
lagging end of one interval and the leading end of the next, so its error cancels in the boundary
step and spreads over the eight steps of each interval at an eighth of its size. The boundary
steps instead see the difference between the lead and lag paths of one phase: the coarse mux's
two tri-states for it and the two pre-buffers of the string.

So the ring devices were not resized. Halving the latch sigma needs four times its area, which
adds about 20 fF of gate to every ring node, and the fastest band reaches 624.6 MHz at slow against
600 MHz (4 % margin, CI run of commit f7a742c). The pre-buffers' lead-to-lag offset was measured
on the fit deck for six seeds: 1.6 ps sd, with no one stage carrying most of it. Pre-buffers with
twice the width in their first two stages gave 1.25 ps, but they double the load on the coarse
mux's outputs, where `select_edge_move` at slow had 0.4 ps of margin, so that change was not made.

## Runs

All runs are on the schematic, commit ffd3a5e, on this machine with other work beside them.
`signoff sim signoff/pll.toml selector --corner tt -j 2` ran the tt corner and its eight samples,
and `--corner slow --samples 0` and `--corner fast --samples 0` the other corners. The step sigma
is the sd of each sample's 128 steps less the nominal tt walk's steps, and the tap part is that of
the split above, less the nominal walk's.

| tt sample | smallest step (ps) | largest step (ps) | monotonic codes | step sigma (ps) | tap part (ps) | CPU (s) | smallest step in CI, commit f7a742c (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 10.78 | 21.99 | 128 | 2.23 | 0.89 | 449 | 11.91 |
| 2 | 11.43 | 21.31 | 128 | 2.31 | 0.97 | 482 | 6.28 |
| 3 | 10.45 | 21.65 | 128 | 2.22 | 0.80 | 468 | 10.69 |
| 4 | 10.58 | 20.35 | 128 | 2.73 | 1.82 | 466 | 3.25 |
| 5 | 10.04 | 22.29 | 128 | 2.81 | 1.24 | 472 | 10.59 |
| 6 | 11.84 | 22.79 | 128 | 2.26 | 0.85 | 517 | 11.83 |
| 7 | 11.19 | 19.87 | 128 | 1.76 | 0.46 | 490 | 8.89 |
| 8 | 9.87 | 21.86 | 128 | 2.94 | 1.74 | 544 | 10.82 |

On the old fine path sample 2 had a step sigma of 3.52 ps and a tap part of 2.61 ps. The tap part
is now 0.5 to 1.8 ps, and what is left of the step sigma (1.8 to 2.9 ps, against the 1.8 ps aimed
at) comes from the interval part and the rest, the lead and lag paths of the coarse mux and the
pre-buffers above.

| corner, 500 MHz | steps (ps) | edge move (ps) | shortest pulse (ps) | reset start | selector power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, old fine path (commit cf4162c, the tt corner of the same command) | 13.07 to 19.27 | 22.21 | 905 | 1 | 7.20 | 734 |
| tt | 11.23 to 21.33 | 21.97 | 972 | 1 | 7.60 | 850 |
| slow | 8.63 to 21.97 | 24.93 | 957 | 1 | 7.12 | 942 |
| fast | 11.84 to 22.27 | 23.84 | 936 | 1 | 8.24 | 1609 |

Every corner holds 128 monotonic codes. The largest step deviation of the nominal tt walk is
5.69 ps (3.64 ps before), against 0.1 ps at held codes in the fit deck. The walk changes the code
every output cycle. In both walks the steps into 8k+2 run about 1 ps long and those into 8k+3
about 1 ps short, and the spread of one tap's step over the sixteen intervals grew from about 5 ps
to about 9 ps (into 8k+1, 13.94 to 18.46 ps before and 12.54 to 21.33 ps now). The systematic part
is therefore set by the code changes in the walk, not by the string, and it is over the 1.7 ps
aimed at.

`select_edge_move` now fails at slow and fast: 24.93 and 23.84 ps against its 23.4 ps bound
(23.01 and 21.86 ps in CI before). At slow the worst moves are the down steps from 8k+1 to 8k
(81 to 80, then 49 to 48), the string's first step, which the fit aims 4 ps long for the late
first edge after a coarse step on the way up. It is about 21.5 ps at held codes at slow, and the
walk adds 2 to 3 ps to it. At fast the worst is the down step from 57 to 56 (23.78 ps), and the
up walk's steps reach 22.23 ps (39 to 40). The extra spread against the old fine path was not
traced in this pass. A likely part of it is that the tri-states' data inputs now follow each tap
about 75 ps later than before (two sharpener stages after the receiver), while the fine rank's
clock, whose window is counted at the mux inputs, did not move.

## Power and CPU

The live selector draws 7.60 mW at tt, 0.40 mW more than before, all of it in the fine mux (second
sharpener stage, wider tri-states). The replica path holds the same fine mux with all its taps
switching, so the loop should draw about 0.8 mW more than the 16.65 mW of the CI run, about
17.45 mW against 18 mW. The loop bench was not run, so that figure is an estimate. A sample costs
449 to 544 CPU seconds here (635 to 707 in CI under load before), and the tt corner 850 s against
734 s for the old fine path in the same kind of run.

## Outcome

With this fine path `step_min_mismatch` is met on all eight samples (9.87 ps smallest, sample 8),
and so are `step_max_mismatch` (22.79 ps, sample 6) and `monotonic_mismatch`. The step sigma aimed
at, 1.8 ps, is reached on one sample of eight (1.76 to 2.94 ps), and the walk's systematic part is
5.7 ps against 1.7 ps. `select_edge_move`, met before, now fails at slow (24.93 ps) and fast
(23.84 ps), so this fine path must not land until that row holds again, and `step_min_mismatch`
stays pending on the landed circuit with its best figure, 9.87 ps, from this third recorded attempt.

Two levers are in reach. The fine rank's clock can be moved by the extra delay of the sharpeners,
which belongs with the select window's own rows at 400 and 600 MHz. A smaller
`FIRST_STEP_EXTRA_PS` shortens the down step from 8k+1 to 8k at slow, at the cost of the up step
into 8k+1 at fast. Either needs a refit and the corners and samples again.

On the merged selector the 500 MHz figures at slow and fast are superseded by the note `select-edge-move-merged.md`.
