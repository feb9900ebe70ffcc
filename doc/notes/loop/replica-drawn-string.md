# Replica path on the drawn interpolator

The divider is clocked by the replica path: the coarse mux with code 0 wired in
(`coarsemux_fixed`), a string, the fine mux holding tap 0 and a quarter-scale output buffer into
a quarter of the clk_out load.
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
account for part of the growth. The buffer is repaired in the next section.

The bench's CPU time rose from 1350 and 1109 s at tt and slow (CI run of commit e75db6e) to 2255
and 1912 s. Each transistor run took 886 to 902 s at tt and 776 to 778 s at slow. The second full
string in the replica path is the likely cause, but these runs shared the machine with other
work, so part of the rise may be contention.

## Replica output buffer

The replica's buffer was built as a quarter of `outbuf`: the full first stage, second and third
stages at a quarter of the live widths, a 13 fF MIM on mid1 for the missing three quarters of the
second stage's gate, and a 50 fF MIM on the output. Three things kept it from tracking.

* The output carried more than a quarter of the live load. With the divider's clock input
  (12.5 fF) and the 1.25 fF wire, clk_replica saw 64 fF at tt against a quarter of 205 fF.
* The MIMs follow the kit's cap corner while the bench's 200 fF is ideal. The 50 fF MIM reads
  57.9 fF at slow and 42.8 fF at fast, so the replica grew slower at slow and faster at fast.
* The kit's narrow devices carry less current a micron than wide ones, and the gap depends on
  the corner. The 1.25 um n unit of the replica's second stage carries 5 % less a micron than
  the live 5 um device at tt and 12 % less at slow, and the 4 um unit of the third stage 4 % less
  than the 16 um device at slow. So even with ideal loads the replica ran 1.3, 5.7 and 3.4 ps
  late at tt, slow and fast.

The fix, in commit 27f9183:

* The live second and third stages of `outbuf` were made four units in parallel (`mult=4 m=4`),
  each unit exactly the replica's stage, so both paths used devices of one finger width. This
  made clk_out 4.3 ps later at tt and 9.4 ps later at slow. It did not land: with it the window
  walk read 0.499 steps at 600 MHz and slow and 1.515 steps at 400 MHz and fast (rows
  `window_600_slow_step_min` and `window_400_fast_step_max`), so the live stages are single wide
  devices again (section below).
* The MIM on mid1 is replaced by three open-output copies of the replica's second stage
  (`xdummy1` to `xdummy3`), so mid1 carries the same gates as in `outbuf`.
* The 50 fF MIM in `selector_replica` is replaced by an n and a p gate load, 3/1 each, sized for
  equal delays at tt. Over the swing the pair takes the charge of 33.5 fF at tt, 33.9 at slow,
  33.6 at fast, 31.5 at ss 1.71 V -40 C and 35.8 at ff 1.89 V 125 C.

The buffer draws no more than before. In the deck below the replica buffer and its load take
0.176 mW at tt against 0.187 mW with the MIMs, and `outbuf` is unchanged at 0.56 mW.

### Deck

A scratch deck (not committed) drives each buffer from its own copy of the fine mux's output
inverter (`finemux_drive`), both fed by one 500 MHz pulse with 60 ps edges. `outbuf` drives an
ideal 200 fF. `outbuf_replica` drives the load of `selector_replica`, a `divider` at ratio 10 and
the PFD behind it. Delays run from the pulse's rise to each output's rise at half the supply,
averaged over rises 3 to 5. All blocks are schematics with the sign-off corner headers of tt,
slow and fast, plus ss at 1.71 V and -40 C (cold) and ff at 1.89 V and 125 C (fast hot). Each
run takes about 5 CPU seconds. At tt and slow the deck gives the loop bench's
`live_minus_replica_ps` of commit 0c6ccd2 within 0.7 ps (-6.92 and -26.41 ps against -6.79 and
-25.75 ps).

