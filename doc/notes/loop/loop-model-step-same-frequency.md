# Model step response from the same frequency instead of the same vctrl

Hand runs on the earlier bench, superseded by `loop-model-curve-from-deck.md` and, with it, by `model-agreement-superposition.md`.

To see whether the loop dynamics of the model agree once the tuning curve's offset is taken out, the
model's step run was repeated by hand from the bench's saved parameter file and starting state, with
vctrl and C1 both moved to the vctrl at which the model's curve gives the transistor run's starting
frequency. The bench itself still starts the model at the transistor run's vctrl.

| corner | vctrl moved by (mV) | difference, share of the step (%) | transistor error at cycle 8 (ps) | model error at cycle 8 (ps) |
|---|---|---|---|---|
| tt | -1.8 | 17.4 | -39.4 | -18.7 |
| slow | -13.4 | 35.8 | -106.5 | -34.9 |
| fast | +3.4 | 6.6 | -11.5 | -17.0 |

The model then holds its phase before the step and recovers by 68 ps (tt) and 60 ps (slow) in the
first cycle after it, against 59 ps and 52 ps in the transistor run. The transistor run drifts about
-9 ps a cycle at slow before the step, and its vctrl settles 0.3 mV (slow) to 1 mV (tt) above C1
after the bench lets go of both, which the model does not show. That drift, and not the loop gain,
makes most of the remaining difference at slow. The row would be met this way at tt and fast but not
at slow.
