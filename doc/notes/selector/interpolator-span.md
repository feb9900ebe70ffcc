# Tap span against the interval

Superseded by `../layout/interpolator-alike-ends.md` for the string, whose ends are now drawn alike
with no C2 surplus, and by `../loop/replica-drawn-string.md` for the replica path.

The string's eight taps must spread over 7/8 of the ring interval T/16, whatever the corner and
the frequency, so that the step across an interval boundary stays one step. On main (844602c)
they did not. The span from tap 0 to tap 7 was about 0.52 T/16 + 46 ps, so at 600 MHz and slow it
took 0.96 of the 104.2 ps interval and left 4 ps for the boundary step, and at 400 MHz and fast
it took 0.84 of 156.2 ps. The window bench read boundary steps of -0.15 steps at slow (row
`window_600_slow_step_min`, min 0.5) and 1.09 to 1.47 steps at fast.

## Cause

Equations (1) to (3) of the interpolator's reference size the string as a delay line. Every node
moves at one slope, and C2 is set above C1 (854 against 600 fF) for the current that the string
hands to the lagging end. That extra charge delays the lagging end by a fixed time, about
Ro (C2 - C1) for the pre-buffer's output resistance Ro, so the lagging end only lands one
interval after tap 0 at the frequency and corner of the fit (tt, 500 MHz). It lands late at
600 MHz and later still at slow, where Ro is largest. The part that does follow the interval
is small, because the string (1.13 kohm) loads the two ends, and the difference between them
shrinks by about Rs / (Rs + 2 Ro).

## Span check

`analog/interpolator_gen.py --span MHZ --header H --vdd V` runs the generator's fit deck at
another period and corner header and reads all nine tap edges at the fine-mux receivers in one
run. It prints the span, its share of the interval and the boundary step. The receivers read
within about 1 ps of the fit's output edges, which is close enough for the span. All figures in
the table are from that deck on the schematic, with the corner headers of the window runs. Ds
is the span at 600 MHz and slow less the span at 500 MHz and tt, Df the span at 400 MHz and fast
less the span at 500 MHz and tt. An even string that follows the interval exactly gives
Ds = -18.2 ps and Df = +27.3 ps. The figures needed for the window rows, with the walk's
direction error at slow (about 3 ps) and the spread between boundaries, are Ds of about -17 to
-20 ps and Df of about +22 to +33 ps.

| string (before a refit unless said) | span at 500 MHz tt (ps) | Ds (ps) | Df (ps) |
|---|---|---|---|
| main, 844602c | 108.1 | -7.8 | +22.4 |
| pre-buffer's last stage 1.5 times wider (18/45) | 112.5 | -11.4 | +25.6 |
| all R times 1.5, C2 less 150 fF | 105.2 | -12.4 | +25.0 |
| both of these | 111.3 | -13.8 | +26.9 |
| all R times 2, C2 604 fF (about C1), wider pre-buffer | 110.7 | -15.1 | +27.8 |
| R1 to R7 times 2, R8 kept, C2 604 fF, wider pre-buffer | 109.3 | -19.2 | +31.4 |
| C2 604 fF alone | 78.1 | -17.8 | +31.9 |
| C1 400 fF (smaller R, faster edges) | 117.1 | -14.0 | +20.2 |
| string times 1.5, C2 650 fF, wider pre-buffer, refitted | 108.9 | -22.0 | +33.6 |
| string times 1.5, C2 690 fF, wider pre-buffer, refitted (cd0acfb) | 109.3 | -16.0 | +28.9 |
| string times 1.5, C2 675 fF, wider pre-buffer, refitted | 109.4 | -17.3 | +30.0 |
| string times 1.5, C2 660 fF, wider pre-buffer, refitted (82768ad) | 108.8 | -19.0 | +31.3 |
| string times 1.25, C2 700 fF, wider pre-buffer, refitted | 109.3 | -14.4 | +27.4 |
| string times 1.5, C1 700 fF, C2 760 fF, 12/30 pre-buffer, refitted | 103.2 | -20.9 | +33.0 |
| string times 1.5, C1 750 fF, C2 810 fF, wider pre-buffer, refitted | 109.3 | -19.3 | +31.1 |

A wider last pre-buffer stage and a higher string resistance both raise the share of the span
that follows the interval, and a smaller C2 removes the fixed part, which is largest at slow.
Twice the resistance was not kept: its tap loads (8 x 21 fF) bow the middle taps by up to 19 ps
at tt, more than the fit could take out. With the 12/30 pre-buffer the fit cannot reach the tt
span at 1.5 times the resistance (103 to 104 ps against 109.4 ps), because the string then takes
too much of the difference between the ends.

## Attempt 1 (cd0acfb): C2 690 fF

C2 is now a chosen value (690 fF with the eight receiver copies) instead of the equations'
854 fF, the string is at 1.5 times the equations' resistance (`STRING_SCALE`), and the last
pre-buffer stage is 18/45 instead of 12/30. The fit no longer trims C2 nor aims the lagging end
at tap 0 of the next interval, which would put the fixed delay back. It fits R1 to R8 alone
against the eight step targets with the total resistance held. The replica string's end
capacitor is halved to 50 fF, so that it still charges in about T/16 through the longer string.

