# Phase-path walks did not reproduce the whole selector's steps

A corner of the selector bench costs 20 to 40 CPU minutes (1220 s at tt), against 12 for the
design review's CI budget. The deck holds about 990 MOS devices: the ring, the live selector and
the replica's phase load. ngspice takes about 50 s to expand it and about 1.7 s of CPU for each
simulated ns, and the 20 ps step limit is what sets the time points (about 54 a ns in every deck
here). A maximum step of 50 ps took 28 % fewer points but only 7 % less CPU and moved the ring
period by 4.6 ps. reltol 3e-3 and trtol 20 each cost more CPU on a 45 ns run, and bypass showed no
clear gain in a partial one. The walk cannot be
shorter, since every code must be stepped up and down one code a cycle.

We tried to carry the walks on the phase path alone (coarse mux pick, string, fine mux, output
buffer), whose deck costs about 0.85 s a ns, with the select lines driven from sources. A short run
of the whole selector (reset, codes 0 to 9 and back to 6) read where the ranks move the lines, in
intervals after the old leading phase falls: 4.5 (coarse up), 5.3 (coarse down) and 8.6 (tap
lines) at tt, and 5.9, 7.0 and 10.6 at slow. The path deck then walked both ways with those
places. These were the attempts, all against the whole selector's walk at tt (steps 9.33 to
17.98 ps, edge move 19.08 ps, shortest pulse 904.8 ps):

| attempt | tt steps (ps) | tt edge move (ps) | note |
|---|---|---|---|
| places from the tuning period, lines through 2 kohm | 9.18 to 17.32 | 155.4 | the path's ring ran 1.8 ps a cycle faster than the tuning runs, so the schedule drifted 3.7 intervals and the down walk glitched |
| places from a 40 ns settling run of the path, 2 kohm | 8.57 to 23.12 | 23.12 | drift 0.52 interval (0.69 at slow, where the steps read 4.88 to 33.30) |
| as above, lines through 100 ohm with 40 ps edges | 6.93 to 22.83 | 22.83 | drift 0.37 interval |

In both settled attempts single steps differ from the whole selector by up to 7.6 ps, on the first
and second codes of every interval, so the short step moves from 8k to 8k+1 (whole selector) to
8k-1 to 8k (path). The likely cause is that source-driven lines do not reproduce the ranks' own
edges and the overlap of the old and new tap lines (up to 120 ps at tt) closely enough for a 1 ps
match. The bench therefore runs the whole selector at every
corner, and a mismatch sample walks up once on the whole selector (about half a corner's CPU).
The cost stays over the review's budget; the next steps are fewer devices in the synchronisers
and the clock pick, which toggle on every cycle.
