# Short step after each coarse step at the fast corner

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