## Attempt 2 (82768ad): C2 660 fF

C2 660 fF moves the span at 600 MHz and slow 1.2 ps shorter. The fit took two iterations from the
factors of a receiver-based fit (`--fit --iterations 2` at tt): 19.60, 14.95 to 14.98 and
15.60 ps. R1 to R8 are 115, 91, 101, 122, 165, 261, 579 and 283 ohm.

## Steps inside the interval at 500 MHz

The selector runs of 82768ad show what the span check's Ds and Df do not: the corner now moves
the steps inside the interval instead of the boundary step. On the span deck at 500 MHz the
steps into 8k+1 to 8k+7 and 8k read, less those at tt, +3.5, +1.4, +0.2, -0.6, -1.2, -1.8, -3.4
and +1.7 ps at slow and -3.8, -2.4, -0.8, +1.4, +3.2, +2.8, +2.5 and -2.6 ps at fast (main:
+1.8 to -0.1 and -5.1 ps at slow, -2.0 to +0.3 and +1.7 ps at fast). The first step is mostly
the RC of R1 into the seven tap loads behind it, so it follows the resistor and gate corners,
and the wider pre-buffer gives edges short enough at fast that the later taps cross after the
leading end has settled. The wider pre-buffer alone, on the main string, shows the same tilt at
fast (-3.6 ps into 8k+1, +2.3 ps into 8k+5).

## Attempt 3 (d6bd507): slower ends and a 2 ps first-step extra

C1 and C2 grow by 150 fF each (750 and 810 fF), which brings the edges at fast back towards
those of main with the wider pre-buffer, and the fit aims the first step 2 ps long instead of
4 ps (`FIRST_STEP_EXTRA_PS`), since the first step now grows by 3.5 ps at slow. On the span deck,
fitted with the 4 ps extra, the tilt at 500 MHz is +2.9 to -3.6 ps at slow and -3.5 to +2.5 ps
at fast, and Ds and Df are -19.3 and +31.1 ps. On d6bd507 itself `--span` reads 89.5 ps at
600 MHz and slow (0.86 of the interval), 108.9 ps at 500 MHz and tt and 140.0 ps at 400 MHz and
fast (0.90), so Ds = -19.3 ps and Df = +31.2 ps. The fit took one iteration on the output edges (17.72, 15.27 to 15.33 and
15.49 ps against 17.63, 15.29 and 15.63 ps). R1 to R8 are 103, 95, 109, 135, 182, 284, 608
and 215 ohm (1.73 kohm in all).

## Runs

Schematic, `signoff sim signoff/pll.toml BENCH --corner C --samples 0 --out DIR`, two runs side
by side on this machine. Window figures are in nominal steps (T/128) at 600 MHz (slow) and
400 MHz (fast). CPU is the bench's own `cpu_s`.

| commit | window, corner | boundary steps (steps) | edge move (steps) | shortest pulse | selector power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| 844602c (main) | slow | -0.15 to 0.74 | 0.74 | 41.7 % | 8.77 | 137 |
| 844602c (main) | fast | 1.09 to 1.47 | 1.47 | 46.5 % | 7.05 | 253 |
| cd0acfb (attempt 1) | slow | 0.45 to 1.13 | 1.13 | 42.9 % | 8.63 | 191 |
| cd0acfb (attempt 1) | fast | 0.75 to 1.00 | 1.00 | 46.5 % | 6.97 | 332 |
| 82768ad (attempt 2) | slow | 0.74 to 1.41 | 1.41 | 43.2 % | 8.58 | 220 |
| 82768ad (attempt 2) | fast | 0.67 to 0.94 | 0.94 | 46.5 % | 6.94 | 346 |
| d6bd507 (attempt 3) | slow | 0.73 to 1.43 | 1.43 | 43.0 % | 9.17 | 174 |
| d6bd507 (attempt 3) | fast | 0.58 to 1.00 | 1.00 | 46.6 % | 7.30 | 306 |

The mean of the jumps inside an interval, up and down, gives the span. On 82768ad it is 90.8 ps
at 600 MHz and slow (0.87 of the interval) and 141.0 ps at 400 MHz and fast (0.90), on d6bd507
90.3 and 141.5 ps. Half the difference of the up and down jumps, the direction error of the
first edge after a change, fell at slow from 3.2 ps on main to 2.3 and 2.8 ps.

The selector bench at 500 MHz, in ps. The slow row of main is from the note
`select-edge-move-merged.md` (commit 0e21250, the same circuit) and was not rerun. The tt row of
d6bd507 is the corner run of `--corner tt --samples 8 -j 3`, with up to three runs of it side by
side.

