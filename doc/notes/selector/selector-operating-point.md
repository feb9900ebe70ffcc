# Selector decks found no operating point

A deck with both selectors spent over six minutes failing gmin and source stepping and then ran
ngspice's transient operating point. The TSPC storage nodes and the tri-state buses have no DC path,
so the DC problem has many solutions. Every deck with the live selector therefore starts with `uic`.
The selector bench starts with every select line and synchroniser low and sets the idle buses, the
clock chain and the reset drive to the levels that a floating bus leaves them at, then asserts
rst_n. The loop bench asserts rst_n at power-up as well, and the replica path has no registers.
