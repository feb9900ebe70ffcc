# Interpolator with alike ends

The string's two ends are now drawn alike. Each end has the same three-stage pre-buffer (4/2, 10/4
and 25/10), the same 400 fF MIM (13.99 um square), the same wiring and one receiver load: tap 0's
receiver sits in the fine mux, and the lagging end carries a copy of it. `layout/interpolator.tcl`
draws the two ends as mirror images about the middle of the string, and the far end carries a twin
of tap 0's metal2 wire to the top edge. On the extraction tap 0 carries 35.0 fF of wiring and the
far end 37.0 fF, and the fine mux adds 1.7 fF to tap 0, so the two ends differ by 0.3 fF. Before,
C1 was 750 fF with the end at 864 fF (a 704 fF MIM with eight receiver copies), and the last
pre-buffer stage was 18/45.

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
the window walk reads the boundary steps differently again, so the last setting was made on the
drawn and window benches. The drawn bench takes `DRAWN_MHZ` for runs at other frequencies, outside
CI.

| string (factors on the equations' resistors) | drawn bench, largest error at 500 MHz tt, slow, fast (ps) | window 600 MHz slow: boundary steps | window 400 MHz fast: boundary steps | selector 500 MHz slow: steps (ps) |
|---|---|---|---|---|
| fit (fitD) | 5.90, 7.74, 5.18 | | | |
| R8 x 1.25 | 3.17, 5.90, 3.98 | | | |
| R1 to R6 x 0.96, R8 x 1.2 (E2) | 4.78, 4.91, 4.92 | 0.15 to 1.12 (missed) | 1.18 to 1.45 | 10.53 to 23.44 (missed) |
| E2 with R8 x 0.8 (W1, kept) | 7.38, 6.66, 6.30 | 0.50 to 1.45 | 1.25 to 1.49 | see below |

The window walk reads its boundary steps 0.36 steps below the drawn bench at 600 MHz and slow, and
spreads them over about 0.95 steps. The up crossings read 6.5 to 10.0 ps, the down crossings 11.4
to 14.4 ps, the down crossings at a group change of the coarse mux (96 to 95, 64 to 63, 32 to 31)
about 7 ps and the wrap from 0 to 127 18.9 ps. That spread belongs to the select timing, not to the
string (E2 and W1 spread alike), and it leaves the string only about 0.05 steps to move in at 600
MHz and slow. W1 is centred in it.

Runs: `python3 analog/interpolator_gen.py --fit ...` under /work/runs/str (fitC, fitD), the drawn
bench by `DRAWN_MHZ=F signoff sim signoff/interp.toml drawn --corner C --samples 0` and the window
and selector benches by `signoff sim signoff/pll.toml BENCH --corner C --samples 0`, on the commits
of the string branch, extracted interpolator and fine mux.

## Attempts on the window rows

1. Alike ends at 400 fF and the fitted string (fitD): the window rows were not run, the drawn bench
   read 7.74 ps at slow.
2. E2: `window_600_slow_step_min` missed at 0.15 steps, and the 500 MHz slow selector read 23.44 ps
   into code 57 (step into 8k+1 on the down walk), over 23.4 ps.
3. W1: every window row met, with 0.002 steps of margin on `window_600_slow_step_min` and 0.015
   on `window_400_fast_step_max`.

A run of W1 with the live output buffer built from four quarter units in parallel (for the
replica's tracking) read 0.499 and 1.515 steps, so the live buffer went back to single wide stages
and the replica kept the rest of that repair (note `loop/replica-drawn-string.md`).

## Power

The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, string E2, extracted cells)
read 17.65 mW against 21.03 mW with the old ends in both the live and the replica path. The live
selector fell from 8.84 to 7.15 mW and the replica path from 5.83 to 4.14 mW. The 17 mW aim was
not reached. C1 and C2 at 300 fF would save about 0.3 mW a string more, but the gap above grows as
the ends lighten.

## Not reached

The span follows the ratio only in part, since the string's share of the ends' current changes
with the corner. At ss, 1.71 V and -40 C the gap is largest, and the fit deck reads boundary steps
of 1.7 and 1.9 steps at 600 and 400 MHz. The window runs at the other ends of the range and at
that corner are below.
