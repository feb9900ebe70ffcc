# Band 0 refused at the fast end of the range

The band search ends on an odd band, since its three trials are band 4, then 2 or 6, then an odd
band. Band 0 is therefore only ever counted as the neighbour of band 1. On a slow ring at ratio 12
(600 MHz) every trial counts below 64, and band 0, being nearer, was kept only if its high tap
counted 65 or more in a 64-cycle window. A band 0 that tops out at 605 MHz gives 64.5 feedback
edges in that window, so it counts 64 or 65 depending on where the window falls. At 64, band 1
(top 528 MHz in the bench's ring) was kept, and the trim raised the band error although band 0
reaches 600 MHz. At the other end there was no such test: when every trial is too fast, band 7
goes straight to the trim. The rule was one-sided.

## Fix

When the last trial and its neighbour both count on the same side of 64, the nearer one now goes
to the trim without the outer count, and the trim's reach test decides (256 cycles, 0.4 % a count
against 1.6 % for the 64-cycle count). When they lie on opposite sides the outer-tap test stays as
it was. In a clean search the same-side case occurs only for band 1 and band 0 on a slow ring, but
a count that moves by one between the trial and the neighbour's count can also land there; the
nearer band then goes to the trim as well.

`make rtl` gives 1390 cells and 13,399 um2 against 1373 cells and 13,339 um2 before, 263
flip-flops in both, with no Yosys warning.

## Cases

The logic bench runs the real-number model with the plan's design values, so these figures come
from the model, not from transistors. Each ring below is the bench's nominal band shape
(mid-tap steps of 1.146, taps at 0.83, 1.0 and 1.18 of the mid) scaled to put one end of the range
where the case needs it.

| case | ring | ratio | expected | old rule | new rule |
|---|---|---|---|---|---|
| `fast_end` | band 0 tops out at 605 MHz | 12 | band 0, lock | locked (the high tap counted 65) | locked |
| `fast_end_601` | band 0 tops out at 601 MHz | 12 | band 0, lock | band 1 kept, band error, 7 checks failed | locked |
| `fast_end_short` | band 0 tops out at 595 MHz | 12 | band error on band 0 | band error on band 1, 1 check failed | band error on band 0 |
| `slow_end` | band 7 bottoms out at 397 MHz | 8 | band 7, lock | locked | locked |

The 605 MHz case passes under the old rule too, because in this run the window caught 65 edges.
That is why the 601 MHz case is there, whose high tap counts 64 at nearly every phase. A sweep of
the `fast_end` ring's band 0 top from 600.25 to 608.75 MHz in steps of 0.5 MHz (18 runs, by hand
from a scratch copy, not part of the bench) failed calibration at 10 of the 18 tops under the old
rule and locked at all 18 under the new one. Band 7 bottoms from 395.25 to 399.75 MHz (10 runs)
locked under both rules.

## Runs

- `signoff sim signoff/pll.toml logic` at commit d675220: 18 cases, 964 checks, 0 failures,
  `cal_fail_flagged` 1, `reset_unknowns` 0, 8.3 CPU seconds (longest case 0.9 s).
- The same bench with the band search of the commit before the fix (cf4162c) in a scratch
  copy: 8 failures, 7 in `fast_end_601` and 1 in `fast_end_short`.
- The planted fault `tests/faults/neighbour_outer_tap.patch` applied to a scratch copy of d675220
  (one hunk, 8 lines offset): 7 failures, all in `neighbour_rule`, which keeps band 4 and stops
  with a band error.

The review's figure of 612.9 MHz for band 0 at ss, 1.71 V and -40 C was not rerun here.
