# Select window at ss, 1.71 V and -40 C

The select window bench ran once, outside CI, on the slow corner's models and supply with the
die at -40 C, at both ends of the range (commit 245fd51, schematic):

    signoff sim signoff/pll.toml window --corner slow --at temp=-40 --samples 0
    WINDOW_MHZ=400 signoff sim signoff/pll.toml window --corner slow --at temp=-40 --samples 0

| figure | 600 MHz | 400 MHz | row |
|---|---|---|---|
| shortest pulse (% of the period) | 38.2 (637 ps) | 41.4 (1037 ps) | at least 40 |
| largest edge move (steps) | 1.12 | 2.03 | at most 1.5 |
| smallest boundary step (steps) | 0.44 | 1.70 | at least 0.5 |
| largest boundary step (steps) | 1.12 | 2.03 | at most 1.5 |
| reset start | 1 | 0, then 1 with the bench's check mended (below) | 1 |
| selector power (mW) | 7.80 | 5.40 | |
| CPU (s), bench and longest run | 273 and 123 | 362 and 176 (378 and 188 on the rerun) | |

Neither miss comes from the select timing.

At 600 MHz the shortest pulse is the steady high time of clk_out. Every cycle of both walks is
high for 637 to 643 ps and low for about 1030 ps, so the output path holds a duty cycle of 38.5 %
at this point, against 46.7 % (780 ps high) at the slow corner's 125 C. No cycle at a code
change is shorter than the steady ones. The duty cycle of the output path at cold was not probed
further; the no-runt row at 500 MHz (800 ps) was not run at -40 C.

At 400 MHz every boundary step is 1.7 to 2.0 steps, so the string's taps span only about 0.75 to
0.79 of the 156 ps interval here. The largest edge move is the largest boundary step.

The reset start read 0 at 400 MHz only because the bench's reset check (5 to 11.5 ns) held two
output rises, and it asked for three. The held code was 0 on both, no edge came before reset, and
the output ran at 1.0039 of the ring's frequency over its one whole cycle. The check now asks for
two rises, a whole output cycle, which at 500 MHz changes nothing. The rerun with that check (the
same command on commit 245fd51 with the mended check) read 1, and every other figure as before.

## Rerun on the string whose span follows the interval

The same two commands ran on commit b838461 (note `interpolator-span.md`, schematic), outside CI:

| figure | 600 MHz | 400 MHz | row |
|---|---|---|---|
| shortest pulse (% of the period) | 44.3 (739 ps) | 45.6 (1140 ps) | at least 40 |
| largest edge move (steps) | 2.51 | 1.97 | at most 1.5 |
| smallest boundary step (steps) | 1.56 | 1.60 | at least 0.5 |
| largest boundary step (steps) | 2.51 | 1.97 | at most 1.5 |
| reset start | 1 | 1 | 1 |
| selector power (mW) | 8.70 | 6.00 | |
| CPU (s), bench and longest run | 215 and 99 | 257 and 125 | |

The shortest pulse now meets its row at both ends, but every boundary step is too long. The jump
from tap 0 to tap 7 inside an interval reads 77.5 to 83.2 ps at 600 MHz and 117.9 to 125.8 ps at
400 MHz, so the taps span about 0.77 of the interval at both frequencies. The span now follows
the interval, as it should, but at -40 C it is short of the 7/8 that it holds at the slow
corner's own temperature (0.87 at 600 MHz in the CI run of b838461). The boundary steps read
20.3 to 26.4 ps up and 23.8 to 32.7 ps down at 600 MHz, so the walk's direction adds a few ps
as before.

The share of the span that follows the interval therefore still moves with temperature at the
slow corner. Its cause was not probed. This point is one of the crossings of the specification's
ranges, which are not CI rows yet. It stands in `signoff/pending` as `window-cold` until it is mended with them.
