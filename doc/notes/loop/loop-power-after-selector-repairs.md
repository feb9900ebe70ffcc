# Supply power over the limit after the selector's repairs

Superseded by `loop-power-replica-string.md`, the repair that brought the loop under 18 mW at tt.

The loop bench reads the supply power of every analog block over the four locked cycles of the
transistor run. Before the selector's repairs it read 11.6 mW at tt and 9.7 mW at slow. With the
repaired selector (strong pre-buffers on both ends of the string, tap receivers about four times
larger, copies of the receivers on C2, separate select clocks) the same bench reads 18.15 mW at tt
and 16.24 mW at slow (`signoff sim signoff/pll.toml loop`, schematic), against the specification's
18 mW at tt. The selector bench alone reads 7.2 mW for the live selector at tt, where the first
selector drew 4.0 mW, and the code-0 replica path that clocks the divider carries the same pre-buffer
and receiver stages.

No repair has been tried yet, so the row stands on the pending list. The places to look are the
replica path, which needs only the code-0 edge but carries the whole string and fine mux, and the
pre-buffer sizes, which were chosen for stiff string ends at slow. Each change to the live path
moves the selector's steps, so it must come with full selector runs at the three corners and on the
eight samples.

Repair: the replica path's string without its lagging end (note `loop-power-replica-string.md`),
16.65 mW at tt in the CI run of commit d2070c0.
