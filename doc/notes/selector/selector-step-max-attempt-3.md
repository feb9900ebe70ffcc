# Step max with mismatch, attempt 3: the fine-mux receivers at twice their area

`step_max_mismatch` (at most 23.4 ps on each of the eight tt samples at 500 MHz) missed on tt
sample 6 in the CI run of commit b838461: 25.36 ps, the up step into code 7 (schematic). On that
sample the steps into 8k+7 average 21.6 ps against 16.25 ps on the nominal tt walk, and those into
8k+0 average 14.0 ps against 17.0 ps. One position's step spreads over the sixteen intervals by
4.0 to 6.3 ps (sd 1.2 to 1.9 ps).

## Cause

The long step into 8k+7 is not tap 7 arriving late. It comes from tap 6 arriving about 3 ps
early, mostly through the threshold of tap 6's receiver in the fine mux, and from about 1 ps of
lead-to-lag offset in the coarse mux.

The runs took the mismatch out of one group of devices at a time, with the method of the note
"Mismatch steps come from the fine-mux tri-states": a copy of the kit's nfet, pfet and high-po resistor with
the mismatch term multiplied by zero, so the draws stay paired device for device, and the kit's
`hsa` start-up file in each run folder. The deck is the up walk of sample 6 from the CI run folder
of commit b838461 (`.option seed=6` in its header), stopped at 130 ns, which walks codes 0 to 53
(six and a half intervals) for about 140 CPU seconds a run. The unchanged deck reproduced the CI
run's steps to 0.05 ps. Means are over codes 1 to 53.

| run, tt sample 6 (codes 1 to 53) | largest step (ps) | into 8k+6 (ps) | into 8k+7 (ps) | into 8k+0 (ps) | CPU (s) |
|---|---|---|---|---|---|
| nominal tt walk, CI | 18.74 | 16.02 | 15.80 | 16.41 | |
| sample 6, CI | 25.36 | 13.52 | 21.82 | 13.15 | |
| unchanged deck | 25.41 | 13.57 | 21.87 | 13.20 | 148 |
| whole fine mux without mismatch | 20.68 | 16.59 | 17.80 | 12.70 | 144 |
| tap 7's receiver, sharpener and tri-state without mismatch | 25.11 | 13.71 | 21.47 | 13.50 | 133 |
| tap 6's receiver, sharpener and tri-state without mismatch | 21.61 | 16.69 | 18.99 | 13.16 | 138 |
| tap 6's receiver alone without mismatch | 22.38 | 15.92 | 19.75 | 13.11 | 161 |
| string resistors without mismatch | 25.23 | 13.54 | 21.70 | 13.40 | 148 |
| string pre-buffers without mismatch | 25.13 | 13.44 | 21.70 | 14.02 | 139 |
| coarse mux without mismatch | 24.27 | 13.28 | 20.90 | 16.59 | 151 |

Tap 7's own path moves its step by 0.4 ps. Tap 6's path moves the steps into 8k+6 and 8k+7 by
+3.1 and -2.9 ps, so tap 6 reaches the bus about 3 ps early in every interval, and 2.3 ps of that
is its receiver's threshold (6/0.25 and 3/0.25). The rest of tap 6's path, sharpener and
tri-state, adds about 0.8 ps. The string's resistors and its pre-buffers carry little. The coarse
mux carries the short step into 8k+0 (13.2 to 16.6 ps without its mismatch) and about 1 ps of the
step into 8k+7, since the lagging end then arrives late against the leading end of the next
interval. The step spread inside one position is left, as before.

## Repair tried: receivers at twice their area

The threshold sigma of a receiver goes as one over the root of its gate area, so the receivers
went from p 6/0.25 and n 3/0.25 to p 12/0.25 and n 6/0.25. The width rather than the length was
doubled, so that the receiver also drives the sharpener's first stage harder. The receiver copies
on the lagging end follow through `RECEIVER` in `analog/interpolator_gen.py`. `C_LOAD` went from
20 to 40 fF, so the MIM part of C2 shrinks by the copies' extra gate and C2 stays at 810 fF. The
equations' resistances go as one over `C_LOAD`, so `STRING_SCALE` went from 1.5 to 3 to keep the
string's own resistance, and the fit started from the resistances of commit 8722d3b.

The string was refitted with
`python3 analog/interpolator_gen.py --fit --iterations 3 --workers 2 --header H`, H being the tt
header of the CI run folder of commit b838461.

| fit deck, tt | into 8k+1 to 8k+7 and 8k+0 (ps) | lagging end (ps) |
|---|---|---|
| targets | 17.63, 15.29 (six times), 15.63 | |
| before the fit, old resistances | 24.79, 21.22, 20.44, 18.88, 16.23, 11.60, -0.82, 12.63 | -19.40 |
| after iteration 1 | 18.58, 15.62, 15.58, 14.89, 14.13, 12.72, 14.95, 18.53 | -23.80 |
| after iteration 2 | 17.70, 15.32, 15.22, 15.15, 15.02, 14.88, 12.96, 18.73 | -24.92 |
| written (after iteration 3) | 17.71, 15.43, 15.78, 16.33, 16.85, 17.99, 9.93, 14.95 | -22.11 |

