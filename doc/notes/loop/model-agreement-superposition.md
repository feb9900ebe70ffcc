# Model agreement read by superposition

`loop.model_error_pct` compares the real-number model with the transistors on the loop's response
to a 200 ps reference step. Up to commit f7a742c the bench ran one transistor run with the step after
four cycles and one model run from that run's first cycle, and compared the two phase errors cycle
by cycle. That comparison also read whatever the start was doing. At slow the transistor run crept
by about 10 ps a cycle before the step, the model crept the other way, and the model's curve near
lock was drawn through the deck's own starting frequency with a slope from two readings 3 to 18 mV
apart. The figures were 19.1, 41.9 and 14.7 % at tt, slow and fast in the CI run of f7a742c, and the
earlier attempts are in notes `loop-model-step-same-vctrl.md`, `loop-model-step-same-frequency.md`,
`loop-model-curve-from-deck.md` and `loop-model-slope-reading-noise.md` (all superseded by this one).

## How the bench reads it now

The transistor deck runs twice side by side, with and without the step. Both decks are the same
text except for the title line and the reference edges from cycle 1 on, so they find the same vctrl
and start in lock at the same time point, and in the runs below their cycle 0 matched exactly. The model runs
twice as well, from the transistor runs' state at cycle 0 (vctrl and C1 at the idle point before the
first reference edge, and the first phase error), with and without the same step.

Each response is the phase error (fb minus refclk) of the step run less that of the run without the
step. The figure is the largest difference between the transistors' response and the model's over
ten compared cycles, the step cycle (cycle 1) and the nine after it, as a share of the step. Cycle 0
is the one cycle before the step, and the bench fails when the two transistor runs (or the two model
runs) differ there by more than 1 ps, or when the reference pin's edges of the two runs differ
before the step or move by anything but 200 ps within 1 ps. The difference function is
`measure.superposition_error`.

