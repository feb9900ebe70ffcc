# Interpolator with alike ends

The string's two ends are now drawn alike. Each end has the same three-stage pre-buffer (n/p widths 2/4, 4/10
and 10/25 um), the same 400 fF MIM (13.99 um square), the same wiring and one receiver load: tap 0's
receiver sits in the fine mux, and the lagging end carries a copy of it. `layout/interpolator.tcl`
draws the two ends as mirror images about the middle of the string, and the far end carries a twin
of tap 0's metal2 wire to the top edge. On the extraction tap 0 carries 35.0 fF of wiring and the
far end 37.0 fF, and the fine mux adds 1.7 fF to tap 0, so the two ends differ by 0.3 fF. Before,
C1 was 750 fF with the end at 864 fF (a 704 fF MIM with eight receiver copies), and the last
pre-buffer stage was 18/45 (n/p).

The change had three aims. The span from tap 0 to tap 7 should follow the ring interval over
ratio and corner instead of a fixed capacitor surplus at one end. The loop's power at tt should
come back under 18 mW now that the replica path carries the drawn cell itself. C2 should need no
surplus.

## What the string does with alike ends

The ends are alike, but the string still loads them unequally. While the leading end rises and
the lagging end is still low, the string draws current from the leading end and slows it. When the
lagging end rises, the string feeds it from the higher taps and speeds it up. The lagging end
therefore falls early against tap 0 of the next interval, which is the same phase through a
leading end. On the fit deck of the extracted cells (`analog/interpolator_gen.py` `fit_deck`, raw
tap nodes at half the supply) the gap between the lagging end and the next interval's tap 0 was
0.19 to 0.21 of the interval at 500 MHz and tt, 0.22 to 0.26 at slow and 0.14 to 0.17 at fast. The
gap is about the interval times the ratio of the pre-buffer's output resistance to the string's
resistance, so it follows the ratio but not the corner.

A larger string resistance cuts the gap but delays the middle taps by the RC of the string into
the tap loads (about 30 fF each: the receiver's gate with its Miller share, 6 fF of wire in the cell
and 1.7 fF in the fine mux). That delay is a fixed time. With the string at 1.5 and 2 times its
resistance the gap fell only to 0.16 and 0.13 of the interval at tt, while taps 5 and 6 already
passed the lagging end. A stronger last stage at the same capacitor gives faster edges, whose
crossings bunch the taps at 400 MHz (18/45 into 400 fF: a 44 ps step into tap 7 at 400 MHz and
fast). The string therefore keeps a profile in which taps 1 to 6 are largely a delay line from the
leading end and tap 7 sits next to the lagging end, and its resistors are fitted over the points
that the rows read.

## Fit

`analog/interpolator_gen.py --fit --extracted INTERPOLATOR FINEMUX --headers tt=H slow=H fast=H`
fits R1 to R8 on the extracted cells, with the string's lengths redrawn in the extracted
netlist, at five points together: 500 MHz at tt, slow and fast (every step) and 600 MHz at slow
and 400 MHz at fast (mostly the boundary step). The edges are read at the fine-mux receivers, one
run a point. The fit converged in three iterations to steps of 14.8 to 18.3 ps at tt, 9.1 to 20.0
ps at slow and 13.0 to 20.4 ps at fast, with boundary steps of 0.88 steps at 600 MHz and slow and
1.15 steps at 400 MHz and fast. R7 came out at 1343 ohm in one unit of 4.6 um and R8 at 720 ohm in
two units of 5.0 um, so their top bars now rise to their own heads (`head_band` in the layout
script).

The receivers read the steps next to the lagging end up to 2 ps differently from the outputs, and
the window walk reads the boundary steps differently again, so the last settings were made on the
drawn, window and selector benches. The drawn bench takes `DRAWN_MHZ` for runs at other
frequencies, outside CI. Each line below changes the one before it.

| string | drawn bench, largest error at 500 MHz tt, slow, fast (ps) | window 600 MHz slow: boundary steps | window 400 MHz fast: boundary steps | selector 500 MHz slow: steps (ps) |
|---|---|---|---|---|
| fit (fitD) | 5.90, 7.74, 5.18 | | | |
| E2: R1 to R6 x 0.96, R8 x 1.2 | 4.78, 4.91, 4.92 | 0.15 to 1.12 (missed) | 1.18 to 1.45 | 10.53 to 23.44 (missed) |
| W1: R8 x 0.8 | 7.38, 6.66, 6.30 | 0.50 to 1.45 | 1.25 to 1.49 | 8.65 to 23.80 (missed) |
| W3: R1 x 0.94, R2 x 1.05 | 7.50, 6.56, 6.40 | 0.52 to 1.46 | 1.20 to 1.51 (missed) | 8.75 to 22.35 |
| W6: R7 x 1.085, R8 x 0.98 | 7.13, 6.11, 5.94 | 0.51 to 1.46 | 1.20 to 1.48 | 9.13 to 22.18 |
| W6, select clocks on the bias copy, 10 ps step limit | 7.13, 6.11, 5.94 | 0.67 to 1.42 | 1.30 to 1.43 | 9.23 to 21.65 |
| W7: R1 to R5 x 1.03, R7 x 1.02 (kept) | 6.30, 7.01, 5.24 | 0.60 to 1.35 | 1.27 to 1.39 | 8.32 to 20.67 |

