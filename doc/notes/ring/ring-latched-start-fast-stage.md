# Faster ring stage stayed in the latched state

To reach 600 MHz in band 0 at the slow corner without running the ring unstarved, the main inverters
went from 8/4 to 12/6 um and the latch from 3/1.5 to 2/1 um (about 25 % faster with both heads fully
on). That stage kept the state with both nodes of each stage equal, at the slow corner in band 7,
for 150 ns, and the operating point itself sometimes landed there. The series breaker stacks could
not help: they return to the foot, so in the latched state they only share the head's current with
the latch and cannot pull the high nodes down. Stacks of 3 to 7 um, PMOS stacks on the low nodes, a
one-sided stack and thick-oxide stacks to ground all stayed latched.

The NMOS half of the latch now returns to ground instead of the foot (3/0.15). With both nodes high
it sinks more than the head delivers, pulls them into the latch's gain region, and the ring leaves
the state within a few cycles at every corner in bands 0 and 7 (2.5 um was not enough at the slow
corner). The breaker stacks are gone, which gave back their load. Both checks pass: every table run
starts from the operating point, and `ring_latched_start` is 2 at tt, slow and fast.