The model's ring curve near lock no longer comes from the loop deck. A block run of the ring with
every load that the loop deck puts on it (live selector at code 0, replica path, divider with the
PFD's input, 20 fF pins, 200 fF on clk_out, supply through 1 ohm) holds vctrl at the ring-only lock
point and 40 mV either side, and reads the replica's frequency over ten periods at each. The
quadratic through those three points is the model's curve for the band in use (`ring_local_*`),
and its slope where it meets 500 MHz is the Kvco near lock. The settling run's behavioural
oscillator takes the same point and slope. The block run goes beside the two transistor runs, and
the settling run follows it.

## Attempts

Attempt 1 of the superposition method, `LOOP_BENCH_PROCESSES=2 signoff sim signoff/pll.toml loop
--corner CORNER --samples 0`, schematic, two ngspice runs at a time. tt and slow ran the bench code
of commit ec90a15. At fast that code stopped both transistor runs after 900 s, because its run
helper carried the model bench's wall-time limit for block runs. Commit a40d358 runs the decks
without a limit, as the bench did before, and fast ran that code.

| corner | model_error_pct | worst cycle | loaded ring's Kvco (MHz/V) | counted Kvco (MHz/V) | deck's 3 to 18 mV secant (MHz/V) |
|---|---|---|---|---|---|
| tt | 7.3 | 8 (2.6 against 17.3 ps) | 277.1 | 263.3 | 316.3 |
| slow | 6.2 | 8 (-0.7 against 11.7 ps) | 265.4 | 261.4 | 280.7 |
| fast | 6.9 | 1 (-213.9 against -200.0 ps) | 315.0 | 300.2 | 305.2 |

The bench code of commit 649299e, run again at tt the same way, gave every figure and every
per-cycle error of the table below to the last printed digit, with its transistor runs at 678.0 and
683.9 s of CPU on a busier machine.

The responses (ps, step run less run without the step):

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors | -206.5 | -137.8 | -73.9 | -42.3 | -23.2 | 0.9 | 14.3 | 2.6 | 11.4 | 32.1 |
| tt, model | -200.0 | -129.3 | -75.3 | -38.7 | -14.5 | 1.2 | 11.2 | 17.3 | 20.7 | 22.4 |
| slow, transistors | -195.4 | -145.7 | -92.9 | -58.3 | -31.8 | -8.7 | -4.5 | -0.7 | 18.5 | 11.0 |
| slow, model | -200.0 | -140.0 | -86.6 | -48.7 | -23.1 | -6.1 | 4.9 | 11.7 | 15.9 | 18.2 |
| fast, transistors | -213.9 | -118.7 | -74.6 | -24.8 | -2.6 | 13.0 | 25.7 | 36.2 | 40.1 | 27.7 |
| fast, model | -200.0 | -120.9 | -65.4 | -28.8 | -5.0 | 9.9 | 19.0 | 24.0 | 26.5 | 27.2 |

The two runs without the step show why the old figure was mostly the bench. At slow the transistor
run drifts from -5.9 to -84.4 ps over the ten cycles and the model from -5.9 to +30.0 ps, while their
responses to the step stay within 12.4 ps of each other. The model's curve from the loaded ring runs
0.02, 0.08 and 0.01 % (tt, slow, fast) off the deck's starting frequency, against 0.12, 0.87 and
0.27 % for the taps' quadratic.

The transistors' response carries several ps of cycle-to-cycle scatter that the model does not
have (tt cycles 7 to 10 read 14.3, 2.6, 11.4 and 32.1 ps). In the step run the pin's edges move by
200 ps within 0.2 ps, but refclk moves by 195.8 to 209.7 ps at tt and slow and 196.2 to 206.7 ps at
fast, so refbuf's delay changes by up to 10 ps with where its edge falls in the ring's cycle, whose
current reaches it through the supply's 1 ohm. The coupling also runs the other way: at cycle 1,
where only the reference edge has moved, fb moves by 3.2, -0.1 and -6.8 ps at tt, slow and fast.
So the first response reads -206.5, -195.4 and -213.9 ps where the model reads -200.0 ps, and at
fast that cycle sets the figure. This scatter is a floor of a few percent under the figure.

Scaling the loaded ring's slope by 0.9 to 1.1 in hand runs of the model on the bench's saved
parameter file (not committed) moved the figure from 5.9 to 8.1 % at tt and from 4.5 to 9.4 % at
slow, so a slope error of a few percent no longer moves the row the way the 3 mV secant did.

## The other loop figures of these runs

| corner | locked | counts and correction on transistors | settling run settles (us) | spur (dBc) | static phase error (ps) | power (mW) |
|---|---|---|---|---|---|---|
| tt | 1 | both right | 0.92 | -44.3 | 1.7 | 16.66 |
| slow | 1 | both right | 0.74 | -43.5 | 7.5 | 14.75 |
| fast | 1 | both right | 0.64 | -47.0 | 8.3 | 19.04 (the row is judged at tt) |

The spur and power are read over the ten reference periods of the run without the step (four
cycles of the one run before), and the static phase error is composed as note
`static-phase-error-reading.md` describes.

## CPU time

| corner | transistor run with the step (s) | without it (s) | loaded ring (s) | settling run (s) | model's block runs (s) | bench (s) | wall (s) |
|---|---|---|---|---|---|---|---|
| tt | 591.8 | 592.1 | 194.6 | 72.3 | 59.2 | 1517 | 899 |
| slow | 579.0 | 600.0 | 193.5 | 69.9 | 77.4 | 1527 | 894 |
| fast | 1778.2 | 1731.3 | 507.3 | 66.7 | 101.5 | 4194 | 2373 |

These runs shared the machine with other work, and CI's loaded runs can read higher. Each
transistor run now simulates up to tfirst + 202 ns, the first compared feedback edge plus ten
reference periods and 2 ns, against tfirst + 163 ns before (tfirst is 86 ns at tt), so its transient
is about 16 % longer: the one cycle before the step replaces four, and the ten compared cycles
replace five. Run side by side by hand at tt from the same starting state, the
transistor deck that the bench code of commit cf4162c makes took 521 s and the one without the step
614 s, 18 % more (decks and runs not committed).

The second transistor run and the loaded ring add about one transistor run and a third of one to
each corner's CPU: the bench took 25, 25 and 70 CPU minutes here at tt, slow and fast, against 15.5,
13.0 and 36.0 in the CI run of f7a742c. They add no wall time where the bench has the cores.
`PROCESSES` is 4, so in CI the fast corner starts both transistor runs together with the loaded
ring, and the settling run follows the loaded ring, so its chain stays the model's block runs plus
one transistor run. Since commit 657d10d the tt and slow corners, which end well before that chain,
run the loaded ring and the settling run after their transistor runs, two runs at a time, as all
three corners did in the runs above. The environment variable `LOOP_BENCH_PROCESSES` lowers the
count for a run by hand (2 for the runs above). CI's total CPU grows by roughly 55 to 60 minutes, so its time against the 45-minute
limit must be read from the next CI run.