W7's resistors are R1 to R8 = 82.6, 91.8, 106.7, 131.5, 187.3, 322.3, 1485.8 and 678.1 ohm. On
W1 to W6 the margins were small. The window walk reads its boundary steps 0.36 steps below the drawn bench at
600 MHz and slow and spreads them over about 0.95 steps: the up crossings read 6.5 to 10.0 ps, the
down crossings 11.4 to 14.4 ps, the down crossings at a group change of the coarse mux (96 to 95,
64 to 63, 32 to 31) about 7 ps, and the wrap from 0 to 127 18.9 ps (W1). The same wrap is the
largest step at 400 MHz and fast too. E2 and W1 spread alike, so the spread belongs to the select
timing and not to the string, and it left the string about 0.05 steps to move in at 600 MHz and
slow. Most of it was the select clocks' kick on the ring's bias, which moved the ring's phases with
the code (note `../selector/select-clock-bias-kick.md`); with the select clocks on a filtered copy
of the bias the up walk reads 8.9 to 11.2 ps there and the down walk 12.9 to 15.4 ps. In the selector walk at 500 MHz and slow the step into 8k+1 reads up to 4.4 ps more on the
down walk than on the up walk (code 57 on E2), which set R1.

Runs: `python3 analog/interpolator_gen.py --fit ...` (fitC, fitD), the drawn bench by
`DRAWN_MHZ=F signoff sim signoff/interp.toml drawn --corner C --samples 0`, and the window and
selector benches by `signoff sim signoff/pll.toml BENCH --corner C --samples 0`, all on the
extracted interpolator and fine mux, on the commits of this change (runs under /work/runs, not
kept). W6 is commit c96ab44, and W7 the string of this change, run on its circuit files.

## Attempts on the window rows

1. Alike ends at 400 fF and the fitted string (fitD): `drawn_fine_steps` 7.74 ps at slow, the
   window rows not run.
2. E2: `window_600_slow_step_min` missed at 0.15 steps, and the 500 MHz selector at slow read
   23.44 ps into code 57 (`step_max` missed).
3. W1 to W6: every window and selector row met at slow and fast, with the margins in the table,
   but the selector at tt read 8.49 to 24.96 ps and at fast 7.19 to 24.54 ps (below).
4. W7, after the bias copy and the 10 ps step limit: every window and selector row met at every
   corner (below).

A run of W1 with the live output buffer built from four quarter units in parallel, for the
replica's tracking, read 0.499 and 1.515 steps, so the live buffer went back to single wide stages
and the replica kept the rest of that repair (note `loop/replica-drawn-string.md`).

## Selector rows at tt and fast

A `.ci/run` on a clean clone of commit febf828 (W6, replica path on the drawn cell) met every
window row, but the selector walk read 8.49 to 24.96 ps at tt and 7.19 to 24.54 ps at fast against
7.8 to 23.4 ps. Three causes were found, and the first two lay outside the string:

1. The select clocks' replica stages kicked the ring's bias lines at times that move with the
   coarse code, and the ring's phases stood up to 8 ps off even spacing in a pattern that turned
   with the code (note `../selector/select-clock-bias-kick.md`). The select clocks now run from a
   filtered copy of the bias.
2. The walks ran at a 20 ps step limit, which moved the steps read at clk_out by up to 2.5 ps at
   fast and 2 ps at tt (note `../selector/selector-walk-time-step.md`). The walks now run at 10 ps.
3. With both repairs W6 read 13.38 to 23.75 ps at tt and 12.01 to 23.21 ps at fast. The largest
   step at tt is the down walk's first, from code 0 held since reset to 127: an edge of a code held
   for many cycles stands about 2.5 ps later than one of a code held for one cycle, so that step
   reads the boundary step plus 2.5 ps. The largest at fast is the step between taps 6 and 7 on
   the down walk. R1 to R5 lengthened by 3 % and R7 by 2 % (W7) move taps 1 to 7 later against tap
   0 and shorten both, while the step into tap 7 at slow stays above 7.8 ps.