The extra 20 fF on every tap bows the string, as the twice-resistance string of the note
"Tap span against the interval" did: tap 7 came before tap 6 at the old resistances. Three iterations
brought the first five steps within 1.5 ps, but the last two still swing by several picoseconds
between iterations, and the string written has R1 to R8 of 70, 67, 81, 106, 157, 310, 862 and
320 ohm (103, 95, 109, 135, 182, 284, 608 and 215 ohm before) with the step into 8k+7 at 9.93 ps.
The fit was not run further within this attempt.

## Runs on the repair

`signoff sim signoff/pll.toml selector --corner tt -j 2 --out /work/runs/mismatch/attempt3` on
commit 8722d3b with the repair above in the working tree, schematic. Against commit b838461 that
tree also lacks the wire estimates of the live string and fine mux (1 fF a tap, 6 fF on the bus),
which the drawn cells have taken over. The tt corner's two walks ran side by side, so sample 1's
run was held while they ran, to keep to two runs at a time. Step sigma is the sd of a sample's 128
up steps less those of its own run's nominal up walk, and the tap part the sd of the eight tap
offsets that the mean step at each position gives, both as in the note "Mismatch
samples spread the steps by about 3 ps".

| run | smallest step before (ps) | largest step before (ps) | smallest step (ps) | largest step (ps) | step sigma before / now (ps) | tap part before / now (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt (both walks) | 9.21 | 19.67 | 4.10 | 22.59 | | | 765 |
| 1 | 8.76 | 22.98 | 3.62 | 22.34 | 2.96 / 2.89 | 1.36 / 1.32 | 460 |
| 2 | 9.63 | 21.41 | 7.18 | 22.08 | 2.77 / 2.91 | 1.47 / 1.94 | 433 |
| 3 | 7.23 | 20.01 | 8.23 | 23.19 | 2.52 / 3.26 | 1.40 / 1.65 | 382 |
| 4 | 11.17 | 20.52 | 6.42 | 22.05 | 2.58 / 2.94 | 1.12 / 1.10 | 375 |
| 5 | 10.77 | 20.96 | 7.25 | 24.64 | 2.06 / 3.48 | 0.66 / 1.93 | 357 |
| 6 | 9.49 | 25.36 | 7.55 | 22.00 | 3.60 / 3.31 | 1.87 / 1.75 | 356 |
| 7 | 9.70 | 23.38 | 6.01 | 25.35 | 3.15 / 2.98 | 2.04 / 1.57 | 330 |
| 8 | 9.34 | 21.70 | 4.99 | 21.24 | 3.05 / 2.24 | 1.43 / 0.74 | 309 |

Before is the CI run of commit b838461. At tt the steps are of both walks (the up walk alone read
12.01 to 19.67 ps before and 7.29 to 20.25 ps now). At tt the repair also read an edge move of
22.59 ps (19.67 before), a shortest pulse of 963 ps (966), reset start 1 and a selector power of
8.34 mW (8.03).

## Outcome

The cause of the miss on sample 6 is tap 6's path in the fine mux, mostly its receiver's
threshold, with about 1 ps from the coarse mux's lead-to-lag offset. Receivers at twice the area
were tried and did not repair it. The string could not be refitted to their load in three
iterations, so at tt the step into 8k+7 fell to about 10 ps and `step_min` failed (4.10 ps, down
walk into code 15). On the samples `step_max_mismatch` is now met on sample 6 (22.00 ps)
and missed on samples 5 and 7 (24.64 and 25.35 ps), and `step_min_mismatch` is missed on seven
samples. Sample 6 meets the row only because the misfit string shortens every step into 8k+7 by
about 6 ps at nominal. Against its own nominal walk, sample 6's steps into 8k+6 and 8k+7 still
read -1.77 and +3.57 ps (-1.92 and +5.35 ps before), and the step sigma and tap part of the eight
samples did not fall on balance (2.24 to 3.48 ps and 0.74 to 1.94 ps, against 2.06 to 3.60 ps and
0.66 to 2.04 ps). The effect of the larger receivers cannot be told apart from the new string's
tap slopes in these runs.

Nothing of the repair was committed: `analog/finemux.spice`, `analog/interpolator_gen.py`,
`analog/interpolator_fit.json` and the two generated string files are as on commit 8722d3b.
`step_max_mismatch` stays pending with 25.36 ps on sample 6, and this is the third recorded
attempt on it after the sharpened fine path and the string whose span follows the interval.

Halving a receiver's sigma needs four times its gate, and the string did not take twice. What is
left lies outside the receivers' size, for example a steeper tap slope at the receivers, which
the span at the corners limits. The window bench, the slow and fast corners and the loop bench were not run on
the repair.
