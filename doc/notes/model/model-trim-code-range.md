# Gain trim out of range with the first ring

Superseded by the retuned ring (`../ring/ring-tuning.md`), on which the codes lie between 24 and
43 at every corner and ratio.

The first model bench runs stopped the cold start at ratio 10 with trim_error at every corner, and
at ratio 8 as well at the fast corner, so the four loop rows have no figure (the bench prints nan).

| corner | ratio | band | c_mid | c_outer | counted code |
|---|---|---|---|---|---|
| tt | 10 | 2 | 266 | 147 | 12 |
| slow | 10 | 0 | 261 | 155 | 13 |
| fast | 8 | 7 | 330 | 177 | 9 |
| fast | 10 | 7 | 264 | 141 | 12 |

The cause is the ring, not the trim. The rule sets code = round(1418 / dcount), which lands in 16 to
63 for a counted Kvco of about 120 to 480 MHz/V at ratio 10. The first ring tunes about 2.3:1 a band,
so the slope it counts over the lower half window is 600 to 650 MHz/V and dcount comes out between
106 and 153.
Where the target sits in the upper half window, which is flatter, the code lands at 19 to 27 and the
loop closes (ratios 8 and 12 at tt and slow, ratio 12 at fast).

The fix is the retuned ring of the plan (R14): a linearised converter and bands of about 35 %, with
Kvco near 250 MHz/V, which puts the code between 20 and 52. The trim constant, the pump's range and
the logic stay as they are. Until that ring is in, the model rows stand in `signoff/pending`.
