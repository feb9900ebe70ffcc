# Front-end chain run read a missing feedback edge as a 20 ns error

Once the divider's clock passed through a copy of the refbuf receiver, the front-end bench stopped
at slow with "feedback sits 19959 ps from the reference". The divider's first output edge there
comes one reference period later than at tt, so the first reference edge of the chain run had no
feedback edge near it and the nearest one was a whole period away. The pairing also used the feedback
list cut at one reference period, which drops an edge in the first period.

The chain run now pairs the reference edges with every feedback edge, and leaves out the warm-up
cycles that come before the divider's first edge, with their charge readings. The bench prints how
many it left out (`chain_skipped_cycles`), and a divider that has not started by the end of the
warm-up still fails the run.