| corner | `outbuf` before (ps) | replica before (ps) | difference before (ps) | `outbuf` after (ps) | replica after (ps) | difference after (ps) |
|---|---|---|---|---|---|---|
| tt | 185.51 | 192.44 | -6.92 | 189.80 | 189.75 | +0.04 |
| slow | 226.94 | 253.35 | -26.41 | 236.36 | 236.11 | +0.25 |
| fast | 148.99 | 147.70 | +1.29 | 154.90 | 155.68 | -0.78 |
| cold | 231.50 | 261.13 | -29.63 | 237.15 | 232.85 | +4.30 |
| fast hot | 170.62 | 160.24 | +10.38 | 168.78 | 170.59 | -1.80 |

The difference is live minus replica, as in `live_minus_replica_ps`. The same deck with one part
of the fix left out shows what each part is worth.

| variant | tt | slow | fast | cold | fast hot |
|---|---|---|---|---|---|
| before | -6.92 | -26.41 | +1.29 | -29.63 | +10.38 |
| gate load and dummies, live stages single devices | -4.24 | -9.17 | -6.69 | -1.35 | +0.03 |
| live units and gate load, 13 fF MIM on mid1 | +7.38 | +0.48 | +11.38 | +0.00 | +11.47 |
| live units and dummies, 4x4 MIM load | +0.62 | -3.49 | +2.95 | -3.54 | +3.54 |
| fix | +0.04 | +0.25 | -0.78 | +4.30 | -1.80 |

The remaining 4.3 ps at cold comes from the gate load, whose charge falls 6 % from tt at -40 C.
A load of half MIM (2.8x2.8) and half gates (1.5/1 each) gave at most 2.1 ps over the five
corners, but 2.1 ps at slow and 1.2 ps at fast against 0.3 and 0.8 ps with gates alone, so the
gates alone were kept for the sign-off corners.

### Loop bench at slow

`LOOP_BENCH_PROCESSES=2 signoff sim signoff/pll.toml loop --corner slow --samples 0 -j 2 --out
build/loop-slow` on commit 27f9183, with the interpolator and fine mux extracted and the other
blocks from their schematics. Tt and fast were not run.

| figure | slow |
|---|---|
| locked | 1 |
| `live_minus_replica_ps` | 1.33 |
| static phase error, signed (ps) | 20.61 |
| pump balance (ps) | 8.60 |
| path offset (ps) | 12.01 |
| power (mW) | 15.56 |
| ring (mW) | 2.65 |
| phase buffers (mW) | 2.14 |
| live selector (mW) | 6.59 |
| replica path (mW) | 3.97 |
| front end (mW) | 0.10 |
| divider (mW) | 0.11 |
| `model_error_pct` | 4.0 |
| bench CPU (s) | 1218 |

`replica_tracking` holds at slow. The static phase error moved from -7.40 to 20.61 ps, still
within the specification's 150 ps. The replica's 25.75 ps lag had pulled the path offset down to
-16.62 ps and cancelled most of the pump balance. With the replica in step, the path offset is
the 1.3 ps left here plus about 10.7 ps between the refbuf and divider paths (9.1 ps in the run
of commit 0c6ccd2). The power and CPU figures are not comparable with that run, because the
interpolator changed in between (both ends alike, C2 = C1 at 400 fF).

## Live output buffer kept as it was

The final tree keeps `outbuf`'s single wide stages and the replica's other repairs (the gate
dummies on mid1 and the gate load on its output). The replica's narrow stages then run a few ps
late against the live ones at slow and fast, from the device widths alone. The loop bench on the
string W1 with that buffer (commit 873d77c, `LOOP_BENCH_PROCESSES=2 signoff sim signoff/pll.toml
loop --corner C --samples 0 -j 2`, extracted cells) read `live_minus_replica_ps` -3.74 ps at tt and
-6.42 ps at fast, static phase errors of +3.11 and -1.87 ps, and 17.63 mW at tt.

On the final string W7 with the select clocks on their bias copy (`signoff sim signoff/pll.toml
loop --corner C --samples 0` of commit 1f6b3ff, extracted cells) `live_minus_replica_ps` reads
-3.79, -8.57 and -5.82 ps at tt, slow and fast, the static phase error 5.75, 12.09 and
1.92 ps, and the power 17.64, 15.59 and 20.16 mW. The 10 ps aim for the static phase
error is missed at slow, where the pump balance and the refbuf and divider paths add up.
