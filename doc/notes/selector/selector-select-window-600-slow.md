# Select window runs at 400 and 600 MHz: 600 MHz at slow fails

Superseded by `select-window-timing.md`, which rebuilt the select clocks and made these runs the `window` bench's rows.

The plan checks the select timing bounds at 400 and 600 MHz at the slow and fast corners, outside
CI. The two `make select-window` runs were started side by side by hand (the same `signoff sim`
commands as the make target, `SELECTOR_MHZ=400` and `600`, `--corner slow,fast --samples 0`, on
the schematic of commit 0b15256). The specification's step rows are given at 500 MHz, so the steps
below are not judged against its 7.8 to 23.4 ps; the nominal step is 19.5 ps at 400 MHz and
13.0 ps at 600 MHz, and the no-runt bound of 40 % of the period is 1000 ps and 667 ps.

| run | monotonic codes | steps (ps) | edge move (ps) | shortest pulse (ps) | reset start |
|---|---|---|---|---|---|
| 400 MHz, slow | 128 | 16.77 to 24.74 | 25.82 | 1167 | 1 |
| 400 MHz, fast | 128 | 12.99 to 28.78 | 29.50 | 1113 | 1 |
| 600 MHz, slow | 127 | -1.06 to 25.17 | 121.9 | 658 | 1 |
| 600 MHz, fast | 128 | 9.76 to 15.81 | 20.49 | 727 | 1 |

At 600 MHz and slow the walk fails. The steps into codes 8, 32 and 72 (the step across an interval
boundary) are 0.32, 1.42 and -1.06 ps, and the steps after them 24 to 25 ps, so the first edge of
those intervals comes about 12 ps late. One edge moves by 121.9 ps, and the shortest pulse, 658 ps,
is under 40 % of the period. The likely causes are the string's fixed RC against the 104 ps
interval at the slow corner, and the select change coming too close to the new leading phase at
the top of the range. Neither was probed on the inner nodes in this pass, so the cause is open.

The row `select-window-400-600` stays on the pending list with these figures.
