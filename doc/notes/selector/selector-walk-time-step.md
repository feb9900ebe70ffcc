# Walk steps read through the simulator's step limit

With the select clocks on their own bias copy (note `select-clock-bias-kick.md`), the selector walk
at 500 MHz and fast still read the steps into taps 7 and 0 from 18.5 to 24.4 ps, with no pattern
over the sixteen intervals, where tt and slow spread by about half as much. The spread was the
simulator's. The walks ran at ngspice's default reltol (1e-3) with a 20 ps step limit, and at the
clk_out crossings the step sat at the limit. The taps ramp slowly into high-gain receivers, and the
integration error of those ramps moved each edge by its own amount.

## Runs

The first 60 ns of the up walk (codes 0 to 18) of the selector deck at each corner, the same deck
with only the `tran` line or `.options` changed: not committed,
run by hand under /work/runs/fe on the alike-ends string with the bias copy, interpolator and fine
mux extracted. Steps into codes 7, 8, 15 and 16 (ps), and the CPU time of the run:

| corner, setting | 7 | 8 | 15 | 16 | CPU (s) |
|---|---|---|---|---|---|
| fast, 20 ps | 22.94 | 19.57 | 19.65 | 20.28 | 236 |
| fast, 20 ps, reltol 3e-4 | 21.55 | 21.54 | 20.47 | 21.73 | 309 |
| fast, 20 ps, reltol 1e-4 | 21.11 | 21.86 | 21.18 | 21.86 | 435 |
| fast, 12 ps | 20.94 | 21.97 | 21.00 | 21.61 | 196 |
| fast, 10 ps | 20.81 | 21.94 | 21.22 | 21.65 | 219 |
| fast, 8 ps | 20.81 | 21.89 | 20.98 | 21.77 | 300 |
| tt, 20 ps | 17.55 | 21.18 | 17.46 | 21.22 | 133 |
| tt, 12 ps | 15.61 | 22.03 | 15.10 | 22.66 | 186 |
| tt, 10 ps | 15.20 | 22.50 | 15.40 | 22.48 | 196 |
| tt, 8 ps | 15.29 | 22.54 | 15.39 | 22.57 | 232 |
| tt, 8 ps, reltol 1e-4 | 15.22 | 22.72 | 15.45 | 22.63 | 235 |
| slow, 20 ps | 9.41 | 20.92 | 9.01 | 21.11 | 153 |
| slow, 12 ps | 9.56 | 20.72 | 9.06 | 20.97 | 204 |
| slow, 8 ps | 9.59 | 20.76 | 9.18 | 21.13 | 246 |

At 20 ps the steps at tt were about 2 ps off in both directions, and at fast they scattered over
3 ps. A tighter reltol alone, or trtol at 2 or 3.5, left the scatter at fast. At 10 ps every step
of the table stays within 0.6 ps of the runs at 8 ps and at reltol 1e-4, whose steps agree within
0.2 ps. Crossings read by a cubic through four points instead of the straight line between two
moved no step by more than 0.5 ps at 20 ps, so the error is in the integration, not in the reading.

## Fix

The selector and window walks and their tuning runs take a 10 ps step limit (`MAX_STEP` in
`benches/selector.py`). At fast the tighter limit costs no more, since it saves rejected steps; at
tt and slow a walk costs about 1.45 times as much.
