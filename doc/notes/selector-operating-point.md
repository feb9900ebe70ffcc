# Selector decks found no operating point

A deck with both selectors spent over six minutes failing gmin and source stepping and then ran ngspice's transient operating point. The TSPC storage nodes and the tri-state buses have no DC path, and the replica's registers have no reset, so the DC problem has many solutions. The selector bench now starts with `uic`. It sets every select flop's output and storage node with `.ic` to the first code of the run (and the replica to code 0), and kicks the ring with opposite levels on one stage.
