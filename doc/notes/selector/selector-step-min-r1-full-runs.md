# Step min repair, attempt 4: R1 at five units, full selector runs

Attempt record, superseded by attempt 5 (`selector-step-min-fit-first-step.md`), which the circuit
keeps.

The short-deck attempt with R1 at five units (81 ohm, note `selector-step-min-first-resistor.md`)
was put into the generator (R1 1.2 times its fitted value) and run on the whole selector bench:
`signoff sim signoff/pll.toml selector --corner tt,slow,fast` (schematic), with the eight mismatch
samples at tt. The samples that this command also starts at slow and fast were stopped, since
sign-off runs the samples at tt alone.

| run | steps before (ps) | steps with R1 at 81 ohm (ps) | smallest step at |
|---|---|---|---|
| tt | 9.87 to 18.57 | 12.65 to 19.43 | 16 to 17 |
| slow | 9.09 to 18.46 | 7.35 to 20.13 | 55 to 56, 119 to 120 (into 8k) |
| fast | 7.55 to 21.20 | 11.01 to 20.82 | |
| tt samples 1 to 8, smallest | 2.23 (sample 4) | 10.28, 7.05, 8.71, 1.99, 11.29, 11.01, 9.09, 9.38 | |
| tt samples 1 to 8, largest | 30.65 (sample 4) | 19.32, 21.35, 20.69, 22.91, 21.42, 20.83, 20.54, 19.12 | |

Edge move 20.17 ps (tt), 22.03 ps (slow) and 21.20 ps (fast), shortest pulse 904, 919 and 883 ps,
128 monotonic codes everywhere.

The longer R1 does what the short deck showed at tt and fast: the step into 8k+1 grows by about
3 ps. It also moves every later tap, tap 7 included, so the step across the interval boundary
(into 8k) shrinks, and at slow, where the string's resistance is highest, that step falls to
7.35 ps. On the samples the largest step is now inside the limit on all eight, and six of eight
samples hold both bounds.

The next attempt keeps tap 7 where it was: the generator's fit aims the first step 4 ps longer and
the six after it shorter by a sixth of that each, holding the boundary step
(`FIRST_STEP_EXTRA_PS` in `analog/interpolator_gen.py`).
