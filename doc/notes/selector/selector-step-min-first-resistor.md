# Step min repair, attempt 1: a longer first string resistor

Attempt record, not kept in this form. R1 at five units was run on the whole bench as attempt 4
(`selector-step-min-r1-full-runs.md`), and the circuit keeps attempt 5
(`selector-step-min-fit-first-step.md`).

The short step into code 8k+1 comes from the first cycle after a coarse step, whose edge at code
8k is 3 to 5 ps late (see the short deck in the note on the fast step). This attempt leaves that
cycle alone and lengthens the string's first step instead, so that the late tap 0 edge still
leaves enough time before tap 1.

R1 is made of fewer parallel units of 1.41/0.554 res_high_po, which moves tap 1 and, less and
less, every later tap towards the lagging end. Two sizes were run: 5 units (about 81 ohm) and
4 units (about 101 ohm), against 6 units (67.6 ohm) in the fitted string. Nothing else changes.

| short deck | smallest up step (ps) | steps into 17, 25, 33, 41 (ps) | longest up step (ps) | down steps 42 to 38 (ps) | CPU (s) |
|---|---|---|---|---|---|
| fast, R1 67.6 ohm | 8.50 (16 to 17) | 8.50, 8.95, 10.89, 11.28 | 21.11 (23 to 24) | -16.19, -11.68, -21.98, -9.95 | 463 |
| fast, R1 81 ohm | 12.69 (2 to 3) | 13.77, 14.20, 13.35, 12.78 | 19.36 (39 to 40) | -15.02, -16.86, -20.28, -8.87 | 510 |
| fast, R1 101 ohm | 12.16 (18 to 19) | 17.94, 16.45, 16.21, 17.62 | 21.65 (8 to 9, after the hold) | -16.67, -19.86, -16.14, -11.91 | 538 |
| tt, R1 67.6 ohm | 10.63 (40 to 41) | 11.85, 12.37, 13.98, 10.63 | 18.19 (3 to 4) | -17.03, -14.09, -17.39, -10.68 | 280 |
| tt, R1 81 ohm | 13.54 (40 to 41) | 14.51, 15.71, 16.21, 13.54 | 18.32 (8 to 9, after the hold) | -17.67, -16.89, -15.82, -9.65 | 331 |
| tt, R1 101 ohm | 11.46 (23 to 24) | 18.90, 19.20, 19.78, 17.81 | 22.92 (0 to 1, after the reset) | -16.97, -21.15, -13.51, -9.99 | 348 |

With 81 ohm the smallest step rises from 8.50 to 12.69 ps at fast and from 10.63 to 13.54 ps at
tt, and the longest stays at 19.4 and 18.3 ps, well inside the specification's 7.8 to 23.4 ps.
101 ohm overshoots. At tt the short step then moves to the coarse step itself (8k-1 to 8k, 11.5 to
14.6 ps), and the first step after a held code grows to 22.92 ps (0 to 1 after the reset) and
22.54 ps (8 to 9 after the hold), within 0.5 ps of the upper bound. The bench's up walk starts
from the code 0 that the reset holds, so its step 0 to 1 is such a step.

The repair to take next is R1 at 5 units (81 ohm). It does not remove the late first edge, which
a held code 8k still shows (its later edges come 1.7 to 2.5 ps earlier at fast and 3.3 to 3.5 ps
at tt), so the bench's edge move at the wrap hold should be read with it. The deck also read the
unrepaired fast step into 41 as 11.28 ps where the bench reads 7.55 ps, so the bench's worst
step after the repair can be lower than the deck's. The string is generated, so the change
belongs in interpolator_gen.py (R1 held at 5 units, or the fit given a first-step offset) rather
than in interpolator.spice by hand. No full selector run has been made with it at any corner or
on the mismatch samples, so the circuit in analog/ is unchanged and the row stays pending until
those runs are made.