| commit | selector, corner | steps | edge move | shortest pulse | selector power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| 0e21250 (main) | slow | 8.66 to 23.74 | 23.74 | 951 | 7.21 | 797 |
| 844602c (main) | fast | 8.08 to 22.49 | 22.49 | 938 | 8.37 | 936 |
| 82768ad (attempt 2) | slow | 8.86 to 24.66 | 24.66 | 959 | 7.03 | 740 |
| 82768ad (attempt 2) | fast | 7.29 to 23.73 | 23.73 | 940 | 8.22 | 1040 |
| d6bd507 (attempt 3) | slow | 8.38 to 21.77 | 21.77 | 958 | 7.52 | 610 |
| d6bd507 (attempt 3) | fast | 8.45 to 23.17 | 23.17 | 939 | 8.68 | 861 |
| d6bd507 (attempt 3) | tt | 9.41 to 19.77 | 19.77 | 966 | 8.03 | 633 |

Every selector run holds 128 monotonic codes and a clean reset start. On 82768ad the largest
step at slow is the down step from 105 to 104 and at fast the down step from 14 to 13 (into
8k+6), and the smallest at fast is the up step into 122 (8k+2), which the tilt below explains.
On d6bd507 the largest at slow is again a down step into 8k+1 (code 89, 21.77 ps) and the
smallest a down step into 8k+7 (code 95, 8.38 ps). At fast the largest is the up step into 93
(8k+5, 23.17 ps, 0.23 ps inside the bound) and the smallest the up step into 25 (8k+1, 8.45 ps).

The eight mismatch samples of the same command (up walk only, one run each):

| tt sample, d6bd507 | smallest step (ps) | largest step (ps) | monotonic codes | CPU (s) |
|---|---|---|---|---|
| 1 | 8.51 | 22.46 | 128 | 329 |
| 2 | 9.31 | 21.02 | 128 | 361 |
| 3 | 9.51 | 25.85 | 128 | 336 |
| 4 | 9.40 | 21.63 | 128 | 339 |
| 5 | 10.06 | 21.77 | 128 | 333 |
| 6 | 8.38 | 23.36 | 128 | 309 |
| 7 | 7.64 | 21.34 | 128 | 304 |
| 8 | 10.01 | 22.61 | 128 | 323 |

On main the samples read 6.86 to 27.23 ps, with the smallest steps of samples 1 and 2 (7.12 and
6.86 ps) and the largest of six samples out of bounds.

## Power

The live selector draws 0.31 to 0.32 mW more than on main at every corner (8.03 against 7.71 mW
at tt, 7.52 against 7.21 at slow, 8.68 against 8.37 at fast), about the 0.3 mW allowed it. The
replica string grows as well, since its leading end copies the live one: on a short tt deck of
the replica string alone into a fine mux, with 500 MHz inputs (the netlists of 844602c and
d6bd507, schematic), it draws 1.84 mW against 1.60 mW. The loop should therefore draw about
0.55 mW more than on main. Most of the rise is C1: 150 fF more on the leading end of both
strings is about 0.24 mW each at 500 MHz, while the live C2 is 44 fF smaller than the equations'
value on main.

The loop bench at tt on this string merged with the synchronisers' reset (commit e10b7f0,
`signoff sim signoff/pll.toml loop --corner tt`) read 18.14 mW, over the 18 mW row. The replica's
leading end now runs at half scale (half the last pre-buffer stage into half of C1, commit
dbc0b72), since its tap 0 only has to track the live path at code 0. The same run on that commit
read 17.43 mW, with lock 1, a static phase error of 2.27 ps (3.76 ps before), -43.0 dBc and a
model error of 10.5 %. The selector and window benches carry only the replica's phase load, so
they do not change with it.


## Outcome

On d6bd507 every window row is met at 600 MHz and slow and at 400 MHz and fast. At slow the
largest boundary step and edge move (1.43 steps) sit 0.07 steps inside their bound. At 500 MHz
`step_min`, `step_max` and `select_edge_move` are met at tt, slow and fast. At fast the largest
step (23.17 ps) is 0.23 ps inside the bound. On the samples `step_min_mismatch` misses on
sample 7 alone (7.64 ps) and `step_max_mismatch` on sample 3 alone (25.85 ps), both closer than
on main. The power row is met at tt with the replica's leading end at half scale (17.43 mW). The window
bench at tt and the loop bench at slow and fast were not run on this string before the CI run.

## CI run

The CI run of commit b838461 (this string, the replica at half scale and the synchronisers'
reset) met every window row (slow at 600 MHz: 43.0 %, edge move 1.42 steps, boundary steps 0.73
to 1.42; fast at 400 MHz: 46.6 %, 1.02, 0.65 to 1.02) and every 500 MHz selector row (steps 9.21
to 19.67, 8.62 to 22.54 and 8.40 to 22.28 ps at tt, slow and fast), and the loop drew 17.43 mW at
tt. On the samples `step_min_mismatch` missed on sample 3 (7.23 ps) and `step_max_mismatch` on
sample 6 (25.36 ps); both stand pending. The sample figures differ from the `signoff sim` run of
d6bd507 above, whose coarse mux had no reset on its synchronisers. The cause of the difference
was not probed.
