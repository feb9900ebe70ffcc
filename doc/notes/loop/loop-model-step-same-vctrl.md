# Model step response runs away at slow from the transistor run's vctrl

Superseded by `loop-model-curve-from-deck.md` and, with it, by `model-agreement-superposition.md`. The model's curve for the band in use no longer is
the quadratic through the three taps, so the offsets below are those of the earlier bench.

The loop bench compares the real-number model with the transistor run over the same nine reference
cycles. The model runs in step mode from the transistor run's first cycle (band, pump code, ratio 10,
vctrl and C1 read 2 ns before the first reference edge, and the first phase error), with the
reference edges 200 ps later from cycle 4 on, and with its parameters fitted by the model bench's
block runs at the same corner. `model_error_pct` is the largest difference of the two per-cycle
phase errors, as a share of the step.

| corner | model_error_pct | model ring against the whole deck at the start (%) | largest difference |
|---|---|---|---|
| tt | 16.7 | +0.096 | cycle 3, -39.8 ps against -6.5 ps |
| slow | 155.6 | +0.70 | cycle 4, -548 ps against -246 ps |
| fast | 45.1 | -0.20 | cycle 6, +11.6 ps against -76.5 ps |

At slow the model's ring runs 0.7 % fast at the transistor run's vctrl (0.669 V in band 0), so the
model's feedback edge moves about 140 ps earlier in the first cycle and the model spends the whole
run pulling in that frequency error. The step is lost in it. At fast the model runs 0.2 % slow and drifts
the other way, and at tt the offset is 0.1 %, which costs about 20 ps a cycle and leaves the row
met with little to spare.

The model's ring is the quadratic through the three tap frequencies of its band, as calibration
counts them. At slow that curve gives 500 MHz at 0.655 V, while the ring runs at 500 MHz at 0.669 V,
so the offset sits in the model's tuning curve between the taps (see
loop-model-ring-curve-slow.md).
