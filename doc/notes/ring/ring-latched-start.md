# Ring stays latched with both nodes of each stage equal

Superseded by `ring-latched-start-fast-stage.md`. The series NMOS stacks described here were
removed when the stage was made faster, and the latch's NMOS half now returns to ground instead
(analog/delaycell.spice).

The ring's single-ended path runs through 16 inverters, an even number, so it has a static solution
in which both nodes of every stage are equal and the level alternates from stage to stage. With only
the cross-coupled latch the ring held that state from a clamped start at typical, and still did with
the latch raised from a third to over half of the main inverter. We added a pair of series NMOS
stacks to each stage (2.5/0.15, gates on both outputs) that pull a node low only while both outputs
are high. They break the state and stay almost idle during normal edges. Stacks of 1.5 um broke it
at typical but not at the slow corner, and 2 um failed in the slowest band at the slow corner, so
2.5 um was kept. The stacks cost about 8 % of the top frequency.
