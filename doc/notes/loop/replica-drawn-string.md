# Replica path on the drawn interpolator

The divider is clocked by the replica path: the coarse mux with code 0 wired in
(`coarsemux_fixed`), a string, the fine mux holding tap 0 and a scaled output buffer into 50 fF.
In lock the feedback edge meets the reference, so clk_out at code 0 lands on the reference pin
only while the replica's edge tracks clk_out at code 0. The replica now carries the drawn
interpolator itself, the same extracted cell as the live selector, so both tap 0 nodes see the
same wiring.

## Cause

The replica path had a string of its own, `interpolator_replica` (note
`loop-power-replica-string.md`), with the leading end at half scale, no lagging-end drive and
1 fF wire estimates on its taps. It tracked the live string while both were schematics. Once the
interpolator was drawn, signoff handed the benches its extracted netlist, where tap 0 carries
57 fF of wiring, and the drawn tap 0 fell 61 ps after the replica string's under the same drive.
In the CI run of commit e75db6e the path offset read 55.0, 58.8 and 47.6 ps and the static phase
error 52.9, 66.8 and 52.8 ps at tt, slow and fast.

## Fix

`selector_replica` instantiates `interpolator` in place of `interpolator_replica`. The generator
no longer writes a replica string, and `analog/interpolator_replica.spice` is gone. The rest of
the replica path is as before. The replica's string now draws as much as the live one, with both
pre-buffers and both end capacitors, which the replica string had saved.

## Figures of the bench

The loop bench now prints `live_minus_replica_ps`, the mean over the reference cycles of the
transistor run without the step of each clk_out rise less the clk_replica rise from the same ring
edge (`measure.paired_offsets`, which pairs each output rise with the nearest replica rise within
half a period and fails on a missing or stray edge on either side). Its magnitude,
`live_minus_replica_abs_ps`, is held by the project's row `replica_tracking` to 20 ps, the share
that the plan's static phase error budget gives the live selector against its replica.

The bench also prints the power of each block group (README, "Power by block"). The transistor
deck writes `ring`, `clockcore` and `pll` from `analog/` as `*_metered` copies, in which each block
sits on the supply pin of its group, and joins every group to vdd behind the 1 ohm feed through a
0 V source. A block on vdd that belongs to no group stops the bench, and the groups must add up
to `power_mw` within 1 %.

Both runs use the interpolator and fine mux extracted and the other blocks from their schematics,
on commit 0c6ccd2 (`LOOP_BENCH_PROCESSES=2 signoff sim signoff/pll.toml loop --corner C --samples
0 -j 2 --out build/loop-C`). Fast was not run.

| figure | tt | slow |
|---|---|---|
| locked | 1 | 1 |
| static phase error, signed (ps) | 0.96 | -7.40 |
| pump balance (ps) | -0.33 | 9.23 |
| path offset (ps) | 1.29 | -16.62 |
| `live_minus_replica_ps` | -6.79 | -25.75 |
| power (mW) | 21.03 | 18.92 |
| replica path power (mW) | 5.83 | 5.67 |
| `model_error_pct` | 4.2 | 5.2 |
| bench CPU (s) | 2255 | 1912 |

The static phase error is back within 10 ps at both corners. The power at tt rose from 18.27 to
21.03 mW with the replica's whole string. `replica_tracking` holds at tt and misses at slow.

## Where the replica lags at slow

A scratch deck (the tt and slow transistor decks above, stopped at 40 ns with vctrl held, not
committed) read both paths stage by stage from the ring's phase 0. Through the coarse mux, the
string and the fine mux the two paths agree within 1 ps at both corners. The whole difference is
in the output buffers: clk_out comes from `outbuf` into the bench's 200 fF load, and clk_replica
from `outbuf_replica`, whose quarter-scale stages drive a 50 fF MIM and the divider's clock
input. The replica's buffer is 7 ps slower at tt and 25 ps slower at slow. The slow corner takes
the kit's MIM capacitors at their high corner while the bench's 200 fF load is ideal, which may
account for part of the growth; the cause was not split further. No repair was tried, since the
replica's output buffer was kept as it was.

The bench's CPU time rose from 1350 and 1109 s at tt and slow (CI run of commit e75db6e) to 2255
and 1912 s. Each transistor run took 886 to 902 s at tt and 776 to 778 s at slow. The second full
string in the replica path is the likely cause, but these runs shared the machine with other
work, so part of the rise may be contention.
