# Short step after each coarse step at the fast corner

Superseded by the repair attempts that followed. The circuit keeps attempt 5
(`selector-step-min-fit-first-step.md`), which meets `step_min` at every corner.

On the new ring the fast corner reads a smallest step of 7.55 ps (code 40 to 41), against the
specification's 7.8 ps, while every other selector row is met there. The short steps sit on
8k to 8k+1 at every corner (about 10 ps at tt) and the long ones on 8k-1 to 8k (about 20 ps at
fast). The first output edge of each interval comes late by 3 to 5 ps, the edge after it is on
time, and the step in between is short. The string itself divides evenly (the steps inside an
interval are 14 to 17 ps at tt), so the late edge most likely comes from the coarse step, where the
lines switch in the same output cycle as the new leading phase starts to rise through the mux and
pre-buffer. This was not confirmed on the inner nodes.
No repair was tried in this pass. The places to work on are the coarse clock (a later coarse line
change leaves more time before the new phase rises) and the lead and lag pre-buffer inputs, whose
first edge after a switch starts from a different state.

## Short deck and what it showed

The repair attempts are judged on a short deck: the whole live selector on the ring as the bench
tunes it (the state of the bench's last tuning run), reset, the up walk from code 0 to 42 with
code 8 held for three cycles, then down from 42 to 38. It costs 280 CPU s at tt and 463 s at fast,
against 1220 s and 2230 s for the bench's walk. The deck's steps are not the bench's figures,
since its walk is shorter and ends on a different cycle of the ring, so the attempts are compared
with the unrepaired circuit on the same deck:

| corner | smallest up step into 8k+1 (ps) | steps into 17, 25, 33, 41 (ps) | longest up step (ps) | code 8 held, 2nd and 3rd edge (ps) |
|---|---|---|---|---|
| fast | 8.50 | 8.50, 8.95, 10.89, 11.28 | 21.11 | -4.46, -4.76 |
| tt | 10.63 | 11.85, 12.37, 13.98, 10.63 | 18.19 | -3.40, -3.44 |

The held code settles the open question. Its first edge comes 3.4 ps (tt) to 4.6 ps (fast) later
than the next two, and with the hold the step from 8 to 9 reads 15.5 and 16.3 ps. The short step is
therefore not in the string's steady division but in the one cycle that follows a coarse step.
The down walk shows the mirror image, with the first edge after the coarse step down (code 39)
early (steps of -21.98 and -9.95 ps into 39 and 38 at fast). A likely cause is the overlap of the
old and new tap lines in the fine mux, since at a coarse step they pick the string's two far ends
(tap 7 and tap 0, about 110 ps apart), whereas inside an interval they pick neighbours. This was
not probed on the fine mux nodes.