Selector walks of W7 at 500 MHz (`signoff sim signoff/pll.toml selector --corner C --samples 0`,
extracted cells, on a machine shared with other runs):

| figure | tt | slow | fast |
|---|---|---|---|
| steps, both walks (ps) | 13.20 to 22.91 | 8.32 to 20.67 | 12.29 to 22.81 |
| duty cycle (%) | 49.07 to 49.15 | 51.80 to 51.94 | 47.93 to 47.99 |
| pulse change (steps) | 0.53 | 0.47 | 0.46 |
| shortest pulse (ps) | 978 | 935 | 958 |
| live selector power (mW) | 7.06 | 6.53 | 7.75 |
| CPU (s) | 1949 | 1947 | 2061 |

## Window at the other ends of the range and at ss, 1.71 V, -40 C

The window bench ran once at each point outside CI (`WINDOW_MHZ=F signoff sim signoff/pll.toml
window --corner C [--at temp=-40] --samples 0`, extracted cells), first on W1 (commit 873d77c, 20 ps
step limit, select clocks on the ring's bias) and then on W7 (this change):

| point | string | boundary steps (steps) | shortest pulse (%) | duty cycle (%) | pulse change (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| 600 MHz, fast | W1 | 1.11 to 1.56 | 46.8 | 47.9 to 48.0 | 0.58 | 457 |
| 600 MHz, fast | W7 | 1.11 to 1.35 | 46.8 | 47.8 to 47.9 | 0.37 | 563 |
| 400 MHz, slow | W1 | 1.32 to 1.67 | 43.7 | 51.4 to 51.6 | 0.72 | 436 |
| 400 MHz, slow | W7 | 1.20 to 1.44 | 43.6 | 51.4 to 51.5 | 0.51 | 687 |
| 600 MHz, tt | W7 | 1.08 to 1.38 | 45.4 | 49.2 to 49.3 | 0.43 | 754 |
| 400 MHz, tt | W7 | 1.32 to 1.51 (missed) | 46.1 | 48.8 to 48.8 | 0.54 | 957 |
| 600 MHz, ss 1.71 V -40 C | W1 | 1.77 to 2.61 | 43.8 | 43.8 to 44.0 | 1.61 | 323 |
| 600 MHz, ss 1.71 V -40 C | W7 | 1.88 to 2.40 | 43.5 | 43.5 to 43.7 | 1.47 | 543 |
| 400 MHz, ss 1.71 V -40 C | W1 | 2.17 to 2.58 | 45.4 | 45.4 to 45.5 | 1.58 | 427 |
| 400 MHz, ss 1.71 V -40 C | W7 | 1.99 to 2.21 | 45.2 | 45.2 to 45.3 | 1.29 | 706 |

With the bias copy the walk's spread fell, and on W7 the boundary steps stay inside 0.5 to 1.5
steps at both ends of the range at slow and fast: 0.60 to 1.35 and 1.20 to 1.44 steps at slow
(600 and 400 MHz), 1.11 to 1.35 and 1.27 to 1.39 steps at fast. At -40 C on the ss models the
string takes the largest share of the ends' current, the lagging end falls earliest, and every
boundary step is too long, by about half a step. The duty cycle at 600 MHz there (43.5 %) misses
the project's 45 % bound as well. That point stays in `signoff/pending` as `window-cold`.

At tt (commit 1f6b3ff, same string) the boundary steps read 1.08 to 1.38 steps at 600 MHz, and at
400 MHz 25.9 to 27.1 ps (1.33 to 1.39 steps) with one exception: the down walk's first step, from
code 0 held since reset to 127, reads 29.5 ps, 1.51 steps. An edge of a code held for many cycles
stands about 2.5 ps later than one of a code held for one cycle (the same step is the largest at
tt and 500 MHz, above), so the first step from a held code reads about 0.1 step more than the
others. Its cause in the fine path was not probed. It stands in `signoff/pending` as
`window-range-ends`.

## Power

The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, string E2, extracted cells)
read 17.65 mW against 21.03 mW with the old ends in both the live and the replica path. The live
selector fell from 8.84 to 7.15 mW and the replica path from 5.83 to 4.14 mW. On W7 (commit
1f6b3ff) it reads 17.64 mW at tt, the live selector 7.15 mW and the replica path 4.12 mW. The 17 mW
aim was not reached. C1 and C2 at 300 fF would save about 0.3 mW a string more, but the gap above
grows as the ends lighten.

## Not reached

The span follows the ratio only in part, since the string's share of the ends' current changes
with the corner. The tap loads set a floor: the string's resistance that would make the lagging
end's lead small against the interval delays the middle taps by about an interval. Lighter tap
receivers would lower both terms, at the cost of the fine path's mismatch, and were not tried.
