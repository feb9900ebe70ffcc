# Step min repair, attempt 3: an earlier fine clock

Attempt record. The attempt was dropped, and the fine clock's receiver takes f1p
(analog/coarsemux.spice).

At a coarse step the old and new tap lines pick the string's two far ends, and their overlap falls
close to the tap 0 edge of the new interval. This attempt moves the tap-line change earlier in the
cycle, away from that edge.

The fine clock's receiver (xrecvf1p in selectclock) takes lagbar instead of the replica stage's
output f1p, so clkf comes about one ring stage earlier. f1p keeps a receiver copy as its load.

| short deck | fast, unrepaired | fast, earlier clkf | tt, unrepaired | tt, earlier clkf |
|---|---|---|---|---|
| smallest up step (ps) | 8.50 (16 to 17) | no reading | 10.63 (40 to 41) | no reading |
| CPU (s) | 463 | about 500 to 540 | 280 | not printed |

At fast the walk read code 15 at the edge where code 7 was due (codes 0 to 6, 15, 8 and on), so the
coarse rank took the next interval one cycle early while the fine rank still held tap 7. The
synchroniser's second flop runs on clkf and the coarse rank reads it on clkc, and with clkf moved
ahead the staged code most likely changes before the coarse clock samples it. At tt the walk
stopped on a different check, a fine rank bit (fg0) still between levels an eighth of a cycle
before an output edge, so there the earlier clock puts the fine rank's change next to the output
edge. The CPU time at fast is read from the process list, since the deck's script stopped on its
checks before printing it, and at tt it was not read.

Moving the tap lines earlier would need the coarse rank to read a copy of the staged code held past
clkc, a larger change to the ranks that was not tried. The attempt is dropped.
