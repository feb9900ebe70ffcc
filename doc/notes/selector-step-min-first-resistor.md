# Step min repair, attempt 1: a longer first string resistor

The short step into code 8k+1 comes from the first cycle after a coarse step, whose edge at code
8k is 3 to 5 ps late (see the short deck in the note on the fast step). This attempt leaves that
cycle alone and lengthens the string's first step instead, so that the late tap 0 edge still
leaves enough time before tap 1.

R1 goes from 6 to 4 parallel units of 1.41/0.554 res_high_po (67.6 to about 101 ohm), which
moves tap 1 and, less and less, every later tap towards the lagging end. Nothing else changes.

| short deck | fast, unrepaired | fast, R1 101 ohm | tt, unrepaired | tt, R1 101 ohm |
|---|---|---|---|---|
| smallest up step (ps) | 8.50 (16 to 17) | 12.16 (18 to 19) | 10.63 (40 to 41) | 11.46 (23 to 24) |
| steps into 17, 25, 33, 41 (ps) | 8.50, 8.95, 10.89, 11.28 | 17.94, 16.45, 16.21, 17.62 | 11.85, 12.37, 13.98, 10.63 | 18.90, 19.20, 19.78, 17.81 |
| longest up step (ps) | 21.11 (23 to 24) | 21.65 (8 to 9, after the hold) | 18.19 (3 to 4) | 22.92 (0 to 1, after the reset) |
| down steps 42 to 38 (ps) | -16.19, -11.68, -21.98, -9.95 | -16.67, -19.86, -16.14, -11.91 | -17.03, -14.09, -17.39, -10.68 | -16.97, -21.15, -13.51, -9.99 |
| CPU (s) | 463 | 538 | 280 | 348 |

At fast the smallest step rises from 8.50 to 12.16 ps, above the specification's 7.8 ps, and the
longest stays under its 23.4 ps bound. At tt the smallest step also rises a little (10.63 to 11.46 ps), but it
moves to the coarse step itself (8k-1 to 8k, 11.5 to 14.6 ps), and the first step after a held
code grows to 22.92 ps (0 to 1 after the reset) and 22.54 ps (8 to 9 after the hold), within
0.5 ps of the 23.4 ps bound. The bench's up walk starts from the code 0 that the reset holds, so
its step 0 to 1 is such a step, and 101 ohm is too long for it at tt and most likely at slow.

The repair does not remove the late first edge. A code 8k that is held shows it, since its later
edges come 4.3 to 5.1 ps earlier at fast and the step from a held 8k to 8k+1 then reads 21.65 ps,
so the edge move at the bench's wrap hold should be watched. The string is generated, so the
change belongs in interpolator_gen.py (R1 held at 4 units, or the fit given a first-step offset)
rather than in interpolator.spice by hand. No full selector run has been made with it at any
corner or on the mismatch samples, so the circuit in analog/ is unchanged and the row stays
pending until those runs are made.
