# Step min repair, attempt 2: a smaller leading-end capacitor

Attempt record. The attempt was dropped, and C1 stays at 600 fF (analog/interpolator.spice).

A smaller C1 gives tap 0 a faster edge, so the leading end of the string, and with it the late
first edge of each interval, should move earlier and lengthen the step into code 8k+1.

C1 goes from 600 to 420 fF (17.17 to 14.34 um MIM), with R1 to R8 and C2 as the fit left them.

| short deck | fast, unrepaired | fast, C1 420 fF | tt, unrepaired | tt, C1 420 fF |
|---|---|---|---|---|
| smallest up step (ps) | 8.50 (16 to 17) | -1.33 (7 to 8) | 10.63 (40 to 41) | -9.21 (23 to 24) |
| steps into 17, 25, 33, 41 (ps) | 8.50, 8.95, 10.89, 11.28 | 9.11, 7.40, 9.39, 8.89 | 11.85, 12.37, 13.98, 10.63 | 10.55, 11.06, 12.64, 11.82 |
| longest up step (ps) | 21.11 (23 to 24) | 23.95 (38 to 39) | 18.19 (3 to 4) | 23.72 (14 to 15) |
| CPU (s) | 463 | 529 | 280 | 349 |

It fails badly. Tap 0 moves earlier by 20 to 24 ps, so the step 8k-1 to 8k falls to -1.3 to 0.9 ps
at fast and -7.9 to -9.2 ps at tt (the selector is no longer monotonic) and the steps inside the
interval stretch to 24 ps, while the step into 8k+1 gets no longer (7.40 to 9.39 ps). The string's
slope fit rests on C1, so C1 cannot be moved without refitting R1 to R8 and C2, and a refit aims at
an even steady division, of which the one-cycle error is no part. The attempt is dropped.
