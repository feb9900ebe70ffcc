# Loop bench at tt stopped on the merged selector: synchronisers left out of reset

In the CI run of commit bb36b0f the loop bench at tt stopped with "feedback edges must be a
non-empty 1-D list of times" after its runs, so every loop row at tt gave no value. Slow and fast
ran to the end on the same commit (model_error_pct 7.90 and 6.51 %, power 15.47 and 19.90 mW).

## Cause

The message came from the pin-to-clk_out reading, not from the feedback path. In both transistor
runs at tt (rerun on commit 844602c, `signoff sim signoff/pll.toml loop --corner tt`) fb, refclk
and the replica ran for the whole 288 ns, but clk_out rose once at 1.7 ns and then stayed low.

A 30 ns copy of the deck that saved the live selector's select lines showed why. The deck starts
from `uic` with the selector's nodes at 0 V and asserts rst_n for 2 ns, about one ring period.
Reset set member 0 and group 0 as designed, but the synchroniser flops have no reset and were
still in their power-up state when rst_n rose. The coarse clock that came next loaded a staged code
that was not one-hot: member 0 and member 2, group 0 and group 2 high, and the complement of
member 0 high as well. With four slots on, the clock pick had no clean phase to follow, both
select clocks stopped after two edges, and nothing could clock the ranks out of that state again.
Slow and fast passed because their power-up states happened to flush in time. The selector bench
never saw it, since its power-up state puts the synchronisers at code 0.

## Fix

The fourteen synchroniser flops are now the reset-to-0 flop of the fine rank, on the same rst and
rstn spine, so the staged code equals the code that reset forces into the ranks. A clock edge next
to the release, or a reset shorter than two clocks, then loads code 0 again instead of a stale
code. The flop without reset is gone from the coarse mux.

## Runs

Schematic, commit 2c26105, `signoff sim signoff/pll.toml loop --corner tt`:

| figure | value |
|---|---|
| locked | 1 |
| static_phase_error_ps | 2.08 |
| spur_dbc | -43.59 |
| power_mw | 17.61 |
| model_error_pct | 8.50 |
| settle_us | 0.88 |
| cpu_s (transistor run, curve run) | 1075 (420, 153) |

The 30 ns deck with the fix ran clk_out for all 15 cycles with member 0 and group 0 alone high.
The slow and fast loop runs and the full selector bench were not rerun for this note.

## The selector bench's power-up

The selector and window benches now power up with the synchronisers holding code 127 while the
inputs hold 0, so that `select_reset_start` fails on a reset that leaves them out. A 14 ns deck of
the selector bench at tt (its tuning runs, power-up and reset, no walk) read the held code at each
clk_out edge of the reset check. With the coarse mux before the fix it read codes 0, 85, 80, 0, 0,
so the bench's reset check fails. With the fix it read 0 at all four edges.
